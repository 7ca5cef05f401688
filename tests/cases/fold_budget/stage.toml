# Hand-written sizer case: a degenerated pair and its loads in two rows, at their default budgets
kit = "sky130"
design = "stage"

[[cell]]
name = "stage"
netlist = "cells.spice"
rows = [["pair"], ["loads"]]

[[group]]
name = "pair"
cell = "stage"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "outn"

[[group]]
name = "loads"
cell = "stage"
devices = ["M3", "M4"]
pattern = "ABBA"
node = "outn"
