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
save v(in) @m.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let frequency = 10e3
op
let bias_ua = @m.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let input_error_mv = (v(in) - 0.5)*1e3
echo "bias_ua = $&bias_ua"
echo "input_error_mv = $&input_error_mv"
if bias_ua < 0.5 or abs(input_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

* everything at IN to ground, with the feedback capacitance still in
ac lin 1 $&frequency $&frequency
let c_node_f = imag(1/v(in))/(2*pi*frequency)
echo "c_node_f = $&c_node_f"
.endc
.end
