* ikatrim_dump: steers the copy's current to VSS after a wake-up until NA is back

.subckt ikatrim_dump PWR VBA NA VREF DC VDD VSS
* comparator, NA against VREF
* The NA side is four times wider, so the output rises with NA about 50 mV below VREF in weak
* inversion. That stays well clear of the pair's own offset (about 2 mV sigma), because a
* threshold above VREF would never release the copy
xm1 X NA S VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 CMP VREF S VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, one amplifier unit device (1.6 uA)
xt S VBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, W 2 L 2 keeps it in weak inversion at 0.8 uA
xl1 X X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 CMP X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Held high while asleep, so that waking finds no edge on it
xcu CMP PWR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squared up
xi1 CMP VSS VSS VDD VDD CMPB sky130_fd_sc_hd__inv_1
xi2 CMPB VSS VSS VDD VDD CMPD sky130_fd_sc_hd__inv_1

* armed once NA has fallen below the threshold after a wake-up; cleared while asleep
xa1 CMPD ARMN VSS VSS VDD VDD ARM sky130_fd_sc_hd__nand2_1
xa2 PWR ARM VSS VSS VDD VDD ARMN sky130_fd_sc_hd__nand2_1

* dump on while asleep, off at the first rise of the comparator after arming
xff CMPD ARMN PWR VSS VSS VDD VDD DUMP DUMPN sky130_fd_sc_hd__dfsbp_1

* Dump cascode, lvt so that it pulls DC below VCP and the copy's own cascode turns off.
* W 20 L 0.5 carries full scale with DC near 0.6 V
xd VSS DUMPN DC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
.ends ikatrim_dump
