ikatrim model: branch currents, ladder conductances, the mirror's transfer, the copy's output
* conductance and both servo offsets, each in place in the closed loops

vdd vdd 0 {vdd}
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k

* pin held through 1 kohm to 0.9 V, and moved over its range at code 1023 for the copy's
* output conductance
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* The codes that a parameter needs, in rising order: the 64 ladder codes (each leg and each
* pair of legs among them), the middle branch, zero to seven thermometer units, and the
* mirror's points from 3.6 uA to 106 uA on NA, closer together near full scale. Each point
* starts from the one before. A walk that moved one bit a step failed at some points at
* ff_hot, where neither the previous point nor gmin stepping reached the operating point
* (design notes, A fallback that failed); rising codes, as in the linearity sweep, did not
vindex index 0 0
bcode code 0 v=pwl(v(index), 0,0, 63,63, 64,64, 65,128, 66,192, 67,256, 68,384, 69,512,
+ 70,640, 71,768, 72,896, 73,960, 74,992, 75,1008, 76,1016, 77,1020, 78,1022, 79,1023)
.func bit(k) {floor((v(code)+0.5)/pow(2,k)) - 2*floor((v(code)+0.5)/pow(2,k+1))}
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

* The converter's blocks in its own order, so that a seed draws the same mismatch as in the
* linearity sweep, with an ammeter between each master's cascode drain (nam, nbm) and the
* core's servo node (nac, nbc), and servo B's reference (vrefb) apart, so that NB can be
* moved against NA. Rewire here when a block's ports change.
xdec d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ vdd 0 ikatrim_decode
xcore nac nbc da db dc iref vcn
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ 0 ikatrim_core
xbias iref vcn vcp vba vbp vbs vbc vdd 0 ikatrim_bias
xsa nam vref ga vba vbs vbc vdd 0 ikatrim_servo
xsb nbm vrefb gb vba vbs vbc vdd 0 ikatrim_servo
xmir ga gb vcp da db dc nam nbm nam nbm pin vdd ikatrim_mirror
* clamps on the core's side, so their leakage counts in the measured branch currents
xca nac vref vba 0 vdd 0 ikatrim_clamp
xcb nbc vref vba 0 vdd 0 ikatrim_clamp
cwna nam 0 150f
cwnb nbm 0 150f
cwga ga 0 100f
cwgb gb 0 100f
cwcp vcp 0 80f
cwcn vcn 0 80f
cwbn iref 0 80f
cwba vba 0 50f
cwbp vbp 0 50f
cwda da 0 30f
cwdb db 0 30f
cwdc dc 0 30f
cwout pin 0 50f

vma nam nac 0
vmb nbm nbc 0
vdelta vref vrefb 0

* warm start from point to point, and more Newton iterations for a fallback (see linearity)
vzero zero 0 0
azero [zero] [dzero] hold_bridge
.model hold_bridge adc_bridge(in_low=0.5 in_high=1.0)
.option klu noopiter reltol=1e-6 vntol=1e-10 itl1=1000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vindex 0 79 1
wrdata model_held.dat v(code) v(pin) i(vma) i(vmb) i(vpin) v(nam) v(nbm) v(vref)

* NB 2 mV lower over the ladder codes, for the ladder's conductances
alter vdelta dc = 2m
dc vindex 0 63 1
wrdata model_shifted.dat v(code) v(pin) i(vma) i(vmb) i(vpin) v(nam) v(nbm) v(vref)

* the pin at about 0.2 V and 1.0 V at code 1023, across the range the specification gives it,
* for the copy's output conductance
alter vdelta dc = 0
alter vindex dc = 79
dc vpin 0.094 0.894 0.8
wrdata model_pin.dat v(code) v(pin) i(vma) i(vmb) i(vpin) v(nam) v(nbm) v(vref)
.endc
.end
