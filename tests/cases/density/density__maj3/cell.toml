[cell]
name = "density__maj3"
description = "three-input majority, density benchmark netlist of the sky130_fd_sc_hd__maj3_1 topology"
drive = 1

[pins]
A = "input"
B = "input"
C = "input"
X = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
X = "(A & B) | (A & C) | (B & C)"
