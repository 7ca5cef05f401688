# Hand-written sizer case: common-centroid groups in one island, and a series stack
kit = "sky130"
design = "trails"

# Operating point of the branch currents that size the wires
[currents]
bench = "../../../benches/stacks/op_trails.sp"
corners = ["tt", "ss", "ff"]

[[cell]]
name = "cs_pair"
netlist = "../netlists/trails.spice"
instance = "xcspair"
rows = [["pair"]]

[[cell]]
name = "mirror"
netlist = "../netlists/trails.spice"
instance = "xmirror"
rows = [["mirror"]]

[[cell]]
name = "chain"
netlist = "../netlists/trails.spice"
instance = "xchain"
rows = [["chain"]]

[[cell]]
name = "chain_unfolded"
netlist = "../netlists/trails.spice"
instance = "xchainunfolded"
rows = [["chain"]]

[[cell]]
name = "degenerated"
netlist = "../netlists/trails.spice"
instance = "xdegenerated"
rows = [["pair"]]

[[cell]]
name = "mirror331"
netlist = "../netlists/trails.spice"
instance = "xmirror331"
rows = [["mirror"]]

[[cell]]
name = "cs_pair_folded"
netlist = "../netlists/trails.spice"
instance = "xcspairfolded"
rows = [["pair"]]

[[cell]]
name = "nand2_stack"
netlist = "../netlists/trails.spice"
instance = "xnand"
rows = [["stack"]]

[[cell]]
name = "mirror111"
netlist = "../netlists/trails.spice"
instance = "xmirror111"
rows = [["mirror"]]

# Common-source pair, one unit of each device per half
[[group]]
name = "pair"
cell = "cs_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"

# Mirror with its diode, the output d2 inside the stack
[[group]]
name = "mirror"
cell = "mirror"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d2"

# Figure 6 chain, M = 2 because D1 and D2 have degree 3, at N_F = 2
[[group]]
name = "chain"
cell = "chain"
devices = ["M1", "M2", "M3", "M4"]
pattern = "ABCDDCBA"
node = "d1"
folds = 2

# Figure 6 chain at N_F = 1, 50 um fingers in a row narrow enough for the ring's sides to reach
[[group]]
name = "chain"
cell = "chain_unfolded"
devices = ["M1", "M2", "M3", "M4"]
pattern = "ABCDDCBA"
node = "d1"
folds = 1

# Degenerated pair, one island per unit
[[group]]
name = "pair"
cell = "degenerated"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d1"

# Mirror 3:3:1, M = 2 gives 6, 6 and 2 fingers
[[group]]
name = "mirror"
cell = "mirror331"
devices = ["M1", "M2", "M3"]
pattern = "ABCCBA"
node = "da"

# Common-source pair at N_F = 2, whose drains can be balanced
[[group]]
name = "pair"
cell = "cs_pair_folded"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d1"
folds = 2

# Two series gates in one stack
[[group]]
name = "stack"
cell = "nand2_stack"
devices = ["M1", "M2"]
node = "x"

# Mirror 1:1:1, whose diode is as large as the outputs and is no twin of either
[[group]]
name = "mirror"
cell = "mirror111"
devices = ["M1", "M2", "M3"]
pattern = "ABCCBA"
node = "da"
