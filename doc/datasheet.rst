foul-weather datasheet
======================

foul-weather is a two-range transimpedance front end on SKY130 for the sense
electrode of a field mill. The rotating vanes chop the atmospheric field at
30 Hz into a square-wave current of ±3.815 pA per V/m from a 100 pF source,
and foul-weather turns it into a voltage around the 0.5 V input common mode
for a demodulator and an ADC. A static pin selects 4 Mohm for 0 to 20 kV/m
or 400 kohm for up to 200 kV/m, both with about 0.31 V peak at full scale.
There is no trim and no control logic.

The amplifier is a PMOS-input folded cascode (fw_input_stage) with a floating
class-AB output stage (fw_output_stage) and Miller compensation, biased by a
weak-inversion beta multiplier with start-up (fw_bias). The feedback network
(fw_feedback) holds one res_high_po resistor, one cap_mim_m3_1 capacitor, a
force T-switch and a sense T-switch a range. The force switch lies inside the
loop, so its resistance stays out of the gain. The sense switch carries only
the load current, so its resistance enters the gain only as its ratio to the
1 Mohm load, which makes most of the transimpedance error under Electrical
characteristics. Each resistor is a chain of equal 0.35 by 200.05 um strips
(20 for 4 Mohm, 2 for 400 kohm) and each capacitor an array of equal MIM
units, as the layout draws them. RANGE enters through a Schmitt trigger. All
four leaf cells are drawn, and the figures below are simulated on their
extracted netlists.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground, the only substrate net
   * - IN
     - input
     - sensor current, the inverting input of the amplifier
   * - VCM
     - input
     - 0.5 V input common mode from outside
   * - RANGE
     - input
     - static CMOS level with hysteresis, high for 4 Mohm (0 to 20 kV/m), low
       for 400 kohm (to 200 kV/m); a floating pin selects 400 kohm
   * - OUT
     - output
     - VCM minus the sensor current times the feedback resistance

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply voltage
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - input common mode (VCM)
     - 0.5 V
   * - source
     - 100 pF, sensor and cable
   * - load
     - 10 pF in parallel with 1 Mohm

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and
cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

Electrical characteristics
--------------------------

Every figure below comes from `signoff run signoff/foul_weather.toml`, with
every leaf extracted from its layout (wiring capacitance included) and
estimated loads on the wires between the leaves. The last
two rows compare the real-number model with the same transistor circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - input noise at 30 Hz (nV/rtHz)
     - at most 150
     - 77.7
     - 79.4
     - 78.9
     - extracted leaves
   * - stretch: input noise at 30 Hz at tt (nV/rtHz)
     - at most 80, gates nothing
     - 77.7
     -  
     -  
     - extracted leaves
   * - input current noise, 1 to 100 Hz, high range (pA rms)
     - at most 1.2
     - 0.68
     - 0.59
     - 0.78
     - extracted leaves
   * - open-loop gain, both ranges (dB)
     - at least 85
     - 109.0
     - 106.6
     - 94.7
     - extracted leaves
   * - phase margin, low range (deg)
     - at least 55
     - 67.4
     - 67.6
     - 66.1
     - extracted leaves
   * - phase margin, high range (deg)
     - at least 55
     - 78.2
     - 77.7
     - 77.7
     - extracted leaves
   * - peak against current times own resistance, high range (%)
     - within 1
     - -0.013
     - -0.079
     - -0.010
     - extracted leaves
   * - peak against current times own resistance, low range (%)
     - within 1
     - -0.013
     - -0.079
     - -0.011
     - extracted leaves
   * - peak against 4 Mohm, high range (%)
     - within 1 at tt
     - -0.012
     -  
     -  
     - extracted leaves
   * - peak against 400 kohm, low range (%)
     - within 1 at tt
     - -0.012
     -  
     -  
     - extracted leaves
   * - worst of 40 mismatch samples, 20 kV/m (%)
     - within 1 at ss_cold
     -  
     - -0.246
     -  
     - extracted leaves, mismatch on every device
   * - supply current (uA)
     - at most 60 at tt
     - 41.2
     -  
     -  
     - extracted leaves
   * - output error 2 ms after a 1 us or 10 ms supply ramp, worst (mV)
     - within 20
     - -0.122
     - -0.121
     - -0.048
     - extracted leaves
   * - model peak against the transistors at 10 kV/m (%)
     - within 2
     - 0.0001
     - 0.0015
     - 0.0000
     - model and extracted leaves
   * - model waveform against the transistors, worst of both ranges (% of peak)
     - at most 1, the project's own row
     - 0.110
     - 0.113
     - 0.108
     - model and extracted leaves

