# Hand-written sizer case: a matched pair interleaved as ABBA
kit = "sky130"

[[cell]]
name = "pair"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pair"
devices = ["R1", "R2"]
pattern = "ABBABAAB"
