# Hand-written sizer case: small groups with a named node, every scenario, a bias and two end columns
kit = "sky130"
design = "fold_choice"

[[cell]]
name = "open_drain"
netlist = "../netlists/fold_choice.spice"
rows = [["M1"]]

[[cell]]
name = "open_bare"
netlist = "../netlists/fold_choice.spice"
rows = [["M1"]]

[[cell]]
name = "parallel"
netlist = "../netlists/fold_choice.spice"
rows = [["pair"]]

[[cell]]
name = "parallel_folds"
netlist = "../netlists/fold_choice.spice"
rows = [["pair"]]

[[cell]]
name = "nand3"
netlist = "../netlists/fold_choice.spice"
rows = [["stack"]]

[[cell]]
name = "pmos_pair"
netlist = "../netlists/fold_choice.spice"
rows = [["pair"]]

[[cell]]
name = "apart"
netlist = "../netlists/fold_choice.spice"
rows = [["both"]]

# Open trail with dummies, the drain at an end
[[group]]
name = "M1"
cell = "open_drain"
devices = ["M1"]
node = "d"

# Open trail without dummies, fringe perimeter
[[group]]
name = "M1"
cell = "open_bare"
devices = ["M1"]
node = "d"
dummies = false
scenario = 3

# Closed trail without dummies, full perimeter
[[group]]
name = "pair"
cell = "parallel"
devices = ["M1", "M2"]
node = "s"
dummies = false

# Inner node of a series stack, reverse biased, two contact columns at the ends
[[group]]
name = "stack"
cell = "nand3"
devices = ["M1", "M2", "M3"]
node = "x1"
bias = 0.6
end_columns = 2

# PMOS pair in ABBA, fringe perimeter
[[group]]
name = "pair"
cell = "pmos_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d1"
scenario = 1

# Two islands, the node in the first
[[group]]
name = "both"
cell = "apart"
devices = ["M1", "M2"]
node = "d1"
dummies = false

# The parallel devices again at a set N_F, the node on the first net of the trail
[[group]]
name = "pair"
cell = "parallel_folds"
devices = ["M1", "M2"]
node = "s"
dummies = false
folds = 1
