[cell]
name = "density__mux2"
description = "two-input multiplexer, density benchmark netlist of the sky130_fd_sc_hd__mux2_1 topology"
drive = 1

[pins]
A0 = "input"
A1 = "input"
S = "input"
X = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
X = "S ? A1 : A0"
