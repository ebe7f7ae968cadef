* ikatrim_power: power-down switches on the bias lines, gate lines and servo nodes

.subckt ikatrim_power PWR PWR_N IREF VCN VBA PB VCP VBS VBC GA GB NA NB VDD VSS
* bias lines to VSS
* IREF sinks the reference's 12.8 uA at about 25 mV, since the system may keep driving it.
* L = 1 keeps the off-state leakage into VBN, which scales every branch, below 0.01 LSB at ff_hot
xin IREF PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan VBA PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn VCN PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines to VDD
* PB high also opens the VCP divider, through its header in ikatrim_bias
xpb PB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp VCP PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs VBS PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc VBC PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate lines to VDD, on the lines themselves. About 30 kohm charges the masters' gates
* and the Miller capacitors in a few microseconds, which is fast enough for an entry
xga GA PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb GB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Servo nodes clamped to VDD, not to VREF. The Miller capacitors then sit between two
* nodes at VDD, so they take no charge from the shared VREF on entry and pass it no supply
* ripple. Their leakage lands on the pin current when awake, so L = 1
xna NA PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb NB PWR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ikatrim_power
