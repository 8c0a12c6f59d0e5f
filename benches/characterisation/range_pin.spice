fw_tia range selected and supply current with RANGE held, at mid-supply or floating
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
* RANGE is driven to range_level*VDD through range_ohm. At 1 Gohm it stands for
* a floating pad whose diodes leak toward VSS (0), VDD (1) or both (0.5).
.param range_level=1
.param range_ohm=1k
.param ramp=100u
.param idle_end=10m
.param test_current=38.15n
.csparam ramp={ramp}
.csparam idle_end={idle_end}
.csparam test_current={test_current}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm_source 0 pwl(0 0 {ramp} 0.5)
rcm vcm_source vcm 1k
vrange range_source 0 pwl(0 0 {ramp} {range_level*vdd})
rrange range_source range {range_ohm}
cpad range 0 1p

* 10 kV/m of DC once the idle current is taken, to read the transimpedance
isensor 0 in pwl(0 0 {idle_end} 0 {idle_end+100u} {test_current})
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
let idle_start = idle_end - 2m
let read_at = idle_end + 2m

save v(out) v(vdd) v(range) v(xtia.xfb.range_inv) v(xtia.xfb.range_buf) i(vdd) i(vrange)
tran 10u $&read_at 0 20u uic

let supply = -i(vdd)*1e6
let pin = -i(vrange)*1e9
meas tran supply_ua avg supply from=$&idle_start to=$&idle_end
meas tran pin_na avg pin from=$&idle_start to=$&idle_end
meas tran range_v find v(range) at=$&idle_end
meas tran inverted_v find v(xtia.xfb.range_inv) at=$&idle_end
meas tran buffered_v find v(xtia.xfb.range_buf) at=$&idle_end
meas tran supply_v find v(vdd) at=$&idle_end
meas tran idle_out find v(out) at=$&idle_end
meas tran loaded_out find v(out) at=$&read_at
let transimpedance_mohm = (idle_out - loaded_out)/test_current/1e6

* 1 for the high range, 0 for the low, 0.5 when the switch gates are not at the rails
let high_range_selected = 0.5
if buffered_v > 0.9*supply_v and inverted_v < 0.1*supply_v
  let high_range_selected = 1
end
if buffered_v < 0.1*supply_v and inverted_v > 0.9*supply_v
  let high_range_selected = 0
end
echo "transimpedance_mohm = $&transimpedance_mohm"
echo "high_range_selected = $&high_range_selected"
.endc
.end
