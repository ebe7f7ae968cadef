ikatrim core linearity: DC sweep of every code, NA and NB held at VREF

* supply, reference current, both servo nodes at VREF through 1 ohm
vdd vdd 0 {vdd}
iref vdd vbn {iref}
vna nas 0 {vref}
rna nas na 1
vnb nbs 0 {vref}
rnb nbs nb 1

* code bits from one swept source, each through 1 kohm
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

xdec d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ vdd 0 ikatrim_decode
xbias vbn vcn vcp vba vbp vdd 0 ikatrim_bias

* keep-alive sinks return to the supply, as at the masters' drains
xcore na nb vdd vdd vdd vbn vcn
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ 0 ikatrim_core

* KLU without the operating-point iteration, the fast setting for this DC sweep
.option klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 1023 1
wrdata core_linearity.dat i(vna)
.endc
.end
