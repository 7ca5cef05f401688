# Hand-written sizer case: folds = 1.5, which is no whole number
kit = "sky130"

[[cell]]
name = "cs_pair"
netlist = "../netlists/trails.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "cs_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"
folds = 1.5
