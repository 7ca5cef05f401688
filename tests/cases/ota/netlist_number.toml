# Hand-written sizer case: a netlist given without quotes
kit = "sky130"

[[cell]]
name = "ota5t"
netlist = 5
rows = [["M1", "M2", "M5"], ["M3", "M4"]]
