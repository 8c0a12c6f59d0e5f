fw_tia field-mill square wave, full scale unless field_kvm is set
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
.param high_range=1
.param field_kvm={high_range > 0.5 ? 20 : 200}
* the vanes give 3.815 pA for each V/m of field
.param full_scale={3.815p*1000*field_kvm}
.param period={1/30}
.param delay=0.5m
.param plot_data=0
.csparam high_range={high_range}
.csparam field_kvm={field_kvm}
.csparam full_scale={full_scale}
.csparam period={period}
.csparam delay={delay}
.csparam plot_data={plot_data}

* one strip of RF_HI and RF_LO in fw_feedback (tests/feedback.test holds the two alike)
.param strip_width=0.35
.param strip_length=200.05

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

* Replicas of RF_HI (20 strips) and RF_LO (2 strips) at the same corner, driven from
* the voltages across the real resistors, carry each resistor's own current. The
* drawn leaf keeps no device names, so the resistors themselves can't be probed.
bhi_in replica_hi_in 0 v=v(in)
vhi_sense replica_hi_in replica_hi_0 0
xreplica_hi1 replica_hi_0 replica_hi_1 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi2 replica_hi_1 replica_hi_2 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi3 replica_hi_2 replica_hi_3 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi4 replica_hi_3 replica_hi_4 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi5 replica_hi_4 replica_hi_5 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi6 replica_hi_5 replica_hi_6 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi7 replica_hi_6 replica_hi_7 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi8 replica_hi_7 replica_hi_8 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi9 replica_hi_8 replica_hi_9 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi10 replica_hi_9 replica_hi_10 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi11 replica_hi_10 replica_hi_11 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi12 replica_hi_11 replica_hi_12 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi13 replica_hi_12 replica_hi_13 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi14 replica_hi_13 replica_hi_14 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi15 replica_hi_14 replica_hi_15 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi16 replica_hi_15 replica_hi_16 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi17 replica_hi_16 replica_hi_17 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi18 replica_hi_17 replica_hi_18 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi19 replica_hi_18 replica_hi_19 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_hi20 replica_hi_19 replica_hi_node 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
bhi_node replica_hi_node 0 v=v(xtia.xfb.nh)

blo_in replica_lo_in 0 v=v(in)
vlo_sense replica_lo_in replica_lo_0 0
xreplica_lo1 replica_lo_0 replica_lo_1 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
xreplica_lo2 replica_lo_1 replica_lo_node 0 sky130_fd_pr__res_high_po w={strip_width} l={strip_length}
blo_node replica_lo_node 0 v=v(xtia.xfb.nl)

.control
* the first period settles the range change, the second is measured
let last_start = delay + period
let last_end = delay + 2*period
let bottom_start = last_start + period/4
let bottom_end = last_start + period/2
let top_start = last_start + 3*period/4
let top_end = last_end

* A 20 us step leaves a numerical undershoot of 0.34 mV after a low-range edge,
* so the step is held to 2 us wherever the peak is read.
save v(out) v(in) v(xtia.xfb.nh) v(xtia.xfb.nl) i(vhi_sense) i(vlo_sense)
tran 2u $&last_end 0 2u

if high_range > 0.5
  let rnom = 4e6
  let resistor_mv = (v(in) - v(xtia.xfb.nh))*1e3
  let resistor_na = i(vhi_sense)*1e9
  let sense_mv = (v(xtia.xfb.nh) - v(out))*1e3
else
  let rnom = 400e3
  let resistor_mv = (v(in) - v(xtia.xfb.nl))*1e3
  let resistor_na = i(vlo_sense)*1e9
  let sense_mv = (v(xtia.xfb.nl) - v(out))*1e3
end
let out_mv = v(out)*1e3
if plot_data > 0.5
  wrdata square_wave.txt out_mv
end

* output peak over the last period
meas tran out_max_mv max out_mv from=$&last_start to=$&last_end
meas tran out_min_mv min out_mv from=$&last_start to=$&last_end
let peak_mv = (out_max_mv - out_min_mv)/2

* resistor's own voltage and current on the two plateaus
meas tran resistor_top_mv avg resistor_mv from=$&top_start to=$&top_end
meas tran resistor_bottom_mv avg resistor_mv from=$&bottom_start to=$&bottom_end
meas tran resistor_top_na avg resistor_na from=$&top_start to=$&top_end
meas tran resistor_bottom_na avg resistor_na from=$&bottom_start to=$&bottom_end
let reference_resistance_mohm = (resistor_top_mv - resistor_bottom_mv)/(resistor_top_na - resistor_bottom_na)

meas tran sense_drop_mv avg sense_mv from=$&top_start to=$&top_end

let expected_mv = full_scale*reference_resistance_mohm*1e9
let nominal_mv = full_scale*rnom*1e3
let peak_error_pct = 100*(peak_mv - expected_mv)/expected_mv
let transimpedance_error_pct = 100*(peak_mv - nominal_mv)/nominal_mv
echo "peak_mv = $&peak_mv"
echo "reference_resistance_mohm = $&reference_resistance_mohm"
echo "peak_error_pct = $&peak_error_pct"
echo "transimpedance_error_pct = $&transimpedance_error_pct"
.endc
.end
