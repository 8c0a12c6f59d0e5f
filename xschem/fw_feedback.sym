v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 0 140 0 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -142.5 -62.5 -137.5 -57.5 {name=AMP_OUT dir=in sim_pinnumber=3}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IN dir=inout sim_pinnumber=4}
B 5 -142.5 17.5 -137.5 22.5 {name=VCM dir=in sim_pinnumber=5}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out sim_pinnumber=6}
B 5 -142.5 57.5 -137.5 62.5 {name=RANGE dir=in sim_pinnumber=7}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
T {AMP_OUT} -115 -70 0 0 0.2 0.2 {}
T {IN} -115 -30 0 0 0.2 0.2 {}
T {VCM} -115 10 0 0 0.2 0.2 {}
T {OUT} 115 -10 0 1 0.2 0.2 {}
T {RANGE} -115 50 0 0 0.2 0.2 {}
