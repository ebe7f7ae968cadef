ikatrim linearity: DC sweep of every code through the converter, decoder included, register left out
.include ../spice/ikatrim_dac.spice

* supply, references, pin held through 1 kohm to 0.9 V
vdd vdd 0 {vdd}
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* code bits from one swept index, each through 1 kohm. The index walks the codes in Gray
* order, so one bit moves from point to point: the sweep then needs about 40 % fewer Newton
* iterations, with the same currents within 1e-12 A. The code itself goes out as v(code)
vindex index 0 0
.func bit(k) {floor((v(index)+0.5+pow(2,k))/pow(2,k+1)) - 2*floor((v(index)+0.5+pow(2,k))/pow(2,k+2))}
bcode code 0 v=bit(0)+2*bit(1)+4*bit(2)+8*bit(3)+16*bit(4)+32*bit(5)+64*bit(6)+128*bit(7)+256*bit(8)+512*bit(9)
b0 s0 0 v={vdd}*bit(0)
b1 s1 0 v={vdd}*bit(1)
b2 s2 0 v={vdd}*bit(2)
b3 s3 0 v={vdd}*bit(3)
b4 s4 0 v={vdd}*bit(4)
b5 s5 0 v={vdd}*bit(5)
b6 s6 0 v={vdd}*bit(6)
b7 s7 0 v={vdd}*bit(7)
b8 s8 0 v={vdd}*bit(8)
b9 s9 0 v={vdd}*bit(9)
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

* ngspice reads the kit in HSPICE compatibility, and there it solves every point of a .dc
* sweep as a new operating point, by gmin stepping from the start. With an event-driven
* instance in the circuit it starts each point from the solution of the one before, and falls
* back to gmin stepping only where that fails. This bridge on a grounded node is that
* instance: it draws no current and drives nothing (design notes, Every DC point was a new
* operating point). A point started from its neighbour stops as soon as a Newton step is
* inside the tolerance, so reltol and vntol are tight: at the defaults some codes stopped
* short, up to 0.009 LSB from an operating point solved afresh at the same code. KLU, and
* gmin stepping at once for the first point. Where a point falls back to gmin stepping, each
* of its steps gets up to 1000 Newton iterations: with the default 100 a fallback failed
* outright after a thermometer bit moved (design notes, A fallback that failed)
vzero zero 0 0
azero [zero] [dzero] hold_bridge
.model hold_bridge adc_bridge(in_low=0.5 in_high=1.0)
.option klu noopiter reltol=1e-6 vntol=1e-10 itl1=1000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vindex 0 1023 1
wrdata linearity.dat v(code) i(vpin)
.endc
.end
