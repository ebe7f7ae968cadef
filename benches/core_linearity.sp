ikatrim core linearity: DC sweep of every code of the core alone, NA and NB held at VREF

* supply, both servo nodes at VREF through 1 ohm
vdd vdd 0 {vdd}
vna nas 0 {vref}
rna nas na 1
vnb nbs 0 {vref}
rnb nbs nb 1

* VBN and VCN from a replica of one unit and of the cascode bias, as ikatrim_bias makes
* them, so that the core is the only block under test
iref vdd vbn {iref}
xrc vbn vcn rd 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xr1 rd vbn rs1 0 sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xr2 rd vbn rs2 0 sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
xq1a rs1 q1a 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
xq1b q1a q1b 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
xq1c q1b 0 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2a rs2 q2a 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2b q2a q2b 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
xq2c q2b 0 0 sky130_fd_pr__res_high_po w=2.85 l=90.84
icn vdd vcn {iref/2}
xdn vcn vcn rn 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrn1 rn rn2 0 sky130_fd_pr__res_high_po w=0.69 l=65.1
xrn2 rn2 0 0 sky130_fd_pr__res_high_po w=0.69 l=65.1

* switch drives as the decoder makes them, each through 1 kohm: branches 0 to 6 follow
* bits 0 to 6, branch 7 + j is on while code[9:7] > j; a low drive turns its switch on
vcode code 0 0
.func bit(k) {floor((v(code)+0.5)/pow(2,k)) - 2*floor((v(code)+0.5)/pow(2,k+1))}
.func therm(j) {floor((v(code)+0.5)/128) > j ? 1 : 0}
ba0 ua0 0 v={vdd}*(1 - bit(0))
bb0 ub0 0 v={vdd}*bit(0)
rsa0 ua0 sa0 1k
rsb0 ub0 sb0 1k
ba1 ua1 0 v={vdd}*(1 - bit(1))
bb1 ub1 0 v={vdd}*bit(1)
rsa1 ua1 sa1 1k
rsb1 ub1 sb1 1k
ba2 ua2 0 v={vdd}*(1 - bit(2))
bb2 ub2 0 v={vdd}*bit(2)
rsa2 ua2 sa2 1k
rsb2 ub2 sb2 1k
ba3 ua3 0 v={vdd}*(1 - bit(3))
bb3 ub3 0 v={vdd}*bit(3)
rsa3 ua3 sa3 1k
rsb3 ub3 sb3 1k
ba4 ua4 0 v={vdd}*(1 - bit(4))
bb4 ub4 0 v={vdd}*bit(4)
rsa4 ua4 sa4 1k
rsb4 ub4 sb4 1k
ba5 ua5 0 v={vdd}*(1 - bit(5))
bb5 ub5 0 v={vdd}*bit(5)
rsa5 ua5 sa5 1k
rsb5 ub5 sb5 1k
ba6 ua6 0 v={vdd}*(1 - bit(6))
bb6 ub6 0 v={vdd}*bit(6)
rsa6 ua6 sa6 1k
rsb6 ub6 sb6 1k
ba7 ua7 0 v={vdd}*(1 - therm(0))
bb7 ub7 0 v={vdd}*therm(0)
rsa7 ua7 sa7 1k
rsb7 ub7 sb7 1k
ba8 ua8 0 v={vdd}*(1 - therm(1))
bb8 ub8 0 v={vdd}*therm(1)
rsa8 ua8 sa8 1k
rsb8 ub8 sb8 1k
ba9 ua9 0 v={vdd}*(1 - therm(2))
bb9 ub9 0 v={vdd}*therm(2)
rsa9 ua9 sa9 1k
rsb9 ub9 sb9 1k
ba10 ua10 0 v={vdd}*(1 - therm(3))
bb10 ub10 0 v={vdd}*therm(3)
rsa10 ua10 sa10 1k
rsb10 ub10 sb10 1k
ba11 ua11 0 v={vdd}*(1 - therm(4))
bb11 ub11 0 v={vdd}*therm(4)
rsa11 ua11 sa11 1k
rsb11 ub11 sb11 1k
ba12 ua12 0 v={vdd}*(1 - therm(5))
bb12 ub12 0 v={vdd}*therm(5)
rsa12 ua12 sa12 1k
rsb12 ub12 sb12 1k
ba13 ua13 0 v={vdd}*(1 - therm(6))
bb13 ub13 0 v={vdd}*therm(6)
rsa13 ua13 sa13 1k
rsb13 ub13 sb13 1k

* keep-alive sinks return to the supply, as at the masters' drains
xcore na nb vdd vdd vdd vbn vcn
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ 0 ikatrim_core

* ngspice reads the kit in HSPICE compatibility, and there it solves every point of a .dc
* sweep as a new operating point, by gmin stepping from the start. With an event-driven
* instance in the circuit it starts each point from the solution of the one before, and falls
* back to gmin stepping only where that fails. This bridge on a grounded node is that
* instance: it draws no current and drives nothing (design notes, Every DC point was a new
* operating point). A point started from its neighbour stops as soon as a Newton step is
* inside the tolerance, so reltol and vntol are tight, as in the linearity sweep. KLU, and
* gmin stepping at once for the first point
vzero zero 0 0
azero [zero] [dzero] hold_bridge
.model hold_bridge adc_bridge(in_low=0.5 in_high=1.0)
.option klu noopiter reltol=1e-6 vntol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 1023 1
wrdata core_linearity.dat i(vna)
.endc
.end
