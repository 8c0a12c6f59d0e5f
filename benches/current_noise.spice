fw_tia input current noise, high range
.include $ROOT/spice/fw_amplifier.spice
.include $ROOT/spice/fw_tia.spice

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 {vdd}
rrange range_source range 1k

isensor 0 in dc 0 ac 1
csensor in 0 100p

xtia vdd 0 in vcm range out fw_tia

cload out 0 10p
rload out 0 1meg

.control
* A false operating point leaves the bias core off and the noise figure
* meaningless, so the run stops with an error then.
save v(out) i(vdd)
op
let supply_ua = -i(vdd)*1e6
let output_error_mv = (v(out) - 0.5)*1e3
echo "supply_ua = $&supply_ua"
echo "output_error_mv = $&output_error_mv"
if supply_ua < 10 or abs(output_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

save inoise_spectrum onoise_spectrum inoise_total onoise_total
noise v(out) isensor dec 20 1 100
setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
