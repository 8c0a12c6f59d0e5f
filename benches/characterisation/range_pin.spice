fw_tia range selection, transimpedance, supply current and output stability with RANGE held
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
* sweep=1 steps the pin from VSS to VDD and back in steps of step_v through 1 kohm,
* then ramps it slowly up and down. sweep=0 holds it at range_level*VDD through
* range_ohm from power-up; at 1 Gohm that stands for a floating pad whose diodes
* leak toward VSS (0), VDD (1) or both (0.5).
.param sweep=1
.param range_level=1
.param held_level={range_level}
.param range_ohm=1k
.param supply_ramp=100u
.param step_v=25m
.param steps={ceil(vdd/step_v)}
.param step_time=5m
.param settle=1.5m
.param idle=2m
.param stair_start=2m
.param stair_end={stair_start + (2*steps + 1)*step_time}
.param slow_ramp=40m
.param edge=20u
.param hold_end=10m
.param test_current=38.15n
.csparam sweep={sweep}
.csparam vdd_level={vdd}
.csparam step_v={step_v}
.csparam steps={steps}
.csparam step_time={step_time}
.csparam settle={settle}
.csparam idle={idle}
.csparam stair_start={stair_start}
.csparam stair_end={stair_end}
.csparam slow_ramp={slow_ramp}
.csparam hold_end={hold_end}
.csparam test_current={test_current}
.csparam source_level={range_level}
.csparam range_ohm={range_ohm}

* strips of RF_HI and RF_LO, as in benches/field_mill.spice
.param strip_width=0.35
.param strip_length=200.05

* staircase level k, up to VDD at k = steps and back to 0 at k = 2*steps
.func level(k) {min(vdd, step_v*max(0, min(k, 2*steps - k)))}
.func stair_index(t) {floor((t - stair_start)/step_time)}
.func stair(t) {level(stair_index(t) - 1) + (level(stair_index(t)) - level(stair_index(t) - 1))*min(1, (t - stair_start - stair_index(t)*step_time)/edge)}
.func slow(t) {vdd*max(0, min((t - stair_end)/slow_ramp, 2 - (t - stair_end)/slow_ramp))}

vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vcm vcm_source 0 pwl(0 0 {supply_ramp} 0.5)
rcm vcm_source vcm 1k

brange range_source 0 v=sweep > 0.5 ? (time < stair_start ? 0 : (time < stair_end ? stair(time) : slow(time))) : held_level*vdd*min(1, time/supply_ramp)
rrange range_source range_drive {range_ohm}
vpin range_drive range 0
cpad range 0 1p

* In a sweep, 10 kV/m of DC for the last 1 ms of every step, to read the
* transimpedance; held, once the idle current is taken.
isensor 0 in pulse(0 {test_current} {sweep > 0.5 ? stair_start + settle + idle : hold_end} 20u 20u {sweep > 0.5 ? 1m - 20u : 1} {sweep > 0.5 ? step_time : 2})
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

* replicas carry each resistor's own current (see benches/field_mill.spice)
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

* trapezoidal integration rings on the switch-gate nets for milliseconds after a
* range edge at a 2 us step (RANGE_BUF 18 mV below VSS, 18 uA through its
* inverter), so the range benches integrate with gear
.option method=gear

.control

save v(out) v(in) v(range) v(xtia.xfb.nh) v(xtia.xfb.nl) v(xtia.xfb.range_inv) v(xtia.xfb.range_buf) i(vdd) i(vpin) i(vhi_sense) i(vlo_sense)
if sweep > 0.5
  let run_end = stair_end + 2*slow_ramp
else
  let run_end = hold_end + 2m
end
tran 10u $&run_end 0 10u uic

let half = vdd_level/2
let supply = -i(vdd)*1e6
let pin = i(vpin)*1e9
let out_mv = v(out)*1e3
let hi_mv = (v(in) - v(xtia.xfb.nh))*1e3
let hi_na = i(vhi_sense)*1e9
let lo_mv = (v(in) - v(xtia.xfb.nl))*1e3
let lo_na = i(vlo_sense)*1e9

* windows of one step: idle after settling, then loaded by the test current
if sweep > 0.5
  let last = 2*steps
else
  let last = 0
