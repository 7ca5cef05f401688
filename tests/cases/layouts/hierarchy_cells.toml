# Hand-written sizer case: a cell that instantiates another cell of the same layout.toml
kit = "sky130"

[[cell]]
name = "amp_defaults"
netlist = "../netlists/hierarchy.xschem.spice"
rows = [["M1"], ["M2"]]

[[cell]]
name = "hierarchy"
netlist = "../netlists/hierarchy.xschem.spice"
rows = [["M3"]]
