Records
=======

These runs lie outside the sign-off. Each is a make target that calls
`signoff sim` through scripts/records.tcl, writes its figures to
build/records/, and stops with an error when a testbench prints no figures or
a line that is not a list of figures. A missed row is part of the record.
The linearity, overload, range-change and RANGE-pin records are given in the
datasheet.

Crossings
---------

`make crossings` runs every testbench of signoff/foul_weather.toml once, without
mismatch, at the four crossings of the specification's ranges that the three
sign-off corners leave out. Every leaf is extracted from its layout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - res and cap
   * - ss_cold_passives_typical
     - ss
     - 1.62
     - -40
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_passives_high
     - ff
     - 1.62
     - 85
     - high

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_passives_typical
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - input noise at 30 Hz (nV/rtHz)
     - at most 150
     - 78.9
     - 79.1
     - 78.4
     - 80.3
   * - input current noise, 1 to 100 Hz (pA rms)
     - at most 1.2
     - 0.64
     - 0.78
     - 0.70
     - 0.67
   * - open-loop gain (dB)
     - at least 85
     - 107.6
     - 94.1
     - 108.7
     - 95.1
   * - phase margin, low and high range (deg)
     - at least 55
     - 66.6, 76.8
     - 65.5, 77.2
     - 65.3, 75.6
     - 68.0, 79.1
   * - peak against current times own resistance, low and high range (%)
     - within 1
     - -0.066, -0.065
     - -0.020, -0.018
     - -0.048, -0.047
     - -0.022, -0.021
   * - supply current (uA)
     - at most 60 at tt
     - 31.0
     - 53.0
     - 36.3
     - 40.4
   * - output error after the supply ramp, worst of 1 us and 10 ms (mV)
     - within 20
     - -0.11
     - -0.03
     - -0.10
     - -0.06

Every row holds at every crossing. The runs also print the tt-only rows, and
those are missed where the specification does not hold them: the absolute
transimpedance follows the corner's own res_high_po (-6.1%, -8.9%, -19.9% and
+21.7%), and the noise stretch of 80 nV/rtHz, which applies
at tt, reads 80.3 at ff_hot_passives_high. No crossing needed a new corner in
signoff/foul_weather.toml.

Noise ranking
-------------

`make noise-ranking` runs benches/noise_ranking.spice at the three sign-off
corners on the schematic netlists, because the extracted core renames its
devices. It prints the share of each device in the output noise power at
30 Hz, with the amplifier as a follower from a 50 ohm source. The groups are:

.. list-table::
   :header-rows: 1

   * - Group (% of the 30 Hz noise power)
     - tt
     - ss_cold
     - ff_hot
   * - folding sinks MS1 to MS4
     - 50.1
     - 46.8
     - 52.3
   * - input pair M1, M2
     - 35.1
     - 33.8
     - 34.3
   * - mirror MM1, MM2
     - 13.0
     - 17.3
     - 10.3
   * - cascodes MC1, MC2, MPC1, MPC2
     - 1.8
     - 2.1
     - 2.8
   * - everything else (tail, replica, output stage, bias cell, source)
     - 0.02
     - 0.01
     - 0.19
   * - input noise at 30 Hz (nV/rtHz)
     - 77.7
     - 79.1
     - 79.1

The sinks lead at every corner. No resistor carries DC in the signal path, so
no share depends on the kit's res_high_po model, which has no 1/f noise.

Leakage at 10 kV/m
------------------

`make leakage` runs the field-mill testbench at ff_hot in the high range with a
10 kV/m square wave (38.15 nA peak), with every leaf extracted. The idle low range's
T-switches leak most there. The peak is 139.10 mV against a reference
resistance of 3.6464 Mohm, the selected resistor's own voltage over its own
current, so the peak error is -0.0093%. Against a nominal 4 Mohm the same peak
reads -8.85%, which is the resistor's corner and not leakage.
