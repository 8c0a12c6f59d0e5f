Core layout
===========

fw_input_stage is the drawn core of foul-weather. layout/fw_input_stage.tcl
places the kit's own devices with Magic's sky130 device generators and wires
them with paths placed in the script. `make layout` runs it in batch and
writes build/layout/fw_input_stage.gds. The other leaf cells are simulated
from their schematics.

.. image:: fw_input_stage_layout.png
   :alt: fw_input_stage layout, sinks at the bottom, the input pair above them
         and the mirror, cascodes and tail source along the top

The picture is rendered from the GDS by `make layout-png`
(scripts/layout_png.py).

Arrangement
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Group
     - Drawn as
     - Why
   * - Input pair M1, M2
     - Four units a device (W = 375 um, 15 fingers of 25 um, L = 2 um), on two
       rows M1 M2 M2 M1 over M2 M1 M1 M2, a one-finger dummy tied to TAIL at
       each row end. Every unit has its own n+ ring, and the wells merge into
       one n-well on TAIL. Drains leave at the outer ends of each row in mirror
       image, F1 on the left and F2 on the right.
     - Linear gradients cancel. No p-diffusion lies more than 15 um from an
       n-tap.
   * - Folding sinks MS1 to MS4
     - Four rows of two-finger stacks (F, S, VSS) with 24 um fingers and
       L = 20 um, in the row orders ABBAA, BAABB, BBAAB and AABBA (A for the
       F1 side, B for the F2 side). This is point symmetric about the centre
       of the array. A one-finger dummy on VSS stands at each row end, and
       every cell has its own p+ ring. Metal3 risers join every S1 piece into
       one net and every S2 piece into another.
     - Sink mismatch refers to the input as offset. Joined midpoints let LVS
       see the schematic's two series devices a side.
   * - Mirror MM1, MM2 and cascodes MPC1, MPC2
     - The mirror as one ten-finger array AABBBBAA between two dummies
       (12.5 um fingers, L = 10 um), the cascodes as four one-finger cells
       ABBA, all in the VDD n-well with its n+ rings under the VDD rail.
     - Mirror mismatch is the third term of the offset.
   * - Tail source MT
     - Twelve 10 um fingers beside the pair, in the VDD well, its TAIL strap
       landing on the pair's guard ring.
     - Keeps the VDD well apart from the pair's TAIL well.
   * - Class-AB replica MRP, MRN
     - Beside the mirror cascodes. MRP has two 10 um fingers in its own
       n-well on MA, and the schematic has the same two fingers.
     - It copies the floating control of fw_output_stage.
   * - Cascodes MC1, MC2
     - On top of the sink array, their p+ rings tied to the sinks' ring.
     - Short F1 and F2 wires.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and side
   * - VDD, VSS
     - metal1 rails along the top and bottom
   * - INP, INN
     - metal2 at the left edge
   * - GP, GN
     - metal2 at the right edge, toward fw_output_stage
   * - VBP, VBPC, VBN, VABP, VABN, VBNC
     - metal3 at the top edge

Every port is labelled on its metal in the top cell.

Checks
------

signoff/core.toml judges the core alone: DRC in the kit's KLayout deck and in
Magic's full sky130 rules, LVS by netgen against the schematic netlist,
capacitance extraction, and one row, the input noise at 30 Hz with the
extracted core and the other leaves from their schematics. Its planted fault
(tests/faults/pair_unit_swapped.patch) draws one unit of M1 as M2, and LVS
must refuse it. signoff/foul_weather.toml gives fw_input_stage its layout, so
every testbench of the whole circuit simulates the extracted core.

In `signoff run signoff/core.toml` the core measures 45,047 um2, with no DRC
error in either deck and a unique LVS match of 15 devices and 12 ports. The
extracted wiring adds 3.5 pF in all, balanced between the sides (INP 386 fF
and INN 381 fF, F1 416 fF and F2 422 fF, from the extracted netlist).
Antenna and density rules are not run.
