Layout
======

Every leaf of foul-weather is drawn. Each has its own short Magic script,
layout/CELL.tcl, which places the kit's own devices with Magic's sky130 device
generators and wires them with paths placed in the script; the painting
procedures that all four share are in layout/procs.tcl. `make layout` runs the
scripts in batch and writes build/layout/CELL.gds, and `make layout-png`
renders each picture below from its GDS (scripts/layout_png.py).

Every via has at least two cuts. The outer finger at each end of a row is a
dummy inside the same diffusion, at the device's own pitch, with its gate and
both diffusions on one net, so that LVS drops it, and each schematic has the
drawn fingers. Each matched group is placed from one list in its script. The
project's own tests draw every leaf afresh, find no via cut without a second
cut of its layer beside it, and hold the two sides of the input pair, the
sinks, the mirror, the beta multiplier's pair and mirror and the Miller
capacitors to one centroid within 0.5 um; a planted patch that swaps units
fails that check for the pair, the Miller array and the beta pair.

Each leaf has its own sign-off configuration (signoff/core.toml,
signoff/feedback.toml, signoff/output_stage.toml, signoff/bias.toml), which
runs DRC in the kit's KLayout deck and Magic's full rules, LVS and extraction
on that leaf, and one row with that leaf extracted and the others from their
schematics. signoff/foul_weather.toml simulates all four extracted leaves.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
     - Device footprints (um2)
     - Over the footprints
     - Extracted wiring (pF)
   * - fw_input_stage
     - 257.07 by 155.88
     - 40,072
     - 36,705
     - 9.2%
     - 3.39
   * - fw_feedback
     - 205.87 by 115.65
     - 23,808
     - 18,371
     - 29.6%
     - 2.04
   * - fw_output_stage
     - 140.17 by 62.90
     - 8,816
     - 8,170
     - 7.9%
     - 0.93
   * - fw_bias
     - 123.36 by 91.16
     - 11,245
     - 10,403
     - 8.1%
     - 0.65
   * - all four
     -
     - 83,941
     - 73,649
     - 14.0%
     - 7.01

A footprint is the bounding box of one generated device cell, its ring and
taps included, and a MIM unit's outline counts as a device. The feedback
network misses the layout rules' 10%: its 200 um resistor strips lie along
CF_LO's 91 um square array, which puts the floor at 25.6% (the design notes
record three packings), and it stands in signoff/pending. The wiring figures
are the sums of every capacitor in build/extracted/CELL.spice, which
`signoff extract signoff/CONFIG.toml` writes.

Magic counts the metal4 that joins a MIM unit's top plate as metal4 over
metal3 where it lies over the bottom plate, on top of the MIM device itself,
although the top plate stands between them. Each unit so carries about 4.5% of
its own capacitance again as wiring: 669 fF from IN to NL and 224 fF from IN
to NH in the feedback network, and 326 fF from each of GP and GN to AMP_OUT in
the output stage. The testbenches simulate it as drawn, which makes CF and the
Miller capacitors about 4.5% larger than the schematic's. The loop testbench
reads IN at 20.983 pF with the extracted feedback network against 20.049 pF
from the schematic at tt (`signoff sim signoff/foul_weather.toml loop --corner
tt`, with and without --schematic).

fw_input_stage (the core)
-------------------------

.. image:: fw_input_stage_layout.png
   :alt: fw_input_stage layout, the input pair standing at the left, the six
         sink rows at the right and the mirror, cascodes, tail source and
         replica in a band above the sinks

Every unit has an even number of fingers, so that each row begins and ends on
its source (TAIL, VSS or VDD). The outer finger at each end of a row is a
dummy inside the same diffusion, at the device's own pitch, with its gate and
both diffusions on one net, so that LVS drops it. Each matched group is placed
from one list in the script (pairorder, sinkorder, mirrororder), and its
schematic uses the same fingers.

