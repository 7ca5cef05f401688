# Hand-written sizer case: a cell written as a plain table, [cell], in place of [[cell]]
kit = "sky130"

[cell]
name = "ota5t"
netlist = "../netlists/ota5t.xschem.spice"
rows = [["M1", "M2", "M5"], ["M3", "M4"]]
