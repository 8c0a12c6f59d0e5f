fw_amplifier and fw_feedback loop gain by Tian's two-injection probe
.include $ROOT/spice/fw_amplifier.spice
.param high_range=1
.param plot_data=0
.csparam plot_data={plot_data}

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcm vcm_source 0 dc 0.5 pwl(0 0 10u 0.5)
rcm vcm_source vcm 1k
vrange range_source 0 dc {high_range*vdd} pwl(0 0 10u {high_range*vdd})
rrange range_source range 1k

isensor 0 in dc 0
csensor in 0 100p

xamp vdd 0 vcm in amp_out fw_amplifier

* loop broken between amp_out and feedback_in
vprobe feedback_in amp_out dc 0 ac 0
iprobe 0 feedback_in dc 0 ac 0

xfb vdd 0 feedback_in in vcm out range fw_feedback

cload out 0 10p
rload out 0 1meg

* a second feedback network with every port and both range nodes held, so that
* IN's admittance reads its own capacitance and its wiring coupling
vcap_vdd cap_vdd 0 dc {vdd}
vcap_in cap_in 0 dc 0.5 ac 0
vcap_amp_out cap_amp_out 0 dc 0.5
vcap_vcm cap_vcm 0 dc 0.5
vcap_out cap_out 0 dc 0.5
vcap_range cap_range 0 dc {high_range*vdd}
xcap cap_vdd 0 cap_amp_out cap_in cap_vcm cap_out cap_range fw_feedback
vcap_nh xcap.nh 0 dc 0.5
vcap_nl xcap.nl 0 dc 0.5

.control
* amplifier idle current, once the ramp has settled
save i(vdd)
tran 1u 1m 0 2u uic
let supply = -i(vdd)*1e6
meas tran supply_ua avg supply from=0.9m to=1m

* voltage injection, then current injection
save v(amp_out) v(feedback_in) i(vprobe)
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 10m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10m 100meg

* Tian et al., "Striving for Small-Signal Stability": each ratio is the
* returned part of its injection over the part sent on into the loop
let voltage_ratio = -ac1.v(amp_out)/ac1.v(feedback_in)
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
if plot_data > 0.5
  wrdata loop_response.txt loop_db loop_phase
end

* gain a decade below the -3 dB point
let pole_level = loop_db[0] - 3
meas ac pole_hz when loop_db=$&pole_level fall=1
let gain_hz = pole_hz/10
meas ac gain_db find loop_db at=$&gain_hz

meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase_deg find loop_phase at=crossover_hz
let phase_margin_deg = 180 + crossover_phase_deg
let crossover_khz = crossover_hz/1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_khz = $&crossover_khz"

* IN's capacitance and coupling at 1 kHz, where each strip of the feedback
* resistors is short against its own body capacitance
alter vprobe acmag=0
alter iprobe acmag=0
alter vcap_in acmag=1
save i(vcap_in) i(vcap_out) i(vcap_amp_out)
ac lin 1 1k 1k
let omega = 2*pi*1e3
let in_pf = -imag(i(vcap_in))/omega*1e12
let in_to_out_ff = imag(i(vcap_out))/omega*1e15
let in_to_amp_out_ff = imag(i(vcap_amp_out))/omega*1e15
echo "in_capacitance_pf = $&in_pf"
echo "in_to_out_ff = $&in_to_out_ff"
echo "in_to_amp_out_ff = $&in_to_amp_out_ff"
.endc
.end
