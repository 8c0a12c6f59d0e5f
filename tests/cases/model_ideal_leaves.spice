* ideal leaves with known answers for the decks in benches/model

* VBN 0.5 V and VBP 0.5 V below VDD, or a dead core with ideal_bias=0
.subckt fw_bias VDD VSS VBP VBPC VBNC VBN VABP VABN
vvbp VDD VBP {0.5*ideal_bias}
vvbn VBN VSS {0.5*ideal_bias}
rvbpc VBPC VSS 1meg
rvbnc VBNC VSS 1meg
rvabp VABP VSS 1meg
rvabn VABN VSS 1meg
.ends fw_bias

* A0 = 100u * 1g = 1e5, pole 31.83 Hz (GBW 3.183 MHz), offset 1 mV,
* slew 5 uA / 5 pF = 1 V/us, 3 pF at INN
.subckt fw_input_stage VDD VSS INP INN VBP VBPC VBNC VBN VABP VABN GP GN
cinput INN VSS 3p
vreference reference VSS 0.5
bstage VSS GP i = max(min(100u*(v(INP, INN) + 1m), 5u), -5u)
rstage GP reference 1g
cstage GP reference 5p

* The stage's 5 uA carries GP 5 mV past each clamp, to 1.705 and 0.095 V.
* A stiffer clamp defeats ngspice's gmin stepping.
bclamp GP VSS i = 1m*max(v(GP, VSS) - 1.7, 0) + 1m*min(v(GP, VSS) - 0.1, 0)
vgn GN GP 0
.ends fw_input_stage

* second pole at 2 MHz, unity gain, 1 ohm out
.subckt fw_output_stage VDD VSS VABP VABN GP GN AMP_OUT
epole pole_in VSS GP VSS 1
rpole pole_in pole_out 1k
cpole pole_out VSS {1/(2*3.141592653589793*1e3*2e6)}
ebuffer buffer VSS pole_out VSS 1
rout buffer AMP_OUT 1
.ends fw_output_stage

* 4 Mohm || 5 pF high, 400 kohm || 15 pF low, RANGE high for the high range.
* The switches are conductances of 1000 S on and 1e-12 S off: ngspice's own
* switch (sw) stays open in an ac analysis.
.subckt fw_feedback VDD VSS AMP_OUT IN VCM OUT RANGE
bforcehi AMP_OUT NH i = v(AMP_OUT, NH)*(v(RANGE, VSS) > 0.9 ? 1e3 : 1e-12)
bsensehi NH OUT i = v(NH, OUT)*(v(RANGE, VSS) > 0.9 ? 1e3 : 1e-12)
bforcelo AMP_OUT NL i = v(AMP_OUT, NL)*(v(RANGE, VSS) > 0.9 ? 1e-12 : 1e3)
bsenselo NL OUT i = v(NL, OUT)*(v(RANGE, VSS) > 0.9 ? 1e-12 : 1e3)
rhi IN NH 4meg
chi IN NH 5p
rlo IN NL 400k
clo IN NL 15p
.ends fw_feedback
