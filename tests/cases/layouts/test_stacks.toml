# Hand-written test stacks: two contact columns in every end region give K_e = 0.625 um against K_i = 0.28 um
kit = "sky130"
design = "test_stacks"

[[cell]]
name = "stack_free"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["pair"]]

[[cell]]
name = "stack_dummies"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["mirror"]]

[[cell]]
name = "stack_odd"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["star"]]

[[cell]]
name = "stack_single"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["M1"]]

[[cell]]
name = "stack_six"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["sinks"]]

[[cell]]
name = "stack_pfet"
netlist = "tests/cases/netlists/test_stacks.spice"
rows = [["mirror"]]

# Dummy-free pair, the shared source inside the stack
[[group]]
name = "pair"
cell = "stack_free"
devices = ["M1", "M2"]
node = "s"
dummies = false
end_columns = 2

# Mirror with dummies, the output d2 inside
[[group]]
name = "mirror"
cell = "stack_dummies"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d2"
end_columns = 2

# x has degree 3, so every device is split in two
[[group]]
name = "star"
cell = "stack_odd"
devices = ["M1", "M2", "M3"]
node = "x"
end_columns = 2

# Lone narrow device, drawn as an open trail without dummies
[[group]]
name = "M1"
cell = "stack_single"
devices = ["M1"]
node = "out"
dummies = false
end_columns = 2

# Six fingers on one source net
[[group]]
name = "sinks"
cell = "stack_six"
devices = ["M1", "M2", "M3"]
node = "d1"
end_columns = 2

# PMOS mirror with dummies
[[group]]
name = "mirror"
cell = "stack_pfet"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "d2"
end_columns = 2
