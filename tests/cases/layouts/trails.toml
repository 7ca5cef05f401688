# Hand-written sizer case: common-centroid groups in one island, and a series stack
kit = "sky130"
design = "trails"

[[cell]]
name = "cs_pair"
netlist = "tests/cases/netlists/trails.spice"
rows = [["pair"]]

[[cell]]
name = "mirror"
netlist = "tests/cases/netlists/trails.spice"
rows = [["mirror"]]

[[cell]]
name = "chain"
netlist = "tests/cases/netlists/trails.spice"
rows = [["chain"]]

[[cell]]
name = "degenerated"
netlist = "tests/cases/netlists/trails.spice"
rows = [["pair"]]

[[cell]]
name = "nand2_stack"
netlist = "tests/cases/netlists/trails.spice"
rows = [["stack"]]

# Common-source pair, one unit of each device per half
[[group]]
name = "pair"
cell = "cs_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"

# Mirror with its diode
[[group]]
name = "mirror"
cell = "mirror"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d1"

# Figure 6 chain, M = 2 because D1 and D2 have degree 3, and N_F = 2 for 25 um fingers within the latch-up reach
[[group]]
name = "chain"
cell = "chain"
devices = ["M1", "M2", "M3", "M4"]
pattern = "ABCD"
node = "d1"
folds = 2

# Degenerated pair, one island per unit
[[group]]
name = "pair"
cell = "degenerated"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d1"

# Two series gates in one stack
[[group]]
name = "stack"
cell = "nand2_stack"
devices = ["M1", "M2"]
node = "x"
