# [pins] is missing
[cell]
name = "sumplace__testinv_1"
description = "inverter for the generator's tests"
drive = 1

[function]
Y = "!A"
