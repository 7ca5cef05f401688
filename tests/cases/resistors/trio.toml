# Hand-written sizer case: three resistors in a group without a pattern
kit = "sky130"

[[cell]]
name = "trio"
netlist = "cells.spice"
rows = [["trio"]]

[[group]]
name = "trio"
cell = "trio"
devices = ["R1", "R2", "R3"]
