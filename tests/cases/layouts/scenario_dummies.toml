# Hand-written sizer case: scenario 3, which is for stacks without dummies, on a group with dummies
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
scenario = 3
