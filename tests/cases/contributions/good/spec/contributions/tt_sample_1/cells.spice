* test netlist: two half cells under a unit, a keep-alive, and a servo placed twice
.subckt ikatrim_half D VBN VSS
xm D VBN S VSS sky130_fd_pr__nfet_01v8 w=32 l=10 nf=2
xr1 S S1 VSS sky130_fd_pr__res_high_po w=2.85 l=90
xr2 S1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=90
.ends ikatrim_half
.subckt ikatrim_keepalive T VBN VCN VSS
xc T VCN D VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
xm D VBN S VSS sky130_fd_pr__nfet_01v8 w=50 l=4 nf=4
xr S VSS VSS sky130_fd_pr__res_high_po w=2 l=50
.ends ikatrim_keepalive
.subckt ikatrim_core T VBN VCN VSS
x1 T VBN VSS ikatrim_half
x2 T VBN VSS ikatrim_half
xka T VBN VCN VSS ikatrim_keepalive
xw0 T NA NB GA GB ikatrim_steer W=2
.ends ikatrim_core
.subckt ikatrim_steer T NA NB GA GB W=1
xa T GA NA NA sky130_fd_pr__pfet_01v8_lvt w={W} l=0.35 nf=1
xb T GB NB NB sky130_fd_pr__pfet_01v8_lvt w={W} l=0.35 nf=1
.ends ikatrim_steer
.subckt ikatrim_servo INP INN OUT VSS
xm1 FA INP S VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10
xm2 FB INN S VSS sky130_fd_pr__nfet_01v8
+ w=100 l=10 nf=10
xc1 FA FB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ikatrim_servo
