Design notes
============

Each entry is a failure met while the first cut was designed: what failed, its
cause and the fix. Figures come from the schematic netlists in ngspice, in the
runs named.

Bias core ran on the start-up current alone
-------------------------------------------

The first beta multiplier settled at 0.85 uA instead of 2 uA at tt, and the
voltage across RB was zero. The drain of MN2 had been wired to a net that
nothing else used, so the only current in the core was what the start-up pulled
out of VBP. MN2's drain now drives VBP, and the core settles at 1.96 uA at tt
(unity-follower operating point).

Start-up pull-up outside the model's bins
-----------------------------------------

A single pfet_01v8 of 0.42/20 um as the always-on pull-up stopped the run at ss
with a BSIM4 parameter check (Pclm negative), because that size falls in a
bin of the kit's model whose slow-corner parameters are out of range. The pull-up is now four 0.42/15 um devices in series, which pass at all
three corners and draw 0.10, 0.18 and 0.28 uA at ss_cold, tt and ff_hot.

Narrow low-Vt NMOS fingers rejected by the model
------------------------------------------------

An output NMOS of 5 um in two fingers at L = 1 um failed the same Pclm check at
tt and ss, because fingers of 2.5 um of nfet_01v8_lvt at that length fall in a
bad bin. The output NMOS is now a single finger, and every device size in the
netlists passed a one-device operating point at the three corners (a design
run, not part of the project's checks).

Folding sinks dominated the input noise
---------------------------------------

The first input stage gave 199 nV/rtHz at 30 Hz at tt against the
specification's 150, and the .noise ranking gave 89% of the noise power to the
two folding sinks (nfet_01v8, 80/20 um). The sink noise referred to the input
grows with the sink's transconductance over the pair's and falls with the
square of the sink's length. A pair of 800/2.5 um instead of 400/5 um, at the
same area, gave 177 nV/rtHz. The sinks then moved to nfet_01v8_lvt, which gave
153 nV/rtHz, and each was split into two 160/20 um devices in series, for
40 um of length at the same W/L, which gave 97 nV/rtHz. A pair of 1000/2 um
brought the total to 95 nV/rtHz, with the sinks at 50%, the pair at 35% and
the mirror at 14% of the noise power at tt. This follows the ranking and
scaling method of Lemonou et al., "Low Noise-Low Power Transimpedance Amplifier
Design for Electric Field Sensing", Section III.B.

Folding nodes too low for the sinks
-----------------------------------

With the NMOS cascode gate from a 1/4 um diode, the folding nodes sat at
0.14 V at tt and 0.10 V at ss_cold, which leaves the sinks in triode. The
diode is now 1/20 um, and the folding nodes sit at 0.31, 0.22 and 0.39 V at tt,
ss_cold and ff_hot.

Output quiescent current twice the design value
-----------------------------------------------

With 0.5 um output devices and replicas, the output stage drew 20 uA at tt
against 10 uA. The replica diodes run at a Vds of one Vgs while the output
devices see about 1.3 V, and channel-length modulation at that length doubles
the copy. At 1 um the stage drew 10.9 uA at tt, but the unity-follower
open-loop gain at ff_hot was only 88.9 dB against the 85 dB row. At 2 um, with
twice the widths, the stage draws 10.3 uA at tt and the gain at ff_hot is
94.9 dB.

Noise figures could not be read with meas
-----------------------------------------

ngspice 45 refuses meas on a noise plot. The noise testbenches run one-point
noise analyses at 30 Hz and 1 kHz and read the spectral density directly.

Leaf schematics could not be read
---------------------------------

The first leaf schematics were grids of unwired symbols joined by net labels,
typed out by a script, so no topology could be read in xschem. Each leaf was
redrawn as a wired schematic with the supplies at the top and bottom,
and the script and its equality test were removed. Before any size changed,
each redrawn cell was netlisted by `tclsh scripts/netlist.tcl` and compared
with the netlist written from the old schematic by
`netgen -batch lvs` with the kit's sky130A_setup.tcl. All four cells gave
"Circuits match uniquely" with no property errors, and fw_output_stage's
netlist was identical byte for byte.

Sinks at 24 um length had no model
----------------------------------

The first pass at the noise stretch kept the sinks' W/L and scaled their area
by 1.4, which asked for a length of 24 um. ngspice stopped with "could not find
a valid modelname", because the kit's nfet_01v8_lvt bins end at L = 20 um. The
sinks stay at 20 um a device, two in series, and take the extra area in width.

Wider sinks starved the bias branches
-------------------------------------

Widening the folding sinks by 1.5 with only their replica (MN3, MN6) scaled to
match lowered VBN by 38 mV at ff_hot (541 to 503 mV, one-point operating run).
The other devices on VBN (MN5 and MN7 for VBPC, MA3 and MA7 for VABP) then ran
below their currents, so the output stage idled at 8.4 uA instead of 10.3 uA at
tt and the open-loop gain at ff_hot fell from 94.8 to 89.2 dB. Every device
gated by VBN is now scaled with the sinks, and the currents and gain are back
to their first-cut values.

Noise stretch
-------------

The first cut gave 95.1 nV/rtHz at 30 Hz at tt against the stretch of 80, with
the sinks at 50%, the pair at 35% and the mirror at 14% of the noise power.
The pass took area first, on the devices that the ranking names. Each attempt
was run on the schematic with `signoff sim signoff/foul_weather.toml noise
--corner tt`, the wire estimates still in the core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 30 Hz noise at tt (nV/rtHz)
     - Result
   * - 1
     - pair 1400/2 um, sinks 224/20 um with their replica MN3 and MN6, mirror
       48/9.6 um (about 1.4 times the area)
     - 80.04
     - missed by 0.04
   * - 2
     - pair 1500/2 um, sinks 240/20 um with MN3 and MN6 only, mirror 50/10 um
       (1.5 times)
     - 76.98
     - rejected, because VBN fell and starved the other bias branches (see
       above)
   * - 3
     - attempt 2 with every VBN-gated bias device scaled by 1.5
     - 77.75
     - kept

Attempt 3 gives 77.7, 79.1 and 79.1 nV/rtHz at tt, ss_cold and ff_hot, with
every other row held at the three corners and 41.98 uA at tt. The ranking at
tt is then the sinks 50%, the pair 35%, the mirror 13% and the cascodes 2%, so
the sinks still lead. The core's gate area rose from 17,770 to 26,530 um2 and
the bias cell's by 1,600 um2. The pair's fingers are 25 um (60 a device) and
the sinks' 24 um (10 a device), the widths that the layout draws.

With the wire estimates taken out of the schematic and the core extracted from
its layout, the same design gives 77.7, 79.6 and 78.8 nV/rtHz at tt, ss_cold
and ff_hot in `signoff run signoff/foul_weather.toml`, so the stretch is met at
tt. The core holds no resistor, and its gate area is 26,530 um2.

Guard-ring corners broke the contact rules
------------------------------------------

The first drawn core gave 272 contact spacing errors (ct.2 in the kit's
KLayout deck, mcon.2 in Magic) and 46 metal1 width errors, all at guard-ring
corners. With via coverage at 100% on all four sides, the generator's rings
put contact cuts corner to corner and leave notched metal1. The rings now take
75% coverage on each side, and the layout script draws a metal1 frame over
every ring.

Small metal1 holes where four rings met
---------------------------------------

Joining neighbouring rings with one short metal1 bridge per pair of cells left
11 enclosed holes below the minimum area (m1.7) where four rings met. One
metal1 bar now runs the whole gap between two rows.

Ring frames shorted VDD to VSS and GP
-------------------------------------

LVS found VDD shorted to VSS and GP. The ring frames had been drawn at each
device's first position, before the cells were moved to their final heights.
The frames are now drawn last, from the final positions.

A helper procedure hid a Magic command
--------------------------------------

A procedure named snap in the layout script replaced Magic's own snap command,
which the kit's device generator calls, and the generator then failed. The
procedure was renamed. The failure also showed that a Tcl error in the script
leaves no GDS, so `make layout` fails.

The core is larger than planned
-------------------------------

The plan allowed about 0.03 mm2 for the core, and the drawn core takes
45,047 um2 (`signoff run signoff/core.toml`, figure fw_input_stage.area_um2).
The noise stretch added about 8,800 um2 of gate area, and the folding sinks
alone take about 248 by 104 um. Ten fingers a sink cannot be placed exactly
symmetric on one or two rows with every group ending on VSS, so the sinks are
drawn as four rows of two-finger stacks, point symmetric about the centre of
the array.

The first model took 20 s a run
-------------------------------

The model first stepped its seven states with matrix loops at a 0.25 us step,
and one 70 ms run took 20 s in vvp. Each step is now the exact propagator of
the linear loop, computed once a range and unrolled into three rows, at a
1 us step, so a run takes 1.5 s and the peak is the same to seven digits
from 0.1 to 2 us.

The second pole read at -135 degrees was too low
------------------------------------------------

Reading the non-dominant pole where the open-loop phase reaches -135 degrees
gave 0.64 MHz at tt, because the poles above 1 MHz pull that point down. The
model bench now fits pole2_hz to the excess phase at 100 kHz, near the loop
crossover, and takes gbw_hz as the gain times the frequency at 10 kHz.

The follower slew read a false spike
------------------------------------

As a unity-gain follower the amplifier rings (-158 degrees at its unity-gain
frequency at tt), and the input edge gave a false slew of 1e6 V/s. The slew
is taken open loop instead, from 30 to 70% of the swing, the worse of the
rising and falling edges.

Figures after a dc run were lost
--------------------------------

Vectors made with let after a dc analysis were empty once the next ac
analysis ran in the same deck. The block decks of the model bench echo each
figure as soon as it is made.

The agreement was rounded to zero
---------------------------------

The closed-loop deck echoed transistor_peak_v with six digits, so the
agreement came out as exactly 0 at tt. The deck prints it with nine digits
(numdgt), and the agreement is -0.00007% at tt.

Icarus 12 cannot run the model testbench
----------------------------------------

The Icarus in /usr/bin is version 12, which has no $fgets into a string and
refuses the testbench. The project runs Icarus 13 (/usr/local/bin here). Under
Icarus 12 the model tests fail rather than pass.

RANGE at mid-supply left the range undefined
--------------------------------------------

With RANGE held at half the supply, the first cut's input inverter (2/0.15 um
over 1/0.15 um, switching near VDD/2) left the switch gates at mid-rail (0.55 V
at tt, 0.88 V at ff_hot), the range undefined and the supply current 27 uA
higher at tt and 136 uA higher at ff_hot, where the output went to the rail
under a 38 nA test current (`make range-pin`). A floating pin followed the
pad's leakage. RANGE now has a weak pull-down of two nfet_01v8 of 0.42/15 um
in series, and the input inverter is a pfet_01v8_lvt of 0.42/0.5 um over an
nfet_01v8 of 0.42/15 um, which switches at 0.57 to 0.76 of VDD. A floating or
mid-supply pin selects the low range, with at most 0.62 uA more supply
current, and a pin held high sources about 2 uA into the pull-down.

