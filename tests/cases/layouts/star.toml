# Hand-written sizer case: three matched sinks on one net, which no mirror-symmetric trail can hold
kit = "sky130"
design = "star"

[[cell]]
name = "star"
netlist = "../netlists/trails.spice"
rows = [["sinks"]]

[[group]]
name = "sinks"
cell = "star"
devices = ["M1", "M2", "M3"]
pattern = "ABCCBA"
node = "vss"
