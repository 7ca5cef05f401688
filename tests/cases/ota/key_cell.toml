# Hand-written sizer case: a misspelled key of a cell
kit = "sky130"
design = "ota5t"

[[cell]]
name = "ota5t"
netlsit = "../netlists/ota5t.xschem.spice"
rows = [["pair", "M5"], ["M3", "M4"]]