A 20 um input device had no operating point
-------------------------------------------

An nfet_01v8 of 0.42/20 um in the RANGE input gave a singular matrix at zero
bias at ss_cold, which breaks every start from zero supply. The device is
15 um long, which converges (0.6/20 um also does).

The kit's diodes failed as input clamps
---------------------------------------

The overload testbench first clamped IN with diode_pw2nd_05v5 and
diode_pd2nw_05v5, which gave implausible currents here and drove the output to
the rail. It uses a gate-grounded nfet_01v8 and a pfet_01v8 with its gate at
VDD (10/0.5 um) instead.

RANGE held near its threshold made the loop oscillate
-----------------------------------------------------

A run of the whole circuit with RANGE held at fixed voltages showed the output
relaxing between 0.05 and 1.16 V at 3.4 kHz with RANGE at 1.22 V at tt, at
10.9 kHz with 1.525 V at ff_hot, and sitting in neither range at 1.5 V at
ff_hot with 139 uA of supply current against 58. While the input inverter was
linear, the switch gates carried the output swing back into it. RANGE now
enters a CMOS Schmitt trigger followed by two inverters that drive the switch
gates from the rails, and `make range-pin` sweeps the pin in 25 mV steps both
ways at three corners.

The Schmitt trigger's crowbar current was too high
--------------------------------------------------

