# Hand-written sizer case: a netlist path written from the working folder, not from this file's folder
kit = "sky130"
design = "ota5t"

[[cell]]
name = "ota5t"
rows = [["pair", "M5"], ["M3", "M4"]]
netlist = "build/ota5t.xschem.spice"
