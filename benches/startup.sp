ikatrim startup: VDD ramps from zero in 5 us with the register held in reset, code 768 is loaded, and EN is later taken low and high again
.include ../spice/ikatrim_dac.spice

* supply ramp; the reference current and the driving buffers follow it
vdd vdd 0 pwl(0 0 1u 0 6u {vdd})
iref vdd iref pwl(0 0 1u 0 6u {iref})
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* The DAC comes ahead of the buffers below, so a seed draws the same mismatch in its
* devices as in the linearity and model benches
xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk load rst_n en vdd 0 ikatrim_dac

* register interface, each line through a buffer of the standard cells
* RST_N is released as VDD passes 90 % (5.5 us) and 768 is taken on the first clock edge,
* at 5.51 us. D and LOAD move half a cycle ahead, and one more edge with LOAD low follows.
vreset sreset 0 pwl(0 0 5500n 0 5500.1n {vdd})
vload sload 0 pwl(0 0 5505n 0 5505.1n {vdd} 5515n {vdd} 5515.1n 0)
vclk sclk 0 pwl(0 0 5510n 0 5510.1n {vdd} 5515n {vdd} 5515.1n 0 5520n 0 5520.1n {vdd} 5525n {vdd} 5525.1n 0)
vd9 s9 0 pwl(0 0 5505n 0 5505.1n {vdd})
xbufreset sreset 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* EN follows the supply up, falls at 30 us and rises at 36 us, with the code held
ven sen 0 pwl(0 0 1u 0 6u {vdd} 30u {vdd} 30.0001u 0 36u 0 36.0001u {vdd})
xbufen sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
xbuf8 s9 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 58u 0 50n uic

* largest pin current while the register holds code 0, up to the loading edge
meas tran zero_max max i(vpin) from=0 to=5.51u
let zero_max_ua = zero_max*1e6
print zero_max_ua
wrdata startup.dat i(vpin)
.endc
.end
