* ikatrim_bias: array, cascode and amplifier bias from IREF

.subckt ikatrim_bias IREF VCN VCP VBA PB VBS VBC VDD VSS
* replica of one unit, the array's devices written out with each resistor in three segments as
* in the core; IREF through the cascode is VBN, so the sources' drains sit as in the array
xrc IREF VCN RD VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xr1 RD IREF RS1 VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xr2 RD IREF RS2 VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xq1a RS1 Q1A VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xq1b Q1A Q1B VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xq1c Q1B VSS VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2a RS2 Q2A VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2b Q2A Q2B VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2c Q2B VSS VSS sky130_fd_pr__res_high_po w=2.85 l=90.84

* PMOS mirror fed by a shrunken half cell (W/L 3.2 and 31 kohm, but short and narrow): the bias
* needs the current, not unit matching. It has no cascode on VCN, because VCN comes from this
* mirror and a cascode there would hold the whole bias off at power-up.
* With slow PMOS at -20 C and 1.62 V, PB carries about 2 % less than the replica half cell
* (1 % at tt and ff_hot). We leave it: VCN needs only to sit above the cascodes' threshold,
* and 2 % less servo current moves the servo's gm and slew by 2 %, which the settle and
* servo_ac runs at that corner include
xhp PB IREF SQ VSS sky130_fd_pr__nfet_01v8 w=16 l=5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhq SQ VSS VSS sky130_fd_pr__res_high_po w=0.69 l=65.1
xp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 VBA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCN: 0.4 V of res_high_po under a diode at the cascodes' density, so the sources keep 0.2 V
* across them at every resistor corner. Narrow resistors follow the corners as the units do
xdn VCN VCN RN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrn1 RN RN2 VSS sky130_fd_pr__res_high_po w=0.69 l=65.1
xrn2 RN2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=65.1

* VBA: four amplifier unit devices at 6.4 uA; each servo tail and the VBC leg take four, the
* VBS leg two
xa1 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCP: an lvt diode at the copy cascode's full-scale density, its source held by a divider
* near 0.35 V below VDD at 1.62 V. The drop is a ratio of two resistors plus 0.08 V of
* replica current, so it hardly moves with the resistor corner. A drop set by the replica
* current alone fell to 0.27 V with low resistors and put the copy at the edge of saturation.
* The divider draws about 17 uA. xrp is 2 % shorter than it was before the power-down header
* came in above it, so that the two together keep VCP within 1.2 mV of its old value. Both
* resistors are at half the unit's width, which keeps their ratio and VCP within 2 mV
xrp PT PS VSS sky130_fd_pr__res_high_po w=1.41 l=63.24
xrq PS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=324.1
xcp VCP VCP PS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=3.25 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xsc VCP VCN SC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* replica current from a shrunken half cell, as for PB
xhc SC IREF SR VSS sky130_fd_pr__nfet_01v8 w=16 l=5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhr SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=65.1

* divider header for power-down
* Its gate is PB, so it opens the divider when power-down pulls PB to VDD and the block
* needs no enable port. Awake it has the Vsg of xp0 at 50 times xp0's W/L, so it sits deep
* in triode and drops 6 to 9 mV over the corners
xph PT PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* Servo fold sources: a half replica, half the W at 3.2 uA on twice the resistance, narrow.
* VBS drives about 40 pF of fold-source gate oxide, and a quarter replica made the EN wake-up
* 2.6 us slower at ss_cold
xsr VDD SS VSS sky130_fd_pr__res_high_po w=0.69 l=197.8
xsd VBS VBS SS VDD sky130_fd_pr__pfet_01v8_lvt w=42.5 l=14.1 nf=2 ad=6.16 as=12.3 pd=43.08 ps=86.2
xs1 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo fold cascodes: the source resistor, 0.15 V more for the fold source, and a cascode
* at twice its current, so the fold nodes sit 0.45 V below VDD; narrow resistors
xcr VDD CR VSS sky130_fd_pr__res_high_po w=0.69 l=98.3
xcx CR CX VSS sky130_fd_pr__res_high_po w=0.69 l=48.6
xcd VBC VBC CX VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ikatrim_bias
