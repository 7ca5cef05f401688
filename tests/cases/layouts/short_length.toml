# Hand-written sizer case: a gate under the least drawn length
kit = "sky130"

[[cell]]
name = "short_length"
netlist = "../netlists/short_length.spice"
rows = [["M1"]]
