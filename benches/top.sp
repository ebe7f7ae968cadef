ikatrim top: the whole circuit loads codes 0, 1, 256, 511, 512, 768 and 1023 through its register, 3 us each
.include ../spice/ikatrim_dac.spice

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
* A code is loaded every 3 us from 1 us. D and LOAD move on the falling clock edge half a
* cycle ahead, and the clock edge before the loading one finds LOAD low.
vreset sreset 0 pwl(0 0 50n 0 50.1n {vdd})
vload sload 0 pwl(0 0
+ 995n 0 995.1n {vdd} 1005n {vdd} 1005.1n 0
+ 3995n 0 3995.1n {vdd} 4005n {vdd} 4005.1n 0
+ 6995n 0 6995.1n {vdd} 7005n {vdd} 7005.1n 0
+ 9995n 0 9995.1n {vdd} 10005n {vdd} 10005.1n 0
+ 12995n 0 12995.1n {vdd} 13005n {vdd} 13005.1n 0
+ 15995n 0 15995.1n {vdd} 16005n {vdd} 16005.1n 0
+ 18995n 0 18995.1n {vdd} 19005n {vdd} 19005.1n 0)
vclk sclk 0 pwl(0 0
+ 990n 0 990.1n {vdd} 995n {vdd} 995.1n 0 1000n 0 1000.1n {vdd} 1005n {vdd} 1005.1n 0
+ 3990n 0 3990.1n {vdd} 3995n {vdd} 3995.1n 0 4000n 0 4000.1n {vdd} 4005n {vdd} 4005.1n 0
+ 6990n 0 6990.1n {vdd} 6995n {vdd} 6995.1n 0 7000n 0 7000.1n {vdd} 7005n {vdd} 7005.1n 0
+ 9990n 0 9990.1n {vdd} 9995n {vdd} 9995.1n 0 10000n 0 10000.1n {vdd} 10005n {vdd} 10005.1n 0
+ 12990n 0 12990.1n {vdd} 12995n {vdd} 12995.1n 0 13000n 0 13000.1n {vdd} 13005n {vdd} 13005.1n 0
+ 15990n 0 15990.1n {vdd} 15995n {vdd} 15995.1n 0 16000n 0 16000.1n {vdd} 16005n {vdd} 16005.1n 0
+ 18990n 0 18990.1n {vdd} 18995n {vdd} 18995.1n 0 19000n 0 19000.1n {vdd} 19005n {vdd} 19005.1n 0)

* code sequence 0, 1, 256, 511, 512, 768, 1023
vd0 s0 0 pwl(0 0 3995n 0 3995.1n {vdd} 6995n {vdd} 6995.1n 0 9995n 0 9995.1n {vdd} 12995n {vdd} 12995.1n 0 18995n 0 18995.1n {vdd})
vd1 s1 0 pwl(0 0 9995n 0 9995.1n {vdd} 12995n {vdd} 12995.1n 0 18995n 0 18995.1n {vdd})
vd8 s8 0 pwl(0 0 6995n 0 6995.1n {vdd} 12995n {vdd} 12995.1n 0 15995n 0 15995.1n {vdd})
vd9 s9 0 pwl(0 0 12995n 0 12995.1n {vdd})
xbufreset sreset 0 0 vrs vrs rst_n sky130_fd_sc_hd__buf_2
xbufen vrs 0 0 vrs vrs en sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vrs vrs load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vrs vrs clk sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vrs vrs d0 sky130_fd_sc_hd__buf_2
xbuf1 s1 0 0 vrs vrs d1 sky130_fd_sc_hd__buf_2
xbuf2 s1 0 0 vrs vrs d2 sky130_fd_sc_hd__buf_2
xbuf3 s1 0 0 vrs vrs d3 sky130_fd_sc_hd__buf_2
xbuf4 s1 0 0 vrs vrs d4 sky130_fd_sc_hd__buf_2
xbuf5 s1 0 0 vrs vrs d5 sky130_fd_sc_hd__buf_2
xbuf6 s1 0 0 vrs vrs d6 sky130_fd_sc_hd__buf_2
xbuf7 s1 0 0 vrs vrs d7 sky130_fd_sc_hd__buf_2
xbuf8 s8 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 22u 0 50n

* the last microsecond of each code, up to the next loading edge
meas tran i0 avg i(vpin) from=3u to=4u
meas tran i1 avg i(vpin) from=6u to=7u
meas tran i256 avg i(vpin) from=9u to=10u
meas tran i511 avg i(vpin) from=12u to=13u
meas tran i512 avg i(vpin) from=15u to=16u
meas tran i768 avg i(vpin) from=18u to=19u
meas tran i1023 avg i(vpin) from=21u to=22u
meas tran idd avg i(vdd) from=21u to=22u
let idd_ma = -idd*1e3
print idd_ma
let zero_code_ua = i0*1e6
print zero_code_ua
* the values go through variables because a new plot cannot see the old one's vectors
set c0 = "$&i0"
set c1 = "$&i1"
set c256 = "$&i256"
set c511 = "$&i511"
set c512 = "$&i512"
set c768 = "$&i768"
set c1023 = "$&i1023"
setplot new
compose code values 0 1 256 511 512 768 1023
compose current values $c0 $c1 $c256 $c511 $c512 $c768 $c1023
wrdata top.dat current
.endc
.end
