# Hand-written sizer case: the common-source pair of trails.toml at N_F = 2, whose drains can be balanced
kit = "sky130"
design = "trails_folded"

[[cell]]
name = "cs_pair"
netlist = "tests/cases/netlists/trails.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "cs_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"
folds = 2
