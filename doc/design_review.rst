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
     - Fingers of 25 um (60 a device), each unit in its own n+ guard ring, and
       the schematic netlisted with the same finger width.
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
