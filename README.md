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
resistor and one cap_mim_m3_1 capacitor. Its force switch lies inside the loop
and its sense switch carries only the load current, so neither resistance
enters the gain, and the idle range floats at the potential of IN.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | sensor current (inverting input) |
| VCM | input | 0.5 V input common mode from outside |
| RANGE | input | static CMOS level, high for 4 Mohm, low for 400 kohm |
| OUT | output | VCM minus the sensor current times the feedback resistance |

## Results

The figures below come from `signoff run signoff/foul_weather.toml`, in which
every testbench simulates fw_input_stage as extracted from its layout (wiring
capacitance included) and fw_bias, fw_output_stage and fw_feedback from their
schematic netlists. signoff labels such rows "on the schematic" because three
of the four leaves are not drawn. The real-number model is not built yet.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input noise at 30 Hz (nV/rtHz) | at most 150 (80 stretch at tt) | 77.7 | 79.6 | 78.8 |
| input current noise, 1 to 100 Hz, high range (pA rms) | at most 1.2 | 0.68 | 0.59 | 0.78 |
| open-loop gain, both ranges (dB) | at least 85 | 109.8 | 107.6 | 94.8 |
| phase margin, high range (deg) | at least 55 | 78.1 | 77.9 | 77.5 |
| phase margin, low range (deg) | at least 55 | 67.8 | 68.7 | 66.2 |
| peak against current times own resistance, high range (%) | ±1 | -0.013 | -0.076 | -0.010 |
| peak against current times own resistance, low range (%) | ±1 | 0.053 | -0.051 | 0.026 |
| peak against 4 Mohm and 400 kohm (%) | ±1 at tt | -0.014, 0.053 | | |
| worst of 40 mismatch samples, high range (%) | ±1 at ss_cold | | -0.078 | |
| supply current (uA) | at most 60 at tt | 42.0 | | |
| output error 2 ms after a 1 us or 10 ms supply ramp (mV) | ±20 | -0.04 | -0.04 | 0.04 |
| real-number model against the transistors at 10 kV/m (%) | ±2 | | | |

The specification holds the absolute transimpedance only at tt, because
res_high_po moves with the corner. The model is not built, so model agreement
has no figure. The last line of this run is SIGNOFF OPEN, with only the model's
row open.

signoff/core.toml judges the drawn core alone and ends SIGNOFF PASS: no DRC
error in the kit's KLayout deck or in Magic's full rules, a unique LVS match,
45,047 um2 of core area, 3.5 pF of extracted wiring, and 79.6 nV/rtHz of input
noise at 30 Hz at ss_cold, the worst corner. Its planted fault, one pair unit
drawn on the wrong side, fails LVS. The layout is described in doc/layout.rst.

The crossings of the specification's ranges, the noise ranking by device and
the 10 kV/m leakage run at ff_hot are recorded in doc/records.rst.

## Building and checking

`make` writes the leaf netlists from the schematics and runs the field-mill
transient at tt, which prints the output peak (peak_mv) in both ranges.
`make layout` draws the core into build/layout/fw_input_stage.gds.
`make check` writes the netlists, draws the core, runs the project's own tests
and then both sign-off configurations. CI runs `.ci/run`, which installs what
is missing and calls `make check`, and prints signoff/pending. A whole CI run
took 78 s on this machine (8 cores), from a clean clone with an empty HOME. `make crossings`,
`make noise-ranking` and `make leakage` write the records, and
`make layout-png` renders the layout picture.

The project needs ngspice, xschem, Magic, netgen, KLayout, Tcl with tcllib,
the sky130A kit under $PDK_ROOT, Python with the klayout module for the
layout picture, and signoff, the sign-off command that judges every row of the
specification over corners and mismatch. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason. Until the model is built, the run of
signoff/foul_weather.toml ends OPEN.

| Path | Contents |
|---|---|
| xschem/ | leaf-cell schematics and symbols, the source of the leaf netlists |
| layout/ | fw_input_stage.tcl, the Magic script that draws the core |
| spice/ | fw_amplifier and fw_tia, hand-written |
| benches/ | ngspice testbenches, one a row of the specification |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn core), the locked limits and the pending list |
| scripts/ | netlisting, records and the layout picture |
| tests/ | the project's own tests and the planted faults |
| doc/ | the layout, records, design review and design notes |
