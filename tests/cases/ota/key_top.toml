# Hand-written sizer case: a misspelled top-level key
kti = "sky130"
design = "ota5t"

[[cell]]
name = "ota5t"
netlist = "../netlists/ota5t.xschem.spice"
rows = [["pair", "M5"], ["M3", "M4"]]
