# [cell] holds a key the reader does not know
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1
colour = "red"

[pins]
A = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
