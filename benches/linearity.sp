ikatrim linearity: DC sweep of every code, switch inputs driven as the decoder drives them

* supply, references, pin held through 1 kohm to 0.9 V
vdd vdd 0 {vdd}
iref vdd iref {iref}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
vpin pinld 0 0.9
rpin pin pinld 1k
cpin pin 0 2p

* The blocks of ikatrim_dac without the decoder: in DC its outputs sit at the rails, so the
* switch inputs are driven from the code as it drives them, each through 100 ohm. The
* decoder's own devices more than doubled the time of every gmin-stepped point. The estimated
* wire loads are left out, since they carry no DC current. Rewire here
* when a block's ports change.
vcode code 0 0
.func bit(k) {floor((v(code)+0.5)/pow(2,k)) - 2*floor((v(code)+0.5)/pow(2,k+1))}
.func therm(j) {floor((v(code)+0.5)/128) > j ? 1 : 0}
ba0 ua0 0 v={vdd}*(1 - bit(0))
bb0 ub0 0 v={vdd}*bit(0)
rsa0 ua0 sa0 100
rsb0 ub0 sb0 100
ba1 ua1 0 v={vdd}*(1 - bit(1))
bb1 ub1 0 v={vdd}*bit(1)
rsa1 ua1 sa1 100
rsb1 ub1 sb1 100
ba2 ua2 0 v={vdd}*(1 - bit(2))
bb2 ub2 0 v={vdd}*bit(2)
rsa2 ua2 sa2 100
rsb2 ub2 sb2 100
ba3 ua3 0 v={vdd}*(1 - bit(3))
bb3 ub3 0 v={vdd}*bit(3)
rsa3 ua3 sa3 100
rsb3 ub3 sb3 100
ba4 ua4 0 v={vdd}*(1 - bit(4))
bb4 ub4 0 v={vdd}*bit(4)
rsa4 ua4 sa4 100
rsb4 ub4 sb4 100
ba5 ua5 0 v={vdd}*(1 - bit(5))
bb5 ub5 0 v={vdd}*bit(5)
rsa5 ua5 sa5 100
rsb5 ub5 sb5 100
ba6 ua6 0 v={vdd}*(1 - bit(6))
bb6 ub6 0 v={vdd}*bit(6)
rsa6 ua6 sa6 100
rsb6 ub6 sb6 100
ba7 ua7 0 v={vdd}*(1 - therm(0))
bb7 ub7 0 v={vdd}*therm(0)
rsa7 ua7 sa7 100
rsb7 ub7 sb7 100
ba8 ua8 0 v={vdd}*(1 - therm(1))
bb8 ub8 0 v={vdd}*therm(1)
rsa8 ua8 sa8 100
rsb8 ub8 sb8 100
ba9 ua9 0 v={vdd}*(1 - therm(2))
bb9 ub9 0 v={vdd}*therm(2)
rsa9 ua9 sa9 100
rsb9 ub9 sb9 100
ba10 ua10 0 v={vdd}*(1 - therm(3))
bb10 ub10 0 v={vdd}*therm(3)
rsa10 ua10 sa10 100
rsb10 ub10 sb10 100
ba11 ua11 0 v={vdd}*(1 - therm(4))
bb11 ub11 0 v={vdd}*therm(4)
rsa11 ua11 sa11 100
rsb11 ub11 sb11 100
ba12 ua12 0 v={vdd}*(1 - therm(5))
bb12 ub12 0 v={vdd}*therm(5)
rsa12 ua12 sa12 100
rsb12 ub12 sb12 100
ba13 ua13 0 v={vdd}*(1 - therm(6))
bb13 ub13 0 v={vdd}*therm(6)
rsa13 ua13 sa13 100
rsb13 ub13 sb13 100

xcore na nb da db dc iref vcn
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ 0 ikatrim_core
xbias iref vcn vcp vba vbp vbs vbc vdd 0 ikatrim_bias
xsa na vref ga vba vbs vbc vdd 0 ikatrim_servo
xsb nb vref gb vba vbs vbc vdd 0 ikatrim_servo
xmir ga gb vcp da db dc na nb na nb pin vdd ikatrim_mirror

* Every point falls back to gmin stepping (design notes); KLU without the operating-point
* iteration is the fastest setting that never fell through to a transient operating point
.option klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 1023 1
wrdata linearity.dat i(vpin)
.endc
.end
