# drive is a date
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1979-05-27

[pins]
A = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
