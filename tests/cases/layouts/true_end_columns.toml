# Hand-written sizer case: end_columns = true, which TOML reads as a boolean
kit = "sky130"

[[cell]]
name = "cs_pair"
netlist = "../netlists/trails.spice"
rows = [["pair"]]

[[group]]
name = "pair"
cell = "cs_pair"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "s"
end_columns = true
