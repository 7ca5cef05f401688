# Hand-written sizer case: the stage with its rows and its group tables in the other order
kit = "sky130"
design = "stage"

[[cell]]
name = "stage"
netlist = "cells.spice"
rows = [["loads"], ["pair"]]

[[group]]
name = "loads"
cell = "stage"
devices = ["M3", "M4"]
pattern = "ABBA"
node = "outn"

[[group]]
name = "pair"
cell = "stage"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "outn"
