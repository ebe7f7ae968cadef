* ikatrim_mirror: servo masters, the pin copy, their cascodes and the Miller capacitors

.subckt ikatrim_mirror GA GB VCP DA DB DC NA NB MA MB IOUT VDD
* master A, copy and master B share one geometry. 790 um2 holds the copy to master sigma
* near 0.3 mV, and W/L 316 puts vdsat near 0.13 V at 129 uA and 105 C, well below the
* 0.34 V that the copy gets at 1.62 V
xma DA GA VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmc DC GA VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmb DB GB VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568

* copy cascode on VCP. L = 3.25 and W/L 197 give the copy stack its gain with 0.27 V
* across the cascode at 1.0 V on the pin
xcc IOUT VCP DC VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690

* Master cascodes at the copy's W/L but short. Their drains are the servo nodes, which the
* loop holds, so they need no output resistance. At code 0 loop A's cascode carries only the
* bleed, and the copy's size would put the drain pole near 3 MHz, inside the Miller loop
xca NA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xcb NB VCP DB VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Miller capacitors, 23 pF from each servo node (MA, MB) to its gate line. With the
* servo's 90 uS the loop crosses near 0.5 MHz, well below the second pole that the
* master makes at its lowest current
xfa1 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa2 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa3 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa4 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa5 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa6 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfa7 MA ZA sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb1 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb2 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb3 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb4 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb5 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb6 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xfb7 MB ZB sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* 0.7 kohm in series pulls the right-half-plane zero of the master at its lowest current
* into the left half. More would lift the gate-line view but put a pole with the gate
* line's capacitance into the local loop that the servo-node view sees
xza ZA GA VDD sky130_fd_pr__res_high_po w=1.41 l=2
xzb ZB GB VDD sky130_fd_pr__res_high_po w=1.41 l=2

* Gate line B carries no copy; 8 pF to VDD keeps its local loop near A's as it was before
* gate line A took its own cap below
xgb1 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb2 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb3 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb4 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* VCP to VDD, 5 pF against the divider's 20 kohm, so the cascodes' gates follow VDD above
* about 1.6 MHz. The divider passes only 0.83 of VDD's ripple, and the master cascode (short,
* on the servo node) and the copy cascode (long, on the pin) turn the rest into different
* mean currents: without it 50 mV at 20 MHz moved the pin's mean by 3.0 LSB at tt and 14.5
* LSB at ss_cold; with it by 0.07 and 0.18 LSB at code 1023 (supply_rejection, design notes)
xcp1 VCP VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcp2 VCP VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Gate line A to VDD, 10 pF. Above the loop's bandwidth the Miller capacitor ties gate line
* A to NA, which has no path to VDD, so master and copy see VDD's ripple on their
* source-gate voltage; this divides it against the Miller capacitor and cuts the pin's 20 MHz
* ripple from 377 to 223 LSB peak to peak at tt. More capacitance here, or any on NA, cut it
* further but slowed the large steps past the settling row (design notes)
xga1 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xga2 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xga3 GA VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends ikatrim_mirror
