ikatrim compliance_curve: code 1023, pin forced from 0.2 V to 1.1 V, the pin current written out for the datasheet
.include ../spice/ikatrim_dac.spice

vdd vdd 0 {vdd}
vrs vrs 0 {vdd}
iref vrs iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pin 0 1.0

* code 1023, every bit tied high through 1 kohm
rd0 vrs d0 1k
rd1 vrs d1 1k
rd2 vrs d2 1k
rd3 vrs d3 1k
rd4 vrs d4 1k
rd5 vrs d5 1k
rd6 vrs d6 1k
rd7 vrs d7 1k
rd8 vrs d8 1k
rd9 vrs d9 1k

xdac pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 pwr pwr_n vdd 0 ikatrim_converter

* powered up, both enable polarities through buffers as the register drives them
xbufpwr vrs 0 0 vrs vrs pwr sky130_fd_sc_hd__buf_2
xbufpwrn 0 0 0 vrs vrs pwr_n sky130_fd_sc_hd__buf_2

* ngspice reads the kit in HSPICE compatibility, and there it solves every point of a .dc
* sweep as a new operating point, by gmin stepping from the start. With an event-driven
* instance in the circuit it starts each point from the solution of the one before, and falls
* back to gmin stepping only where that fails. This bridge on a grounded node is that
* instance: it draws no current and drives nothing (design notes, Every DC point was a new
* operating point). A point started from its neighbour stops as soon as a Newton step is
* inside the tolerance, so reltol and vntol are tight, as in the linearity sweep. KLU, and
* gmin stepping at once for the first point
vzero zero 0 0
azero [zero] [dzero] hold_bridge
.model hold_bridge adc_bridge(in_low=0.5 in_high=1.0)
.option klu noopiter reltol=1e-6 vntol=1e-10
.dc vpin 0.2 1.1 0.02
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata compliance_curve.dat i(vpin)

* Measured here, because ngspice fails a .meas param after a run from .control. The sweep's
* points at 1.0 V and 1.1 V land a rounding error above those values, so the windows end
* 10 mV further out to keep them
meas dc ihigh max i(vpin) from=0.2 to=1.01
meas dc ilow min i(vpin) from=0.2 to=1.01
meas dc ihigh11 max i(vpin) from=0.2 to=1.11
meas dc ilow11 min i(vpin) from=0.2 to=1.11
meas dc ifs find i(vpin) at=1.0
let fs_ua = ifs*1e6
let fs_change_lsb = (ihigh - ilow)/100e-9
let fs_change_1v1_lsb = (ihigh11 - ilow11)/100e-9
print fs_ua fs_change_lsb fs_change_1v1_lsb
.endc
.end
