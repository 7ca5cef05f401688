# Hand-written sizer case: a negative bias, which would forward-bias the junction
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
bias = -0.1
