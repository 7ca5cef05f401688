# Hand-written sizer case: the mirror with the diode drain named as a twin
kit = "sky130"
design = "pmirror"

[[cell]]
name = "pmirror"
netlist = "cells.spice"
rows = [["mirror"]]

[[group]]
name = "mirror"
cell = "pmirror"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d2"
twins = ["d1"]
