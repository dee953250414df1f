# A limits file whose typical corner has lost its vdd
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
temp = 25
