ikatrim power_down: code 768 loaded, EN taken low for 10 us and high again through a buffer
.include ../spice/ikatrim_dac.spice

* VDD feeds the IP alone; the reference and the interface buffers hang from vrs
vdd vdd 0 {vdd}
vrs vrs 0 {vdd}
iref vrs iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* The DAC comes ahead of the buffers below, so a seed draws the same mismatch in its
* devices as in the linearity and model benches
xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk load rst_n en vdd 0 ikatrim_dac

* register interface, each line through a buffer of the standard cells
* 768 is taken at 1 us. EN falls at 5 us and rises at 15 us, and the reference keeps
* driving IREF throughout.
vreset sreset 0 pwl(0 0 50n 0 50.1n {vdd})
vload sload 0 pwl(0 0 995n 0 995.1n {vdd} 1005n {vdd} 1005.1n 0)
vclk sclk 0 pwl(0 0 990n 0 990.1n {vdd} 995n {vdd} 995.1n 0 1000n 0 1000.1n {vdd} 1005n {vdd} 1005.1n 0)
ven sen 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0 15u 0 15.0001u {vdd})
vd9 s9 0 pwl(0 0 995n 0 995.1n {vdd})
xbufreset sreset 0 0 vrs vrs rst_n sky130_fd_sc_hd__buf_2
xbufen sen 0 0 vrs vrs en sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vrs vrs load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vrs vrs clk sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2
xbuf8 s9 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k

* Gear, because trapezoidal integration leaves i(vdd) ringing by 23 uA from point to point
* once asleep; the mean over the window is the same within 0.1 nA
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 36u 0 50n

* awake at 768, then asleep over the last 5 us before EN rises
meas tran idd_on avg i(vdd) from=4u to=5u
meas tran idd_off avg i(vdd) from=10u to=15u
meas tran ipin_off avg i(vpin) from=10u to=15u
meas tran na_off_v avg v(xdac.xconv.na) from=10u to=15u
meas tran nb_off_v avg v(xdac.xconv.nb) from=10u to=15u
let on_supply_ma = -idd_on*1e3
let off_supply_ua = -idd_off*1e6
let off_pin_ua = abs(ipin_off)*1e6
print on_supply_ma off_supply_ua off_pin_ua na_off_v nb_off_v
wrdata power_down.dat i(vpin)
.endc
.end
