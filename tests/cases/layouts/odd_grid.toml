# Hand-written sizer case: a group of three fingers from one source
kit = "sky130"

[[cell]]
name = "odd_grid"
netlist = "../netlists/odd_grid.spice"
rows = [["fan"]]

[[group]]
name = "fan"
cell = "odd_grid"
devices = ["M1", "M2", "M3"]
node = "s"
