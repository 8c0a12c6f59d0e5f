Core layout
===========

fw_input_stage is the drawn core of foul-weather. layout/fw_input_stage.tcl
places the kit's own devices with Magic's sky130 device generators and wires
them with paths placed in the script. `make layout` runs it in batch and
writes build/layout/fw_input_stage.gds. The other leaf cells are simulated
from their schematics.

.. image:: fw_input_stage_layout.png
   :alt: fw_input_stage layout, the input pair standing at the left, the six
         sink rows at the right and the mirror, cascodes, tail source and
         replica in a band above the sinks

The picture is rendered from the GDS by `make layout-png`
(scripts/layout_png.py).

Every unit has an even number of fingers, so that each row begins and ends on
its source (TAIL, VSS or VDD). The outer finger at each end of a row is a
dummy inside the same diffusion, at the device's own pitch, with its gate and
both diffusions on one net, so that LVS drops it. Each matched group is placed
from one list in the script (pairorder, sinkorder, mirrororder), and its
schematic uses the same fingers.

Arrangement
-----------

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
---------------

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
-----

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

Floorplan
---------

Until the whole IP is assembled, the leaves meet only in the SPICE levels
above them, and every wire between two leaves is a capacitor to VSS in
spice/fw_amplifier.spice or spice/fw_tia.spice, at 0.1 fF per um of its
length in the floorplan below. The core is drawn; the sizes of the other
three leaves are estimates from their largest parts.

.. code-block:: text

          +-------------------+
          |      fw_bias      |
   +------+-------------------+-------+-------------------+
   |                                  |                   |
   |          fw_input_stage          |  fw_output_stage  |
   |       (257 by 156 um)            |  GP, GN at left   |
   |  INP  INN                        |  AMP_OUT at bottom|
   +--+----+--------------------------+---------+---------+
   |          fw_feedback             |         |
   |  IN at top, RANGE at left        | <-- AMP_OUT
   +----------------------------------+

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Basis
   * - fw_input_stage
     - 257 by 156
     - drawn
   * - fw_feedback
     - about 260 by 110
     - CF_LO's 3 x 3 units of 28.8 um, CF_HI's 2 x 2 units of 24.9 um, a
       serpentine of 22 strips about 200 um long, the switches and the RANGE
       input
   * - fw_output_stage
     - about 170 by 70
     - the Miller capacitors' 2 x 4 units of 29.9 um and the output devices
   * - fw_bias
     - about 120 by 50
     - the beta multiplier and its branches

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Length (um)
     - Load (fF)
   * - AMP_OUT
     - fw_output_stage, down the core's right edge and along its bottom to the
       force switches of fw_feedback
     - 250
     - 25
   * - VABP, VABN
     - fw_bias to the core's top edge and on to fw_output_stage
     - 150
     - 15 each
   * - VBP, VBPC, VBNC, VBN
     - fw_bias to the core's top edge
     - 40
     - 4 each
   * - GP, GN
     - the core's right edge to fw_output_stage
     - 20
     - 2 each
   * - VCM
     - the pin to INP and to the T-switch midpoints of fw_feedback
     - 150
     - 15
   * - IN
     - the pin and fw_feedback's top edge to INN
     - 40
     - 4
   * - OUT
     - the sense switches to the pin
     - 50
     - 5
   * - RANGE
     - the pin to the RANGE input of fw_feedback
     - 20
     - 2

The loop testbench instantiates fw_amplifier and fw_feedback apart, so it
carries the loads of fw_amplifier but not the 4 fF on IN and 5 fF on OUT,
beside its 100 pF source and 10 pF load.

Checks
------

signoff/core.toml judges the core alone: DRC in the kit's KLayout deck and in
Magic's full sky130 rules, LVS by netgen against the schematic netlist,
capacitance extraction, and one row, the input noise at 30 Hz at three corners
with the extracted core and the other leaves from their schematics, which
reads 77.7, 79.6 and 78.8 nV/rtHz at tt, ss_cold and ff_hot. Its
planted fault (tests/faults/pair_unit_swapped.patch) draws the last unit of
the pair's first row as M2, and LVS must refuse it. signoff/foul_weather.toml
gives fw_input_stage its layout, so every testbench of the whole circuit
simulates the extracted core.

scripts/layout_check.py makes two checks that the decks do not make, and
tests/layout.test runs both on a fresh drawing of the core:

- `layout_check.py cuts GDS` finds every via1, via2 and via3 cut with no
  other cut of its layer within 0.5 um, edge to edge. It takes the GDS of any
  leaf.
- `layout_check.py centroid GDS` extracts the transistors from the GDS with
  KLayout, groups them by net and compares the centroids of channel area of
  the two sides of each group, which must lie within 0.5 um.

.. list-table::
   :header-rows: 1

   * - Group
     - Sides
     - Centroids apart (um)
   * - Input pair
     - gate on INP, gate on INN
     - 0.000
   * - Sinks, upper half
     - drain on F1, drain on F2
     - 0.000
   * - Sinks, lower half
     - drain on S1, drain on S2
     - 0.000
   * - Mirror
     - drain on P1, drain on P2
     - 0.000

The planted patch tests/faults/pair_order_swapped.patch draws the pair's first
row as M1 M1 M2 M2. DRC, LVS and extraction pass on it, and the centroid check
fails with the pair's centroids 36.64 um apart.

Antenna and density rules are not run.
