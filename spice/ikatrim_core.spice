* ikatrim_core: steered source array, R-2R ladder and keep-alive sinks

* half cell, 6.4 uA: the matched element of every branch
* 0.2 V across 31.25 kohm, so the current follows IREF through the bias replica
.subckt ikatrim_half D VBN VSS
* W/L 3.2 gives 0.14 V overdrive at 6.4 uA; 320 um2 for threshold matching
xm D VBN S VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
* 777 um2 of res_high_po sets the carry sigma. Three segments in series, as drawn, so that the
* simulation carries the segments' contact heads as the layout does
xr1 S S1 VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xr2 S1 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
xr3 S2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=90.84
.ends ikatrim_half

* 12.8 uA unit: two half cells under one cascode
.subckt ikatrim_unit T VBN VCN VSS
* cascode at the unit's current density, 0.15 V from the sources' drain
xc T VCN D VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
x1 D VBN VSS ikatrim_half
x2 D VBN VSS ikatrim_half
.ends ikatrim_unit

* 6.4 uA branch: middle branch and ladder root
.subckt ikatrim_single T VBN VCN VSS
xc T VCN D VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
x1 D VBN VSS ikatrim_half
.ends ikatrim_single

* 25.6 uA keep-alive sink. It needs to match only the other keep-alives (KA against KC sets
* the zero-code output, the mismatch-contribution table in the design notes), not the array,
* so it is one source at four half cells' W/L on a quarter of a unit resistor's length, with
* 0.2 V across it as in the array
.subckt ikatrim_keepalive T VBN VCN VSS
xc T VCN D VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* W/L 12.8, so VBN gives it the half cells' density; 205 um2 keeps KA - KC near 30 nA
xm D VBN S VSS sky130_fd_pr__nfet_01v8 w=51.2 l=4 nf=4 ad=7.42 as=11.14 pd=52.36 ps=78.54
* 7.9 kohm at the unit resistor's width; 194 um2 keeps KA - KC near 40 nA
xr S VSS VSS sky130_fd_pr__res_high_po w=2.85 l=68
.ends ikatrim_keepalive

* bleed of about 3.6 uA, so the servo stays closed when its node carries no code. It is all
* that the master's cascode carries then. Less puts the cascode's drain pole inside the
* Miller loop, and lets the cascode cut off on a step that empties the node
.subckt ikatrim_bleed T VBN VCN VSS
xc T VCN D VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak inversion, so most of VBN lands on the resistor
xm D VBN S VSS sky130_fd_pr__nfet_01v8 w=8 l=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.5
.ends ikatrim_bleed

* steering pair; wells on their own node, so no body effect
.subckt ikatrim_steer T NA NB GA GB W=1
xa T GA NA NA sky130_fd_pr__pfet_01v8_lvt w={W} l=0.35 nf=1 ad={0.29*W} as={0.29*W} pd={2*W+0.58} ps={2*W+0.58}
xb T GB NB NB sky130_fd_pr__pfet_01v8_lvt w={W} l=0.35 nf=1 ad={0.29*W} as={0.29*W} pd={2*W+0.58} ps={2*W+0.58}
.ends ikatrim_steer

.subckt ikatrim_core NA NB DA DB DC VBN VCN
+ SW_A_N0 SW_A_N1 SW_A_N2 SW_A_N3 SW_A_N4 SW_A_N5 SW_A_N6 SW_A_N7 SW_A_N8 SW_A_N9 SW_A_N10 SW_A_N11 SW_A_N12 SW_A_N13
+ SW_B_N0 SW_B_N1 SW_B_N2 SW_B_N3 SW_B_N4 SW_B_N5 SW_B_N6 SW_B_N7 SW_B_N8 SW_B_N9 SW_B_N10 SW_B_N11 SW_B_N12 SW_B_N13
+ VSS

* thermometer units T0 to T6
xu0 T7 VBN VCN VSS ikatrim_unit
xu1 T8 VBN VCN VSS ikatrim_unit
xu2 T9 VBN VCN VSS ikatrim_unit
xu3 T10 VBN VCN VSS ikatrim_unit
xu4 T11 VBN VCN VSS ikatrim_unit
xu5 T12 VBN VCN VSS ikatrim_unit
xu6 T13 VBN VCN VSS ikatrim_unit

* middle branch and ladder root
xmid T6 VBN VCN VSS ikatrim_single
xroot L5 VBN VCN VSS ikatrim_single

* R-2R ladder, R = 46.9 kohm, 2R as two R in series. At 1.41 um width its share of the 31 to
* 32 carry was only 0.03 LSB sigma (design notes, Area), so 0.69 um, 68 um2 a resistor
xs5 L5 L4 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xs4 L4 L3 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xs3 L3 L2 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xs2 L2 L1 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xs1 L1 L0 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl5a T5 M5 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl5b M5 L5 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl4a T4 M4 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl4b M4 L4 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl3a T3 M3 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl3b M3 L3 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl2a T2 M2 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl2b M2 L2 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl1a T1 M1 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl1b M1 L1 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl0a T0 M0 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xl0b M0 L0 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xt0a TT MT VSS sky130_fd_pr__res_high_po w=0.69 l=98.6
xt0b MT L0 VSS sky130_fd_pr__res_high_po w=0.69 l=98.6

* switches, scaled with leg current so every leg top sits the same drop below its node
xw0 T0 NA NB SW_A_N0 SW_B_N0 ikatrim_steer W=0.5
xw1 T1 NA NB SW_A_N1 SW_B_N1 ikatrim_steer W=1
xw2 T2 NA NB SW_A_N2 SW_B_N2 ikatrim_steer W=2
xw3 T3 NA NB SW_A_N3 SW_B_N3 ikatrim_steer W=4
xw4 T4 NA NB SW_A_N4 SW_B_N4 ikatrim_steer W=8
xw5 T5 NA NB SW_A_N5 SW_B_N5 ikatrim_steer W=16
xw6 T6 NA NB SW_A_N6 SW_B_N6 ikatrim_steer W=8
xw7 T7 NA NB SW_A_N7 SW_B_N7 ikatrim_steer W=8
xw8 T8 NA NB SW_A_N8 SW_B_N8 ikatrim_steer W=8
xw9 T9 NA NB SW_A_N9 SW_B_N9 ikatrim_steer W=8
xw10 T10 NA NB SW_A_N10 SW_B_N10 ikatrim_steer W=8
xw11 T11 NA NB SW_A_N11 SW_B_N11 ikatrim_steer W=8
xw12 T12 NA NB SW_A_N12 SW_B_N12 ikatrim_steer W=8
xw13 T13 NA NB SW_A_N13 SW_B_N13 ikatrim_steer W=8

* termination: always on, equal to the leg-0 switch, in the NB well
xwt TT VSS NB NB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keep-alive sinks at the PMOS drains, bleeds on the servo nodes
xka DA VBN VCN VSS ikatrim_keepalive
xkb DB VBN VCN VSS ikatrim_keepalive
xkc DC VBN VCN VSS ikatrim_keepalive
xba NA VBN VCN VSS ikatrim_bleed
xbb NB VBN VCN VSS ikatrim_bleed

.ends ikatrim_core
