# Hand-written sizer case: the smallest cell lies 1 % over the pair's budget (N_F = 8, 21.2252 fF)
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
budget_ff = 21.015

# The bank has no node and keeps its 40 fingers, which set the cell's width
[[group]]
name = "bank"
cell = "ballast"
devices = ["M5"]
folds = 40
