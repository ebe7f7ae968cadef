* ikatrim_clamp: sinks a servo node's excess to VSS once it rises about 50 mV above VREF

.subckt ikatrim_clamp N VREF VBA PWR_N VDD VSS
* Comparator pair near weak inversion. The VREF side is four times wider, so the pair
* balances with N about 60 mV above VREF whatever the process, and the threshold follows
* VREF. VREF sees only gates
xm1 P N S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 VDD VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 VDD VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 VDD VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5 VDD VREF S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail, four amplifier unit devices, 6.4 uA. Half of it let the clamp lag NA on a fast
* rise and then pull NA back below its peak, which the gate line passed to the pin as a
* 5 uA bump (768 to 256 at ff_hot)
xt1 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lvt mirror, 1 to 4, so the pair's drain keeps its headroom at 1.62 V and -20 C
xp1 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp5 G P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Threshold sink, 12.8 uA, equal to the mirrored current when the pair balances. Below the
* threshold it sits in triode and holds G within about 50 mV of VSS, which keeps the
* clamp's leakage under 1 nA at 105 C
xk1 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk5 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk6 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk7 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk8 G VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clamp, 20 times the diode. It sinks 50 uA within 20 mV of the threshold and about
* 250 uA at most, well above the master's full scale. The diode gives G a low impedance,
* so the clamp's own loop through N has one integrator
xd G G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc N G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* Asleep, VBA is at VSS and the lvt mirror's leakage would lift G until the clamp sank
* twenty times that leakage from the node, which the power-down switch holds at VDD:
* 3.9 uA from VDD at ff_hot. W 1 L 1 holds G at VSS and leaks nothing that counts awake
xoff G PWR_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ikatrim_clamp
