ikatrim shared_vref: two copies on one VREF through 1 kohm, one asleep, one at code 768, 50 mV of 20 MHz ripple on VDD
.include ../spice/ikatrim_dac.spice

* VDD, rippled, feeds the two copies alone. Each copy has its own reference current, and
* the references and the interface buffers hang from the quiet supply vrs
* 50 mV of ripple from 2.5 us, once code 768 has settled; the pin's mean over 2.0 to 2.5 us
* is the quiet reference of the same run
vdd vdd 0 dc {vdd} sin({vdd} 50m 20e6 2.5u)
vrs vrs 0 {vdd}
iref1 vrs iref1 {iref}
iref2 vrs iref2 {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* both pins held through 1 kohm to 0.9 V with 2 pF
vpin1 pinld1 0 0.9
rpin1 pin1 pinld1 1k
cpin1 pin1 0 2p
vpin2 pinld2 0 0.9
rpin2 pin2 pinld2 1k
cpin2 pin2 0 2p

* the active copy first, so that it draws the mismatch of a single copy in other benches
xawake pin1 iref1 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk load rst_n en1 vdd 0 ikatrim_dac
xasleep pin2 iref2 vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk load rst_n en2 vdd 0 ikatrim_dac

* register interface shared by both copies, each line through a buffer of the standard
* cells; 768 is taken at 0.5 us. The second copy is asleep from the start.
vreset sreset 0 pwl(0 0 50n 0 50.1n {vdd})
vload sload 0 pwl(0 0 495n 0 495.1n {vdd} 505n {vdd} 505.1n 0)
vclk sclk 0 pwl(0 0 490n 0 490.1n {vdd} 495n {vdd} 495.1n 0 500n 0 500.1n {vdd} 505n {vdd} 505.1n 0)
vd9 s9 0 pwl(0 0 495n 0 495.1n {vdd})
xbufreset sreset 0 0 vrs vrs rst_n sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vrs vrs load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vrs vrs clk sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2
xbuf8 s9 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
xbufen1 vrs 0 0 vrs vrs en1 sky130_fd_sc_hd__buf_2
xbufen2 0 0 0 vrs vrs en2 sky130_fd_sc_hd__buf_2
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
save i(vpin1) v(vref)

* The mean's integration error is first order in the time step, so the run is made at two
* steps and ripple.tcl extrapolates; its window, 4.0 to 4.5 us, holds 10 periods. With two
* copies the error at 0.5 ns is not yet first order at ss_cold (design notes, Shared VREF),
* so the steps are 0.25 and 0.125 ns
tran 0.25n 4.5u 0 0.25n
wrdata shared_vref_250ps.dat i(vpin1)
tran 0.125n 4.5u 0 0.125n
wrdata shared_vref_125ps.dat i(vpin1)
meas tran vref_max max v(vref) from=4u to=4.5u
meas tran vref_min min v(vref) from=4u to=4.5u
meas tran mean_quiet avg i(vpin1) from=2u to=2.5u
let vref_pp_mv = (vref_max - vref_min)*1e3
let quiet_ua = mean_quiet*1e6
print vref_pp_mv quiet_ua
.endc
.end
