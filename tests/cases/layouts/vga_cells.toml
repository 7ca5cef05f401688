# Hand-written sizer case: the VGA pair and tail
kit = "sky130"
design = "cells"

[[cell]]
name = "vga_pair"
netlist = "../netlists/vga_cells.spice"
rows = [["pair"]]

[[cell]]
name = "vga_tail"
netlist = "../netlists/vga_cells.spice"
rows = [["sink"], ["cascode"]]

[[group]]
name = "pair"
cell = "vga_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "outn"
# Held at N_F = 1, the widest fingers, at which the tests work the pair's figures by hand
folds = 1

[[group]]
name = "sink"
cell = "vga_tail"
devices = ["M5", "M6", "M9"]
pattern = "ABCBA"
node = "t1"

[[group]]
name = "cascode"
cell = "vga_tail"
devices = ["M7", "M8", "M10"]
pattern = "ABCBA"
node = "s1"
