fw_amplifier share of each device in the 30 Hz input noise power
.include $ROOT/spice/fw_amplifier.spice

vdd vdd 0 {vdd}

vcm vcm_source 0 dc 0.5 ac 1
rcm vcm_source inp 50

xamp vdd 0 inp amp_out amp_out fw_amplifier

cload amp_out 0 10p
rload amp_out 0 1meg

.control
* A false operating point leaves the bias core off and the ranking
* meaningless, so the run stops with an error then.
save v(amp_out) i(vdd)
op
let supply_ua = -i(vdd)*1e6
let follower_error_mv = (v(amp_out) - 0.5)*1e3
if supply_ua < 10 or abs(follower_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

* the summary point keeps every device's own output noise
save all
noise v(amp_out) vcm lin 1 30 30 1
setplot noise1
let total = onoise_spectrum^2
let en_30hz_nv = inoise_spectrum*1e9
echo "en_30hz_nv = $&en_30hz_nv"

* input stage
let m1_pct = 100*v("onoise.m.xamp.xin.xm1.msky130_fd_pr__pfet_01v8_lvt")^2/total
let m2_pct = 100*v("onoise.m.xamp.xin.xm2.msky130_fd_pr__pfet_01v8_lvt")^2/total
let ms1_pct = 100*v("onoise.m.xamp.xin.xms1.msky130_fd_pr__nfet_01v8_lvt")^2/total
let ms2_pct = 100*v("onoise.m.xamp.xin.xms2.msky130_fd_pr__nfet_01v8_lvt")^2/total
let ms3_pct = 100*v("onoise.m.xamp.xin.xms3.msky130_fd_pr__nfet_01v8_lvt")^2/total
let ms4_pct = 100*v("onoise.m.xamp.xin.xms4.msky130_fd_pr__nfet_01v8_lvt")^2/total
let mm1_pct = 100*v("onoise.m.xamp.xin.xmm1.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mm2_pct = 100*v("onoise.m.xamp.xin.xmm2.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mc1_pct = 100*v("onoise.m.xamp.xin.xmc1.msky130_fd_pr__nfet_01v8_lvt")^2/total
let mc2_pct = 100*v("onoise.m.xamp.xin.xmc2.msky130_fd_pr__nfet_01v8_lvt")^2/total
let mpc1_pct = 100*v("onoise.m.xamp.xin.xmpc1.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mpc2_pct = 100*v("onoise.m.xamp.xin.xmpc2.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mt_pct = 100*v("onoise.m.xamp.xin.xmt.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mrp_pct = 100*v("onoise.m.xamp.xin.xmrp.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mrn_pct = 100*v("onoise.m.xamp.xin.xmrn.msky130_fd_pr__nfet_01v8_lvt")^2/total

* output stage
let mfp_pct = 100*v("onoise.m.xamp.xout.xmfp.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mfn_pct = 100*v("onoise.m.xamp.xout.xmfn.msky130_fd_pr__nfet_01v8_lvt")^2/total
let mop_pct = 100*v("onoise.m.xamp.xout.xmop.msky130_fd_pr__pfet_01v8_lvt")^2/total
let mon_pct = 100*v("onoise.m.xamp.xout.xmon.msky130_fd_pr__nfet_01v8_lvt")^2/total

* groups, and what is left for the bias cell and the source
let pair_pct = m1_pct + m2_pct
let sinks_pct = ms1_pct + ms2_pct + ms3_pct + ms4_pct
let mirror_pct = mm1_pct + mm2_pct
let cascodes_pct = mc1_pct + mc2_pct + mpc1_pct + mpc2_pct
let output_stage_pct = mfp_pct + mfn_pct + mop_pct + mon_pct
let other_pct = 100 - pair_pct - sinks_pct - mirror_pct - cascodes_pct - mt_pct - mrp_pct - mrn_pct - output_stage_pct

echo "pair_pct = $&pair_pct"
echo "sinks_pct = $&sinks_pct"
echo "mirror_pct = $&mirror_pct"
echo "cascodes_pct = $&cascodes_pct"
echo "output_stage_pct = $&output_stage_pct"
echo "other_pct = $&other_pct"
echo "m1_pct = $&m1_pct"
echo "m2_pct = $&m2_pct"
echo "ms1_pct = $&ms1_pct"
echo "ms2_pct = $&ms2_pct"
echo "ms3_pct = $&ms3_pct"
echo "ms4_pct = $&ms4_pct"
echo "mm1_pct = $&mm1_pct"
echo "mm2_pct = $&mm2_pct"
echo "mc1_pct = $&mc1_pct"
echo "mc2_pct = $&mc2_pct"
echo "mpc1_pct = $&mpc1_pct"
echo "mpc2_pct = $&mpc2_pct"
echo "mt_pct = $&mt_pct"
echo "mrp_pct = $&mrp_pct"
echo "mrn_pct = $&mrn_pct"
echo "mfp_pct = $&mfp_pct"
echo "mfn_pct = $&mfn_pct"
echo "mop_pct = $&mop_pct"
echo "mon_pct = $&mon_pct"
.endc
.end
