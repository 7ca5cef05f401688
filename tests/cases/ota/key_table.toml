# Hand-written sizer case: a misspelled table name
kit = "sky130"
design = "ota5t"

[[cel]]
name = "ota5t"
netlist = "../netlists/ota5t.xschem.spice"
rows = [["pair", "M5"], ["M3", "M4"]]
