# Hand-written sizer case: an OTA whose input pair names out, with the PMOS mirror in a group of its own
kit = "sky130"
design = "ota"

[[cell]]
name = "ota"
netlist = "cells.spice"
rows = [["pair", "M5"], ["mirror"]]

[[group]]
name = "pair"
cell = "ota"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"

[[group]]
name = "mirror"
cell = "ota"
devices = ["M3", "M4"]
pattern = "ABBA"
