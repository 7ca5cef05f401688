# Hand-written sizer case: a budget 1 % under the pair's least capacitance (20.9719 fF)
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
budget_ff = 20.7622

# The bank has no node and keeps its 40 fingers, which set the cell's width
[[group]]
name = "bank"
cell = "ballast"
devices = ["M5"]
folds = 40
