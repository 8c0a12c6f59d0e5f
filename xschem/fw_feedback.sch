v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {high range (RANGE high)} 750 -300 0 0 0.3 0.3 {}
T {inner gates have their drains on the node, one diffusion strip fewer,
so less junction leakage flows from an idle node into IN} 1110 -295 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 750 -230 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 1080 -230 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1440 -230 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1770 -230 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 830 20 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 1520 20 0 0 0.16 0.16 {layer=13}
T {5 pF as 2 x 2 units, since a MIM side
stops at 30 um; 24.85 keeps the area with
the model's edge growth; top plate on IN,
bottom plate on the driven node} 1150 -175 0 0 0.16 0.16 {layer=13}
T {20 equal strips, as the layout draws
them; W at the 0.35 minimum for the
least poly and substrate capacitance,
L trimmed in a tt DC run so that the
20, heads included, give 4.000 M} 760 300 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 750 190 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 1080 190 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1440 190 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1770 190 0 0 0.16 0.16 {layer=13}
T {low range (RANGE low)} 750 540 0 0 0.3 0.3 {}
T {inner gates have their drains on the node, one diffusion strip fewer,
so less junction leakage flows from an idle node into IN} 1110 545 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 750 590 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 1080 590 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1440 590 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1770 590 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 830 840 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 1520 840 0 0 0.16 0.16 {layer=13}
T {15 pF as 3 x 3 units, since a MIM side
stops at 30 um; 28.715 keeps the area with
the model's edge growth; top plate on IN,
bottom plate on the driven node} 1150 645 0 0 0.16 0.16 {layer=13}
T {two of the RF_HI strips,
so the ranges keep an
exact ratio of 10} 1290 965 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 750 1010 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 1080 1010 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1440 1010 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1770 1010 0 0 0.16 0.16 {layer=13}
T {RANGE input} -1740 330 0 0 0.3 0.3 {}
T {pull-down, 40 in series at 0.42/17 (680 um): under 0.2 uA from a RANGE held
high at every corner and at ff, 1.98 V, -40 C, yet a floating pad settles within
millivolts of VSS; L stops
at 17 because the model at W = 0.42 fails its parameter check above 18 at ss_cold} -1740 1120 0 0 0.16 0.16 {layer=13}
T {Schmitt trigger: long, narrow stacks keep the current of
a pin held between the thresholds under 0.6 uA at ff_hot;
a long device is two in series because the n model fails
above L = 18 at ss_cold and the p models end at 20} -1100 340 0 0 0.16 0.16 {layer=13}
T {the feedback pairs against the input
pairs set the thresholds near 0.62 VDD
rising and 0.40 VDD falling} -430 960 0 0 0.16 0.16 {layer=13}
T {minimum length, p twice the n width;
they drive the switch gates of both
ranges from the rails} 150 800 0 0 0.16 0.16 {layer=13}
N 0 260 600 260 {lab=AMP_OUT}
N 600 0 600 260 {lab=AMP_OUT}
N 600 260 600 820 {lab=AMP_OUT}
N 600 0 750 0 {lab=AMP_OUT}
N 600 820 750 820 {lab=AMP_OUT}
N 1830 0 1920 0 {lab=OUT}
N 1830 820 1920 820 {lab=OUT}
N 1920 0 1920 260 {lab=OUT}
N 1920 260 1920 820 {lab=OUT}
N 1920 260 2000 260 {lab=OUT}
N 740 -180 780 -180 {lab=RANGE_INV}
N 780 -180 840 -180 {lab=RANGE_INV}
N 840 -180 1110 -180 {lab=RANGE_INV}
N 1110 -180 1470 -180 {lab=RANGE_INV}
N 1470 -180 1530 -180 {lab=RANGE_INV}
N 1530 -180 1800 -180 {lab=RANGE_INV}
N 780 -180 780 -140 {lab=RANGE_INV}
N 1110 -180 1110 -140 {lab=RANGE_INV}
N 1470 -180 1470 -140 {lab=RANGE_INV}
N 1800 -180 1800 -140 {lab=RANGE_INV}
N 840 -180 840 -30 {lab=RANGE_INV}
N 840 -30 860 -30 {lab=RANGE_INV}
N 1530 -180 1530 -30 {lab=RANGE_INV}
N 1530 -30 1550 -30 {lab=RANGE_INV}
N 740 180 780 180 {lab=RANGE_BUF}
N 780 180 1110 180 {lab=RANGE_BUF}
N 1110 180 1470 180 {lab=RANGE_BUF}
N 1470 180 1800 180 {lab=RANGE_BUF}
N 780 140 780 180 {lab=RANGE_BUF}
N 1110 140 1110 180 {lab=RANGE_BUF}
N 1470 140 1470 180 {lab=RANGE_BUF}
N 1800 140 1800 180 {lab=RANGE_BUF}
N 750 -100 750 0 {lab=AMP_OUT}
N 750 0 750 100 {lab=AMP_OUT}
N 810 -100 810 0 {lab=net1}
N 810 0 810 100 {lab=net1}
N 810 0 900 0 {lab=net1}
N 900 0 1080 0 {lab=net1}
N 1080 -100 1080 0 {lab=net1}
N 1080 0 1080 100 {lab=net1}
N 900 -30 1010 -30 {lab=VSS}
N 900 -80 900 -60 {lab=VCM}
N 1140 -100 1140 0 {lab=NH}
N 1140 0 1140 100 {lab=NH}
N 1140 0 1260 0 {lab=NH}
N 1260 0 1300 0 {lab=NH}
N 1300 0 1440 0 {lab=NH}
N 1440 -100 1440 0 {lab=NH}
N 1440 0 1440 100 {lab=NH}
N 1300 -20 1300 0 {lab=NH}
N 1300 -100 1300 -80 {lab=IN}
N 1500 -100 1500 0 {lab=net2}
N 1500 0 1500 100 {lab=net2}
N 1500 0 1590 0 {lab=net2}
N 1590 0 1770 0 {lab=net2}
N 1770 -100 1770 0 {lab=net2}
N 1770 0 1770 100 {lab=net2}
N 1590 -30 1700 -30 {lab=VSS}
N 1590 -80 1590 -60 {lab=VCM}
N 1830 -100 1830 0 {lab=OUT}
N 1830 0 1830 100 {lab=OUT}
N 780 -100 780 -60 {lab=VDD}
N 1110 -100 1110 -60 {lab=VDD}
N 1470 -100 1470 -60 {lab=VDD}
N 1800 -100 1800 -60 {lab=VDD}
N 780 60 780 100 {lab=VSS}
N 1110 60 1110 100 {lab=VSS}
N 1470 60 1470 100 {lab=VSS}
N 1800 60 1800 100 {lab=VSS}
N 740 640 780 640 {lab=RANGE_BUF}
N 780 640 840 640 {lab=RANGE_BUF}
N 840 640 1110 640 {lab=RANGE_BUF}
N 1110 640 1470 640 {lab=RANGE_BUF}
N 1470 640 1530 640 {lab=RANGE_BUF}
N 1530 640 1800 640 {lab=RANGE_BUF}
N 780 640 780 680 {lab=RANGE_BUF}
N 1110 640 1110 680 {lab=RANGE_BUF}
N 1470 640 1470 680 {lab=RANGE_BUF}
N 1800 640 1800 680 {lab=RANGE_BUF}
N 840 640 840 790 {lab=RANGE_BUF}
N 840 790 860 790 {lab=RANGE_BUF}
N 1530 640 1530 790 {lab=RANGE_BUF}
N 1530 790 1550 790 {lab=RANGE_BUF}
N 740 1000 780 1000 {lab=RANGE_INV}
N 780 1000 1110 1000 {lab=RANGE_INV}
N 1110 1000 1470 1000 {lab=RANGE_INV}
N 1470 1000 1800 1000 {lab=RANGE_INV}
N 780 960 780 1000 {lab=RANGE_INV}
N 1110 960 1110 1000 {lab=RANGE_INV}
N 1470 960 1470 1000 {lab=RANGE_INV}
N 1800 960 1800 1000 {lab=RANGE_INV}
N 750 720 750 820 {lab=AMP_OUT}
N 750 820 750 920 {lab=AMP_OUT}
N 810 720 810 820 {lab=net3}
N 810 820 810 920 {lab=net3}
N 810 820 900 820 {lab=net3}
N 900 820 1080 820 {lab=net3}
N 1080 720 1080 820 {lab=net3}
N 1080 820 1080 920 {lab=net3}
N 900 790 1010 790 {lab=VSS}
N 900 740 900 760 {lab=VCM}
N 1140 720 1140 820 {lab=NL}
N 1140 820 1140 920 {lab=NL}
N 1140 820 1260 820 {lab=NL}
N 1260 820 1300 820 {lab=NL}
N 1300 820 1440 820 {lab=NL}
N 1440 720 1440 820 {lab=NL}
N 1440 820 1440 920 {lab=NL}
N 1300 800 1300 820 {lab=NL}
N 1300 720 1300 740 {lab=IN}
N 1500 720 1500 820 {lab=net4}
N 1500 820 1500 920 {lab=net4}
N 1500 820 1590 820 {lab=net4}
N 1590 820 1770 820 {lab=net4}
N 1770 720 1770 820 {lab=net4}
N 1770 820 1770 920 {lab=net4}
N 1590 790 1700 790 {lab=VSS}
N 1590 740 1590 760 {lab=VCM}
N 1830 720 1830 820 {lab=OUT}
N 1830 820 1830 920 {lab=OUT}
N 780 720 780 760 {lab=VDD}
N 1110 720 1110 760 {lab=VDD}
N 1470 720 1470 760 {lab=VDD}
N 1800 720 1800 760 {lab=VDD}
N 780 880 780 920 {lab=VSS}
N 1110 880 1110 920 {lab=VSS}
N 1470 880 1470 920 {lab=VSS}
N 1800 880 1800 920 {lab=VSS}
N 1100 330 1140 330 {lab=NH}
N 1170 350 1710 350 {lab=VSS}
N 1740 330 1740 410 {}
N 1170 390 1710 390 {lab=VSS}
N 1170 350 1170 390 {lab=VSS}
N 1120 370 1170 370 {lab=VSS}
N 1100 410 1140 410 {lab=IN}
N 1240 850 1240 910 {lab=VSS}
N 1220 880 1240 880 {lab=VSS}
N 1260 940 1260 960 {lab=IN}
N -1740 420 120 420 {lab=VDD}
N -1740 1100 120 1100 {lab=VSS}
N -1740 470 -600 470 {lab=RANGE}
N -1640 470 -1640 500 {lab=RANGE}
N -1640 980 -1420 980 {}
N -1420 500 -1200 500 {}
N -1680 530 -1680 1030 {lab=VDD}
N -1380 530 -1380 1030 {lab=VDD}
N -1160 530 -1160 1030 {lab=VDD}
N -600 470 -600 950 {lab=RANGE}
N -560 420 -560 440 {lab=VDD}
N -560 980 -560 1100 {lab=VSS}
N -560 620 -560 800 {}
N -560 560 -430 560 {}
N -370 560 -290 560 {}
N -560 860 -430 860 {}
N -370 860 -290 860 {}
N -400 600 -260 600 {}
N -400 820 -260 820 {}
N -400 600 -400 820 {}
N -560 710 -400 710 {}
N -400 710 -100 710 {}
N -100 650 -100 770 {}
N -60 420 -60 620 {lab=VDD}
N -60 800 -60 1100 {lab=VSS}
N -60 680 -60 740 {lab=RANGE_BUF}
N -60 710 80 710 {lab=RANGE_BUF}
N 80 650 80 770 {lab=RANGE_BUF}
N 120 420 120 620 {lab=VDD}
N 120 800 120 1100 {lab=VSS}
N 120 680 120 740 {lab=RANGE_INV}
N 120 710 220 710 {lab=RANGE_INV}
C {ipin.sym} 0 260 0 0 {name=p3 lab=AMP_OUT sim_pinnumber=3}
C {iopin.sym} 0 320 0 1 {name=p4 lab=IN sim_pinnumber=4}
C {ipin.sym} 0 370 0 0 {name=p5 lab=VCM sim_pinnumber=5}
C {opin.sym} 2000 260 0 0 {name=p6 lab=OUT sim_pinnumber=6}
C {lab_pin.sym} 740 -180 0 0 {name=l3 sig_type=std_logic lab=RANGE_INV}
C {lab_pin.sym} 740 180 0 0 {name=l4 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 740 640 0 0 {name=l5 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 740 1000 0 0 {name=l6 sig_type=std_logic lab=RANGE_INV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -120 3 1 {name=MF1HIP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 120 1 1 {name=MF1HIN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -30 2 1 {name=MFSHI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -80 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 -120 3 1 {name=MF2HIP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 120 1 1 {name=MF2HIN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -50 0 0 {name=CHI model=cap_mim_m3_1 W=24.85 L=24.85 MF=4 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_wire.sym} 1430 0 0 0 {name=l12 sig_type=std_logic lab=NH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1470 -120 1 0 {name=MS1HIP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1470 120 3 0 {name=MS1HIN L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1570 -30 2 1 {name=MSSHI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 -80 0 1 {name=l14 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -120 1 0 {name=MS2HIP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 3 0 {name=MS2HIN L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 -60 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 -60 3 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -60 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -60 3 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 60 3 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 60 3 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 60 3 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 60 3 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 700 3 1 {name=MF1LOP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 940 1 1 {name=MF1LON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 790 2 1 {name=MFSLO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 790 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 740 0 1 {name=l24 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 700 3 1 {name=MF2LOP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 940 1 1 {name=MF2LON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 770 0 0 {name=CLO model=cap_mim_m3_1 W=28.715 L=28.715 MF=9 spiceprefix=X}
C {lab_pin.sym} 1300 720 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_wire.sym} 1430 820 0 0 {name=l28 sig_type=std_logic lab=NL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1470 700 1 0 {name=MS1LOP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1470 940 3 0 {name=MS1LON L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1570 790 2 1 {name=MSSLO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 790 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 740 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 1 0 {name=MS2LOP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 940 3 0 {name=MS2LON L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 760 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 760 3 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 760 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 760 3 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 880 3 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 880 3 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 880 3 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 880 3 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1170 330 3 0 {name=RHI1 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1230 330 3 0 {name=RHI2 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1290 330 3 0 {name=RHI3 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 330 3 0 {name=RHI4 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 330 3 0 {name=RHI5 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1470 330 3 0 {name=RHI6 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 330 3 0 {name=RHI7 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1590 330 3 0 {name=RHI8 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1650 330 3 0 {name=RHI9 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 330 3 0 {name=RHI10 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 410 1 0 {name=RHI11 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1650 410 1 0 {name=RHI12 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1590 410 1 0 {name=RHI13 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 410 1 0 {name=RHI14 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1470 410 1 0 {name=RHI15 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1410 410 1 0 {name=RHI16 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 410 1 0 {name=RHI17 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1290 410 1 0 {name=RHI18 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1230 410 1 0 {name=RHI19 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 410 1 0 {name=RHI20 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 330 0 0 {name=l9 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1100 410 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1120 370 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 850 0 0 {name=RLO1 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 910 0 0 {name=RLO2 W=0.35 L=200.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 960 0 0 {name=l49 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 880 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {iopin.sym} -1740 420 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -1740 1100 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -1740 470 0 0 {name=p7 lab=RANGE sim_pinnumber=7}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 530 0 0 {name=MPD1 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 590 0 0 {name=MPD2 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 650 0 0 {name=MPD3 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 710 0 0 {name=MPD4 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 770 0 0 {name=MPD5 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 830 0 0 {name=MPD6 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 890 0 0 {name=MPD7 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1660 950 0 0 {name=MPD8 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 950 0 1 {name=MPD9 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 890 0 1 {name=MPD10 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 830 0 1 {name=MPD11 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 770 0 1 {name=MPD12 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 710 0 1 {name=MPD13 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 650 0 1 {name=MPD14 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 590 0 1 {name=MPD15 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1400 530 0 1 {name=MPD16 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 530 0 1 {name=MPD17 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 590 0 1 {name=MPD18 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 650 0 1 {name=MPD19 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 710 0 1 {name=MPD20 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 770 0 1 {name=MPD21 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 830 0 1 {name=MPD22 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 890 0 1 {name=MPD23 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1180 950 0 1 {name=MPD24 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1680 1030 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1380 1030 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1160 1030 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -580 470 0 0 {name=MSTP1 L=12 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -580 530 0 0 {name=MSTP2 L=12 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -580 590 0 0 {name=MSTP3 L=2 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -580 830 0 0 {name=MSTN3 L=2 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -580 890 0 0 {name=MSTN2 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -580 950 0 0 {name=MSTN1 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -400 580 3 0 {name=MSTPF1 L=17 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -260 580 3 0 {name=MSTPF2 L=17 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -400 840 1 0 {name=MSTNF1 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -260 840 1 0 {name=MSTNF2 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 560 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 860 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} -80 650 0 0 {name=MBUFP L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -80 770 0 0 {name=MBUFN L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 650 0 0 {name=MINVP L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 770 0 0 {name=MINVN L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 710 0 0 {name=l48 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 220 710 0 1 {name=l51 sig_type=std_logic lab=RANGE_INV}
C {sky130_fd_pr/nfet3_01v8.sym} -960 950 0 1 {name=MPD25 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 890 0 1 {name=MPD26 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 830 0 1 {name=MPD27 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 770 0 1 {name=MPD28 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 710 0 1 {name=MPD29 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 650 0 1 {name=MPD30 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 590 0 1 {name=MPD31 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 530 0 1 {name=MPD32 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 530 0 1 {name=MPD33 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 590 0 1 {name=MPD34 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 650 0 1 {name=MPD35 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 710 0 1 {name=MPD36 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 770 0 1 {name=MPD37 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 830 0 1 {name=MPD38 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 890 0 1 {name=MPD39 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -740 950 0 1 {name=MPD40 L=17 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1200 980 -980 980 {}
N -980 500 -760 500 {}
N -760 980 -760 1100 {lab=VSS}
N -940 530 -940 1030 {lab=VDD}
N -720 530 -720 1030 {lab=VDD}
C {lab_pin.sym} -940 1030 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 1030 0 1 {name=l53 sig_type=std_logic lab=VDD}
