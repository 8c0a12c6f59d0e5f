fw_tia recovery from a square-wave overload, high range
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
.param overload=20
.param overload_periods=2
.param full_scale={3.815p*1000*20}
.param period={1/30}
.param delay=0.5m
.param edge=100u
.param switch_time={delay + overload_periods*period}
.param reference=0
.param excess={reference > 0.5 ? 0 : (overload - 1)*full_scale}
.csparam overload={overload}
.csparam full_scale={full_scale}
.csparam period={period}
.csparam delay={delay}
.csparam switch_time={switch_time}

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 pwl(0 0 1u {vdd})
rrange range_source range 1k

* The sensor is a full-scale square wave plus an excess square wave about its
* own offset, which stops after overload_periods periods. Their edges coincide,
* so the sum drops to full scale at switch_time.
isensor 0 in pulse({-full_scale} {full_scale} {delay} {edge} {edge} {period/2-edge} {period})
iexcess 0 in pulse(0 {2*excess} {delay} {edge} {edge} {period/2-edge} {period} {overload_periods})
ioffset 0 in pulse({-excess} 0 {switch_time} {edge} {edge} 1 2)
csensor in 0 100p

* pad clamps for the excess once IN leaves the supplies
xclamp_low in 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xclamp_high in vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
let run_end = switch_time + 2*period
let last_start = run_end - period

* full scale alone, then the overload
save v(out)
alterparam reference=1
reset
tran 10u $&run_end 0 2u
linearize v(out)
set reference_plot = $curplot
let out_mv = v(out)*1e3
meas tran reference_max_mv max out_mv from=$&last_start to=$&run_end
meas tran reference_min_mv min out_mv from=$&last_start to=$&run_end
let reference_peak_mv = (reference_max_mv - reference_min_mv)/2

alterparam reference=0
reset
tran 10u $&run_end 0 2u
linearize v(out)
let out_mv = v(out)*1e3
meas tran overload_max_mv max out_mv from=$&delay to=$&switch_time
meas tran overload_min_mv min out_mv from=$&delay to=$&switch_time

* recovered once the output stays within 1% of the full-scale peak of the
* reference waveform, edges included
let band_mv = {$reference_plot}.reference_peak_mv/100
let difference_mv = abs(out_mv - {$reference_plot}.out_mv)
meas tran settled_at when difference_mv=band_mv cross=last from=$&switch_time to=$&run_end
let final_difference_mv = difference_mv[length(difference_mv) - 1]
let recovered = final_difference_mv lt band_mv
let recovery_ms = (settled_at - switch_time)*1e3
let reference_peak_mv = {$reference_plot}.reference_peak_mv
echo "reference_peak_mv = $&reference_peak_mv"
echo "recovered = $&recovered"
echo "recovery_ms = $&recovery_ms"
.endc
.end