Arrangement
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 52 28

   * - Group
     - Drawn as
     - Why
   * - Input pair M1, M2
     - Two rows of four units, M1 M2 M2 M1 over M2 M1 M1 M2. A unit is 16
       fingers of 23.44 um at L = 2 um, and each row is one device of 66
       fingers whose end fingers are dummies on TAIL. The rows share one
       n-well on TAIL and keep their own rings 1 um apart. The pair is drawn
       in its own cell (fw_input_stage_pair) and placed turned through a right
       angle, so that its rows stand at the left of the core beside the sink
       rows. M1 takes its gates along the lower edge of each row and M2 along
       the upper edge, so that INP and INN are routed in mirror image. Each
       outer gate bar reaches the middle bar of its input through two risers
       that jog along the gap between the rows. F1, TAIL and F2 run on
       metal2 straps along each row, and the drains of the two rows are
       joined by metal3 rungs at both row ends.
     - Linear gradients cancel in both directions. No p-diffusion lies more
       than 12.5 um from an n-tap. With a shared ring, and risers that jogged
       over the other input's gate contacts, INP and INN were coupled by
       12.7 fF.
   * - Folding sinks MS1 to MS4
     - Six rows of two units in a checkerboard, A B over B A, three times
       (A for the F1 side, B for the F2 side). A unit is VSS S F S VSS with
       20 um fingers at L = 20 um, one stack of the upper device over the
       lower device on each side of the shared drain, so that each device
       has 12 fingers. The rows share their p+ ring strips, and every VSS
       column runs down to the strip below it. Every S1 and S2 piece is
       strapped along its row, and two metal3 risers a side join the rows,
       S1 left of the centre and S2 right of it.
     - Sink mismatch refers to the input as offset. No n-diffusion lies more
       than 10.6 um from a p-tap (LU.2). Joined midpoints let LVS see the
       schematic's two series devices a side.
   * - Mirror MM1, MM2
     - One row of two-finger units A B B A (12.5 um fingers, L = 10 um)
       between dummies on VDD.
     - Mirror mismatch is the third term of the offset.
   * - Cascodes MPC1, MPC2, MC1, MC2 and replica MRP, MRN
     - Two fingers each between two dummies whose gates are tied to their
       own source column. They stand in the band above the sinks, the
       PMOS in the VDD well beside the mirror and MRP in its own n-well on
       MA. MC1 lies under MPC1 at the right edge, so that GP and GN leave
       side by side.
     - GN carries an 8.5 um stub past its drain to match GP, whose drain
       column is twice as long.
   * - Tail source MT
     - Twelve 10 um fingers between dummies on VDD, beside the pair. Two
       TAIL straps land on the pair's ring through two-cut vias, and the ring
       reaches the TAIL strap of each row through a two-cut via at each row
       end.
     - The tail carries the whole pair current.
   * - Bias nets
     - VBN rises at the left of the sink block and never crosses the pair.
       The other bias nets rise from their devices to the top edge.
     - A bias wire across the pair couples into both gates unequally.

The pair reaches the sinks at its lower end. The first two rungs of each
drain run on in metal3 to the first sink row, and both start at the outer F1
strap, so that F1 and F2 carry equal lengths. Two metal3 risers a side take
F1 and F2 from every sink row up to MC1 and MC2.

Every via1 and via2 has two cuts, and no via3 is drawn. The core holds 512
via1 and 208 via2 cuts.

Size and wiring
~~~~~~~~~~~~~~~

The core measures 257.07 by 155.88 um, 40,072 um2. Its 16 device cells, with
their rings and taps, cover 36,705 um2, so the bounding box is 9.2% larger
than the sum of the device footprints.

