* ikatrim_dac: top level, the code register ahead of the converter

* converter: decoder and analog blocks, driven by the register's code
.subckt ikatrim_converter IOUT IREF VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 PWR PWR_N VDD VSS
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
* clamps and power-down switches last, so the blocks above draw the same mismatch for a
* seed as in the model's block bench
xca NA VREF VBA PWR_N VDD VSS ikatrim_clamp
xcb NB VREF VBA PWR_N VDD VSS ikatrim_clamp
xpwr PWR PWR_N IREF VCN VBA VBP VCP VBS VBC GA GB NA NB VDD VSS ikatrim_power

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
.ends ikatrim_converter

.subckt ikatrim_dac IOUT IREF VREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 CLK LOAD RST_N EN VDD VSS
xconv IOUT IREF VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 PWR PWR_N
+ VDD VSS ikatrim_converter
* The register comes after the converter, so the analog devices draw the same mismatch
* for a seed here as in a deck that drives the converter alone (linearity, model)
xctrl CLK RST_N LOAD EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 PWR PWR_N VDD VSS ikatrim_ctrl

* estimated wire loads of the enable lines, which run to every analog block
cwpwr PWR VSS 100f
cwpwrn PWR_N VSS 100f

* code nets, 1.9 fF to 5.0 fF each in the logic flow's routed parasitics, rounded up
cwcode0 CODE0 VSS 5f
cwcode1 CODE1 VSS 5f
cwcode2 CODE2 VSS 5f
cwcode3 CODE3 VSS 5f
cwcode4 CODE4 VSS 5f
cwcode5 CODE5 VSS 5f
cwcode6 CODE6 VSS 5f
cwcode7 CODE7 VSS 5f
cwcode8 CODE8 VSS 5f
cwcode9 CODE9 VSS 5f
.ends ikatrim_dac
