kit = "sky130"
design = "crossing"

[currents]
bench = "op_crossing.sp"
corners = ["tt"]

[[cell]]
name = "crossing"
netlist = "crossing.xschem.spice"
instance = "xcrossing"
rows = [["sink"], ["cascode"]]

# Eight fingers each, so that one region carries a quarter of the current
[[group]]
name = "sink"
cell = "crossing"
devices = ["M1"]
folds = 4

[[group]]
name = "cascode"
cell = "crossing"
devices = ["M2"]
folds = 4
