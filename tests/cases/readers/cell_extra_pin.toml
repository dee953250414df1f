# pin B is not a port of the .subckt
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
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
Y = "!A"
