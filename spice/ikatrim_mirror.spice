* ikatrim_mirror: servo masters, the pin copy and their cascodes

.subckt ikatrim_mirror GA GB VCP DA DB DC NA NB IOUT VDD
* master A, copy and master B share one geometry. 790 um2 holds the copy to master sigma
* near 0.3 mV, and W/L 316 puts vdsat near 0.13 V at 129 uA and 105 C, well below the
* 0.34 V that the copy gets at 1.62 V
xma DA GA VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmc DC GA VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568
xmb DB GB VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=1.58 nf=16 ad=72.5 as=81.6 pd=505 ps=568

* cascodes on VCP. L = 3.25 and W/L 197 give the copy stack its gain with 0.27 V across the
* cascode at 1.0 V on the pin. A larger cascode adds to the drain node's capacitance,
* which sets a pole of loop A at code 0, where the cascode carries only the bleed
xca NA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690
xcc IOUT VCP DC VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690
xcb NB VCP DB VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=3.25 nf=32 ad=92.8 as=98.6 pd=649 ps=690

* inner Miller capacitors around the masters; the gate line then looks like 1/gm of its master
* above a few hundred kHz, so its 9 pF stops being an integrator inside the loop
xfa NA GA sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xfb NB GB sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends ikatrim_mirror
