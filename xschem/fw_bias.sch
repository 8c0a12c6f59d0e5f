v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up} -100 -60 0 0 0.3 0.3 {}
T {beta multiplier core} 340 -60 0 0 0.3 0.3 {}
T {nmos cascode gate} 700 -60 0 0 0.25 0.25 {}
T {class-ab gate VABN} 880 -60 0 0 0.25 0.25 {}
T {sink gate VBN} 1060 -60 0 0 0.25 0.25 {}
T {pmos cascode gate} 1240 -60 0 0 0.25 0.25 {}
T {class-ab gate VABP} 1420 -60 0 0 0.25 0.25 {}
T {pull-up, see MS3} 32 86 0 0 0.16 0.16 {layer=13}
T {pull-up, see MS3} 32 186 0 0 0.16 0.16 {layer=13}
T {pull-up, see MS3} 32 286 0 0 0.16 0.16 {layer=13}
T {four long devices hold the
pull-up under 0.3 uA at ff_hot} 32 384 0 0 0.16 0.16 {layer=13}
T {holds SX near VSS once NG
rises (3 mV at tt); two 10 um
fingers, source at both ends} 8 506 0 1 0.16 0.16 {layer=13}
T {pulls VBP down while
the core is off} 192 286 0 0 0.16 0.16 {layer=13}
T {unit current source,
2 uA} 408 86 0 1 0.16 0.16 {layer=13}
T {unit device, weak
inversion at 2 uA} 408 386 0 1 0.16 0.16 {layer=13}
T {unit diode giving VBP} 572 86 0 0 0.16 0.16 {layer=13}
T {8 times MN1, ln 8 sets
78 mV across RB} 572 386 0 0 0.16 0.16 {layer=13}
T {RB, four equal strips,
each 9.775 um long, so
that with their 0.96 kohm
heads they give 42.75
kohm at tt like one 42 um
strip; 2 uA at tt, the
same poly as RF so GBW
tracks RF} 310 500 0 0 0.16 0.16 {layer=13}
T {half unit, 1 uA} 772 86 0 0 0.16 0.16 {layer=13}
T {long diode puts the folding
nodes near 0.3 V at tt} 772 506 0 0 0.16 0.16 {layer=13}
T {unit current source,
2 uA} 952 86 0 0 0.16 0.16 {layer=13}
T {replica of the floating
NMOS} 952 386 0 0 0.16 0.16 {layer=13}
T {one fifth of the output
NMOS} 952 506 0 0 0.16 0.16 {layer=13}
T {unit current source,
2 uA} 1132 86 0 0 0.16 0.16 {layer=13}
T {one fifth of a folding
sink, same stack} 1132 386 0 0 0.16 0.16 {layer=13}
T {lower half of the sink
replica} 1132 506 0 0 0.16 0.16 {layer=13}
T {long diode leaves 0.2 V
across the mirror sources
at ss_cold} 1312 86 0 0 0.16 0.16 {layer=13}
T {one tenth of a sink, 1 uA} 1312 386 0 0 0.16 0.16 {layer=13}
T {lower half of MN5} 1312 506 0 0 0.16 0.16 {layer=13}
T {one fifth of the output
PMOS} 1492 86 0 0 0.16 0.16 {layer=13}
T {replica of the floating
PMOS, well on its source} 1492 186 0 0 0.16 0.16 {layer=13}
T {2 uA sink, a sink replica} 1492 386 0 0 0.16 0.16 {layer=13}
T {lower half of MA3} 1492 506 0 0 0.16 0.16 {layer=13}
N -140 0 20 0 {lab=VDD}
N 20 0 420 0 {lab=VDD}
N 420 0 560 0 {lab=VDD}
N 560 0 760 0 {lab=VDD}
N 760 0 940 0 {lab=VDD}
N 940 0 1120 0 {lab=VDD}
N 1120 0 1300 0 {lab=VDD}
N 1300 0 1480 0 {lab=VDD}
N -140 660 20 660 {lab=VSS}
N 20 660 420 660 {lab=VSS}
N 420 660 560 660 {lab=VSS}
N 560 660 580 660 {lab=VSS}
N 580 660 760 660 {lab=VSS}
N 760 660 940 660 {lab=VSS}
N 940 660 1120 660 {lab=VSS}
N 1120 660 1300 660 {lab=VSS}
N 1300 660 1480 660 {lab=VSS}
N 20 0 20 30 {lab=VDD}
N 20 90 20 130 {}
N 20 190 20 230 {}
N 20 290 20 330 {}
N 20 390 20 430 {lab=SX}
N 20 430 20 450 {lab=SX}
N 20 430 70 430 {lab=SX}
N 70 430 120 430 {lab=SX}
N 120 260 120 430 {lab=SX}
N 120 260 140 260 {lab=SX}
N 20 510 20 660 {lab=VSS}
N -40 60 -20 60 {lab=VSS}
N -40 160 -20 160 {lab=VSS}
N -40 260 -20 260 {lab=VSS}
N -40 360 -20 360 {lab=VSS}
N 20 60 80 60 {lab=VDD}
N 20 160 80 160 {lab=VDD}
N 20 260 80 260 {lab=VDD}
N 20 360 80 360 {lab=VDD}
N -60 480 20 480 {lab=VSS}
N 60 480 300 480 {lab=NG}
N 300 210 300 480 {lab=NG}
N 300 210 360 210 {lab=NG}
N 360 210 420 210 {lab=NG}
N 180 190 180 230 {lab=VBP}
N 180 290 180 320 {lab=VSS}
N 180 260 240 260 {lab=VSS}
N 420 0 420 30 {lab=VDD}
N 560 0 560 30 {lab=VDD}
N 460 60 520 60 {lab=VBP}
N 520 60 520 110 {lab=VBP}
N 520 110 560 110 {lab=VBP}
N 560 90 560 110 {lab=VBP}
N 560 110 560 200 {lab=VBP}
N 560 200 560 330 {lab=VBP}
N 560 200 600 200 {lab=VBP}
N 420 90 420 210 {lab=NG}
N 420 210 420 310 {lab=NG}
N 420 310 420 330 {lab=NG}
N 460 310 460 360 {lab=NG}
N 420 310 460 310 {lab=NG}
N 460 360 520 360 {lab=NG}
N 420 390 420 660 {lab=VSS}
N 560 630 560 660 {lab=VSS}
N 360 60 420 60 {lab=VDD}
N 560 60 620 60 {lab=VDD}
N 360 360 420 360 {lab=VSS}
N 560 360 620 360 {lab=VSS}
N 560 110 720 110 {lab=VBP}
N 720 110 900 110 {lab=VBP}
N 900 110 1080 110 {lab=VBP}
N 760 0 760 30 {lab=VDD}
N 720 60 720 110 {lab=VBP}
N 760 90 760 200 {lab=VBNC}
N 760 200 760 430 {lab=VBNC}
N 760 430 760 450 {lab=VBNC}
N 720 430 720 480 {lab=VBNC}
N 720 430 760 430 {lab=VBNC}
N 760 510 760 660 {lab=VSS}
N 760 200 800 200 {lab=VBNC}
N 760 60 820 60 {lab=VDD}
N 760 480 820 480 {lab=VSS}
N 940 0 940 30 {lab=VDD}
N 900 60 900 110 {lab=VBP}
N 940 90 940 200 {lab=VABN}
N 940 200 940 310 {lab=VABN}
N 940 310 940 330 {lab=VABN}
N 900 310 900 360 {lab=VABN}
N 900 310 940 310 {lab=VABN}
N 940 390 940 430 {}
N 940 430 940 450 {}
N 900 430 900 480 {}
N 900 430 940 430 {}
N 940 510 940 660 {lab=VSS}
N 940 200 980 200 {lab=VABN}
N 940 60 1000 60 {lab=VDD}
N 940 360 1000 360 {lab=VSS}
N 940 480 1000 480 {lab=VSS}
N 1120 0 1120 30 {lab=VDD}
N 1080 60 1080 110 {lab=VBP}
N 1120 90 1120 200 {lab=VBN}
N 1120 200 1120 310 {lab=VBN}
N 1120 310 1120 330 {lab=VBN}
N 1080 310 1080 360 {lab=VBN}
N 1080 310 1120 310 {lab=VBN}
N 1080 360 1080 480 {lab=VBN}
N 1120 390 1120 450 {}
N 1120 510 1120 660 {lab=VSS}
N 1120 310 1260 310 {lab=VBN}
N 1120 200 1160 200 {lab=VBN}
N 1120 60 1180 60 {lab=VDD}
N 1120 360 1180 360 {lab=VSS}
N 1120 480 1180 480 {lab=VSS}
N 1300 0 1300 30 {lab=VDD}
N 1260 60 1260 110 {lab=VBPC}
N 1260 110 1300 110 {lab=VBPC}
N 1300 90 1300 110 {lab=VBPC}
N 1300 110 1300 200 {lab=VBPC}
N 1300 200 1300 330 {lab=VBPC}
N 1260 310 1260 360 {lab=VBN}
N 1260 360 1260 480 {lab=VBN}
N 1260 310 1440 310 {lab=VBN}
N 1300 390 1300 450 {}
N 1300 510 1300 660 {lab=VSS}
N 1300 200 1340 200 {lab=VBPC}
N 1300 60 1360 60 {lab=VDD}
N 1300 360 1360 360 {lab=VSS}
N 1300 480 1360 480 {lab=VSS}
N 1480 0 1480 30 {lab=VDD}
N 1440 60 1440 110 {}
N 1440 110 1480 110 {}
N 1480 90 1480 110 {}
N 1480 110 1480 130 {}
N 1440 160 1440 210 {lab=VABP}
N 1440 210 1480 210 {lab=VABP}
N 1480 190 1480 210 {lab=VABP}
N 1480 210 1480 240 {lab=VABP}
N 1480 240 1480 330 {lab=VABP}
N 1440 310 1440 360 {lab=VBN}
N 1440 360 1440 480 {lab=VBN}
N 1480 390 1480 450 {}
N 1480 510 1480 660 {lab=VSS}
N 1480 160 1600 160 {}
N 1600 110 1600 160 {}
N 1480 110 1600 110 {}
N 1480 240 1520 240 {lab=VABP}
N 1480 60 1540 60 {lab=VDD}
N 1480 360 1540 360 {lab=VSS}
N 1480 480 1540 480 {lab=VSS}
C {iopin.sym} -140 0 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -140 660 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {opin.sym} 600 200 0 0 {name=p3 lab=VBP sim_pinnumber=3}
C {opin.sym} 1340 200 0 0 {name=p4 lab=VBPC sim_pinnumber=4}
C {opin.sym} 800 200 0 0 {name=p5 lab=VBNC sim_pinnumber=5}
C {opin.sym} 1160 200 0 0 {name=p6 lab=VBN sim_pinnumber=6}
C {opin.sym} 1520 240 0 0 {name=p7 lab=VABP sim_pinnumber=7}
C {opin.sym} 980 200 0 0 {name=p8 lab=VABN sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MS6 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MS5 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MS4 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MS3 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 480 0 1 {name=MS2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 260 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 160 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 360 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 60 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 160 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 260 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 360 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 480 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 190 0 1 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 70 430 0 0 {name=l13 sig_type=std_logic lab=SX}
C {lab_wire.sym} 360 210 0 0 {name=l14 sig_type=std_logic lab=NG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 60 0 1 {name=MP1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 60 0 0 {name=MP2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 360 0 1 {name=MN1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 360 0 0 {name=MN2 L=2 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 60 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 360 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 360 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 60 0 0 {name=MP4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 480 0 0 {name=MN4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 60 0 0 {name=MA6 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 360 0 0 {name=MA5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 480 0 0 {name=MA4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 480 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 60 0 0 {name=MP3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 360 0 0 {name=MN3 L=20 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 480 0 0 {name=MN6 L=20 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 480 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 60 0 0 {name=MP5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 360 0 0 {name=MN5 L=20 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=MN7 L=20 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 480 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 60 0 0 {name=MA1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 160 0 0 {name=MA2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 360 0 0 {name=MA3 L=20 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 480 0 0 {name=MA7 L=20 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 60 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 480 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 420 2 0 {name=RB1 W=0.35 L=9.775 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 420 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 480 2 0 {name=RB2 W=0.35 L=9.775 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 480 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 540 2 0 {name=RB3 W=0.35 L=9.775 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 540 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 600 2 0 {name=RB4 W=0.35 L=9.775 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 600 0 1 {name=l43 sig_type=std_logic lab=VSS}
