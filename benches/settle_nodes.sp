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

* code steps 6 us apart, each through a buffer of the standard cells
* D9 rises at 2 us and 20 us and falls at 8 us and 26 us; D0 to D4 rise at 14 us
vstep9 s9 0 pwl(0 0 2u 0 2.0001u {vdd} 8u {vdd} 8.0001u 0 20u 0 20.0001u {vdd} 26u {vdd} 26.0001u 0)
vstep0 s0 0 pwl(0 0 14u 0 14.0001u {vdd})
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vrs vrs d0 sky130_fd_sc_hd__buf_2
xbuf1 s0 0 0 vrs vrs d1 sky130_fd_sc_hd__buf_2
xbuf2 s0 0 0 vrs vrs d2 sky130_fd_sc_hd__buf_2
xbuf3 s0 0 0 vrs vrs d3 sky130_fd_sc_hd__buf_2
xbuf4 s0 0 0 vrs vrs d4 sky130_fd_sc_hd__buf_2
rd8 vrs d8 1k
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k

xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdd 0 ikatrim_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 32u
wrdata settle_nodes.dat i(vpin) v(xdac.na) v(xdac.nb) v(xdac.ga) v(xdac.gb)
.endc
.end
