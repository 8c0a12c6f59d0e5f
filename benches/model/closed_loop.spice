fw_tia square wave at 10 kV/m in the high range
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
vrange range_source 0 pwl(0 0 1u {high_range*vdd})
rrange range_source range 1k

* sensor draws current out of IN until the first rising edge
isensor 0 in pulse({-full_scale} {full_scale} {delay} 100u 100u {period/2-100u} {period})
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
let last_start = delay + period
let last_end = delay + 2*period

save v(out)
tran 10u $&last_end 0 20u
meas tran out_max_v max v(out) from=$&last_start to=$&last_end
meas tran out_min_v min v(out) from=$&last_start to=$&last_end
let transistor_peak_v = (out_max_v - out_min_v)/2
* enough digits for an agreement well under 0.01%
set numdgt=9
print transistor_peak_v
.endc
.end
