[cell]
name = "density__xnor2"
description = "two-input XNOR, density benchmark netlist of the sky130_fd_sc_hd__xnor2_1 topology"
drive = 1

[pins]
A = "input"
B = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!(A ^ B)"
