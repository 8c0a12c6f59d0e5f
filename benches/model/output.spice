fw_amplifier output swing and slew, open loop with the rated load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/fw_amplifier.spice

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k

* 100 mV of overdrive either way, with 50 ns edges
vinput input_source 0 pwl(0 0.6 2u 0.6 2.05u 0.4 20u 0.4 20.05u 0.6 38u 0.6)
rinput input_source inn 1k

xamp vdd 0 vcm inn amp_out fw_amplifier

cload amp_out 0 10p
rload amp_out 0 1meg

.control
set num_threads=1
save v(amp_out) v(vdd) v(xamp.vbn) v(xamp.vbp)
op
* A dead bias core leaves VBN near VSS and VBP near VDD. A live one holds
* VBN above 0.5 V and VBP at least 0.35 V below VDD at every corner.
let vbn_v = v(xamp.vbn)
let vbp_drop_v = v(vdd) - v(xamp.vbp)
echo "vbn_v = $&vbn_v"
echo "vbp_drop_v = $&vbp_drop_v"
if vbn_v < 0.3 or vbp_drop_v < 0.2
  echo "operating point rejected"
  quit 1
end

tran 20n 38u 0 20n
meas tran high_plateau avg v(amp_out) from=18u to=20u
meas tran low_plateau avg v(amp_out) from=36u to=38u
let out_high_v = high_plateau
let out_low_v = low_plateau

* The amplifier is compensated for the noise gain of the closed loop and rings
* as a follower, so its slew is taken here, from 30% to 70% of the open-loop swing.
let low_level = out_low_v + 0.3*(out_high_v - out_low_v)
let high_level = out_low_v + 0.7*(out_high_v - out_low_v)
meas tran rise_start when v(amp_out)=$&low_level rise=1
meas tran rise_end when v(amp_out)=$&high_level rise=1
meas tran fall_start when v(amp_out)=$&high_level fall=1
meas tran fall_end when v(amp_out)=$&low_level fall=1
let rise_v_per_s = (high_level - low_level)/(rise_end - rise_start)
let fall_v_per_s = (high_level - low_level)/(fall_end - fall_start)
let slew_v_per_s = rise_v_per_s
if fall_v_per_s < rise_v_per_s
  let slew_v_per_s = fall_v_per_s
end
echo "rise_v_per_s = $&rise_v_per_s"
echo "fall_v_per_s = $&fall_v_per_s"
echo "slew_v_per_s = $&slew_v_per_s"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
.endc
.end
