[cell]
name = "density__a21oi"
description = "two-input AND into two-input NOR, density benchmark netlist of the sky130_fd_sc_hd__a21oi_1 topology"
drive = 1

[pins]
A1 = "input"
A2 = "input"
B1 = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!((A1 & A2) | B1)"
