[cell]
name = "density__inv"
description = "inverter, density benchmark netlist of the sky130_fd_sc_hd__inv_1 topology"
drive = 1

[pins]
A = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
