# Hand-written sizer case: three rows, where a cell is drawn in one or two
kit = "sky130"

[[cell]]
name = "ota5t"
netlist = "../netlists/ota5t.xschem.spice"
rows = [
    ["M1", "M2"],
    ["M5"],
    ["M3", "M4"],
]
