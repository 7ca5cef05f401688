# Hand-written sizer case: a group node that an ammeter joined to a port
kit = "sky130"

[[cell]]
name = "source_ammeter"
netlist = "../netlists/source_ammeter.xschem.spice"
rows = [["input"]]

[[group]]
name = "input"
cell = "source_ammeter"
devices = ["M1"]
node = "net1"
