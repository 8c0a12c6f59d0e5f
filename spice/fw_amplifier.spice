.subckt fw_amplifier VDD VSS INP INN AMP_OUT
xbias VDD VSS VBP VBPC VBNC VBN VABP VABN fw_bias
xin VDD VSS INP INN VBP VBPC VBNC VBN VABP VABN GP GN fw_input_stage
xout VDD VSS VABP VABN GP GN AMP_OUT fw_output_stage

* wire loads between the leaves, 0.1 fF/um of their lengths in the floorplan
cvbp VBP VSS 4f
cvbpc VBPC VSS 4f
cvbnc VBNC VSS 4f
cvbn VBN VSS 4f
cvabp VABP VSS 15f
cvabn VABN VSS 15f
cgp GP VSS 2f
cgn GN VSS 2f
camp_out AMP_OUT VSS 25f
.ends fw_amplifier
