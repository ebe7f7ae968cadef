* ikatrim_mirror: servo masters, the pin copy, their cascodes and the Miller capacitors

.subckt ikatrim_mirror GA GB VCP DA DB DC NA NB MA MB IOUT VDD
* master A, copy and master B share one geometry. 790 um2 holds the copy to master sigma
* near 0.3 mV, and W/L 316 puts vdsat near 0.13 V at 129 uA and 105 C, well below the
* 0.34 V that the copy gets at 1.62 V
xma DA GA VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmc DC GC VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmb DB GB VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568

* copy cascode on VCP. L = 3.25 and W/L 197 give the copy stack its gain with 0.27 V
* across the cascode at 1.0 V on the pin
xcc IOUT VCP DC VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690

* Master cascodes at the copy's W/L but short. Their drains are the servo nodes, which the
* loop holds, so they need no output resistance. At code 0 loop A's cascode carries only the
* bleed, and the copy's size would put the drain pole near 3 MHz, inside the Miller loop
xca NA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcb NB VCP DB VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Miller capacitor A, 35 pF from servo node MA to gate line A. With the servo's 90 uS the
* loop crosses near 0.4 MHz, well below the second pole that the master makes at its lowest
* current. 23 pF served until the gate line and NA took their caps to VDD (below): they
* load the local loop, and 35 pF gives back the margin at code 0 that they took
xfa1 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa2 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa3 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa4 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa5 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa6 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa7 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa8 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa9 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa10 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa11 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Miller capacitor B, 23 pF. Loop B drives no copy, so its node and gate line need no caps
* to VDD, and the first release's value keeps its margin
xfb1 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb2 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb3 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb4 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb5 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb6 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb7 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* servo node A to VDD, 20 pF. Above the loop's bandwidth the Miller capacitor makes master
* A a diode at NA, and any current that NA's capacitance to ground draws from VDD ripple
* must come through the master: its source-gate voltage ripples and its square law
* rectifies that into a mean the loop corrects, which the filtered copy then takes as a
* shift. Capacitance from NA to VDD carries that current instead
xna1 MA VDD sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xna2 MA VDD sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xna3 MA VDD sky130_fd_pr__cap_mim_m3_1 w=49 l=49
xna4 MA VDD sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* 2.0 kohm in series with Miller capacitor A pulls the master's right-half-plane zero at
* its lowest current into the left half and parts gate line A from NA at 20 MHz, so the
* gate line's cap to VDD holds it. 3.7 kohm (l=15) put a pole with the gate line's
* capacitance into the local loop and the servo-node view lost its margin
xza ZA GA VDD sky130_fd_pr__res_high_po w=1.41 l=7.5
* 0.7 kohm on loop B, which has no cap on its gate line beyond the 8 pF below
xzb ZB GB VDD sky130_fd_pr__res_high_po w=1.41 l=2

* Gate line B carries no copy; 8 pF to VDD keeps its local loop as slow as A's
xgb1 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb2 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb3 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb4 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* gate line A to VDD, 10 pF, so that master A's gate follows VDD at 20 MHz; without it the
* mean shift at code 768 was -2.8 LSB at tt
xga1 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xga2 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xga3 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* copy gate filter, two sections of 4.5 kohm near 3.5 MHz. Above the loop's bandwidth
* gate line A still carries some of NA's ripple; the filter lets the copy's gate follow
* VDD there instead. One pole near 2 MHz falls short of a tenfold cut at 20 MHz. The
* copy side carries no DC path, or leakage through the resistors would move the copy's
* gate away from the master's
xra GA GF VDD sky130_fd_pr__res_high_po w=1.41 l=18.3
xfc1 GF VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfc2 GF VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfc3 GF VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrb GF GC VDD sky130_fd_pr__res_high_po w=1.41 l=18.3
xgc1 GC VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xgc2 GC VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* VCP to VDD, 5 pF against the divider's 20 kohm, so the cascodes' sources follow VDD
* above about 1.6 MHz
xcp1 VCP VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcp2 VCP VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends ikatrim_mirror