The mismatch row takes its reference resistance from a replica of the
feedback strips in the testbench, which draws its own mismatch, so the spread
of its 40 samples (-0.246 to 0.100%) includes the replica's own, about 0.08%
one sigma in the high range. The run ends SIGNOFF PASS. The last whole CI run
(.ci/run from a clean clone, with every sign-off configuration) took 31 min
30 s on 8 cores, and earlier runs of the same circuit 21 to 28 min. The supply
current is rated at tt only, and the same startup testbench prints 27.2 uA at ss_cold and 57.3 uA at ff_hot. The
crossings of the specification's ranges, the noise ranking by device and the
10 kV/m leakage run at ff_hot are in Records.

Typical curves
--------------

The curves are drawn by `make plots` from the sign-off testbenches, run by
`signoff sim` with plot data on, with every leaf extracted.

.. image:: square_wave.png
   :alt: output square wave at full scale in both ranges, tt

Output at full scale in both ranges at tt (20 and 200 kV/m), from the
field-mill testbench.

.. image:: noise_density.png
   :alt: input noise density from 1 Hz to 100 kHz at tt, ss_cold and ff_hot

Input noise density from 1 Hz to 100 kHz at the three corners, from the noise
testbench (.noise with the amplifier as a follower). Transistors are silent in
a transient run, so every noise figure is a .noise figure.

.. image:: loop_response.png
   :alt: loop gain and phase in both ranges, tt

