fw_amplifier open-loop gain with the feedback network and rated load, high range
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/fw_amplifier.spice

vdd vdd 0 {vdd}
vcm vcm_source 0 0.5
rcm vcm_source vcm 1k
vrange range_source 0 {vdd}
rrange range_source range 1k

xamp vdd 0 vcm inn amp_out fw_amplifier
xfb vdd 0 amp_out in vcm out range fw_feedback

* The loop is closed at DC through lloop and opened above a few uHz,
* where IN is held at AC ground as the closed loop holds it and INN is driven.
lloop in inn 1e9
cground in 0 1
cdrive drive inn 1
vdrive drive 0 dc 0 ac 1

cload out 0 10p
rload out 0 1meg

.control
set num_threads=1
save v(vcm) v(inn) v(amp_out) v(vdd) v(xamp.vbn) v(xamp.vbp)
op
* A dead bias core leaves VBN near VSS and VBP near VDD. A live one holds
* VBN above 0.5 V and VBP at least 0.35 V below VDD at every corner.
let vbn_v = v(xamp.vbn)
let vbp_drop_v = v(vdd) - v(xamp.vbp)
let input_error_mv = (v(inn) - 0.5)*1e3
echo "vbn_v = $&vbn_v"
echo "vbp_drop_v = $&vbp_drop_v"
echo "input_error_mv = $&input_error_mv"
if vbn_v < 0.3 or vbp_drop_v < 0.2 or abs(input_error_mv) > 5
  echo "operating point rejected"
  quit 1
end

* with no current at IN the loop is a follower at DC
let offset_v = v(inn) - v(vcm)
echo "offset_v = $&offset_v"

ac dec 20 1m 100meg
let gain = v(amp_out)/(v(vcm) - v(inn))
let gain_db = db(gain)
let phase_deg = cph(gain)*180/pi

meas ac a0_db find gain_db at=1m
let a0 = 10^(a0_db/20)
meas ac gain_10khz_db find gain_db at=10k
let gbw_hz = 10e3*10^(gain_10khz_db/20)

* Poles above 1 MHz pull the -135 degree point down to about 0.6 MHz, so the
* second pole is fitted to the phase at 100 kHz, near the loop crossover,
* beyond what the dominant pole (gbw_hz/a0) takes there.
meas ac phase_100khz_deg find phase_deg at=100k
let pole1_hz = gbw_hz/a0
let pole2_hz = 100e3/tan(-phase_100khz_deg*pi/180 - atan(100e3/pole1_hz))

echo "a0 = $&a0"
echo "gbw_hz = $&gbw_hz"
echo "pole2_hz = $&pole2_hz"
.endc
.end
