# port VNB of the .subckt has no use
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1

[pins]
A = "input"
Y = "output"
VGND = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
