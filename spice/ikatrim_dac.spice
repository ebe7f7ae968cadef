* ikatrim_dac: top level, wires the blocks

.subckt ikatrim_dac IOUT IREF VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VDD VSS
xdec D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13
+ VDD VSS ikatrim_decode
xcore NA NB DA DB DC IREF VCN
+ SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13
+ VSS ikatrim_core
xbias IREF VCN VCP VBA VBP VBS VBC VDD VSS ikatrim_bias
xsa NA VREF GA VBA VBS VBC VDD VSS ikatrim_servo
xsb NB VREF GB VBA VBS VBC VDD VSS ikatrim_servo
xmir GA GB VCP DA DB DC NA NB NA NB IOUT VDD ikatrim_mirror

* estimated wire loads
cwna NA VSS 150f
cwnb NB VSS 150f
cwga GA VSS 100f
cwgb GB VSS 100f
cwcp VCP VSS 80f
cwcn VCN VSS 80f
cwbn IREF VSS 80f
cwba VBA VSS 50f
cwbp VBP VSS 50f
cwda DA VSS 30f
cwdb DB VSS 30f
cwdc DC VSS 30f
cwout IOUT VSS 50f
.ends ikatrim_dac
