v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 137.5 -102.5 142.5 -97.5 {name=VBP dir=out sim_pinnumber=3}
B 5 137.5 -62.5 142.5 -57.5 {name=VBPC dir=out sim_pinnumber=4}
B 5 137.5 -22.5 142.5 -17.5 {name=VBNC dir=out sim_pinnumber=5}
B 5 137.5 17.5 142.5 22.5 {name=VBN dir=out sim_pinnumber=6}
B 5 137.5 57.5 142.5 62.5 {name=VABP dir=out sim_pinnumber=7}
B 5 137.5 97.5 142.5 102.5 {name=VABN dir=out sim_pinnumber=8}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
T {VBP} 115 -110 0 1 0.2 0.2 {}
T {VBPC} 115 -70 0 1 0.2 0.2 {}
T {VBNC} 115 -30 0 1 0.2 0.2 {}
T {VBN} 115 10 0 1 0.2 0.2 {}
T {VABP} 115 50 0 1 0.2 0.2 {}
T {VABN} 115 90 0 1 0.2 0.2 {}
