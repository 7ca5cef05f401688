# Hand-written sizer case: a series stack whose two devices have their own gate nets
kit = "sky130"
design = "nand2_sized"

[[cell]]
name = "nand2_sized"
netlist = "../netlists/nand2_sized.spice"
rows = [["stack"]]

[[group]]
name = "stack"
cell = "nand2_sized"
devices = ["M1", "M2"]
node = "out"
