# Hand-written sizer case: a pair under a wide bank, at its default budget
kit = "sky130"
design = "ballast"

[[cell]]
name = "ballast"
netlist = "cells.spice"
rows = [["pair"], ["bank"]]

[[group]]
name = "pair"
cell = "ballast"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "outn"

# The bank has no node and keeps its 40 fingers, which set the cell's width
[[group]]
name = "bank"
cell = "ballast"
devices = ["M5"]
folds = 40
