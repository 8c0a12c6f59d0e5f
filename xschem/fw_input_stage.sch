v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matches MM1} 330 104 0 0 0.16 0.16 {layer=13}
T {low-Vt cascode, mirror branch} 330 204 0 0 0.16 0.16 {layer=13}
T {copy of the floating PMOS so
both branches see the same drop} 150 328 0 0 0.16 0.16 {layer=13}
T {copy of the floating NMOS,
two fingers} 450 332 0 0 0.16 0.16 {layer=13}
T {matches MC1} 330 444 0 0 0.16 0.16 {layer=13}
T {matches MS1} 330 564 0 0 0.16 0.16 {layer=13}
T {matches MS3} 330 684 0 0 0.16 0.16 {layer=13}
T {six units, 12 uA tail} 850 188 0 0 0.16 0.16 {layer=13}
T {matches M1} 750 298 0 0 0.16 0.16 {layer=13}
T {3000 um2 for flicker, W/L 750 keeps
it in weak inversion, four units of
16 fingers of 23.44 um} 950 390 0 0 0.16 0.16 {layer=13}
T {long mirror source,
6.5% of the noise at tt} 1340 60 0 0 0.16 0.16 {layer=13}
T {low-Vt cascode, output branch} 1340 165 0 0 0.16 0.16 {layer=13}
T {low-Vt cascode, 4 uA
with little Vgs, two fingers} 1340 405 0 0 0.16 0.16 {layer=13}
T {sink upper half, 40 um of length
and 9600 um2 a stack keep its
flicker near half the input
noise, 12 fingers of 20 um} 1340 520 0 0 0.16 0.16 {layer=13}
T {sink lower half, 10 uA} 1340 650 0 0 0.16 0.16 {layer=13}
N 40 0 180 0 {lab=VDD}
N 180 0 300 0 {lab=VDD}
N 300 0 1200 0 {lab=VDD}
N 1200 0 1320 0 {lab=VDD}
N 40 720 180 720 {lab=VSS}
N 180 720 300 720 {lab=VSS}
N 300 720 740 720 {lab=VSS}
N 740 720 940 720 {lab=VSS}
N 940 720 1200 720 {lab=VSS}
N 1200 720 1320 720 {lab=VSS}
N 300 0 300 50 {lab=VDD}
N 300 80 180 80 {lab=VDD}
N 300 180 180 180 {lab=VDD}
N 180 0 180 80 {lab=VDD}
N 180 80 180 180 {lab=VDD}
N 300 110 300 150 {lab=#net1}
N 340 180 360 180 {lab=VBPC}
N 300 210 300 240 {lab=#net2}
N 140 240 270 240 {lab=#net2}
N 270 240 300 240 {lab=#net2}
N 300 240 440 240 {lab=#net2}
N 440 240 470 240 {lab=#net2}
N 140 270 140 240 {lab=#net2}
N 440 270 440 240 {lab=#net2}
N 140 300 270 300 {lab=#net2}
N 270 300 270 240 {lab=#net2}
N 470 240 470 80 {lab=#net2}
N 340 80 470 80 {lab=#net2}
N 470 80 1160 80 {lab=#net2}
N 60 300 100 300 {lab=VABP}
N 380 300 400 300 {lab=VABN}
N 440 300 530 300 {lab=VSS}
N 140 330 140 360 {lab=#net3}
N 140 360 300 360 {lab=#net3}
N 300 360 440 360 {lab=#net3}
N 440 330 440 360 {lab=#net3}
N 300 360 300 390 {lab=#net3}
N 340 420 360 420 {lab=VBNC}
N 300 450 300 480 {lab=F2}
N 300 480 300 510 {lab=F2}
N 300 480 420 480 {lab=F2}
N 420 480 740 480 {lab=F2}
N 740 300 740 480 {lab=F2}
N 300 570 300 600 {lab=S2}
N 300 600 300 630 {lab=S2}
N 300 600 270 600 {lab=S2}
N 300 690 300 720 {lab=VSS}
N 180 420 300 420 {lab=VSS}
N 180 540 300 540 {lab=VSS}
N 180 660 300 660 {lab=VSS}
N 180 420 180 540 {lab=VSS}
N 180 540 180 660 {lab=VSS}
N 180 660 180 720 {lab=VSS}
N 340 540 400 540 {lab=VBN}
N 340 660 400 660 {lab=VBN}
N 400 540 400 600 {lab=VBN}
N 400 600 400 660 {lab=VBN}
N 400 600 420 600 {lab=VBN}
N 770 160 800 160 {lab=VBP}
N 840 130 840 110 {lab=VDD}
N 840 110 930 110 {lab=VDD}
N 840 160 930 160 {lab=VDD}
N 930 160 930 110 {lab=VDD}
N 840 190 840 220 {lab=TAIL}
N 740 220 840 220 {lab=TAIL}
N 840 220 940 220 {lab=TAIL}
N 740 220 740 240 {lab=TAIL}
N 940 220 940 240 {lab=TAIL}
N 840 220 840 270 {lab=TAIL}
N 740 270 840 270 {lab=TAIL}
N 840 270 940 270 {lab=TAIL}
N 630 270 700 270 {lab=INN}
N 980 270 1080 270 {lab=INP}
N 940 300 940 480 {lab=F1}
N 940 480 1060 480 {lab=F1}
N 1060 480 1200 480 {lab=F1}
N 1200 0 1200 50 {lab=VDD}
N 1200 80 1320 80 {lab=VDD}
N 1200 180 1320 180 {lab=VDD}
N 1320 0 1320 80 {lab=VDD}
N 1320 80 1320 180 {lab=VDD}
N 1200 110 1200 150 {lab=#net4}
N 1160 180 1140 180 {lab=VBPC}
N 1200 210 1200 240 {lab=GP}
N 1200 240 1400 240 {lab=GP}
N 1200 390 1200 360 {lab=GN}
N 1200 360 1400 360 {lab=GN}
N 1160 420 1140 420 {lab=VBNC}
N 1200 450 1200 480 {lab=F1}
N 1200 480 1200 510 {lab=F1}
N 1200 570 1200 600 {lab=S1}
N 1200 600 1200 630 {lab=S1}
N 1200 600 1230 600 {lab=S1}
N 1200 690 1200 720 {lab=VSS}
N 1200 420 1320 420 {lab=VSS}
N 1200 540 1320 540 {lab=VSS}
N 1200 660 1320 660 {lab=VSS}
N 1320 420 1320 540 {lab=VSS}
N 1320 540 1320 660 {lab=VSS}
N 1320 660 1320 720 {lab=VSS}
N 1160 540 1100 540 {lab=VBN}
N 1160 660 1100 660 {lab=VBN}
N 1100 540 1100 600 {lab=VBN}
N 1100 600 1100 660 {lab=VBN}
N 1100 600 1080 600 {lab=VBN}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 40 720 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 1080 270 0 1 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} 630 270 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {ipin.sym} 770 160 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {ipin.sym} 360 180 0 1 {name=p6 lab=VBPC sim_pinnumber=6}
C {ipin.sym} 360 420 0 1 {name=p7 lab=VBNC sim_pinnumber=7}
C {ipin.sym} 420 600 0 1 {name=p8 lab=VBN sim_pinnumber=8}
C {ipin.sym} 60 300 0 0 {name=p9 lab=VABP sim_pinnumber=9}
C {ipin.sym} 380 300 0 0 {name=p10 lab=VABN sim_pinnumber=10}
C {opin.sym} 1400 240 0 0 {name=p11 lab=GP sim_pinnumber=11}
C {opin.sym} 1400 360 0 0 {name=p12 lab=GN sim_pinnumber=12}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 160 0 0 {name=MT L=2 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 220 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 270 0 1 {name=M1 L=2 W=1500.16 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 270 0 0 {name=M2 L=2 W=1500.16 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 540 0 0 {name=MS1 L=20 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 540 0 1 {name=MS2 L=20 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 660 0 0 {name=MS3 L=20 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 660 0 1 {name=MS4 L=20 W=240 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1230 600 0 1 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 270 600 0 0 {name=l4 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1080 600 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 480 0 1 {name=l6 sig_type=std_logic lab=F1}
C {lab_pin.sym} 420 480 0 0 {name=l7 sig_type=std_logic lab=F2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 420 0 0 {name=MC1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 420 0 1 {name=MC2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 420 0 0 {name=l8 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 80 0 0 {name=MM1 L=10 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 80 0 1 {name=MM2 L=10 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 180 0 0 {name=MPC1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 180 0 1 {name=MPC2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 180 0 0 {name=l9 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 300 0 0 {name=MRP L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 300 0 0 {name=MRN L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 530 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
