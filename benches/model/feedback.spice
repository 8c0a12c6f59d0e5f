fw_feedback transimpedance and feedback capacitance in both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 {vdd}
rrange range_source range 1k

* amplifier output, and IN held at VCM as the closed loop holds it
vdrive drive 0 dc 0.5 ac 1
rdrive drive amp_out 100
vhold hold 0 0.5
rhold hold in 1k

xfb vdd 0 amp_out in vcm out range fw_feedback

cload out 0 10p
rload out 0 1meg

.control
set num_threads=1
save v(out) v(in) v(hold) v(xfb.nh) v(xfb.nl)

* Drive points sit at the output plateaus of 10 kV/m in the high range. IN moves
* by the drop across rhold, so its own change is taken out of the output's.
let frequency = 10e3
dc vdrive 0.35 0.65 0.15
let current = (v(in) - v(hold))/1k
let rf_hi_ohm = ((v(out)[2] - v(in)[2]) - (v(out)[0] - v(in)[0]))/(current[2] - current[0])
echo "rf_hi_ohm = $&rf_hi_ohm"
ac lin 1 $&frequency $&frequency
let cf_hi_f = imag((v(in) - v(hold))/1k/(v(xfb.nh) - v(in)))/(2*pi*frequency)
echo "cf_hi_f = $&cf_hi_f"

alter vrange dc=0
dc vdrive 0.35 0.65 0.15
let current = (v(in) - v(hold))/1k
let rf_lo_ohm = ((v(out)[2] - v(in)[2]) - (v(out)[0] - v(in)[0]))/(current[2] - current[0])
echo "rf_lo_ohm = $&rf_lo_ohm"
ac lin 1 $&frequency $&frequency
let cf_lo_f = imag((v(in) - v(hold))/1k/(v(xfb.nl) - v(in)))/(2*pi*frequency)
echo "cf_lo_f = $&cf_lo_f"
.endc
.end
