Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and from the
kit's model cards, and simulated nothing. Each fault they could show is listed
below with the fix that went into the plan and the run or test in this project
that now covers it. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's standard PMOS has a threshold near -1.05 V (-1.17 V at -40 C),
       so at ss_cold a standard-Vt input pair needs 1.73 to 1.84 V above a
       0.5 V common mode. The tail goes triode, GBW falls and the noise rises
       toward 200 nV/rtHz.
     - serious
     - Low-Vt PMOS (pfet_01v8_lvt) for the pair, in its own well tied to the
       common source, and for the mirror, cascodes and class-AB stacks. The
       tail works in weak inversion.
     - The noise testbench prints tail_vsd_mv at every corner. The rows
       input_noise_30hz, transimpedance and mismatch_peak run at ss_cold.
   * - 2
     - Folding sinks of 1500 um2 take 88 to 107 nV/rtHz at the input on their
       own, because their overdrive is capped near 0.15 V and the NMOS flicker
       is higher than the PMOS's.
     - serious
     - Sinks sized from a .noise ranking. Each sink is two low-Vt NMOS in
       series, now 240/20 um each (9600 um2, 40 um of length), which took the
       sinks from 89% to about 50% of the noise power.
     - input_noise_30hz at every corner, and `make noise-ranking`, which
       prints each device's share of the 30 Hz noise power at the three
       corners.
   * - 3
     - Output devices in deep weak inversion pin GP and GN near the thresholds,
       so no pairing of devices keeps the class-AB control, the cascodes and
       the mirror in saturation at both ss_cold and ff_hot.
     - serious
     - Low-Vt output devices in moderate inversion at about 10 uA, with the
       output PMOS at a Vsg above 0.4 V at ff_hot.
     - open_loop_gain at every corner. The loop testbench prints
       crossover_khz and supply_ua, the amplifier's idle current.
   * - 4
     - The class-AB bias as two stacked diodes does not fit 1.62 V at -40 C,
       so the translinear loop copies a starved current to the output stage and
       the low-range phase margin falls to 43 to 52 degrees.
     - serious
     - Wide floating devices in moderate to weak inversion, the floating PMOS
       and its replica in wells tied to their sources, and a stacked long-L
       sink under each bias stack.
     - phase_margin at every corner, in both ranges. The loop testbench prints
       supply_ua, the amplifier's idle current.
   * - 5
     - A model at a nominal 4 Mohm is 8 to 11% off the transistors at ss_cold
       and ff_hot, because res_high_po moves with the corner and temperature.
     - serious
     - The model takes RF_HI, RF_LO, CF and C_in from block runs at each
       corner.
     - model_agreement at every corner. The model and its testbench are not
       built yet and stand in the pending list.
   * - 6
     - Plain transmission gates leave the unselected node floating, and at
       ff_hot they leak in proportion to the output voltage through the other
       range's resistor into IN. A reference taken from the input current would
       hide it.
     - serious
     - T-switches for force and sense, with the midpoint tied to VCM while the
       range is off. The reference resistance of the field-mill testbench is
       the selected resistor's own voltage over its own current.
     - transimpedance at ff_hot with that reference, and `make leakage`, the
       record of a 10 kV/m run at ff_hot with its reference resistance.
   * - 7
     - Switches sized at the 0.5 V quiescent point reach hundreds of kilohms at
       0.83 V at ss_cold, so the top plateau clips and the sense drop triples.
     - serious
     - Low-Vt switches sized over 0.12 to 0.88 V at ss_cold with mismatch.
     - The transimpedance rows at ss_cold (res high) in both ranges. The
       field-mill testbench prints sense_drop_mv at the top plateau.

Second round
------------

A second reviewer read the specification, the plan's sections on layout, the
model, the datasheet and verification outside CI, and the netlists of the
first cut, and worked cases by hand without simulating. The numbers below are
that reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - A model-moving fault that acts through the parameters the model takes
       from block runs (an RF drawn 10% short) moves the model and the
       transistors alike, so model_agreement never fails.
     - serious
     - The model fault is a wiring slip seen only by the closed loop: RANGE
       tied to VSS inside fw_tia. A slip in RF is left to the
       transimpedance rows, and the linearity record uses transistor points.
     - The [[fault]] tests/faults/range_tied_low.patch in
       signoff/foul_weather.toml, which fails model_agreement.
   * - 9
     - The input pair's 50 um fingers with n-taps only at the array's ends put
       the middle of each finger 25 um or more from a tap, which Magic's
       latch-up rules (LU.2, LU.3) refuse beyond 15 um.
     - serious
     - Fingers of 23.44 um (64 a device), each row of the pair in its own n+
       ring, and the schematic netlisted with the same fingers.
     - DRC of signoff/core.toml, in the kit's KLayout deck and Magic's full
       rules.
   * - 10
     - Interdigitated unit stacks of the sinks have separate midpoints, so LVS
       sees 8 devices a side against the schematic's 2.
     - serious
     - Every midpoint of a side strapped to one net (S1, S2) on metal.
     - LVS of signoff/core.toml.
   * - 11
     - Degeneration of the sinks and the mirror reaches only 81 to 86 nV/rtHz
       within the headroom, and the kit's res_high_po model has no flicker
       noise, so .noise would credit the whole cut.
     - moderate
     - The noise pass took area instead (pair, sinks and mirror about 1.5
       times larger). No resistor carries DC in the signal path. The feedback
       resistors carry only the signal current, and the kit's res_high_po
       model gives them no 1/f noise under signal. The bias resistor RB sets
       the reference current outside the signal path.
     - input_noise_30hz_stretch at tt, and `make noise-ranking` at the three
       corners.