The wiring capacitance of each net is the sum of every capacitor on it in
build/extracted/fw_input_stage.spice, written by
`signoff extract signoff/core.toml fw_input_stage`. Most of INP's and INN's
capacitance lies inside the fingers, where each drain contact runs beside its
own gates (125 fF to F1 or F2) and each source contact beside them (194 fF to
TAIL).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
   * - INP
     - 349.2
   * - INN
     - 351.8
   * - INP to INN
     - 6.5
   * - F1
     - 462.5
   * - F2
     - 459.6
   * - GP
     - 3.20
   * - GN
     - 3.16

The extracted netlist holds 3.39 pF of wiring in all.

Against the first drawing of the core, which had single via cuts, dummies as
separate devices in their own rings and 30% of its area outside any ring:

.. list-table::
   :header-rows: 1

   * - Figure
     - First core
     - This core
   * - area (um2)
     - 45,047
     - 40,072
   * - INP, INN (fF)
     - 385.7, 380.9
     - 349.2, 351.8
   * - INP to INN (fF)
     - 25
     - 6.5
   * - F1, F2 (fF)
     - 416, 422
     - 462.5, 459.6
   * - GP, GN (fF)
     - 19.0, 5.4
     - 3.20, 3.16
   * - wiring in all (pF)
     - 3.5
     - 3.39
   * - lone via1 and via2 cuts
     - 386 of 482, and 41 of 41
     - none of 512, and none of 208

Input noise at 30 Hz with the extracted core moved from 77.7, 79.6 and
78.8 nV/rtHz to 77.7, 79.55 and 78.79 nV/rtHz at tt, ss_cold and ff_hot
(`signoff run signoff/core.toml`).

Ports
~~~~~

Positions are measured from the lower left corner of the bounding box.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Position (um)
   * - VDD
     - metal1 rail along the top edge
     - whole width
   * - VSS
     - metal1 rail along the bottom edge
     - whole width
   * - INP
     - metal2, bottom edge
     - x = 0.76
   * - INN
     - metal2, bottom edge
     - x = 50.98
   * - VBP
     - metal3, top edge
     - x = 59.66
   * - VBN
     - metal3, top edge
     - x = 74.27
   * - VBPC
     - metal3, top edge
     - x = 194.11
   * - VABP
     - metal3, top edge
     - x = 233.11
   * - VABN
     - metal3, top edge
     - x = 240.41
   * - VBNC
     - metal3, top edge
     - x = 246.71
   * - GP
     - metal2, right edge
     - y = 143.32
   * - GN
     - metal2, right edge
     - y = 132.86

Every port is labelled on its metal in the top cell. The inner nets F1, F2,
S1, S2, TAIL, P1, P2, MA and MB carry metal2 labels as well, which the
centroid check reads.

fw_feedback
-----------

.. image:: fw_feedback_layout.png
   :alt: fw_feedback layout, the resistor serpentine along the top, CF_LO's
         3 x 3 and CF_HI's 2 x 2 MIM arrays below it, the RANGE input and
         pull-down in the lower left corner and the switches at the lower right

Arrangement
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 52 28

   * - Group
     - Drawn as
     - Why
   * - RF_HI, RF_LO
     - 24 strips of res_high_po, 0.35 by 200.05 um, in one generated device
       on one substrate ring along the top edge, turned on its side: a dummy
       strip, RF_LO's 2 strips (NL to IN), RF_HI's 20 strips (IN to NH) and a
       dummy strip. Metal1 joins the strips at alternating ends, and both ends
       of each dummy go to the VSS ring. NH, IN and NL leave at the right end.
     - The schematic has the same strips in series, so the heads' resistance
       is simulated on both sides, and LVS drops the shorted dummies.
   * - CF_LO, CF_HI
     - cap_mim_m3_1 arrays of 3 x 3 units of 28.715 um and 2 x 2 units of
       24.85 um below the resistor. A metal4 strap above the arrays joins the
       top plates on IN, and metal4 straps below them join the bottom plates
       on NL and NH. No other net runs under or over an array.
     - The bottom plate's substrate capacitance then loads the driven node,
       not IN.
   * - IN
     - One metal4 wire from the two IN heads of the resistor and the top-plate
       strap up to the top edge at the right, with VSS metal4 on both sides
       and a VSS strap between the top-plate strap and the resistor. No RANGE,
       OUT or AMP_OUT wire runs beside or across it.
     - IN has no extracted capacitance to OUT, AMP_OUT or RANGE, and 0.05 fF
       to RANGE_BUF and 0.04 fF to RANGE_INV.
   * - Force and sense switches
     - One row of fingers for each T-switch, four rows below CF_HI at the
       right: the two p gates, the n gates beside them, then the shunt nfet.
       Each row begins and ends on its midpoint with a shorted dummy finger.
       Each node's sense line leaves the resistor's own head before its
       force line.
     - Only the load current flows in the sense path (Kelvin sensing).
   * - RANGE input
     - The pull-down (two columns of 20 devices sharing their rings), the
       Schmitt trigger and the two inverters in the lower left corner by the
       RANGE port.
     - The range edges stay away from IN.

