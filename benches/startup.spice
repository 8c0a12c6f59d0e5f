fw_tia start-up from a supply ramp
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice
.param supply_ramp_us=10
.param ramp={supply_ramp_us*1u}
.csparam ramp={ramp}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm_source 0 pwl(0 0 {ramp} 0.5)
rcm vcm_source vcm 1k
vrange range_source 0 pwl(0 0 {ramp} {vdd})
rrange range_source range 1k

isensor 0 in dc 0
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
let settle_end = ramp + 2m
let average_start = settle_end - 0.5m
let print_step = 10u
if ramp < 100u
  let print_step = ramp/10
end

save v(out) v(vcm) i(vdd)
tran $&print_step $&settle_end 0 5u uic

let output_error = (v(out) - v(vcm))*1e3
let supply = -i(vdd)*1e6
meas tran output_error_mv find output_error at=$&settle_end
meas tran supply_ua avg supply from=$&average_start to=$&settle_end
.endc
.end
