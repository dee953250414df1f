[cell]
name = "sumplace__testflavours_1"
description = "inverting multiplexer with both second flavours, for the generator's tests"
drive = 1

[pins]
A = "input"
B = "input"
S = "input"
Y = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
Y = "S ? !A : !B"