Size and wiring
~~~~~~~~~~~~~~~

The leaf measures 205.87 by 115.65 um, 23,808 um2, over 18,371 um2 of device
footprints (CF_LO 8,563, CF_HI 2,889, the resistor with its ring 4,319).
It holds 672 via1, 192 via2 and 61,163 via3 cuts, most of the via3 cuts being
the MIM generator's own, and no cut alone.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Largest parts (fF)
   * - IN
     - 925.8
     - NL 669.0, NH 224.0 (the MIM overlap above), VSS 31.7
   * - NH
     - 326.0
     - IN 224.0, VSS 52.5, its force midpoint 19.2, NL 12.9
   * - NL
     - 861.4
     - IN 669.0, VSS 136.4, its sense midpoint 19.4, NL to NH 12.9
   * - OUT
     - 55.1
     - the two sense midpoints 17.2 each, RANGE_BUF and RANGE_INV 4.4 each
   * - AMP_OUT
     - 18.3
     - the two force midpoints 4.7 and 4.6
   * - RANGE
     - 38.8
     - VSS 21.9, VDD 12.9

With the extracted leaf and the others from their schematics, the high-range
transimpedance at tt reads -0.0121% against 4.00003 Mohm
(`signoff run signoff/feedback.toml`), against -0.0126% from the schematic
(`signoff sim signoff/feedback.toml field_mill --schematic`).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Position (um)
   * - VDD
     - metal2 rail along the top edge
     - whole width
   * - VSS
     - metal1 rail along the bottom edge
     - whole width
   * - IN
     - metal4, top edge
     - x = 203.71
   * - RANGE
     - metal3, left edge
     - y = 35.61
   * - AMP_OUT
     - metal4, right edge
     - y = 16.03
   * - OUT
     - metal3, right edge
     - y = 7.86
   * - VCM
     - metal3, bottom edge
     - x = 198.31

NH and NL carry metal2 labels on their sense lines.

fw_output_stage
---------------

.. image:: fw_output_stage_layout.png
   :alt: fw_output_stage layout, the Miller array of 2 x 4 MIM units with GP
         and GN along the gap between its rows, and the output devices and
         class-AB pair in a column at the right

