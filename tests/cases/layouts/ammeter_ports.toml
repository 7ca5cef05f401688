# Hand-written sizer case: an ammeter that shorts two ports
kit = "sky130"

[[cell]]
name = "ammeter_ports"
netlist = "../netlists/ammeter_ports.spice"
rows = [["M1"]]
