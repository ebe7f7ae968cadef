ikatrim settle_nodes: the settle bench with the servo nodes and gate lines written out, for the design notes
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
* Codes are loaded at 0.2 us (256), 2 us (768), 5.5 us (256), 9 us (287), 12.5 us (799) and
* 16 us (287). D and LOAD move on the falling clock edge half a cycle ahead, and the clock
* edge before the loading one finds LOAD low.
vreset sreset 0 pwl(0 0 50n 0 50.1n {vdd})
vload sload 0 pwl(0 0
+ 195n 0 195.1n {vdd} 205n {vdd} 205.1n 0
+ 1995n 0 1995.1n {vdd} 2005n {vdd} 2005.1n 0
+ 5495n 0 5495.1n {vdd} 5505n {vdd} 5505.1n 0
+ 8995n 0 8995.1n {vdd} 9005n {vdd} 9005.1n 0
+ 12495n 0 12495.1n {vdd} 12505n {vdd} 12505.1n 0
+ 15995n 0 15995.1n {vdd} 16005n {vdd} 16005.1n 0)
vclk sclk 0 pwl(0 0
+ 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0
+ 1990n 0 1990.1n {vdd} 1995n {vdd} 1995.1n 0 2000n 0 2000.1n {vdd} 2005n {vdd} 2005.1n 0
+ 5490n 0 5490.1n {vdd} 5495n {vdd} 5495.1n 0 5500n 0 5500.1n {vdd} 5505n {vdd} 5505.1n 0
+ 8990n 0 8990.1n {vdd} 8995n {vdd} 8995.1n 0 9000n 0 9000.1n {vdd} 9005n {vdd} 9005.1n 0
+ 12490n 0 12490.1n {vdd} 12495n {vdd} 12495.1n 0 12500n 0 12500.1n {vdd} 12505n {vdd} 12505.1n 0
+ 15990n 0 15990.1n {vdd} 15995n {vdd} 15995.1n 0 16000n 0 16000.1n {vdd} 16005n {vdd} 16005.1n 0)
vd9 s9 0 pwl(0 0 1995n 0 1995.1n {vdd} 5495n {vdd} 5495.1n 0 12495n 0 12495.1n {vdd} 15995n {vdd} 15995.1n 0)
vd8 s8 0 pwl(0 0 195n 0 195.1n {vdd})
vd0 s0 0 pwl(0 0 8995n 0 8995.1n {vdd})
xbufreset sreset 0 0 vrs vrs rst_n sky130_fd_sc_hd__buf_2
xbufen vrs 0 0 vrs vrs en sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vrs vrs load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vrs vrs clk sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2
xbuf8 s8 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
xbuf4 s0 0 0 vrs vrs d4 sky130_fd_sc_hd__buf_2
xbuf3 s0 0 0 vrs vrs d3 sky130_fd_sc_hd__buf_2
xbuf2 s0 0 0 vrs vrs d2 sky130_fd_sc_hd__buf_2
xbuf1 s0 0 0 vrs vrs d1 sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vrs vrs d0 sky130_fd_sc_hd__buf_2
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 19.5u 0 50n
wrdata settle_nodes.dat i(vpin) v(xdac.xconv.na) v(xdac.xconv.nb) v(xdac.xconv.ga) v(xdac.xconv.gb)
.endc
.end
