# Hand-written sizer case: a cell that instantiates a subcircuit of its own
kit = "sky130"

[[cell]]
name = "hierarchy"
netlist = "../netlists/hierarchy.xschem.spice"
rows = [["M3"]]
