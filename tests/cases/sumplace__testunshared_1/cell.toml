[cell]
name = "sumplace__testunshared_1"
description = "placement case with one gate that only the N row carries"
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
Y = "!(A & B)"
