v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RANGE input} 60 -230 0 0 0.3 0.3 {}
T {low Vt against the long n device,
so the input switches at 0.57 to
0.76 VDD and reads VDD/2 as low} 180 -200 0 0 0.16 0.16 {layer=13}
T {static, twice the n width} 400 -165 0 0 0.16 0.16 {layer=13}
T {L = 15 keeps VDD/2 at the
input under 1 uA; at W = 0.42
the model of L = 20 is singular
at zero bias at ss_cold} 200 140 0 0 0.16 0.16 {layer=13}
T {static, minimum length} 400 140 0 0 0.16 0.16 {layer=13}
T {gates at VDD, two L = 15 in
series: a floating pad reads as
the low range, which never clips,
for 2 uA from a RANGE held high} 0 140 0 0 0.16 0.16 {layer=13}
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
T {top plate on IN, bottom plate on the
driven node, a first guess until the
loop bench sets it} 1150 -160 0 0 0.16 0.16 {layer=13}
T {W at the 0.35 minimum for the least poly
and substrate capacitance, L trimmed in a
tt DC run to the nominal value} 1150 115 0 0 0.16 0.16 {layer=13}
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
T {low range (RANGE low)} 750 240 0 0 0.3 0.3 {}
T {inner gates have their drains on the node, one diffusion strip fewer,
so less junction leakage flows from an idle node into IN} 1110 245 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 750 290 0 0 0.16 0.16 {layer=13}
T {twice the n width because it
carries the top of the swing} 1080 290 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1440 290 0 0 0.16 0.16 {layer=13}
T {the well at VDD starves it near 0.85 V,
so 3x the n width keeps the pair under 1 k} 1770 290 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 830 540 0 0 0.16 0.16 {layer=13}
T {standard Vt, minimum length,
holds an idle midpoint within
1 uV of VCM at ff_hot} 1520 540 0 0 0.16 0.16 {layer=13}
T {top plate on IN, bottom plate on the
driven node, a first guess until the
loop bench sets it} 1150 360 0 0 0.16 0.16 {layer=13}
T {W at the 0.35 minimum for the least poly
and substrate capacitance, L trimmed in a
tt DC run to the nominal value} 1150 635 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 750 710 0 0 0.16 0.16 {layer=13}
T {two gates in series stay under 5 k
from 0.12 to 0.88 V at ss_cold (2.6 k)} 1080 710 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1440 710 0 0 0.16 0.16 {layer=13}
T {carries the low half, kept narrow
because its drain junction leaks
from an idle node} 1770 710 0 0 0.16 0.16 {layer=13}
T {wire estimates} 0 410 0 0 0.3 0.3 {}
N 0 -120 260 -120 {lab=VDD}
N 260 -120 350 -120 {lab=VDD}
N 350 -120 460 -120 {lab=VDD}
N 460 -120 550 -120 {lab=VDD}
N 260 -120 260 -90 {lab=VDD}
N 260 -60 350 -60 {lab=VDD}
N 350 -120 350 -60 {lab=VDD}
N 460 -120 460 -90 {lab=VDD}
N 460 -60 550 -60 {lab=VDD}
N 550 -120 550 -60 {lab=VDD}
N 0 120 80 120 {lab=VSS}
N 80 120 170 120 {lab=VSS}
N 170 120 260 120 {lab=VSS}
N 260 120 350 120 {lab=VSS}
N 350 120 460 120 {lab=VSS}
N 460 120 550 120 {lab=VSS}
N 80 30 170 30 {lab=VSS}
N 80 90 170 90 {lab=VSS}
N 170 30 170 90 {lab=VSS}
N 170 90 170 120 {lab=VSS}
N 260 90 260 120 {lab=VSS}
N 260 60 350 60 {lab=VSS}
N 350 60 350 120 {lab=VSS}
N 460 90 460 120 {lab=VSS}
N 460 60 550 60 {lab=VSS}
N 550 60 550 120 {lab=VSS}
N 0 0 80 0 {lab=RANGE}
N 80 0 200 0 {lab=RANGE}
N 200 -60 200 0 {lab=RANGE}
N 200 0 200 60 {lab=RANGE}
N 200 -60 220 -60 {lab=RANGE}
N 200 60 220 60 {lab=RANGE}
N 260 -30 260 0 {lab=RANGE_INV}
N 260 0 260 30 {lab=RANGE_INV}
N 260 0 400 0 {lab=RANGE_INV}
N 400 -60 400 0 {lab=RANGE_INV}
N 400 0 400 60 {lab=RANGE_INV}
N 400 -60 420 -60 {lab=RANGE_INV}
N 400 60 420 60 {lab=RANGE_INV}
N 460 -30 460 0 {lab=RANGE_BUF}
N 460 0 460 30 {lab=RANGE_BUF}
N 460 0 480 0 {lab=RANGE_BUF}
N 0 260 600 260 {lab=AMP_OUT}
N 600 0 600 260 {lab=AMP_OUT}
N 600 260 600 520 {lab=AMP_OUT}
N 600 0 750 0 {lab=AMP_OUT}
N 600 520 750 520 {lab=AMP_OUT}
N 1830 0 1920 0 {lab=OUT}
N 1830 520 1920 520 {lab=OUT}
N 1920 0 1920 260 {lab=OUT}
N 1920 260 1920 520 {lab=OUT}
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
N 1260 0 1260 20 {lab=NH}
N 1260 80 1260 100 {lab=IN}
N 1220 50 1240 50 {lab=VSS}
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
N 740 340 780 340 {lab=RANGE_BUF}
N 780 340 840 340 {lab=RANGE_BUF}
N 840 340 1110 340 {lab=RANGE_BUF}
N 1110 340 1470 340 {lab=RANGE_BUF}
N 1470 340 1530 340 {lab=RANGE_BUF}
N 1530 340 1800 340 {lab=RANGE_BUF}
N 780 340 780 380 {lab=RANGE_BUF}
N 1110 340 1110 380 {lab=RANGE_BUF}
N 1470 340 1470 380 {lab=RANGE_BUF}
N 1800 340 1800 380 {lab=RANGE_BUF}
N 840 340 840 490 {lab=RANGE_BUF}
N 840 490 860 490 {lab=RANGE_BUF}
N 1530 340 1530 490 {lab=RANGE_BUF}
N 1530 490 1550 490 {lab=RANGE_BUF}
N 740 700 780 700 {lab=RANGE_INV}
N 780 700 1110 700 {lab=RANGE_INV}
N 1110 700 1470 700 {lab=RANGE_INV}
N 1470 700 1800 700 {lab=RANGE_INV}
N 780 660 780 700 {lab=RANGE_INV}
N 1110 660 1110 700 {lab=RANGE_INV}
N 1470 660 1470 700 {lab=RANGE_INV}
N 1800 660 1800 700 {lab=RANGE_INV}
N 750 420 750 520 {lab=AMP_OUT}
N 750 520 750 620 {lab=AMP_OUT}
N 810 420 810 520 {lab=net3}
N 810 520 810 620 {lab=net3}
N 810 520 900 520 {lab=net3}
N 900 520 1080 520 {lab=net3}
N 1080 420 1080 520 {lab=net3}
N 1080 520 1080 620 {lab=net3}
N 900 490 1010 490 {lab=VSS}
N 900 440 900 460 {lab=VCM}
N 1140 420 1140 520 {lab=NL}
N 1140 520 1140 620 {lab=NL}
N 1140 520 1260 520 {lab=NL}
N 1260 520 1300 520 {lab=NL}
N 1300 520 1440 520 {lab=NL}
N 1440 420 1440 520 {lab=NL}
N 1440 520 1440 620 {lab=NL}
N 1260 520 1260 540 {lab=NL}
N 1260 600 1260 620 {lab=IN}
N 1220 570 1240 570 {lab=VSS}
N 1300 500 1300 520 {lab=NL}
N 1300 420 1300 440 {lab=IN}
N 1500 420 1500 520 {lab=net4}
N 1500 520 1500 620 {lab=net4}
N 1500 520 1590 520 {lab=net4}
N 1590 520 1770 520 {lab=net4}
N 1770 420 1770 520 {lab=net4}
N 1770 520 1770 620 {lab=net4}
N 1590 490 1700 490 {lab=VSS}
N 1590 440 1590 460 {lab=VCM}
N 1830 420 1830 520 {lab=OUT}
N 1830 520 1830 620 {lab=OUT}
N 780 420 780 460 {lab=VDD}
N 1110 420 1110 460 {lab=VDD}
N 1470 420 1470 460 {lab=VDD}
N 1800 420 1800 460 {lab=VDD}
N 780 580 780 620 {lab=VSS}
N 1110 580 1110 620 {lab=VSS}
N 1470 580 1470 620 {lab=VSS}
N 1800 580 1800 620 {lab=VSS}
N 40 460 40 480 {lab=AMP_OUT}
N 150 460 150 480 {lab=IN}
N 260 460 260 480 {lab=OUT}
N 370 460 370 480 {lab=NH}
N 480 460 480 480 {lab=NL}
N 40 540 40 560 {lab=VSS}
N 150 540 150 560 {lab=VSS}
N 260 540 260 560 {lab=VSS}
N 370 540 370 560 {lab=VSS}
N 480 540 480 560 {lab=VSS}
N 20 560 40 560 {lab=VSS}
N 40 560 150 560 {lab=VSS}
N 150 560 260 560 {lab=VSS}
N 260 560 370 560 {lab=VSS}
N 370 560 480 560 {lab=VSS}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 0 120 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} 0 260 0 0 {name=p3 lab=AMP_OUT sim_pinnumber=3}
C {iopin.sym} 0 320 0 1 {name=p4 lab=IN sim_pinnumber=4}
C {ipin.sym} 0 370 0 0 {name=p5 lab=VCM sim_pinnumber=5}
C {opin.sym} 2000 260 0 0 {name=p6 lab=OUT sim_pinnumber=6}
C {ipin.sym} 0 0 0 0 {name=p7 lab=RANGE sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -60 0 0 {name=MINV1P L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MINV1N L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MINV2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 60 0 0 {name=MINV2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 30 0 0 {name=MPD1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 90 0 0 {name=MPD2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 90 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 390 0 0 0 {name=l1 sig_type=std_logic lab=RANGE_INV}
C {lab_pin.sym} 480 0 0 1 {name=l2 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 740 -180 0 0 {name=l3 sig_type=std_logic lab=RANGE_INV}
C {lab_pin.sym} 740 180 0 0 {name=l4 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 740 340 0 0 {name=l5 sig_type=std_logic lab=RANGE_BUF}
C {lab_pin.sym} 740 700 0 0 {name=l6 sig_type=std_logic lab=RANGE_INV}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -120 3 1 {name=MF1HIP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 120 1 1 {name=MF1HIN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -30 2 1 {name=MFSHI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -80 0 1 {name=l8 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 -120 3 1 {name=MF2HIP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 120 1 1 {name=MF2HIN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1260 50 0 0 {name=RHI W=0.35 L=4019.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 100 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 50 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -50 0 0 {name=CHI model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 3 1 {name=MF1LOP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 640 1 1 {name=MF1LON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 490 2 1 {name=MFSLO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 490 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 440 0 1 {name=l24 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1110 400 3 1 {name=MF2LOP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1110 640 1 1 {name=MF2LON L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1260 570 0 0 {name=RLO W=0.35 L=401.065 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 620 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 570 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 470 0 0 {name=CLO model=cap_mim_m3_1 W=86.45 L=86.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 420 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_wire.sym} 1430 520 0 0 {name=l28 sig_type=std_logic lab=NL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1470 400 1 0 {name=MS1LOP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1470 640 3 0 {name=MS1LON L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1570 490 2 1 {name=MSSLO L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 440 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 1 0 {name=MS2LOP L=0.35 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 640 3 0 {name=MS2LON L=0.15 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 460 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 460 3 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 460 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 460 3 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 580 3 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 580 3 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 580 3 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 580 3 1 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} 40 510 0 0 {name=CWAMPOUT value=30f}
C {capa.sym} 150 510 0 0 {name=CWIN value=30f}
C {capa.sym} 260 510 0 0 {name=CWOUT value=30f}
C {capa.sym} 370 510 0 0 {name=CWNH value=20f}
C {capa.sym} 480 510 0 0 {name=CWNL value=20f}
C {lab_pin.sym} 40 460 0 0 {name=l39 sig_type=std_logic lab=AMP_OUT}
C {lab_pin.sym} 150 460 0 0 {name=l40 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 460 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 370 460 0 0 {name=l42 sig_type=std_logic lab=NH}
C {lab_pin.sym} 480 460 0 0 {name=l43 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 560 0 0 {name=l44 sig_type=std_logic lab=VSS}
