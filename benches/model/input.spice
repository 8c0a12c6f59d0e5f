fw_tia capacitance at IN, amplifier biased and its output held still
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/fw_amplifier.spice

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 {vdd}
rrange range_source range 1k

iprobe 0 in dc 0 ac 1
csensor in 0 100p

xamp vdd 0 vcm in amp_out fw_amplifier
xfb vdd 0 amp_out in vcm out range fw_feedback

* 1 F closes the loop at DC only, so NH and AMP_OUT are AC grounds
cstill amp_out 0 1

cload out 0 10p
rload out 0 1meg

.control
set num_threads=1
save v(in) v(vdd) v(xamp.vbn) v(xamp.vbp)
let frequency = 10e3
op
* A dead bias core leaves VBN near VSS and VBP near VDD. A live one holds
* VBN above 0.5 V and VBP at least 0.35 V below VDD at every corner.
let vbn_v = v(xamp.vbn)
let vbp_drop_v = v(vdd) - v(xamp.vbp)
let input_error_mv = (v(in) - 0.5)*1e3
echo "vbn_v = $&vbn_v"
echo "vbp_drop_v = $&vbp_drop_v"
echo "input_error_mv = $&input_error_mv"
if vbn_v < 0.3 or vbp_drop_v < 0.2 or abs(input_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

* everything at IN to ground, with the feedback capacitance still in
ac lin 1 $&frequency $&frequency
let c_node_f = imag(1/v(in))/(2*pi*frequency)
echo "c_node_f = $&c_node_f"
.endc
.end
