# Hand-written test stacks: two contact columns in every end region give K_e = 0.625 um against K_i = 0.28 um
kit = "sky130"
design = "test_stacks"

# Operating point of the branch currents that size the wires
[currents]
bench = "../../../benches/stacks/op_test_stacks.sp"
corners = ["tt", "ss", "ff"]

[[cell]]
name = "stack_free"
netlist = "../netlists/test_stacks.spice"
instance = "xfree"
rows = [["pair"]]

[[cell]]
name = "stack_dummies"
netlist = "../netlists/test_stacks.spice"
instance = "xdummies"
rows = [["mirror"]]

[[cell]]
name = "stack_odd"
netlist = "../netlists/test_stacks.spice"
instance = "xodd"
rows = [["star"]]

[[cell]]
name = "stack_single"
netlist = "../netlists/test_stacks.spice"
instance = "xsingle"
rows = [["M1"]]

[[cell]]
name = "stack_six"
netlist = "../netlists/test_stacks.spice"
instance = "xsix"
rows = [["sinks"]]

[[cell]]
name = "stack_pfet"
netlist = "../netlists/test_stacks.spice"
instance = "xpfet"
rows = [["mirror"]]

[[cell]]
name = "stack_loads"
netlist = "../netlists/test_stacks.spice"
instance = "xloads"
rows = [["loads"]]

[[cell]]
name = "stack_moscap"
netlist = "../netlists/test_stacks.spice"
instance = "xmoscap"
rows = [["cap"]]

[[cell]]
name = "stack_follower"
netlist = "../netlists/test_stacks.spice"
instance = "xfollower"
rows = [["follower", "sink"], ["load"]]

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

# PMOS loads, their outputs twins, so N_F = 2 ends the stack on vdd
[[group]]
name = "loads"
cell = "stack_loads"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "outn"
end_columns = 2

# MOS capacitor, whose one net must end the stack
[[group]]
name = "cap"
cell = "stack_moscap"
devices = ["M1"]
node = "bot"
end_columns = 2

# Follower with its dummies on vdd, where the PMOS row's tap ring lies too
[[group]]
name = "follower"
cell = "stack_follower"
devices = ["M1"]
node = "out"
end_columns = 2

# Sink on the same output
[[group]]
name = "sink"
cell = "stack_follower"
devices = ["M3"]
node = "out"
end_columns = 2

# PMOS device on vdd
[[group]]
name = "load"
cell = "stack_follower"
devices = ["M2"]
node = "pout"
end_columns = 2