With single 0.42/18 um devices in its stacks the Schmitt trigger drew 1.1 uA
at ff_hot and 1.5 uA at ff, 1.98 V, -40 C while the pin sat between its
thresholds. Each long device is now two in series, which gives 0.52 uA at
ff_hot.

Long NMOS fail the model's check at ss_cold
-------------------------------------------

An nfet_01v8 of W = 0.42 um and L of 19 um or more stops at ss_cold with
"Pclm is not positive", and the model set ends at L = 20.2 um, so no long
device can be longer than 17 um. Long channels in the RANGE input are strings
of 17 um devices.

The RANGE pull-down sank 2 uA from the pin
------------------------------------------

Two 0.42/15 um devices in series with their gates at VDD sank 1.6 to 2.3 uA
from a pin held high, which the driver of RANGE pays. 24 devices of 0.42/17 um
(408 um) met 0.2 uA at the three corners but sank 0.279 uA at ff, 1.98 V,
-40 C, where the string is strongest. The string is now 40 devices (680 um).

Strip head resistance
---------------------

RF_HI is 20 series strips of res_high_po, each with the model's head
resistance. A tt DC run gave each strip 963.3 ohm plus 994.94 ohm per um of
length, so each strip is 200.05 um long for 4.000 Mohm from the 20. RF_LO is
two of the same strips. The MIM units are 24.85 um (CF_HI, 2 x 2) and
28.715 um (CF_LO, 3 x 3), a little under the square root of a quarter and a
ninth of the old area, because the model adds its edge capacitance to each
unit.

