# Hand-written sizer case: the OTA's input pair in the pattern AB
kit = "sky130"
design = "ota5t"

[[cell]]
name = "ota5t"
netlist = "../netlists/ota5t.xschem.spice"
rows = [["pair", "M5"], ["M3", "M4"]]

[[group]]
name = "pair"
cell = "ota5t"
devices = ["M1", "M2"]
pattern = "AB"
node = "out"
