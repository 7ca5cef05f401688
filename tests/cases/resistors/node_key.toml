# Hand-written sizer case: a key of MOS groups on a resistor group
kit = "sky130"

[[cell]]
name = "pair"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pair"
devices = ["R1", "R2"]
node = "c"