The field-mill testbench read the resistor by its device name
-------------------------------------------------------------

The reference resistance came from the current of the one RF_HI device
(@r.xtia.xfb.xrhi.rbody), which the 20 strips and any drawn leaf no longer
have. A replica of the same strips in the testbench, driven from v(in) and
v(xtia.xfb.nh) or v(xtia.xfb.nl), now carries the resistor's own current. The
replica takes its own mismatch draw, so in the 40-sample run its reference is
off the real resistor by about 0.08% (one sigma) in the high range. A test
(tests/feedback.test) holds the replica's count, width and length to the
netlisted strips.

The 20 us step hid a numerical undershoot
-----------------------------------------

With a 20 us maximum step the low-range peak error at tt read 0.053%, of which
0.07% was a numerical undershoot of 0.34 mV after each edge. With a 2 us step
it reads -0.014%, the same as the high range.

Bias checks by device current
-----------------------------

The testbenches rejected a false operating point by the drain current of
MN1 in fw_bias, a device that a drawn leaf does not keep. The top-level
testbenches now reject a run whose supply current is under 10 uA. The model
testbench's block decks take VBN of at least 0.3 V and VDD - VBP of at least
0.2 V, because a bias core with VBP shorted to VDD draws more supply current
than a live one (107 to 137 uA), not less.

The model agreed by construction
--------------------------------