Loop gain and phase in both ranges at tt, with the 100 pF source and the rated
load, from the loop testbench (Tian's two-injection probe).

Characterisation
----------------

These records are make targets outside CI (scripts/records.tcl), run at tt by
`signoff sim` with every leaf extracted, unless a corner is named.

Linearity
~~~~~~~~~

`make linearity` runs the field-mill testbench at six fields a range and the
model at fifteen fields between them, with the model's parameters taken from
the model testbench's block runs at tt. The error is the distance from the
least-squares line through zero of the transistor points, in per cent of that
line at full scale.

.. image:: linearity.png
   :alt: linearity error against field, transistor points and the model

.. list-table::
   :header-rows: 1

   * - Range
     - Slope (mV per kV/m)
     - Worst peak against current times own resistance (%)
     - Worst error from the line (% of full scale)
   * - high, 0.5 to 20 kV/m
     - 15.258
     - -0.013
     - 0.0006
   * - low, 5 to 200 kV/m
     - 1.5258
     - -0.013
     - 0.0003

In both ranges the transistor points lie within 0.0006% of full scale of
their line, and the model points within 0.0018%. The two ranges' slopes differ
by exactly the factor of ten of the strip counts, because RF_LO is 2 of the
same strips as RF_HI's 20.

Overload recovery
~~~~~~~~~~~~~~~~~

`make overload` drives two periods of a square wave at 2 and 20 times full
scale in the high range, then full scale. The recovery time runs from the
switching edge until the output stays within 1% of the full-scale peak of a
reference run. The testbench clamps IN with two transistors (10/0.5 um, one
gate-grounded nfet_01v8 and one pfet_01v8 with its gate at VDD), as a pad
would, because at 20 times full scale IN would otherwise be driven to about
6 V.

.. list-table::
   :header-rows: 1

   * - Overload
     - Output during overload (mV)
     - Recovery (ms)
   * - 2 times full scale (40 kV/m)
     - -0.24 to 1110
     - 0.15
   * - 20 times full scale (400 kV/m)
     - -2.3 to 1800
     - 0.39

Range change under signal
~~~~~~~~~~~~~~~~~~~~~~~~~

`make range-change` switches RANGE through 1 kohm with a 10 ns edge and a
1 pF pad, 4.2 ms into a plateau of a 20 kV/m square wave. The settling time
runs until the output stays within 1% of the new range's peak, taken from a
reference run held in that range.

.. list-table::
   :header-rows: 1

   * - Direction
     - Largest deviation (mV)
     - Settling time (us)
   * - high to low range
     - 53.3
     - 40.8
   * - low to high range
     - 285.6
     - 85.8

RANGE pin
~~~~~~~~~

RANGE enters a CMOS Schmitt trigger and two inverters that drive the switch
gates from the rails. A pull-down of 40 nfet_01v8 of 0.42/17 um in series,
with their gates at VDD, takes a floating pin to the low range.
`make range-pin` steps the pin through 1 kohm in 25 mV steps up and down
through both thresholds, ramps it over 40 ms each way, and holds it from
power-up at mid-supply through 10 kohm or floating behind 1 Gohm of pad
leakage toward VSS, mid-supply or VDD. At every step it reads the range
selected, the transimpedance against that range's own resistor, the supply
current and the output's peak-to-peak.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - rising threshold (V)
     - 1.114 (0.62 VDD)
     - 1.022 (0.63 VDD)
     - 1.187 (0.60 VDD)
   * - falling threshold (V)
     - 0.711 (0.40 VDD)
     - 0.576 (0.36 VDD)
     - 0.842 (0.43 VDD)
   * - hysteresis (mV)
     - 402
     - 446
     - 345
   * - current into RANGE held high (nA)
     - 84.5
     - 70.0
     - 100.3
   * - extra supply current at any held voltage, at most (uA)
     - 0.37
     - 0.23
     - 0.52
   * - transimpedance against the selected range's own resistor, worst step (%)
     - -0.012
     - -0.021
     - -0.011
   * - output peak-to-peak with no input, worst step (mV)
     - under 0.0001
     - under 0.0001
     - 0.0001

Every step selects one range within 1% of its own resistor, and neither the
staircase nor the ramps show an extra crossing or an oscillation. The pull-down
is strongest at ff, 1.98 V and -40 C, where a pin driven high through 1 kohm
sources 168 nA. A floating pin selects the low range at every corner and for
every leakage direction, with under 2 nA through the pull-down. A pin held at
mid-supply through 10 kohm sits at 0.81 to 0.99 V, inside the hysteresis band,
so the range it selects depends on the trigger's state at power-up: the low
range at tt and ff_hot, the high range at ss_cold. A pin driven through the
band after power-up keeps the range it had. The whole record is in
build/records/range-pin.txt after the run.

Crossings, noise ranking and leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification also holds at the four crossings of its ranges
(`make crossings`). The folding sinks give 47 to 52% of the 30 Hz noise power,
the pair 34 to 35% and the mirror 10 to 17% (`make noise-ranking`, on the
schematic). At 10 kV/m at ff_hot the peak is within 0.01% of the current times
the selected resistor's own resistance (`make leakage`). The figures are in
Records.

Model
-----

model/fw_tia.sv is a real-number SystemVerilog model of the closed loop, read
by Icarus 13 (`iverilog -g2012`). It holds each range's RF and CF, the input
capacitance C_in, the amplifier's A0, GBW and second pole, the input offset,
a slew limit and output clamps, and RANGE selects the range. An unknown or
floating RANGE (X or Z) gives the low range, as the pull-down does in the
circuit. At each corner the model testbench (benches/model/ and
scripts/model_bench.tcl) takes every parameter from block runs at that
corner, then runs the model and fw_tia on the same square wave in both
ranges, 10 kV/m in the high range and 100 kV/m in the low range.

Parameters and results of `signoff sim signoff/foul_weather.toml model` at
each corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rf_hi (Mohm)
     - 3.9996
     - 4.2790
     - 3.6461
   * - rf_lo (kohm)
     - 399.96
     - 427.90
     - 364.61
   * - cf_hi, cf_lo (pF)
     - 5.22, 15.69
     - 5.83, 17.52
     - 4.64, 13.95
   * - C_in (pF)
     - 103.8
     - 103.7
     - 104.0
   * - A0 (dB)
     - 108.3
     - 105.8
     - 94.0
   * - GBW (MHz)
     - 1.18
     - 0.79
     - 1.63
   * - second pole (MHz)
     - 0.73
     - 0.59
     - 0.82
   * - offset (uV)
     - 11.6
     - 12.4
     - 66.2
   * - slew (V/us)
     - 0.53
     - 0.35
     - 0.76
   * - model and transistor peak at 10 kV/m (V)
     - 0.15258
     - 0.16324
     - 0.13910
   * - model_agreement, peak against peak (%)
     - 0.0001
     - 0.0015
     - 0.0000
   * - largest waveform difference, high range (% of peak)
     - 0.110
     - 0.113
     - 0.108
   * - largest waveform difference, low range (% of peak)
     - 0.091
     - 0.110
     - 0.093

cf_hi and cf_lo are read from the extracted feedback network, so they
include the capacitance that Magic adds over each MIM unit's plates (about
4.5%, described with the layout).