Found during design
-------------------

Case A came from a second reading of the plan and the specification, and case
B from opening the first-cut leaf schematics in xschem.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - Open-loop gain and phase margin are required on the extracted core, but
       their rows name no cell and the configuration is of kind models. If the
       loop testbench kept the schematic core, layout capacitance at the folding
       nodes, GP and GN could take a few degrees off a marginal phase margin
       that still printed as met.
     - serious
     - Once fw_input_stage is drawn, the loop testbench simulates the
       fw_input_stage netlist extracted in the same CI run, fails when that
       netlist is missing, and labels both figures as extracted.
     - open_loop_gain and phase_margin, which name fw_input_stage, so
       signoff simulates the core extracted from build/layout in the same run
       and fails when the layout is missing.
   * - B
     - The leaf schematics were grids of unwired symbols joined by net labels,
       typed out by a script, so no topology could be read in xschem.
     - serious
     - Each leaf is drawn as a wired schematic and edited as one. The script
       was removed after netgen matched the new netlists to the old.
     - `make netlist` from the drawn schematics, and netgen's match recorded in
       the design notes.

Third round
-----------

Two reviewers read the first drawn core (its GDS, its extracted netlist and
its script), the model, its testbench and the datasheet, and re-ran the
figures they doubted. A third read the plan for drawing every leaf against the
netlists and the kit's Magic procedures. Case 24 came from a run of the whole
circuit with RANGE held at fixed voltages. The numbers are the reviewers'.
Cases 16, 18 and 19 were first met in the schematics and the SPICE levels
(MIM arrays of equal units, RF_HI as 20 strips of 200.05 um, wire loads moved
to the levels above), and are covered now that every leaf is drawn and judged
in its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Every via of the first core was a single cut (386 of 482 via1 cuts and
       all 41 via2 cuts), and one via1 carried the whole tail current, so one
       missing cut could leave half of M2's gates floating or the tail open.
     - serious
     - Two cuts on every via, doubled risers in mirror image for matched
       sides, and TAIL reaching the pair's ring through two-cut vias at two
       straps and at every row end.
     - tests/layout.test, which runs `layout_check.py cuts` on a fresh drawing
       of the core and finds no cut without another of its layer within
       0.5 um (512 via1 and 208 via2 cuts).
   * - 13
     - The dummies were separate devices in their own rings, 1.9 um from the
       first active gate, so they gave no neighbour; moved into the diffusion,
       a row ending on a drain would make its dummy a real device.
     - serious
     - Dummies are the outer fingers of each diffusion, every unit has an even
       number of fingers and every row begins and ends on its source, so each
       dummy is shorted.
     - LVS of signoff/core.toml (15 devices, 12 ports, unique match).
   * - 14
     - Nothing checked the common centroid: the pair drawn M1 M1 M2 M2 passed
       DRC, LVS and extraction.
     - serious
     - Each matched group is placed from one list in the script, and an own
       check extracts the transistors from the GDS and compares the
       centroids of the two sides.
     - tests/layout.test: the pair, both halves of the sinks and the mirror
       are 0.000 um apart, and the planted patch
       tests/faults/pair_order_swapped.patch (M1 M1 M2 M2) fails with the
       pair 36.64 um apart.
   * - 15
     - 30% of the first core's 45,047 um2 lay outside any ring, while one ring
       around several 26 um sink rows breaks the 15 um latch-up rule.
     - serious
     - Rows share their tap strips, no diffusion lies more than 12.5 um from
       its tap, and the bounding box is at most 10% over the device
       footprints.
     - DRC of signoff/core.toml (KLayout and Magic's full rules), and the
       core's area in the layout description: 40,072 um2, 9.2% over 36,705
       um2 of device footprints.
   * - 16
     - The kit's cap_mim_m3_1 generator clamps a side over 30 um to 30 um with
       only a message, so CF_HI, CF_LO and the Miller capacitors would be
       drawn at 1.8 pF each, and side by side the two Miller capacitors'
       centroids would lie 61 um apart.
     - serious
     - Arrays of equal units of at most 30 um with the same units in the
       schematic (CF_HI 2 x 2, CF_LO 3 x 3, each Miller capacitor 2 x 2), and
       the Miller capacitors interleaved in one 2 x 4 array.
     - LVS of signoff/feedback.toml and signoff/output_stage.toml, which
       match the drawn units one for one. tests/layout.test: the Miller
       capacitors' centroids are 0.000 um apart, and the planted patch
       tests/faults/miller_order_swapped.patch fails with them 16.35 um
       apart.
   * - 17
     - The testbenches read devices by name (@r.xtia.xfb.xrhi.rbody for the
       reference resistance, @m...xbias.xmn1 for the bias current), which a
       drawn leaf does not keep.
     - serious
     - Every testbench reads net voltages and its own sources. The reference
       resistance comes from a replica of the same strips in the field-mill
       testbench, and a false operating point is caught by the supply current
       or the bias nets.
     - tests/benches.test, which finds no device probe in any testbench of a
       row, of the model or of a record; tests/feedback.test, which holds the
       replica to the netlisted strips.
   * - 18
     - Each series strip of res_high_po adds the kit model's head resistance
       (about 0.96 kohm), so 40 strips read about 1% above one device of the
       same length, the whole transimpedance row at tt.
     - moderate
     - 20 strips, the same strips in the schematic, the strip length set for
       4.000 Mohm at tt, and RF_LO exactly 2 strips.
     - transimpedance_typical at tt with every leaf extracted:
       -0.0121% in the high range and -0.0123% in the low range; the own
       row of signoff/feedback.toml, -0.0121% with the feedback network alone
       extracted.
   * - 19
     - The wires between leaves had loads only inside the leaf schematics, so
       drawing a leaf would drop them from every testbench.
     - moderate
     - Estimated loads at the levels above, 0.1 fF per um of each wire in the
       floorplan of the drawn leaves, and none in a leaf schematic.
     - tests/wire_loads.test, which finds no ideal capacitor in any leaf
       netlist and a load on every net between two leaves in
       spice/fw_amplifier.spice or spice/fw_tia.spice.
   * - 20
     - With RANGE held high the pull-down sank 1.9 uA at tt and 2.3 uA at
       ff_hot from the pin's driver.
     - moderate
     - 40 nfet_01v8 of 0.42/17 um in series with their gates at VDD (680 um).
     - `make range-pin`: the pin current with RANGE high is 84.5 nA at tt,
       70.0 nA at ss_cold and 100.3 nA at ff_hot, and 168 nA at ff, 1.98 V,
       -40 C, where the string is strongest (every leaf extracted).
   * - 21
     - model_agreement compares one number that both sides take from the same
       resistor, so a model with CF three times too large passed, and the low
       range was never compared.
     - serious
     - The model testbench compares whole periods in both ranges (10 kV/m
       high, 100 kV/m low) and holds the largest difference to 1% of the peak.
     - The own row model_waveform at three corners, and its [[fault]]
       tests/faults/model_low_range_cf.patch, which fails it while
       model_agreement passes.
   * - 22
     - The 20 us maximum step gave a numerical undershoot of 0.34 mV after a
       low-range edge, read as 0.07% of peak error.
     - moderate
     - A 2 us maximum step wherever a peak or a waveform is read.
     - The transimpedance rows in the low range (-0.013% at tt with every
       leaf extracted, against 0.053% before), the model testbench, which fails when its transistor
       step exceeds 2 us, and `make linearity`, re-run.
   * - 23
     - INP and INN carried 385.7 and 380.9 fF with 25 fF between them, and GP
       and GN 19.0 and 5.4 fF.
     - moderate
     - INP and INN routed in mirror image, with separate rings 1 um apart, and
       a matching stub on GN.
     - The extracted wiring capacitances in the layout description: INP and
       INN 349.2 and 351.8 fF with 6.5 fF between them, F1 and F2 462.5 and
       459.6 fF, GP and GN 3.20 and 3.16 fF in the core and 387.11 and
       387.16 fF in the output stage.
   * - 24
     - With RANGE held near its inverter's threshold the loop oscillated
       (3.4 kHz at tt and 1.22 V, 10.9 kHz at ff_hot and 1.525 V), or sat in
       neither range with 139 uA of supply current.
     - serious
     - A CMOS Schmitt trigger on RANGE, with long series devices that keep
       its crowbar current under 0.6 uA, and two inverters that drive the
       switch gates from the rails.
     - `make range-pin`: the pin stepped in 25 mV steps both ways and ramped
       over 40 ms at three corners, reading the range selected, the
       transimpedance, the extra supply current and the output's
       peak-to-peak at every step.
   * - 25
     - The description said neither switch's resistance enters the gain, but
       the load current crosses the sense switch: -0.079% at ss_cold with
       1 Mohm, under 0.001% without.
     - minor
     - Described as its ratio to the load.
     - sense_drop_mv in the field-mill testbench.
