fw_tia square wave at 10 kV/m in the high range and 100 kV/m in the low range
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
.param high_range=1
.param field_kvm=10
.param full_scale={3.815p*1000*field_kvm}
.param period={1/30}
.param delay=0.5m
.csparam period={period}
.csparam delay={delay}

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 {high_range*vdd}
rrange range_source range 1k

* sensor draws current out of IN until the first rising edge
isensor 0 in pulse({-full_scale} {full_scale} {delay} 100u 100u {period/2-100u} {period})
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
set num_threads=1
set numdgt=9
let first_edge = delay
let period_end = delay + period
save v(out)

* The run starts from the operating point with the sensor current held, so
* the period from the first rising edge is compared without a settling period.
* Every time point is written, and the 2 us step resolves the edges.
tran 10u $&period_end 0 2u
meas tran out_max_v max v(out) from=$&first_edge to=$&period_end
meas tran out_min_v min v(out) from=$&first_edge to=$&period_end
let transistor_peak_v = (out_max_v - out_min_v)/2
print transistor_peak_v
wrdata closed_loop_high.txt v(out)

alterparam high_range=0
alterparam field_kvm=100
reset
tran 10u $&period_end 0 2u
wrdata closed_loop_low.txt v(out)
.endc
.end
