# Hand-written sizer case: a PMOS mirror whose diode drain is no twin of its output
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
