# Hand-written sizer case: a resistor group without dummies
kit = "sky130"

[[cell]]
name = "pair"
netlist = "cells.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pair"
devices = ["R1", "R2"]
dummies = false
