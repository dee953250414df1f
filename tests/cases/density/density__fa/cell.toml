[cell]
name = "density__fa"
description = "full adder, density benchmark netlist of the sky130_fd_sc_hd__fa_1 topology"
drive = 1

[pins]
A = "input"
B = "input"
CIN = "input"
COUT = "output"
SUM = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
COUT = "(A & B) | (A & CIN) | (B & CIN)"
SUM = "A ^ B ^ CIN"
