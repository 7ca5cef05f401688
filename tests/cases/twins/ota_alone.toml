# Hand-written sizer case: an OTA whose input pair names out, with the mirror's devices sized alone
kit = "sky130"
design = "ota"

[[cell]]
name = "ota"
netlist = "cells.spice"
rows = [["pair", "M5"], ["M3", "M4"]]

[[group]]
name = "pair"
cell = "ota"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"
