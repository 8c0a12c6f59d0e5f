fw_tia settling after RANGE is switched under a square wave
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
.param to_high_range=1
.param field_kvm=20
.param full_scale={3.815p*1000*field_kvm}
.param period={1/30}
.param delay=0.5m
.param change_time={delay + period + period/8}
.param range_edge=10n
.param reference=0
.param final_level={to_high_range > 0.5 ? 1 : 0}
.param first_level={reference > 0.5 ? final_level : 1 - final_level}
.csparam to_high_range={to_high_range}
.csparam field_kvm={field_kvm}
.csparam period={period}
.csparam change_time={change_time}

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k

* the reference run holds RANGE at its final level from the start
vrange range_source 0 pwl(0 0 1u {first_level*vdd} {change_time} {first_level*vdd} {change_time+range_edge} {final_level*vdd})
rrange range_source range 1k
cpad range 0 1p

isensor 0 in pulse({-full_scale} {full_scale} {delay} 100u 100u {period/2-100u} {period})
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

* trapezoidal integration rings on the switch-gate nets for milliseconds after a
* range edge at a 2 us step (RANGE_BUF 18 mV below VSS, 18 uA through its
* inverter), so the range benches integrate with gear
.option method=gear

.control
let run_end = change_time + 2*period
let last_start = run_end - period

* the final range alone, then the change
save v(out)
alterparam reference=1
reset
tran 2u $&run_end 0 2u
linearize v(out)
set reference_plot = $curplot
let out_mv = v(out)*1e3
meas tran reference_max_mv max out_mv from=$&last_start to=$&run_end
meas tran reference_min_mv min out_mv from=$&last_start to=$&run_end
let reference_peak_mv = (reference_max_mv - reference_min_mv)/2

alterparam reference=0
reset
tran 2u $&run_end 0 2u
linearize v(out)

* settled once the output stays within 1% of the final range's own peak,
* taken from the reference waveform, edges included
let out_mv = v(out)*1e3
let band_mv = {$reference_plot}.reference_peak_mv/100
let difference_mv = abs(out_mv - {$reference_plot}.out_mv)
meas tran settled_at when difference_mv=band_mv cross=last from=$&change_time to=$&run_end
meas tran deviation_mv max difference_mv from=$&change_time to=$&run_end
let final_difference_mv = difference_mv[length(difference_mv) - 1]
let settled = final_difference_mv lt band_mv
let settling_us = (settled_at - change_time)*1e6
let reference_peak_mv = {$reference_plot}.reference_peak_mv
echo "reference_peak_mv = $&reference_peak_mv"
echo "settled = $&settled"
echo "settling_us = $&settling_us"
.endc
.end
