# Hand-written sizer case: a cell that instantiates another cell of the same layout.toml
kit = "sky130"

[[cell]]
name = "amp_defaults"
netlist = "tests/cases/netlists/hierarchy.xschem.spice"
rows = [["M1"], ["M2"]]

[[cell]]
name = "hierarchy"
netlist = "tests/cases/netlists/hierarchy.xschem.spice"
rows = [["M3"]]
