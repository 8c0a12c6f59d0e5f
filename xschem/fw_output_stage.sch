v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {floating class-ab control} 320 -180 0 0 0.3 0.3 {}
T {wide floating PMOS, low Vsg so VABP
fits at ss_cold, well on GP,
two 10 um fingers as drawn} 260 -150 0 0 0.16 0.16 {layer=13}
T {floating NMOS, 2 uA,
two 5 um fingers as drawn} 580 -150 0 0 0.16 0.16 {layer=13}
T {miller capacitors} 760 -180 0 0 0.3 0.3 {}
T {7.2 pF sets GBW near 1 MHz,
2 x 2 units under the 30 um
limit of the kit's generator} 760 -150 0 0 0.16 0.16 {layer=13}
T {matches CC1} 760 75 0 0 0.16 0.16 {layer=13}
T {output devices} 1130 -180 0 0 0.3 0.3 {}
T {10 uA in moderate inversion,
Vsg above 0.4 V at ff_hot} 1130 -140 0 0 0.16 0.16 {layer=13}
T {10 uA in moderate inversion,
four 2.5 um fingers, two a side
of GP and GN in the layout} 1130 80 0 0 0.16 0.16 {layer=13}
N 0 -200 1000 -200 {lab=VDD}
N 1000 -200 1110 -200 {lab=VDD}
N 1000 -150 1000 -200 {lab=VDD}
N 1000 -120 1110 -120 {lab=VDD}
N 1110 -120 1110 -200 {lab=VDD}
N 0 200 120 200 {lab=VSS}
N 120 200 1000 200 {lab=VSS}
N 1000 200 1110 200 {lab=VSS}
N 1000 130 1000 200 {lab=VSS}
N 1000 100 1110 100 {lab=VSS}
N 1110 100 1110 200 {lab=VSS}
N 0 -100 120 -100 {lab=GP}
N 120 -100 320 -100 {lab=GP}
N 320 -100 410 -100 {lab=GP}
N 410 -100 620 -100 {lab=GP}
N 620 -100 820 -100 {lab=GP}
N 820 -100 920 -100 {lab=GP}
N 920 -100 920 -120 {lab=GP}
N 920 -120 960 -120 {lab=GP}
N 320 -50 320 -100 {lab=GP}
N 320 -20 410 -20 {lab=GP}
N 410 -20 410 -100 {lab=GP}
N 620 -50 620 -100 {lab=GP}
N 0 60 120 60 {lab=GN}
N 120 60 320 60 {lab=GN}
N 320 60 620 60 {lab=GN}
N 620 60 820 60 {lab=GN}
N 820 60 920 60 {lab=GN}
N 920 60 920 100 {lab=GN}
N 920 100 960 100 {lab=GN}
N 320 10 320 60 {lab=GN}
N 620 10 620 60 {lab=GN}
N 240 -20 280 -20 {lab=VABP}
N 540 -20 580 -20 {lab=VABN}
N 620 -20 710 -20 {lab=VSS}
N 820 -40 820 -20 {lab=AMP_OUT}
N 820 0 820 -20 {lab=AMP_OUT}
N 820 -20 1000 -20 {lab=AMP_OUT}
N 1000 -90 1000 -20 {lab=AMP_OUT}
N 1000 -20 1000 70 {lab=AMP_OUT}
N 1000 -20 1160 -20 {lab=AMP_OUT}
N 1160 -20 1240 -20 {lab=AMP_OUT}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 240 -20 0 0 {name=p3 lab=VABP sim_pinnumber=3}
C {ipin.sym} 540 -20 0 0 {name=p4 lab=VABN sim_pinnumber=4}
C {ipin.sym} 0 -100 0 0 {name=p5 lab=GP sim_pinnumber=5}
C {ipin.sym} 0 60 0 0 {name=p6 lab=GN sim_pinnumber=6}
C {opin.sym} 1240 -20 0 0 {name=p7 lab=AMP_OUT sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -20 0 0 {name=MFP L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -20 0 0 {name=MFN L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 710 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -120 0 0 {name=MOP L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 0 0 {name=MON L=2 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -70 0 0 {name=CC1 model=cap_mim_m3_1 W=29.9 L=29.9 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 30 2 1 {name=CC2 model=cap_mim_m3_1 W=29.9 L=29.9 MF=4 spiceprefix=X}
