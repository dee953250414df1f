# a pin name with a dash
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1

[pins]
A-1 = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
