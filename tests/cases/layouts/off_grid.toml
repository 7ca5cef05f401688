# Hand-written sizer case: group widths that share no legal finger
kit = "sky130"

[[cell]]
name = "off_grid"
netlist = "../netlists/widths.spice"
rows = [["M1"]]