model_agreement compares the high-range peak at 10 kV/m, which the model and
the transistors both take from the same resistor, so a model with CF three
times too large passed it unchanged. The model testbench now also compares
whole periods in both ranges, the model's output interpolated onto every
transistor time point, and holds the worst difference to 1% of the peak (the
own row model_waveform). The planted fault tests/faults/model_low_range_cf.patch
gives the model's low range the high range's CF and fails that row by 6.5 to
9.6% while model_agreement still passes.

An ideal switch is open in .ac
------------------------------

The ideal feedback network used to test the model's block decks first had
ngspice `sw` switches. In ngspice 45 such a switch is closed in `op` but open
in `.ac`, so the test read CF twice too large. The ideal switches are
conductances in behavioural sources. The product uses no `sw`.

A stiff clamp broke gmin stepping
---------------------------------

A 1 S output clamp in the ideal amplifier made every deck with an amplifier
fail gmin stepping. A 1 mS clamp converges, and its known limits are 0.095 and
1.705 V.

The model's step against the edge time
--------------------------------------

With a 1 us model step the low-range waveform difference was 0.122% at tt,
because the falling edge starts at 1/60 s, between steps. The model runs at
0.5 us, which gives 0.092%.

Icarus crashed on a case over strings
-------------------------------------

A case statement on a string crashed vvp (Icarus 13). The model testbench
parses its RANGE option with an if chain.

The redrawn core: LVS
---------------------

The pair's drain straps first ran only between each net's first and last
column, so the rungs that join the two rows landed on nothing and F1 and F2
split. The straps now run the whole row. The dummies of MC1, MC2, MRN, MPC1
and MPC2 had their gates on the ring net but their diffusions on F1, F2, MB,
P1 or P2, and netgen drops only fully shorted devices, so each dummy's gate
now ties to its own source column.

The redrawn core: DRC
---------------------

Rings of devices of different heights, drawn abutting, put licon and mcon
arrays too close together, so rings sit 0.5 um apart and are joined by
metal1. The two pair rows' n-wells were 0.47 um apart (nwell.2a), so the gap
is filled with n-well. Supply stubs and dummy ties missed the gate contact
pads by 5 to 35 nm, and now start at the ring line and cover the whole pad.
Gate bars centred 0.4875 um from the ring put via stacks on half grid points,
which Magic's GDS output reported as 17 problems; the bars are centred
0.49 um from the ring.

The redrawn core: matching of the wiring
----------------------------------------

INP and INN were first coupled by 12.7 fF, through a shared middle ring and
risers that jogged over the other input's gate contacts (about 0.7 fF a
contact). Separate rings 1 um apart gave 10.8 fF, and moving the jogs into the
gap between the rows gave 6.5 fF. F2 carried 15 fF more than F1 while each
left sink unit's drain strap lay on top; with that drain at the bottom the two
are within 0.7%. GP read 3.20 fF against 1.88 fF for GN, because MPC1's drain
column is twice as long as MC1's, so GN carries an 8.5 um matching stub.
Metal3 bridges over the pair's upper row met INN's risers once the planted
unit order moved them, which shorted INN to F1 under the centroid patch; the
drain rungs at the lower end now run on to the first sink row instead.

The range-change record settled in 4 ms
---------------------------------------

After the change from the high to the low range the output stayed more than
1% of the low range's peak off its reference for 4.1 ms (27 us before the
feedback units and the Schmitt trigger). VCM sat 0.37 mV high and decayed
over milliseconds. The cause was numerical: with trapezoidal integration and
a 2 us maximum step, the switch-gate nets rang after the 10 ns RANGE edge,
RANGE_BUF sat 18 mV below VSS and RANGE_INV 27 mV above VDD, and 18 uA ran
through the buffer's nfet, while the supply current fell from 42 to 24 uA. A
10 ns maximum step and gear integration at 2 us both show RANGE_BUF within
1 uV of VSS and the supply at 42.0 uA. The range-change and RANGE-pin
testbenches now integrate with gear.

