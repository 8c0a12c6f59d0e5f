v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 -140 140 -120 140 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -142.5 -137.5 -137.5 {name=INP dir=in sim_pinnumber=3}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INN dir=in sim_pinnumber=4}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBP dir=in sim_pinnumber=5}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBPC dir=in sim_pinnumber=6}
B 5 -142.5 17.5 -137.5 22.5 {name=VBNC dir=in sim_pinnumber=7}
B 5 -142.5 57.5 -137.5 62.5 {name=VBN dir=in sim_pinnumber=8}
B 5 -142.5 97.5 -137.5 102.5 {name=VABP dir=in sim_pinnumber=9}
B 5 -142.5 137.5 -137.5 142.5 {name=VABN dir=in sim_pinnumber=10}
B 5 137.5 -22.5 142.5 -17.5 {name=GP dir=out sim_pinnumber=11}
B 5 137.5 17.5 142.5 22.5 {name=GN dir=out sim_pinnumber=12}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -200 0 0 0.2 0.2 {}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 155 0 0 0.2 0.2 {}
T {INP} -115 -150 0 0 0.2 0.2 {}
T {INN} -115 -110 0 0 0.2 0.2 {}
T {VBP} -115 -70 0 0 0.2 0.2 {}
T {VBPC} -115 -30 0 0 0.2 0.2 {}
T {VBNC} -115 10 0 0 0.2 0.2 {}
T {VBN} -115 50 0 0 0.2 0.2 {}
T {VABP} -115 90 0 0 0.2 0.2 {}
T {VABN} -115 130 0 0 0.2 0.2 {}
T {GP} 115 -30 0 1 0.2 0.2 {}
T {GN} 115 10 0 1 0.2 0.2 {}
