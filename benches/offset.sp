ikatrim offset: NA - NB at codes 0, 31 and 1023, the servo offset difference
.include ../spice/ikatrim_dac.spice

vdd vdd 0 {vdd}
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* code bits from one source, each through 1 kohm
vcode code 0 0
b0 s0 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
b1 s1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
b2 s2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
b3 s3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
b4 s4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
b5 s5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
b6 s6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
b7 s7 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
b8 s8 0 v={vdd}*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))
b9 s9 0 v={vdd}*(floor((v(code)+0.5)/512) - 2*floor((v(code)+0.5)/1024))
rd0 s0 d0 1k
rd1 s1 d1 1k
rd2 s2 d2 1k
rd3 s3 d3 1k
rd4 s4 d4 1k
rd5 s5 d5 1k
rd6 s6 d6 1k
rd7 s7 d7 1k
rd8 s8 d8 1k
rd9 s9 d9 1k

xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 pwr pwr_n vdd 0 ikatrim_converter

* powered up, both enable polarities through buffers as the register drives them
xbufpwr vdd 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
xbufpwrn 0 0 0 vdd vdd pwr_n sky130_fd_sc_hd__buf_2

* each operating point needs gmin stepping, as in the linearity sweep
.option klu noopiter
.control
set num_threads=1
foreach c 0 31 1023
  alter vcode dc=$c
  op
  let offset_{$c}_mv = (v(xdac.na) - v(xdac.nb))*1e3
  print offset_{$c}_mv
end
.endc
.end
