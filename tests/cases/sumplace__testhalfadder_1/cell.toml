[cell]
name = "sumplace__testhalfadder_1"
description = "half adder of fourteen single-finger devices, for the generator's tests"
drive = 1

[pins]
A = "input"
B = "input"
COUT = "output"
SUM = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
COUT = "A & B"
SUM = "A ^ B"
