ikatrim noise: output current noise density at the pin, codes 512 and 1023, an estimate from .noise with the logic static
.include ../spice/ikatrim_dac.spice

* ac 1 only makes vdd the input that .noise asks for; its input-referred density is not used
vdd vdd 0 {vdd} ac 1
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* pin held through 1 kohm to 0.9 V with 2 pF. The load current runs through vsense, and
* hsense turns it into 1 V per A, because .noise wants a voltage output: the output density
* in V/sqrt(Hz) is then the pin's current density in A/sqrt(Hz)
vpin pinld 0 0.9
rpin pin pinsense 1k
vsense pinsense pinld 0
cpin pin 0 2p
hsense sense 0 vsense 1

* code bits from one source, each through 1 kohm
vcode code 0 512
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

* Straight to gmin stepping, as in the offset bench. No KLU here, because it breaks .noise
.option noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 512 1023
  alter vcode dc=$c
  noise v(sense) vdd dec 10 100 10meg 1

  * drop the integrated plot, which leaves the spectrum and every device's share current
  destroy $curplot
  wrdata noise_{$c}.dat all

  * points 10, 20, 30 and 40 of the sweep are 1 kHz, 10 kHz, 100 kHz and 1 MHz
  let noise_{$c}_1k_pa = onoise_spectrum[10]*1e12
  let noise_{$c}_10k_pa = onoise_spectrum[20]*1e12
  let noise_{$c}_100k_pa = onoise_spectrum[30]*1e12
  let noise_{$c}_1meg_pa = onoise_spectrum[40]*1e12
  print noise_{$c}_1k_pa noise_{$c}_10k_pa noise_{$c}_100k_pa noise_{$c}_1meg_pa
end
.endc
.end
