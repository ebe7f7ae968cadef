* ikatrim_servo: first stage of the servo op-amp, a current output into its master's gate line

* The master in ikatrim_mirror is the second stage and the capacitor from the servo node to
* the gate line is its Miller capacitor, so the gate line is driven as a current here.
* The servo node goes on the non-inverting input, because the master inverts.
.subckt ikatrim_servo INP INN OUT VBA VBS VBC VDD VSS
* input pair, weak inversion at 3.2 uA a side for gm/I. It holds half of the NA - NB offset
* variance (design notes, Area), so 1210 um2 each
xm1 FA INP S VSS sky130_fd_pr__nfet_01v8 w=220 l=5.5 nf=10 ad=31.9 as=38.3 pd=223 ps=268
xm2 FB INN S VSS sky130_fd_pr__nfet_01v8 w=220 l=5.5 nf=10 ad=31.9 as=38.3 pd=223 ps=268

* tail, four amplifier unit devices, 6.4 uA
xt1 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt4 S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold sources, 6.4 uA each. 0.3 V on the resistors makes them mostly resistor-matched, and
* they hold a seventh of the offset variance, so their gate area went to the pair. W/L 6 as
* before, 1200 um2; the bias replica has the same length
xs1 FA VBS SA VDD sky130_fd_pr__pfet_01v8_lvt w=85 l=14.1 nf=4 ad=12.3 as=18.5 pd=86 ps=129
xs2 FB VBS SB VDD sky130_fd_pr__pfet_01v8_lvt w=85 l=14.1 nf=4 ad=12.3 as=18.5 pd=86 ps=129
xr1 VDD SA VSS sky130_fd_pr__res_high_po w=2.85 l=410
xr2 VDD SB VSS sky130_fd_pr__res_high_po w=2.85 l=410

* fold cascodes, short for a fold pole near 100 MHz
xc1 CA VBC FA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 OUT VBC FB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nfet mirror, 0.15 V of degeneration; its pole sits near 3 MHz with its zero an octave up
xn1 CA CA QA VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 OUT CA QB VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr3 QA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=202.7
xr4 QB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=202.7
.ends ikatrim_servo