The peak is the current times rf_hi on both sides, so model_agreement agrees
by construction and checks only RF and the wiring of fw_tia. The waveform
comparison interpolates the model onto every time point of the transistor
run (steps of at most 2 us) over one period from the first rising edge, edges
included, and the project's own row model_waveform holds the largest
difference to 1% of the peak at every corner. The largest difference falls 5
to 25 us into the 100 us falling edge of the input, in both ranges. A model whose low range
takes CF_HI (tests/faults/model_low_range_cf.patch) fails model_waveform and
still passes model_agreement.

The model leaves out the switches' resistance against voltage, the output
stage's gain near the swing limits, noise, mismatch, the supply's effect
beyond the corner, and start-up. Its swing limits are the overdriven
amplifier's output into the 1 Mohm load, close to the rails. Because the
model takes RF from the block runs, a slip in a feedback resistor moves the
model and the transistors alike and is caught by the transimpedance rows,
while a wiring slip at the fw_tia level moves only the transistors and fails
model_agreement.

Layout
------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
     - Sign-off configuration
   * - fw_input_stage
     - 257.1 by 155.9
     - 40,072
     - signoff/core.toml
   * - fw_feedback
     - 205.9 by 115.6
     - 23,808
     - signoff/feedback.toml
   * - fw_output_stage
     - 140.2 by 62.9
     - 8,816
     - signoff/output_stage.toml
   * - fw_bias
     - 123.4 by 91.2
     - 11,245
     - signoff/bias.toml

The four leaves hold 83,941 um2 before assembly. Each passes DRC in the kit's
KLayout deck and in Magic's full rules, and LVS, in its own configuration. The
input pair is a common-centroid array of eight units (ABBA over BAAB), the
folding sinks four point-symmetric rows, the Miller capacitors one 2 x 4 MIM
array (ABBA over BAAB), and the beta multiplier's 1 to 8 pair a row with MN1
in the middle of MN2, each with its dummies as the outer fingers of its own
diffusion. The feedback resistors are a serpentine of 24 strips with a dummy
at each side, and IN leaves the feedback network on one wire guarded by VSS,
with no extracted capacitance to OUT, AMP_OUT or RANGE. INP and INN carry
349.2 and 351.8 fF of extracted wiring with 6.5 fF between them, and GP and
GN 387.11 and 387.16 fF in the output stage, 326 fF of each being Magic's
count of the top-plate metal over the Miller capacitors' bottom plates. doc/layout.rst gives the
arrangement, ports and wiring of every leaf and the floorplan of the four.

.. image:: fw_input_stage_layout.png
   :alt: fw_input_stage layout

.. image:: fw_feedback_layout.png
   :alt: fw_feedback layout

.. image:: fw_output_stage_layout.png
   :alt: fw_output_stage layout

.. image:: fw_bias_layout.png
   :alt: fw_bias layout

Notes
-----

No resistor carries DC in the signal path. The feedback resistors carry only
the signal current, and the kit's res_high_po model has no 1/f noise, so
their excess noise under signal is not simulated. The bias resistor of
fw_bias sets the reference current outside the signal path.

The absolute transimpedance follows the corner's own res_high_po (4.28 Mohm at
ss_cold and 3.65 Mohm at ff_hot in the high range). The specification holds it
only at tt, and at every corner holds the peak against the current times that
corner's own resistance.
