* ikatrim_mirror: servo masters, the pin copy, their cascodes and the Miller capacitors

.subckt ikatrim_mirror GA GB VCP DA DB DC NA NB MA MB IOUT VDD
* Master A, copy and master B share one geometry. The copy's threshold against master A's
* holds most of the INL and nearly all of the zero-code spread (design notes, Area), so they
* have 1580 um2 each. W/L 632 keeps them near weak inversion, where a threshold difference is
* mostly a ratio error and bends the transfer little, and leaves vdsat well below the 0.34 V
* that the copy gets at 1.62 V
xma DA GA VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=1.58 nf=32 ad=145 as=154 pd=1009 ps=1072
xmc DC GA VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=1.58 nf=32 ad=145 as=154 pd=1009 ps=1072
xmb DB GB VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=1.58 nf=32 ad=145 as=154 pd=1009 ps=1072

* copy cascode on VCP. L = 3.25 and W/L 197 give the copy stack its gain with 0.27 V
* across the cascode at 1.0 V on the pin
xcc IOUT VCP DC VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690

* Master cascodes at the copy cascode's W/L but shorter. Their drains are the servo nodes,
* which the loop holds, so they need no output resistance, and at the copy's length the drain
* pole at the bleed current falls inside the Miller loop. Master A's is L 1, so that its drain
* sits within 14 mV of the copy's at code 512 over the corners: at L 0.5 the 59 mV between them
* at tt bent the transfer by 0.2 LSB. Master B's current never reaches the pin, so its cascode stays at L 0.5
xca NA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=10 ad=29 as=34.8 pd=204 ps=245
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

* Gate line B carries no copy; 8 pF to VDD keeps its local loop as slow as A's
xgb1 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb2 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb3 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xgb4 GB VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends ikatrim_mirror
