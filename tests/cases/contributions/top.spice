* test netlist: the converter above the cells of cells.spice
.subckt ikatrim_converter T VBN VCN VSS
xcore T VBN VCN VSS ikatrim_core
xsa A B C VSS ikatrim_servo
xsb A B C VSS ikatrim_servo
.ends ikatrim_converter
