# Hand-written sizer case: a kit device that no layout primitive draws
kit = "sky130"

[[cell]]
name = "undrawn"
netlist = "../netlists/undrawn.spice"
rows = [["M9"], ["M5"]]
