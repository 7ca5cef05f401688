# Hand-written sizer case: a device takes the name of a dummy gate
kit = "sky130"
design = "dummy_name"

[[cell]]
name = "dummy_name"
netlist = "../netlists/dummy_name.spice"
rows = [["pair"], ["DUMMY_PAIR_0_LEFT"]]

[[group]]
name = "pair"
cell = "dummy_name"
devices = ["M1"]
