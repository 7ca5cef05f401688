# Hand-written sizer case: a res_high_po, which the sizer does not draw
kit = "sky130"

[[cell]]
name = "high"
netlist = "cells.spice"
rows = [["R1"]]