end
let worst_extra = 0
let worst_pp = 0
let worst_error = 0
let unclean = 0
let rising_step_v = -1
let falling_step_v = -1
let previous = 0
let k = 0
while k <= last
  if sweep > 0.5
    let idle_from = stair_start + k*step_time + settle
  else
    let idle_from = hold_end - idle
  end
  let idle_to = idle_from + idle
  let load_from = idle_to + 0.5m
  let load_to = idle_to + 1m

  meas tran held_v avg v(range) from=$&idle_from to=$&idle_to
  meas tran supply_ua avg supply from=$&idle_from to=$&idle_to
  meas tran pin_na avg pin from=$&idle_from to=$&idle_to
  meas tran out_top max out_mv from=$&idle_from to=$&idle_to
  meas tran out_bottom min out_mv from=$&idle_from to=$&idle_to
  meas tran buffer_top max v(xtia.xfb.range_buf) from=$&idle_from to=$&idle_to
  meas tran buffer_bottom min v(xtia.xfb.range_buf) from=$&idle_from to=$&idle_to
  meas tran inverted_top max v(xtia.xfb.range_inv) from=$&idle_from to=$&idle_to
  meas tran inverted_bottom min v(xtia.xfb.range_inv) from=$&idle_from to=$&idle_to
  meas tran idle_out avg out_mv from=$&idle_from to=$&idle_to
  meas tran loaded_out avg out_mv from=$&load_from to=$&load_to
  meas tran hi_idle_mv avg hi_mv from=$&idle_from to=$&idle_to
  meas tran hi_loaded_mv avg hi_mv from=$&load_from to=$&load_to
  meas tran hi_idle_na avg hi_na from=$&idle_from to=$&idle_to
  meas tran hi_loaded_na avg hi_na from=$&load_from to=$&load_to
  meas tran lo_idle_mv avg lo_mv from=$&idle_from to=$&idle_to
  meas tran lo_loaded_mv avg lo_mv from=$&load_from to=$&load_to
  meas tran lo_idle_na avg lo_na from=$&idle_from to=$&idle_to
  meas tran lo_loaded_na avg lo_na from=$&load_from to=$&load_to

  * 1 for the high range, 0 for the low, 0.5 when a switch gate leaves its rail
  let selected = 0.5
  if buffer_bottom > 0.9*vdd_level
    if inverted_top < 0.1*vdd_level
      let selected = 1
    end
  end
  if buffer_top < 0.1*vdd_level
    if inverted_bottom > 0.9*vdd_level
      let selected = 0
    end
  end
  if selected = 0.5
    let unclean = unclean + 1
  end

  * transimpedance against the selected range's own resistance
  let transimpedance_mohm = (idle_out - loaded_out)/test_current*1e-9
  if selected > 0.75
    let own_mohm = (hi_idle_mv - hi_loaded_mv)/(hi_idle_na - hi_loaded_na)
  else
    let own_mohm = (lo_idle_mv - lo_loaded_mv)/(lo_idle_na - lo_loaded_na)
  end
  let error_pct = 100*(transimpedance_mohm - own_mohm)/own_mohm
  if abs(error_pct) > abs(worst_error)
    let worst_error = error_pct
  end

  if k = 0
    let baseline_ua = supply_ua
  end
  let extra_ua = supply_ua - baseline_ua
  if extra_ua > worst_extra
    let worst_extra = extra_ua
  end
  let out_pp_mv = out_top - out_bottom
  if out_pp_mv > worst_pp
    let worst_pp = out_pp_mv
  end

  if k <= steps
    let direction = 1
    if selected > 0.75
      if previous < 0.25
        let rising_step_v = held_v
      end
    end
  else
    let direction = -1
    if selected < 0.25
      if previous > 0.75
        let falling_step_v = held_v
      end
    end
  end
  if k = steps
    let pin_high_na = pin_na
  end
  let previous = selected
  if sweep > 0.5
    echo "range_pin step: direction=$&direction held_v=$&held_v selected=$&selected transimpedance_mohm=$&transimpedance_mohm transimpedance_error_pct=$&error_pct supply_ua=$&supply_ua supply_extra_ua=$&extra_ua out_pp_mv=$&out_pp_mv pin_na=$&pin_na"
  else
    echo "range_pin held: source_level=$&source_level source_ohm=$&range_ohm held_v=$&held_v selected=$&selected transimpedance_mohm=$&transimpedance_mohm transimpedance_error_pct=$&error_pct supply_ua=$&supply_ua out_pp_mv=$&out_pp_mv pin_na=$&pin_na"
  end
  let k = k + 1
end

if sweep > 0.5
  * thresholds on the slow ramp; a second crossing either way would be a relaxation
  let ramp_top = stair_end + slow_ramp
  meas tran rising_threshold_v find v(range) when v(xtia.xfb.range_buf)=$&half rise=1 from=$&stair_end to=$&ramp_top
  meas tran falling_threshold_v find v(range) when v(xtia.xfb.range_buf)=$&half fall=1 from=$&ramp_top to=$&run_end
  let hysteresis_mv = (rising_threshold_v - falling_threshold_v)*1e3
  let buffer_high = v(xtia.xfb.range_buf) gt half
  let on_ramp = time ge stair_end
  let last_index = length(time) - 1
  let before_last = last_index - 1
  let changes = abs(buffer_high[1,$&last_index] - buffer_high[0,$&before_last])*on_ramp[1,$&last_index]
  let ramp_crossings = mean(changes)*length(changes) - 2
  echo "supply_v = $&vdd_level"
  echo "rising_threshold_v = $&rising_threshold_v"
  echo "falling_threshold_v = $&falling_threshold_v"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "rising_step_v = $&rising_step_v"
  echo "falling_step_v = $&falling_step_v"
  echo "extra_ramp_crossings = $&ramp_crossings"
  echo "pin_high_na = $&pin_high_na"
  echo "worst_supply_extra_ua = $&worst_extra"
  echo "worst_out_pp_mv = $&worst_pp"
  echo "worst_transimpedance_error_pct = $&worst_error"
  echo "unclean_steps = $&unclean"
else
  echo "range_v = $&held_v"
  echo "high_range_selected = $&selected"
  echo "transimpedance_mohm = $&transimpedance_mohm"
  echo "transimpedance_error_pct = $&error_pct"
  echo "supply_ua = $&supply_ua"
  echo "pin_na = $&pin_na"
  echo "out_pp_mv = $&out_pp_mv"
end
.endc
.end
