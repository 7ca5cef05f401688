# Hand-written sizer case: one device whose width is an odd number of 5 nm steps
kit = "sky130"

[[cell]]
name = "odd_single"
netlist = "../netlists/odd_grid.spice"
rows = [["M1"]]
