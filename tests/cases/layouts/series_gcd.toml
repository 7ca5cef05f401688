# Hand-written sizer case: group widths that share no legal finger
kit = "sky130"

[[cell]]
name = "series_gcd"
netlist = "../netlists/widths.spice"
rows = [["stack"]]

[[group]]
name = "stack"
cell = "series_gcd"
devices = ["M1", "M2"]
node = "b"
