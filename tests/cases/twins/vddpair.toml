# Hand-written sizer case: an NMOS pair whose second drain is on vdd
kit = "sky130"
design = "vddpair"

[[cell]]
name = "vddpair"
netlist = "cells.spice"
rows = [["pair", "M3"]]

[[group]]
name = "pair"
cell = "vddpair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"
