# Hand-written sizer case: a bias with no node to apply it to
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
bias = 0.6
