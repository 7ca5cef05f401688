# Hand-written sizer case: a pattern whose units fall off the 5 nm grid
kit = "sky130"

[[cell]]
name = "pattern_off_grid"
netlist = "../netlists/widths.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "pattern_off_grid"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"
