* ikatrim_power: power-down switches on the bias lines, gate lines and servo nodes

.subckt ikatrim_power PWR PWR_N IREF VCN VBA PB VCP VBS VBC GA GB NA NB VDD VSS
* bias lines to VSS
* IREF sinks the reference's 12.8 uA at about 25 mV, since the system may keep driving it.
* L 1 keeps its off leakage into VBN, which scales every branch, far below 0.01 LSB at ff_hot
xin IREF PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBA and VCN carry only their own leakage once PB is high; W 1 L 1 for low leakage awake
xan VBA PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn VCN PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines to VDD
* PB high also opens the VCP divider through its header in ikatrim_bias. VBS and VBC go
* high so that no lvt fold source or cascode is left half on at ff_hot. Each line has only
* its own gate charge to move, so W 1 L 1
xpb PB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp VCP PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs VBS PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc VBC PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate lines to VDD, on the lines themselves
* W 2 L 0.5 takes gate line A and its Miller capacitor to VDD in about 0.6 us at tt
xga GA PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb GB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Servo nodes clamped to VDD, not to VREF. The Miller capacitors then sit between two
* nodes at VDD, so they take no charge from the shared VREF on entry and pass it no supply
* ripple. Awake, their leakage lands on the pin current, so L 1
xna NA PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb NB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ikatrim_power
