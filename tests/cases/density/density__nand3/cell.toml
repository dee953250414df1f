[cell]
name = "density__nand3"
description = "three-input NAND, density benchmark netlist of the sky130_fd_sc_hd__nand3_1 topology"
drive = 1

[pins]
A = "input"
B = "input"
C = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!(A & B & C)"
