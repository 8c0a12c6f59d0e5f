fw_amplifier input noise as a unity-gain follower
.include $ROOT/spice/fw_amplifier.spice
.param plot_data=0
.csparam plot_data={plot_data}

vdd vdd 0 {vdd}

* 50 ohm keeps the source's own noise below 1 nV/rtHz
vcm vcm_source 0 dc 0.5 ac 1
rcm vcm_source inp 50

xamp vdd 0 inp amp_out amp_out fw_amplifier

cload amp_out 0 10p
rload amp_out 0 1meg

.control
save v(vdd) v(xamp.xin.tail) v(amp_out) i(vdd)
op
let tail_vsd_mv = (v(vdd) - v(xamp.xin.tail))*1e3
echo "tail_vsd_mv = $&tail_vsd_mv"

* A false operating point leaves the bias core off and the noise figures
* meaningless, so the run stops with an error then.
let supply_ua = -i(vdd)*1e6
let follower_error_mv = (v(amp_out) - 0.5)*1e3
echo "supply_ua = $&supply_ua"
echo "follower_error_mv = $&follower_error_mv"
if supply_ua < 10 or abs(follower_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

* one-point runs, since meas does not work on noise plots
save inoise_spectrum onoise_spectrum inoise_total onoise_total
noise v(amp_out) vcm lin 1 30 30
let en_30hz_nv = inoise_spectrum*1e9
echo "en_30hz_nv = $&en_30hz_nv"

noise v(amp_out) vcm lin 1 1k 1k
let en_1khz_nv = inoise_spectrum*1e9
echo "en_1khz_nv = $&en_1khz_nv"

* density for the datasheet plot
if plot_data > 0.5
  noise v(amp_out) vcm dec 10 1 100k
  * the one-point runs above made noise1 and noise2, and the sweep leaves
  * its integrated plot current, so its spectrum is noise3
  setplot noise3
  let density_nv = inoise_spectrum*1e9
  wrdata noise_density.txt density_nv
end
.endc
.end
