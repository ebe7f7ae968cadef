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

The core is 193.5 um wide and 214.4 um tall. The R-2R ladder stands at the upper left,
just under the switch row, as 19 res_high_po_0p69 (L 98.6 um) and a dummy at each end in one
generator array, with the two halves of each 2R leg side by side. The dummies are shorted
along their bodies and tied to the ladder's ring. The ladder's nets are strapped on metal 2
across the resistor bodies near either end, and the leg tops and the root rise on metal 3 over
the ladder to the switch channel at the top. The corner below the ladder is left empty.

The unit resistors fill the bottom, from the ladder's column to the right edge. Each
res_high_po (W 2.85 um, L 272.5 um) is drawn as three segments of L 90.84 um in series, joined
at the pads, so the 16 resistors and two dummy columns stand in one row of 50 columns, 96 um
tall, inside one shared ring. The schematic writes each unit resistor, and each resistor of
the bias replica, as the same three segments, so that simulation carries the contact heads
of every segment as the drawing does (design notes, Area). Each resistor takes
three neighbouring columns, with VSS at the bottom of its outer column and its source end at
the top of its inner one, and the two resistors of each unit sit at mirrored positions about
the centre. Left to right, three columns each:

``dummy T6 T5 T4 T3 T2 T1 T0 mid root T0 T1 T2 T3 T4 T5 T6 dummy``

The two dummy columns are shorted along their bodies and tied to VSS. The VSS ends are joined
by a metal 2 rail along the bottom pads, which ends on the ring, and the source ends reach the
half cells through 16 straps on metal 2 across the top of the resistor bodies.

The 16 half-cell nfets (W 32 L 10, drawn as two fingers of 16 um) form a 4 x 4 array above
the resistors, inside one ring of 20 dummies whose gate, source and drain are tied to their
substrate ring. Neighbouring devices share their generated rings. Each unit's two half cells
are point-symmetric about the array centre, and the middle branch and the root take two of
the four centre places. Rows are numbered from the bottom and columns from the left:

.. list-table::
   :header-rows: 1

   * - row
     - columns 0 to 3
   * - 3
     - T1 T3 T5 T2
   * - 2
     - T4 T0 root T6
   * - 1
     - T6 mid T0 T4
   * - 0
     - T2 T5 T3 T1

The keep-alive sinks stand in a column right of the array. Their source nfets (W 51.2 L 4,
four fingers) are stacked as dummy, KA, KB, KC, dummy with shared rings, and beside them
their resistors (res_high_po, W 2.85 um, L 68 um) form one five-column generator array in
the same order, so KA and KC sit symmetrically about KB in both. The bleed resistors
(res_high_po_0p35, L 37.5 um, between two dummies) and the two bleed sources are above them.

The top row holds the steering switches at the left and the cascodes to their right, with
every cascode gate on one VCN line. The B row (NB well) comes first, with the always-on
termination switch at its left end, then the A row (NA well). Legs of 8 um and 16 um are
drawn as two and four fingers of 4 um, which keeps both rows 6 um tall, and LVS merges the
fingers. The switch drains drop below the row on metal 3 and meet the cascode drains and the
ladder legs in a channel of metal 2 straps over the array's top row of dummies. A second
channel just below it joins the half-cell drains to the cascode sources. NA and NB run on
metal 4 along their rows, and NB crosses above the A row to its bleed cascode.

Wires run on metal 1 and metal 3 vertically and on metal 2 horizontally, mostly over the
devices, so the layout has no routing channel of its own.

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
     - on the drains of the keep-alive cascodes, top right
   * - VBN
     - metal 3
     - between the half-cell array and the keep-alive column
   * - VCN
     - metal 1
     - the cascode gate line
   * - SW_A_N0 to SW_A_N13, SW_B_N0 to SW_B_N13
     - metal 2
     - on the gate contact of each switch
   * - VSS
     - metal 3
     - lower left corner of the unit resistor ring, on the VSS rail

Results
-------

The figures below come from CI's run of commit 861e45c (``signoff run
signoff/ikatrim_core.toml`` in ``.ci/run`` on a clean clone), with the drawing described
above. It ended SIGNOFF PASS. The first release drew the core at 144,280 um2, with a ring
around every unit resistor and 28 half cells.

.. list-table::
   :header-rows: 1

   * - check or row
     - result
   * - DRC (KLayout deck and Magic), LVS, extraction
     - pass
   * - area, ikatrim_core.area_um2
     - 41,477 um2
   * - dnl_core, 8 samples at tt, ss_cold and ff_hot
     - 0.23 LSB at worst (ff_hot sample 6), against 0.5 LSB
   * - INL of the same sweeps (printed, not a row)
     - 0.26 LSB at worst (ss_cold sample 7), monotonic in every run
   * - zero-code current (the bleed on NA)
     - 3.43 uA (ff_hot) to 4.01 uA (ss_cold)
   * - planted fault unit_resistor_short
     - caught by LVS

The whole DAC's linearity bench on the extracted core of commit eff6695 (``signoff sim
signoff/ikatrim.toml linearity --corner tt --samples 0``) read a DNL of 0.013 LSB and an INL
of 0.088 LSB, monotonic.

The dnl_core bench (benches/core_linearity.sp) holds NA and NB at VREF through 1 ohm and
drives the core alone: VBN and VCN come from a replica of one unit and of the cascode bias
made of kit devices in the bench, and the switch inputs from the code, each through 1 kohm.

The height is set by the unit resistors, the half-cell array and the switch row stacked
above them. The width is set by the ladder's column and the 50 unit resistor columns beside
it. The half-cell array with the keep-alive column and resistors fills the same width above
the unit resistors.

Notes on the drawing
--------------------

Magic extracts the resistors under the kit's fixed-width names (res_high_po_2p85,
res_high_po_0p69 and res_high_po_0p35), while the schematic uses res_high_po with the
width. netgen treats them as the same device, and in the kit's combined models the
fixed-width resistors are res_high_po at that width, so a scratch operating point of both
forms gave equal resistance at tt, ss_cold and ff_hot. The schematic was therefore left as
it is.

LVS compares resistor lengths after adding those in series. One segment drawn 10 um short
fails LVS with both resistors of unit T0 reported at 262.52 um, which is why the planted
fault is judged by LVS rather than by dnl_core.

In the extracted netlist each unit resistor is three resistors, and the kit's model gives
each its own contact heads, so a unit resistor simulates with four heads more than one drawn
whole. Every unit, the middle branch and the root carry the same, so the matching is
unchanged.

Every via stack that passes through metal 3 gets a 0.5 um square pad. The kit's minimum
metal 3 area (met3.6) is 0.24 um2, and the bare via 2 enclosure is about half of that.