Arrangement
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 52 28

   * - Group
     - Drawn as
     - Why
   * - CC1, CC2
     - One 2 x 4 array of 29.9 um cap_mim_m3_1 units, CC1 CC2 CC2 CC1 over
       CC2 CC1 CC1 CC2, placed from one order list. Every second column is
       flipped, so that two columns share a strip of bottom-plate contacts,
       and metal3 joins every bottom plate on AMP_OUT. GP and GN run on
       metal4 in the 2.3 um gap between the rows; each unit drops a tab to
       the track its letter names, and where a tab crosses the other track,
       that track hops over it on metal5 through two-cut via4s.
     - Both capacitors share one centroid. Metal3 cannot cross the gap, which
       the MIM rules keep 1.2 to 1.34 um clear. Turned through half a circle
       the array is the same drawing with GP and GN exchanged.
   * - MOP, MON, MFP, MFN
     - A column at the right of the array: MOP in two halves with its gates
       at the bottom, MFP in its own n-well on GP, MFN, and MON in two
       halves. GP rises to MOP's gates and MFP's ring, GN falls to MON's gates
       and to MFP's drain and MFN's source, on doubled risers that mirror
       each other about the gap. GN carries an open stub that mirrors GP's
       branch to MFN's drain, and a 36 um metal2 strap along the VSS rail
       that stands for MOP's wider gate.
     - GP and GN agree within 0.01%.
   * - VABP, VABN
     - Down the right edge from the top, clear of the GP and GN risers.
     - Bias wires between the GP risers unbalanced them by about 3 fF.

Size and wiring
~~~~~~~~~~~~~~~

The leaf measures 140.17 by 62.90 um, 8,816 um2, over 8,170 um2 of device
footprints (eight MIM units of 31.76 by 30.3 um). It holds 48 via1, 50 via2,
43,244 via3 and 16 via4 cuts, and no cut alone.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Largest parts (fF)
   * - GP
     - 387.11
     - AMP_OUT 325.5 (the MIM overlap above), GN 30.5, VSS 18.1, VDD 8.7
   * - GN
     - 387.16
     - AMP_OUT 326.5 (the MIM overlap above), GP 30.5, VSS 26.9
   * - AMP_OUT
     - 785.8
     - GP and GN 652.0, VSS 119.8, VDD 14.0

GP and GN are coupled by 30.5 fF where their tracks run side by side, about
0.4% of one Miller capacitor. With the extracted leaf and the others from
their schematics, the low-range phase margin reads 67.83, 67.95 and 66.66
degrees at tt, ss_cold and ff_hot (`signoff run signoff/output_stage.toml`),
against 67.83, 68.10 and 66.54 degrees from the schematic.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Position (um)
   * - VDD
     - metal1 rail along the top edge
     - whole width
   * - VSS
     - metal1 rail along the bottom edge
     - whole width
   * - GP
     - metal4, left edge
     - y = 32.00
   * - GN
     - metal4, left edge
     - y = 30.91
   * - AMP_OUT
     - metal3, bottom edge
     - x = 63.60
   * - VABP
     - metal3, top edge
     - x = 139.27
   * - VABN
     - metal3, top edge
     - x = 139.97

fw_bias
-------

.. image:: fw_bias_layout.png
   :alt: fw_bias layout, five rows of long stacks along the bottom, the beta
         multiplier's pair, RB and the small NMOS in a band above them, and
         the mirror, the start-up chain and the PMOS branches along the top

Arrangement
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 52 28

   * - Group
     - Drawn as
     - Why
   * - MN1, MN2
     - One row of 10 um fingers at L = 2 um in three diffusions, eight MN2
       units, MN1's two units and eight MN2 units (placed from one list),
       since MN1's source is VSS and MN2's is RB. MN2's end dummies are tied
       to its source and MN1's to the ring. NG and VBP each rise on two
       risers that mirror each other about the row's centre.
     - The 1 to 8 pair shares one centroid.
   * - MP1, MP2
     - One row MP2 MP1 MP1 MP2 of 10 um fingers, centred over the pair,
       with end dummies on VBP, MP2's drain and gate.
     - Interdigitated, on the pair's axis.
   * - RB
     - Four series strips of res_high_po, 0.35 by 9.775 um, between two
       dummy strips with both ends on VSS, in the kit's substrate ring beside
       the pair.
     - The schematic has the same strips, which give 42.756 kohm at tt
       against 42.751 kohm for the single 42 um strip they replace.
   * - Output stacks
     - The VBN, VABP and VBPC stacks (12 um fingers at L = 20 um) as five
       rows of one unit each along the bottom, sharing their ring strips,
       with each folded pair's midpoints joined on metal3.
     - The rows set the width at 123 um instead of 204 um.
   * - Start-up chain
     - The four 0.42/15 um PMOS as one device of four fingers with separate
       nodes in the top left corner, MS1 and MS2 in the band below it.
     - The chain conducts only while the core is off.

