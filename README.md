# foul-weather

foul-weather is a two-range transimpedance front end on SKY130 for a field-mill
chip that warns of lightning. The rotating vanes of the mill chop the
atmospheric field at 30 Hz into a square-wave current of ±3.82 pA per V/m from
a 100 pF source, and the front end turns it into a voltage for a demodulator
and an ADC. A static pin (RANGE) selects 4 Mohm for 0 to 20 kV/m or 400 kohm
for up to 200 kV/m, both with about 0.31 V peak at full scale around the
0.5 V input common mode (VCM). It runs from 1.62 to 1.98 V over -40 to 85 C,
without trim.

```
             fw_amplifier
  VCM ------> INP  +---------+ VBP VBPC VBNC VBN  +----------------+ GP GN +-----------------+
  IN ---+---> INN  | fw_bias |---- VABP VABN ---->| fw_input_stage |------>| fw_output_stage |--> AMP_OUT
        |          +---------+                    +----------------+       +-----------------+
   sensor                                                                              |
   i(t) || 100 pF     fw_feedback, one copy a range, selected by RANGE                 |
        |          AMP_OUT --[force T-switch]-- NH --[sense T-switch]-- OUT --> 10 pF || 1 Mohm
        +----------------------- RF_HI || CF_HI -- NH        (idle midpoints held at VCM)
```

The amplifier is a PMOS-input folded cascode with a floating class-AB output
stage and Miller compensation, biased by a weak-inversion beta multiplier with
start-up. The input pair, mirror, cascodes and class-AB stacks are low-Vt
devices, because the kit's standard PMOS does not fit a 0.5 V common mode at
1.62 V and -40 C. The devices were sized from a .noise ranking at 30 Hz,
following Lemonou et al., "Low Noise-Low Power Transimpedance Amplifier Design
for Electric Field Sensing" (Section III.B). Each range has one res_high_po
resistor, drawn as equal series strips (20 for 4 Mohm, 2 for 400 kohm), and
one cap_mim_m3_1 capacitor, drawn as an array of equal units. Its force switch
lies inside the loop, so its resistance stays out of the gain. Its sense switch
carries only the load current, so its resistance enters the gain only as its
ratio to the 1 Mohm load, which makes most of the transimpedance error under
Results. The idle range floats at the potential of IN. RANGE enters through a
Schmitt trigger, so a pin held at any voltage selects one range cleanly.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | sensor current (inverting input) |
| VCM | input | 0.5 V input common mode from outside |
| RANGE | input | static CMOS level, high for 4 Mohm, low for 400 kohm, with hysteresis; a floating pin selects 400 kohm, and a pin held high sources at most 0.2 uA into the pull-down |
| OUT | output | VCM minus the sensor current times the feedback resistance |

## Results

Every figure below comes from `signoff run signoff/foul_weather.toml`. Its
testbenches simulate all four leaves as extracted from their layouts (wiring
capacitance included), with estimated loads on the wires between the leaves,
which the Source column calls "extracted leaves".

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| input noise at 30 Hz (nV/rtHz) | at most 150 | 77.7 | 79.4 | 78.9 | extracted leaves |
| stretch: input noise at 30 Hz (nV/rtHz) | at most 80 at tt, gates nothing | 77.7 | | | extracted leaves |
| input current noise, 1 to 100 Hz, high range (pA rms) | at most 1.2 | 0.68 | 0.59 | 0.78 | extracted leaves |
| open-loop gain, both ranges (dB) | at least 85 | 109.0 | 106.6 | 94.7 | extracted leaves |
| phase margin, low range (deg) | at least 55 | 67.4 | 67.6 | 66.1 | extracted leaves |
| phase margin, high range (deg) | at least 55 | 78.2 | 77.7 | 77.7 | extracted leaves |
| peak against current times own resistance, high range (%) | within 1 | -0.013 | -0.079 | -0.010 | extracted leaves |
| peak against current times own resistance, low range (%) | within 1 | -0.013 | -0.079 | -0.011 | extracted leaves |
| peak against 4 Mohm and 400 kohm (%) | within 1 at tt | -0.012, -0.012 | | | extracted leaves |
| worst of 40 mismatch samples, 20 kV/m (%) | within 1 at ss_cold | | -0.246 | | extracted leaves |
| supply current (uA) | at most 60 at tt | 41.2 | | | extracted leaves |
| output error 2 ms after a 1 us or 10 ms supply ramp, worst (mV) | within 20 | -0.122 | -0.121 | -0.048 | extracted leaves |
| model peak against the transistors at 10 kV/m (%) | within 2 | 0.0001 | 0.0015 | 0.0000 | model and extracted leaves |
| model waveform against the transistors, both ranges (% of peak) | at most 1 (own row) | 0.110 | 0.113 | 0.108 | model and extracted leaves |

