# A limits file cut off inside its first corner
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80
