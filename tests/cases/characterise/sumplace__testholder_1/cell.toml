[cell]
name = "sumplace__testholder_1"
description = "header switch with a bus keeper on its virtual rail, for the characteriser's tests"
drive = 1

[pins]
SLEEP = "input"
VVPWR = "output"
VGND = "ground"
VNB = "ground"
VPB = "power"
VPWR = "power"

[function]
VVPWR = "SLEEP ? 1'bz : 1'b1"
