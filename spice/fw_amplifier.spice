.subckt fw_amplifier VDD VSS INP INN AMP_OUT
xbias VDD VSS VBP VBPC VBNC VBN VABP VABN fw_bias
xin VDD VSS INP INN VBP VBPC VBNC VBN VABP VABN GP GN fw_input_stage
xout VDD VSS VABP VABN GP GN AMP_OUT fw_output_stage

* wire loads between the leaves, 0.1 fF/um of their lengths in the floorplan
cvbp VBP VSS 12f
cvbpc VBPC VSS 8f
cvbnc VBNC VSS 10f
cvbn VBN VSS 14f
cvabp VABP VSS 20f
cvabn VABN VSS 26f
cgp GP VSS 1f
cgn GN VSS 1f
camp_out AMP_OUT VSS 33f
.ends fw_amplifier