The output stage drawn: LVS
---------------------------

Three opens and shorts came up before the output stage matched its
schematic. The 1.2 um VDD rail covered the top of MOP's first half and shorted
VDD to AMP_OUT, so that half's upper ring now lies inside the rail. The MIM
bottom plates split into two nets because the middle gap of the array had no
metal3, which each row now fills. MFP's drain (GN) was open, because `straps`
only joins columns of one net and the drain is a single column; an explicit
metal2 strap now runs from riser to riser.

The output stage drawn: DRC
---------------------------

Metal3 jumpers across the gap between the Miller rows broke the MIM spacing
rules (capm.2b_a at 1.2 um, capm.11 at 1.34 um) and m3.3d, so GP and GN cross
each other's tabs on metal5 hops through two-cut via4s. The gap grew from 2.1
to 2.3 um for metal4's wide-metal spacing beside the top plates, and the tab
offset from 4.5 to 4.7 um for metal5's 1.6 um spacing. Two metal1 spacings
(0.135 um between MOP's halves, 0.025 um at MFP's GP pads) were closed by
moving the halves apart and by a filler on GP.

The Miller order list decided nothing
-------------------------------------

The first cut placed the eight Miller units from an order list, but each
unit's tab to GP or GN was drawn by position, so a swapped list only renamed
instances and still passed the centroid check. Each unit's letter now picks
its tab, and tests/faults/miller_order_swapped.patch (CC2 CC1 CC2 CC1 in the
lower row) fails the check with the two sides 16.35 um apart.

GP and GN differed by 5.2%
--------------------------

The first drawn output stage gave GP 385.7 fF and GN 366.8 fF. Extractions with
one piece of wiring left out at a time traced the difference to MOP's gate
wiring (about 10 fF on GP, of which 6.8 fF to VDD, against 5.4 fF that MON puts
on GN), to the bias risers between the GP risers (about 3 fF), and to GP's
branch down to MFN's drain (about 2.6 fF). MON is now split in two halves, the
bias nets run down the right edge, and GN carries an open stub that mirrors
GP's branch and a 36 um metal2 strap along the VSS rail. GP and GN now agree
within 0.01%.

The feedback network drawn: LVS and DRC
---------------------------------------

Side-by-side via1 pads on the one-finger 0.15 um inverters overlapped between
source and drain, which tied RANGE_INV and RANGE_BUF to the rails and so VDD
to VSS. On devices with short gates the two cuts now stand along the contact
column. RANGE_INV split in two where its right-hand line started at
RANGE_BUF's track height. DRC then found a via1 0.155 um from a strap via on
the same column (via.2), the two IN head vias too close (m2.2, m3.2), which
now share one metal2 plate and one via stack, and via2 pads at a 1.0 um line
pitch 0.28 um apart diagonally in the RANGE logic, now at a 1.2 um pitch.

The kit's finger pitch at L = 0.15 um
-------------------------------------

The shared painting procedures take the finger pitch as L + 0.29 um, but the
kit draws a 0.15 um nfet_01v8_lvt at a 0.48 um pitch, and a gate bar over
0.15 um gates is 0.11 um wide, under metal1's 0.14 um minimum. The kit also
alternates the gate contacts of such a device between its lower and upper
edge. The feedback network's script reads the pitch back from the placed
device and draws bars on both edges, joined.

RB sized with the other model set
---------------------------------

Four strips of 9.76 um, sized against the kit's sky130.lib.spice at tt, gave
42.696 kohm under the model set that the testbenches simulate, 0.13% under the
42.751 kohm of the single 42 um strip. The two sets differ by 2.4% on
res_high_po. The strips are 9.775 um (42.756 kohm) in the testbenches' set.

Narrower fingers moved the bias
-------------------------------

