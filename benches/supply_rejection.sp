ikatrim supply_rejection: VDD ripple into the pin current, small-signal and with 50 mV sine ripple
.include ../spice/ikatrim_dac.spice

* The IP alone hangs from the rippled supply: a quiet source in series with the ripple
* sources. Reference current, VREF and the code buffers use the quiet vrs.
vdd vddq 0 dc {vdd} ac 1
vr1 vddr vddq sin(0 0 1e6 1u)
vr20 vdd vddr sin(0 0 20e6 0.5u)
vrs vrs 0 {vdd}
iref vrs iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

xconv pin iref vref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 pwr pwr_n vdd 0 ikatrim_converter

* powered up from the quiet supply, both enable polarities through buffers
xbufpwr vrs 0 0 vrs vrs pwr sky130_fd_sc_hd__buf_2
xbufpwrn 0 0 0 vrs vrs pwr_n sky130_fd_sc_hd__buf_2

* static code, bits 0 to 7 from one source
vlow slow 0 0
vd8 s8 0 0
vd9 s9 0 0
xbuf0 slow 0 0 vrs vrs d0 sky130_fd_sc_hd__buf_2
xbuf1 slow 0 0 vrs vrs d1 sky130_fd_sc_hd__buf_2
xbuf2 slow 0 0 vrs vrs d2 sky130_fd_sc_hd__buf_2
xbuf3 slow 0 0 vrs vrs d3 sky130_fd_sc_hd__buf_2
xbuf4 slow 0 0 vrs vrs d4 sky130_fd_sc_hd__buf_2
xbuf5 slow 0 0 vrs vrs d5 sky130_fd_sc_hd__buf_2
xbuf6 slow 0 0 vrs vrs d6 sky130_fd_sc_hd__buf_2
xbuf7 slow 0 0 vrs vrs d7 sky130_fd_sc_hd__buf_2
xbuf8 s8 0 0 vrs vrs d8 sky130_fd_sc_hd__buf_2
xbuf9 s9 0 0 vrs vrs d9 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vpin#branch
let high = @vrs[dc]

* small-signal, codes 0, 512 and 1023
alter vlow dc = 0
alter vd8 dc = 0
alter vd9 dc = 0
ac dec 20 10k 100meg
let psrr_0 = mag(i(vpin))*1e6
meas ac psrr_0_1mhz_ua_v find psrr_0 at=1e6
meas ac psrr_0_20mhz_ua_v find psrr_0 at=20e6
set curve_0 = $curplot

alter vd9 dc = high
ac dec 20 10k 100meg
let psrr_512 = mag(i(vpin))*1e6
meas ac psrr_512_1mhz_ua_v find psrr_512 at=1e6
meas ac psrr_512_20mhz_ua_v find psrr_512 at=20e6
set curve_512 = $curplot

alter vlow dc = high
alter vd8 dc = high
ac dec 20 10k 100meg
let psrr_1023 = mag(i(vpin))*1e6
meas ac psrr_1023_1mhz_ua_v find psrr_1023 at=1e6
meas ac psrr_1023_20mhz_ua_v find psrr_1023 at=20e6
let code_0 = {$curve_0}.psrr_0
let code_512 = {$curve_512}.psrr_512
let code_1023 = psrr_1023
wrdata supply_rejection_ac.dat code_0 code_512 code_1023

* 50 mV of ripple at codes 1023 and 768, 1 MHz from 1 us and 20 MHz from 0.5 us. The
* integration error of the mean falls in proportion to the time step, so every case runs
* at two steps and ripple.tcl extrapolates.
foreach code 1023 768
  if $code = 768
    alter vlow dc = 0
  end
  alter @vr20[sin] = [ 0 0 20e6 0.5e-6 ]
  alter @vr1[sin] = [ 0 0.05 1e6 1e-6 ]
  tran 4n 5u 0 4n
  wrdata ripple_{$code}_1mhz_4ns.dat i(vpin)
  tran 2n 5u 0 2n
  wrdata ripple_{$code}_1mhz_2ns.dat i(vpin)
  alter @vr1[sin] = [ 0 0 1e6 1e-6 ]
  alter @vr20[sin] = [ 0 0.05 20e6 0.5e-6 ]
  tran 0.5n 3u 0 0.5n
  wrdata ripple_{$code}_20mhz_500ps.dat i(vpin)
  tran 0.25n 3u 0 0.25n
  wrdata ripple_{$code}_20mhz_250ps.dat i(vpin)
end
.endc
.end
