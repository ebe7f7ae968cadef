* ikatrim_bias: array, cascode and amplifier bias from IREF

.subckt ikatrim_bias IREF VCN VCP VBA PB VBS VBC VDD VSS
* replica of one unit, the array's devices written out; IREF through the cascode is VBN,
* so the sources' drains sit as in the array
xrc IREF VCN RD VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xr1 RD IREF RS1 VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xr2 RD IREF RS2 VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xq1 RS1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=272.5
xq2 RS2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=272.5

* PMOS mirror fed by one half cell. It has no cascode on VCN, because VCN comes from this
* mirror and a cascode there would hold the whole bias off at power-up.
* With slow PMOS at -20 C and 1.62 V, PB sits only 0.1 V above SQ and xhp is in triode, so
* PB carries about 2 % less than the replica half cell. We leave it: VCN needs only to sit
* above the cascodes' threshold, and 2 % less servo current moves the servo's gm and slew
* by 2 %, which the settle and servo_ac runs at that crossing include
xhp PB IREF SQ VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xhq SQ VSS VSS sky130_fd_pr__res_high_po w=2.85 l=272.5
xp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 VBA PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCN: 0.4 V of unit resistors under a diode at the cascodes' density,
* so the sources keep 0.2 V across them at every resistor corner
xdn VCN VCN RN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrn1 RN RN2 VSS sky130_fd_pr__res_high_po w=2.85 l=272.5
xrn2 RN2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=272.5

* VBA: four amplifier unit devices at 6.4 uA; each servo tail and each leg below takes four
xa1 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 VBA VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCP: an lvt diode at the copy cascode's full-scale density, its source held by a divider
* near 0.35 V below VDD at 1.62 V. The drop is a ratio of two resistors plus 0.08 V of
* replica current, so it hardly moves with the resistor corner. A drop set by the replica
* current alone fell to 0.27 V with low resistors and put the copy at the edge of saturation.
* The divider draws about 17 uA. xrp is 2 % shorter than it was before the power-down header
* came in above it, so that the two together keep VCP within 1.2 mV of its old value
xrp PT PS VSS sky130_fd_pr__res_high_po w=2.85 l=128.4
xrq PS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=658
xcp VCP VCP PS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=3.25 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xsc VCP VCN SC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhc SC IREF SR VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xhr SR VSS VSS sky130_fd_pr__res_high_po w=2.85 l=272.5

* divider header for power-down
* Its gate is PB, so it opens the divider when power-down pulls PB to VDD and the block
* needs no enable port. Awake it has the Vsg of xp0 at 50 times xp0's W/L, so it sits deep
* in triode and drops 6 to 9 mV over the corners
xph PT PB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.2 ps=151.7

* servo fold sources: replica of one source with its resistor, at 6.4 uA, the same W and L
xsr VDD SS VSS sky130_fd_pr__res_high_po w=2.85 l=410
xsd VBS VBS SS VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=20 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7
xs1 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4 VBS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo fold cascodes: the source resistor, 0.15 V more for the fold source, and a cascode
* at twice its current, so the fold nodes sit 0.45 V below VDD
xcr VDD CR VSS sky130_fd_pr__res_high_po w=2.85 l=410
xcx CR CX VSS sky130_fd_pr__res_high_po w=2.85 l=205
xcd VBC VBC CX VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc1 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 VBC VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ikatrim_bias