The specification holds the absolute transimpedance only at tt, because
res_high_po moves with the corner. The last line of the run is
`SIGNOFF PASS foul_weather`.

Each drawn leaf has its own configuration, which runs DRC in the kit's
KLayout deck and in Magic's full rules, LVS and extraction on that leaf alone,
and one row with that leaf extracted and the others from their schematics.
Every one ends SIGNOFF PASS:

| Configuration | Leaf | Area (um2) | Extracted wiring (pF) | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| signoff/core.toml | fw_input_stage | 40,072 | 3.39 | input noise at 30 Hz, at most 150 nV/rtHz | 77.7 | 79.6 | 78.8 |
| signoff/feedback.toml | fw_feedback | 23,808 | 2.04 | high-range transimpedance at tt, within 1% | -0.012 | | |
| signoff/output_stage.toml | fw_output_stage | 8,816 | 0.93 | low-range phase margin, at least 55 deg | 67.8 | 67.9 | 66.7 |
| signoff/bias.toml | fw_bias | 11,245 | 0.65 | output error after a 1 us or 10 ms supply ramp, within 20 mV | -0.035 | -0.043 | 0.049 |

The core's planted fault, one pair unit drawn as the other input's device,
fails LVS. The planted faults of signoff/foul_weather.toml are a start-up
pull-down left off its net in the bias schematic and layout, which fails the
start-up row at ss_cold, RANGE tied low inside fw_tia, which fails
model_agreement, and a model whose low range takes the high range's feedback
capacitance, which fails model_waveform and passes model_agreement. The
project's own tests (tests/) draw every leaf afresh, find no via cut without a
second cut beside it, and read the units of the input pair, the sinks, the
mirror, the beta multiplier's pair and mirror and the Miller capacitors back
from the GDS, holding each group's two centroids within 0.5 um. Planted
patches that swap units of the pair, the Miller array and the beta pair fail
that test, although DRC, LVS and extraction all pass with the pair's.

doc/datasheet.rst is the datasheet: pins, conditions, every row at each
corner, the curves, the characterisation records (linearity, overload, range
change, the RANGE pin) and what the model leaves out. model/fw_tia.sv is the
real-number model (Icarus 13), with its parameters taken from block runs at
each corner. doc/layout.rst describes the four leaves' layouts and their
floorplan, doc/records.rst the
crossings, noise ranking and leakage run, and doc/design_review.rst and
doc/design_notes.rst the review cases and every failure met.

## Building and checking

`make` writes the leaf netlists from the schematics and runs the field-mill
transient at tt, which prints the output peak (peak_mv) in both ranges.
`make layout` runs every leaf's layout script into build/layout/CELL.gds.
`make check` writes the netlists, draws the layouts, runs the project's own
tests and then every sign-off configuration in signoff/. CI runs `.ci/run`,
which installs what is missing and calls `make check`, and prints
signoff/pending. The last whole CI run, from a clean clone with an empty HOME
on this machine (8 cores), took 31 min 30 s, over the 30 minutes that CI aims
at. Most of it is the sign-off of the whole circuit (22 min of simulation and
7 min of planted faults), and most of that simulation is 46 field-mill
transients of 2.7 to 3.7 min each. Earlier runs of the same circuit took 21
to 28 min here. `make crossings`, `make noise-ranking`, `make leakage`,
`make linearity`, `make overload`, `make range-change` and `make range-pin`
write the records, and `make plots` draws the datasheet's curves with gnuplot
(Debian's gnuplot-nox) and renders the layout pictures.

The project needs ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog 13,
Tcl with tcllib, the sky130A kit under $PDK_ROOT, Python with the klayout module for the
layout checks and pictures, and signoff, the sign-off command that judges every row of the
specification over corners and mismatch. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN would mean that every failure stands
in signoff/pending with its reason. That list holds one row of the project's
own, the feedback network's area against the layout rules, which no
configuration judges.

| Path | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols, the source of the leaf netlists |
| layout/ | one Magic script a leaf (fw_input_stage.tcl, fw_feedback.tcl, fw_output_stage.tcl, fw_bias.tcl) and the painting procedures they share (procs.tcl) |
| model/ | fw_tia.sv, the real-number model, and its testbench |
| spice/ | fw_amplifier and fw_tia, hand-written |
| benches/ | ngspice testbenches of the rows, the model testbench's decks (model/) and the characterisation records (characterisation/) |
| signoff/ | the sign-off configurations (the whole circuit, and each drawn leaf alone), the locked limits and the pending list |
| scripts/ | netlisting, the model testbench, records, plots and the layout picture |
| tests/ | the project's own tests and the planted faults |
| doc/ | the datasheet and its plots, the layout, records, design review and design notes |
