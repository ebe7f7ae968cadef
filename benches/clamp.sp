ikatrim clamp: leakage at VREF and turn-on of one node clamp, its node swept
.include ../spice/ikatrim_clamp.spice

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* VBA as ikatrim_bias makes it, four amplifier unit devices at 6.4 uA
vrs vrs 0 {vdd}
iba vrs vba 6.4u
xa1 vba vba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 vba vba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 vba vba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 vba vba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vn n 0 {vref}
xcl n vref vba 0 vdd 0 ikatrim_clamp

.control
set num_threads=1
op
let leak_na = -i(vn) * 1e9
set leak = "$&leak_na"
dc vn 0.95 1.2 1m
let iclamp = -i(vn)
meas dc on_v when iclamp=1e-6
meas dc half_v when iclamp=50e-6
let vr = v(vref)[0]
let on_mv = (on_v - vr) * 1000
let half_mv = (half_v - vr) * 1000
echo "leak_na = $leak"
print on_mv half_mv
set wr_singlescale
set wr_vecnames
wrdata clamp.dat iclamp
.endc
.end
