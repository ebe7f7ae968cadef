ikatrim settle: code steps loaded through the register, pin current settling and carry glitch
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
* Codes are loaded at 0.2 us (256), 2 us (768), 5.5 us (256), 9 us (287), 12.5 us (799),
* 16 us (287), 19.5 us (768), 22 us (0), 25.5 us (1023), 29 us (0), 32.5 us (512), 35 us (511)
* and 36.5 us (512). D and LOAD move on the falling clock edge half a cycle ahead, and the
* clock edge before the loading one finds LOAD low.
vreset sreset 0 pwl(0 0 50n 0 50.1n {vdd})
vload sload 0 pwl(0 0
+ 195n 0 195.1n {vdd} 205n {vdd} 205.1n 0
+ 1995n 0 1995.1n {vdd} 2005n {vdd} 2005.1n 0
+ 5495n 0 5495.1n {vdd} 5505n {vdd} 5505.1n 0
+ 8995n 0 8995.1n {vdd} 9005n {vdd} 9005.1n 0
+ 12495n 0 12495.1n {vdd} 12505n {vdd} 12505.1n 0
+ 15995n 0 15995.1n {vdd} 16005n {vdd} 16005.1n 0
+ 19495n 0 19495.1n {vdd} 19505n {vdd} 19505.1n 0
+ 21995n 0 21995.1n {vdd} 22005n {vdd} 22005.1n 0
+ 25495n 0 25495.1n {vdd} 25505n {vdd} 25505.1n 0
+ 28995n 0 28995.1n {vdd} 29005n {vdd} 29005.1n 0
+ 32495n 0 32495.1n {vdd} 32505n {vdd} 32505.1n 0
+ 34995n 0 34995.1n {vdd} 35005n {vdd} 35005.1n 0
+ 36495n 0 36495.1n {vdd} 36505n {vdd} 36505.1n 0)
vclk sclk 0 pwl(0 0
+ 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0
+ 1990n 0 1990.1n {vdd} 1995n {vdd} 1995.1n 0 2000n 0 2000.1n {vdd} 2005n {vdd} 2005.1n 0
+ 5490n 0 5490.1n {vdd} 5495n {vdd} 5495.1n 0 5500n 0 5500.1n {vdd} 5505n {vdd} 5505.1n 0
+ 8990n 0 8990.1n {vdd} 8995n {vdd} 8995.1n 0 9000n 0 9000.1n {vdd} 9005n {vdd} 9005.1n 0
+ 12490n 0 12490.1n {vdd} 12495n {vdd} 12495.1n 0 12500n 0 12500.1n {vdd} 12505n {vdd} 12505.1n 0
+ 15990n 0 15990.1n {vdd} 15995n {vdd} 15995.1n 0 16000n 0 16000.1n {vdd} 16005n {vdd} 16005.1n 0
+ 19490n 0 19490.1n {vdd} 19495n {vdd} 19495.1n 0 19500n 0 19500.1n {vdd} 19505n {vdd} 19505.1n 0
+ 21990n 0 21990.1n {vdd} 21995n {vdd} 21995.1n 0 22000n 0 22000.1n {vdd} 22005n {vdd} 22005.1n 0
+ 25490n 0 25490.1n {vdd} 25495n {vdd} 25495.1n 0 25500n 0 25500.1n {vdd} 25505n {vdd} 25505.1n 0
+ 28990n 0 28990.1n {vdd} 28995n {vdd} 28995.1n 0 29000n 0 29000.1n {vdd} 29005n {vdd} 29005.1n 0
+ 32490n 0 32490.1n {vdd} 32495n {vdd} 32495.1n 0 32500n 0 32500.1n {vdd} 32505n {vdd} 32505.1n 0
+ 34990n 0 34990.1n {vdd} 34995n {vdd} 34995.1n 0 35000n 0 35000.1n {vdd} 35005n {vdd} 35005.1n 0
+ 36490n 0 36490.1n {vdd} 36495n {vdd} 36495.1n 0 36500n 0 36500.1n {vdd} 36505n {vdd} 36505.1n 0)
vd9 s9 0 pwl(0 0 1995n 0 1995.1n {vdd} 5495n {vdd} 5495.1n 0 12495n 0 12495.1n {vdd}
+ 15995n {vdd} 15995.1n 0 19495n 0 19495.1n {vdd} 21995n {vdd} 21995.1n 0 25495n 0 25495.1n {vdd}
+ 28995n {vdd} 28995.1n 0 32495n 0 32495.1n {vdd} 34995n {vdd} 34995.1n 0 36495n 0 36495.1n {vdd})
vd8 s8 0 pwl(0 0 195n 0 195.1n {vdd} 21995n {vdd} 21995.1n 0 25495n 0 25495.1n {vdd}
+ 28995n {vdd} 28995.1n 0 34995n 0 34995.1n {vdd} 36495n {vdd} 36495.1n 0)
vd5 s5 0 pwl(0 0 25495n 0 25495.1n {vdd} 28995n {vdd} 28995.1n 0 34995n 0 34995.1n {vdd}
+ 36495n {vdd} 36495.1n 0)
vd0 s0 0 pwl(0 0 8995n 0 8995.1n {vdd} 19495n {vdd} 19495.1n 0 25495n 0 25495.1n {vdd}
+ 28995n {vdd} 28995.1n 0 34995n 0 34995.1n {vdd} 36495n {vdd} 36495.1n 0)
xbufreset sreset 0 0 vrs vrs rst_n sky130_fd_sc_hd__buf_2
xbufen vrs 0 0 vrs vrs en sky130_fd_sc_hd__buf_2
xbufload sload 0 0 vrs vrs load sky130_fd_sc_hd__buf_2
xbufclk sclk 0 0 vrs vrs clk sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2
xbuf8 s8 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
xbuf7 s5 0 0 vrs vrs d7 sky130_fd_sc_hd__buf_2
xbuf6 s5 0 0 vrs vrs d6 sky130_fd_sc_hd__buf_2
xbuf5 s5 0 0 vrs vrs d5 sky130_fd_sc_hd__buf_2
xbuf4 s0 0 0 vrs vrs d4 sky130_fd_sc_hd__buf_2
xbuf3 s0 0 0 vrs vrs d3 sky130_fd_sc_hd__buf_2
xbuf2 s0 0 0 vrs vrs d2 sky130_fd_sc_hd__buf_2
xbuf1 s0 0 0 vrs vrs d1 sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vrs vrs d0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 38u 0 50n
wrdata settle.dat i(vpin)
.endc
.end
