Core layout
===========

ikatrim_core is drawn by layout/ikatrim_core.tcl, a Magic script that places the kit's own
device generators (sky130A) and draws every wire itself. ``make layout`` runs it in batch and
writes build/layout/ikatrim_core.gds. The core has its own sign-off configuration,
signoff/ikatrim_core.toml, with DRC, LVS, the extracted netlist and the dnl_core row.

.. image:: ikatrim_core_layout.png
   :width: 60%

The picture is made by ``make layout-png`` (layout/plot.py through KLayout) from the GDS of
the same commit.

Floorplan
---------

The unit resistors stand in one row of 30 columns at the bottom, each res_high_po_2p85
(L 272.5 um) in its own ring. The two outer columns are dummies, shorted along their bodies
and tied to VSS. Each thermometer unit has its two resistors at mirror positions about the
centre, and the middle branch and the ladder root take the two centre columns. The
keep-alive resistors fill the outer positions in the same mirrored way. Left to right:

``dummy KC KB KA KC KB KA T6 T5 T4 T3 T2 T1 T0 mid root T0 T1 T2 T3 T4 T5 T6 KA KB KC KA KB KC dummy``

The R-2R ladder has its own resistor column on the left, 19 res_high_po_1p41 (L 202.7 um)
and a dummy at each end in one generator array. The two halves of each 2R leg sit side by
side. The two bleed resistors (res_high_po_0p35, L 37.5 um) sit between two dummies at the
right of the unit resistors.

The 28 half-cell nfets (W 32 L 10, two fingers) form a 4 x 7 array above the resistors,
surrounded by one ring of 26 dummies whose gate, source and drain sit on their own
substrate ring. Each unit's two half cells are point-symmetric about the array centre, and
the middle branch and the root are the two centre devices, one above the other. Rows are
numbered from the bottom and columns from the left:

.. list-table::
   :header-rows: 1

   * - row
     - columns 0 to 6
   * - 3
     - KC KA T4 T2 T3 KA KC
   * - 2
     - KB T6 T1 root T0 T5 KB
   * - 1
     - KB T5 T0 mid T1 T6 KB
   * - 0
     - KC KA T3 T2 T4 KA KC

Above the array, one row holds the cascodes of the units, the middle branch, the root,
the three keep-alive sinks and the two bleeds, and to its right the two bleed sources. The
steering switches stand above the cascodes in two rows. The A row is one n-well tied to NA
and the B row one n-well tied to NB, and the always-on termination switch is the first
device of the B row. Each unit's switch pair sits straight above its cascode. The ladder's
leg tops and its root rise to the switch channel in a corridor between the ladder and the
unit resistors.

Wires run on metal 1 and metal 3 vertically and on metal 2 horizontally, in channels
between the rows. NA and NB run on metal 4 along the switch rows.

Ports
-----

Every port is labelled in the top cell with the schematic's name.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - where
   * - NA, NB
     - metal 4
     - along the A and B switch rows
   * - DA, DB, DC
     - metal 3
     - on the drains of the keep-alive cascodes
   * - VBN
     - metal 3
     - right of the half-cell array
   * - VCN
     - metal 1
     - the cascode gate line
   * - SW_A_N0 to SW_A_N13, SW_B_N0 to SW_B_N13
     - metal 2
     - on the gate contact of each switch
   * - VSS
     - metal 3
     - left of the unit resistors, from the resistor bottoms to the termination switch

Results
-------

The figures below come from one whole run of ``signoff run signoff/ikatrim_core.toml -j 2``
in the working tree at commit 36ebd52, when the bleed was 0.9 uA (resistor L 150 um, devices
W 2). It took 34 minutes, of which the 24 linearity sweeps took 33. The bleed has been made
larger twice since; DRC and LVS of the present layout pass (``signoff run
signoff/ikatrim_core.toml --only drc,lvs`` at commit 144702f), and dnl_core of the whole
sign-off run on it had not finished when this was written.

.. list-table::
   :header-rows: 1

   * - check or row
     - result
   * - DRC (KLayout deck and Magic), LVS, extraction
     - pass
   * - area, ikatrim_core.area_um2
     - 144,280 um2
   * - dnl_core, 8 samples at tt, ss_cold and ff_hot
     - 0.26 LSB at worst (tt sample 4), against 0.5 LSB
   * - INL of the same sweeps (printed, not a row)
     - 0.25 LSB at worst (ff_hot sample 8), monotonic in every run
   * - zero-code current (the bleed on NA)
     - 0.82 uA (ff_hot) to 0.95 uA (ss_cold)
   * - planted fault unit_resistor_short
     - caught by LVS

The dnl_core bench (benches/core_linearity.sp) holds NA and NB at VREF through 1 ohm and
drives the core alone: VBN and VCN come from a replica of one unit and of the cascode bias
made of kit devices in the bench, and the switch inputs from the code, each through 1 kohm.
A first version fed the core from ikatrim_bias and the decoder, and signoff then counted the
row as a schematic figure, since those blocks have no layout.

The area is well above the 0.08 to 0.1 mm2 of the plan. Most of it goes to the resistor
columns, which are 277 um tall, and to the ring of 26 dummies around the 28 half-cell
nfets. The layout box is about 290 um by 500 um, and the space above the ladder and to the
right of the unit resistors is mostly empty.

Notes on the drawing
--------------------

Magic extracts the resistors under the kit's fixed-width names (res_high_po_2p85,
res_high_po_1p41 and res_high_po_0p35), while the schematic uses res_high_po with the
width. netgen treats them as the same device, and in the kit's combined models the
fixed-width resistors are res_high_po at that width, so a scratch operating point of both
forms gave equal resistance at tt, ss_cold and ff_hot. The schematic was therefore left as
it is.

LVS compares resistor lengths. A unit resistor drawn 10 um short fails LVS with the length
of both halves of unit T0 reported, which is why the planted fault is judged by LVS rather
than by dnl_core.

Every via stack that passes through metal 3 gets a 0.5 um square pad. The kit's minimum
metal 3 area (met3.6) is 0.24 um2, and the bare via 2 enclosure is about half of that.