Size and wiring
~~~~~~~~~~~~~~~

The leaf measures 123.36 by 91.16 um, 11,245 um2, over 10,403 um2 of device
footprints. It holds 158 via1 and 76 via2 cuts, and no cut alone. NG carries
63.5 fF of wiring (19.4 fF of it to VBP), VBP 91.0 fF and VBN 262.3 fF, most of
VBN's to VSS along the gate bars of the long stacks.

With the extracted leaf and the others from their schematics, the output
after a 1 us or 10 ms supply ramp is within 0.049 mV of VCM at every corner
(`signoff run signoff/bias.toml`), and the supply current at tt is
41.155 uA against 41.189 uA from the schematic.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and edge
     - Position (um)
   * - VDD
     - metal1 rail along the top edge
     - whole width
   * - VSS
     - metal1 rail along the bottom edge
     - whole width
   * - VBPC
     - metal3, bottom edge
     - x = 9.42
   * - VBNC
     - metal3, bottom edge
     - x = 41.41
   * - VBP
     - metal3, bottom edge
     - x = 65.92
   * - VBN
     - metal3, bottom edge
     - x = 96.27
   * - VABN
     - metal3, bottom edge, and metal2, right edge
     - x = 116.91; y = 80.86
   * - VABP
     - metal3, bottom edge, and metal2, right edge
     - x = 121.23; y = 35.62

NG carries a metal2 label, which the centroid check reads.

Floorplan
---------

Until the whole IP is assembled, the leaves meet only in the SPICE levels
above them, and every wire between two leaves is a capacitor to VSS in
spice/fw_amplifier.spice or spice/fw_tia.spice, at 0.1 fF per um of its
length in the floorplan below, with 5 um between neighbouring leaves. The
bias sits above the core, 110 um from its left edge, the output stage at the
core's right with GP and GN level with the core's, and the feedback network
under the core, flush with its left edge.

.. code-block:: text

                        +---------------+
                        |    fw_bias    |
                        | (123 by 91 um)|
   +--------------------+---------------+-+   +-------------------+
   |                                      |   |  fw_output_stage  |
   |          fw_input_stage              |GP |  (140 by 63 um)   |
   |          (257 by 156 um)             |GN |  AMP_OUT at bottom|
   |  INP INN                             |   +---------+---------+
   +--------------------------------------+             |
   |        fw_feedback (206 by 116 um)     IN at top   |
   |  RANGE at left                 AMP_OUT, OUT <------+
   +----------------------------------------+

.. list-table::
   :header-rows: 1

   * - Net
     - Length (um)
     - Load (fF)
   * - VBP
     - 121
     - 12
   * - VBN
     - 137
     - 14
   * - VBPC
     - 80
     - 8
   * - VBNC
     - 100
     - 10
   * - VABP, to the core and the output stage
     - 203
     - 20
   * - VABN, to the core and the output stage
     - 260
     - 26
   * - GP, GN
     - 10 each
     - 1 each
   * - AMP_OUT
     - 331
     - 33
   * - IN, from the core's INN to the feedback network's IN
     - 158
     - 16
   * - VCM, to INP, the feedback network and the pin
     - 330
     - 33
   * - OUT, to the pin
     - 50
     - 5
   * - RANGE, to the pin
     - 20
     - 2

IN's 16 fF stands beside the sensor's 100 pF. The feedback network's IN lies
at the right of its top edge and the core's INN at the left of its bottom
edge, so the assembled macro will shift or mirror one of them to shorten IN.
