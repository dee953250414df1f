# a quoted pin name with a dot
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1

[pins]
"A.B" = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "!A"
