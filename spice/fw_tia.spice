.subckt fw_tia VDD VSS IN VCM RANGE OUT
xamp VDD VSS VCM IN AMP_OUT fw_amplifier
xfb VDD VSS AMP_OUT IN VCM OUT RANGE fw_feedback

* wire loads between the leaves and to the pins, 0.1 fF/um of the floorplan
cin IN VSS 16f
cvcm VCM VSS 33f
cout OUT VSS 5f
crange RANGE VSS 2f
.ends fw_tia
