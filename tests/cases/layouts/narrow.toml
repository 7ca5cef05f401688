# Hand-written sizer case: a group of three fingers from one source
kit = "sky130"

[[cell]]
name = "narrow"
netlist = "../netlists/odd_grid.spice"
rows = [["fan"]]

[[group]]
name = "fan"
cell = "narrow"
devices = ["M1", "M2", "M3"]
node = "s"
