ikatrim zero code: operating point of the converter at code 0, decoder included, register left out
.include ../spice/ikatrim_dac.spice

* supply, references, pin held through 1 kohm to 0.9 V
vdd vdd 0 {vdd}
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* every code bit low, each through 1 kohm
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rd7 0 d7 1k
rd8 0 d8 1k
rd9 0 d9 1k

xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 pwr pwr_n vdd 0 ikatrim_converter

* powered up, both enable polarities through buffers as the register drives them
xbufpwr vdd 0 0 vdd vdd pwr sky130_fd_sc_hd__buf_2
xbufpwrn 0 0 0 vdd vdd pwr_n sky130_fd_sc_hd__buf_2

.option klu
.control
set num_threads=1
op
let zero_code_ua = i(vpin)*1e6
print zero_code_ua
.endc
.end