Splitting the bias PMOS into 5 um fingers to pack them moved VBP by 17 mV and
VABP by 32 mV, because the kit's models bin by the width of one finger. Every
device keeps its 10 um or wider fingers, and MA1, MA2, MA4 and MA5 stay as
single fingers to replicate the output stage's devices.

The bias was 25% over its device footprints
-------------------------------------------

The first drawn bias was 204.5 by 54.5 um (11,144 um2) over 8,907 um2 of
device footprints, 25.1% over. Its width was set by two rows of 204 um that
each held one output stack, while the band above held 620 um2 of devices. The
stacks are now folded into five rows of one unit each, 123 um wide, with the
beta pair, mirror and small devices in two bands above them: 123.36 by
91.16 um, 8.1% over.

The feedback network misses the area rule
-----------------------------------------

The first drawn feedback network was 215.87 by 119.66 um (25,831 um2) over
18,371 um2 of device footprints, 40.6% over the plan's 10%. Its footprints are
mostly the MIM outlines (CF_LO's 3 x 3 units 8,563 um2, CF_HI's 2 x 2 units
2,889 um2) and the resistor block with its ring (4,319 um2, 205.87 um long for
the 200 um strips). With the resistor along one edge, the band beside it is
205.87 by 91 um for CF_LO's 91 um square, CF_HI and 2,600 um2 of switches and
RANGE logic, so no packing of these arrays comes under 23,070 um2, 25.6% over.
Three packings were drawn, each DRC- and LVS-clean:

1. The 10 um channel right of the resistor removed, with IN and its VSS guards
   rising over the resistor's heads and the switch block moved under CF_HI:
   205.87 by 118.56 um, 32.9% over.
2. The VDD rail on metal2 over the resistor's VSS ring, and CF_LO lowered over
   the quiet VDD line along the bottom: 205.87 by 116.145 um, 30.2% over.
3. Narrower IN and guard straps and the top edge brought to the ring:
   205.87 by 115.645 um (23,808 um2), 29.6% over.

The third stands, and the rule stays in the pending list for this leaf. A
closer fit needs the arrays or the strips to change shape, which the
transimpedance rows and the head-resistance balance of the strips fix.

The output stage's fingers differed from its schematic
------------------------------------------------------

LVS matched the drawn output stage, because it merges parallel fingers, but
the layout drew MON as four 2.5 um fingers, MFN as two of 5 um and MFP as two
of 10 um, where the schematic had one finger each. The kit's models bin by the
width of one finger, so the extracted leaf drew 41.21 uA of supply at tt
against 41.98 uA from the schematic, with the gain 0.3 dB lower. The schematic
now has the drawn fingers (nf = 4, 2 and 2), and both give 41.19 uA. Giving the
bias replicas MA2 and MA5 the same finger widths moved the supply by 0.02 uA
only, so they keep their single fingers.

The start-up fault stopped failing once the bias was drawn
----------------------------------------------------------

The planted start-up fault patched only the bias schematic. Once
signoff/foul_weather.toml gave fw_bias its layout, every testbench simulated
the extracted bias, which the patch did not touch, so the start-up row passed
with the fault in place and the fault check failed. The patch now leaves the
start-up pull-down off VBP in the layout script as well, where one metal2
strap is left out, and the fault builds both netlist and layout. The drawn
bias then matches its patched schematic, and the start-up row fails at ss_cold
with the output 217 mV from VCM after a 1 us ramp. At tt and ff_hot the core
starts without the pull-down, through coupling during the ramp, as it did
before the bias was drawn.

The noise density sweep saved nothing
-------------------------------------

`make plots` stopped at the noise testbench: ngspice refused the density sweep
with "no data saved for Noise analysis". The testbench saves only the
spectrum vectors for its one-point runs, which make no integrated-noise plot,
but the sweep makes one, and with none of its vectors on the save list
ngspice runs neither. The save list now names inoise_total and onoise_total as
well. The one-point figures of the noise rows do not change.
