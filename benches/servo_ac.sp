ikatrim servo_ac: loop gain of both servos by Tian's method at the gate line and the servo node
.param code=0

vdd vdd 0 {vdd}
vrs vrs 0 {vdd}
iref vrs iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* code bits through 1 kohm
.func bit(k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}
vd0 s0 0 {vdd*bit(0)}
vd1 s1 0 {vdd*bit(1)}
vd2 s2 0 {vdd*bit(2)}
vd3 s3 0 {vdd*bit(3)}
vd4 s4 0 {vdd*bit(4)}
vd5 s5 0 {vdd*bit(5)}
vd6 s6 0 {vdd*bit(6)}
vd7 s7 0 {vdd*bit(7)}
vd8 s8 0 {vdd*bit(8)}
vd9 s9 0 {vdd*bit(9)}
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

* The blocks wired as in ikatrim_converter, except that each servo's output reaches the master's
* gate line (gam, gbm) and each master's cascode drain (nam, nbm) reaches its servo node
* through a probe below. Rewire here when a block's ports change.
xdec d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ vdd 0 ikatrim_decode
xcore na nb da db dc iref vcn
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ 0 ikatrim_core
xbias iref vcn vcp vba vbp vbs vbc vdd 0 ikatrim_bias
xsa na vref ga vba vbs vbc vdd 0 ikatrim_servo
xsb nb vref gb vba vbs vbc vdd 0 ikatrim_servo
xmir gam gbm vcp da db dc nam nbm na nb pin vdd ikatrim_mirror
xca na vref vba pwr_n vdd 0 ikatrim_clamp
xcb nb vref vba pwr_n vdd 0 ikatrim_clamp
xpwr pwr pwr_n iref vcn vba vbp vcp vbs vbc gam gbm na nb vdd 0 ikatrim_power
cwna na 0 150f
cwnb nb 0 150f
cwga gam 0 100f
cwgb gbm 0 100f
cwcp vcp 0 80f
cwcn vcn 0 80f
cwbn iref 0 80f
cwba vba 0 50f
cwbp vbp 0 50f
cwda da 0 30f
cwdb db 0 30f
cwdc dc 0 30f
cwout pin 0 50f

* powered up, both enable polarities through buffers as the register drives them
xbufpwr vrs 0 0 vrs vrs pwr sky130_fd_sc_hd__buf_2
xbufpwrn 0 0 0 vrs vrs pwr_n sky130_fd_sc_hd__buf_2

* Tian probes, one at the gate line and one at the servo node of each loop. The series
* source points to the servo side and the current goes in on the mirror side. Every
* probe rests at 0 V and 0 A, and the loop below drives one at a time.
vpga gam ga dc 0 ac 0
ipga 0 gam dc 0 ac 0
vpgb gbm gb dc 0 ac 0
ipgb 0 gbm dc 0 ac 0
vpna nam na dc 0 ac 0
ipna 0 nam dc 0 ac 0
vpnb nbm nb dc 0 ac 0
ipnb 0 nbm dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 512 1023
  alterparam code=$c
  reset
  foreach probe ga gb na nb
    alter @vp{$probe}[acmag]=1
    ac dec 20 1k 1g
    let v1 = v({$probe}m)
    let i1 = i(vp{$probe})
    set first = $curplot
    alter @vp{$probe}[acmag]=0
    alter @ip{$probe}[acmag]=1
    ac dec 20 1k 1g
    let t = -1/(1 - 1/(2*({$first}.i1*v({$probe}m) - {$first}.v1*i(vp{$probe})) + {$first}.v1 + i(vp{$probe})))
    wrdata loop_{$probe}{$c}.dat t
    alter @ip{$probe}[acmag]=0
  end
end
.endc
.end
