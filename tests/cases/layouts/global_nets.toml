# Hand-written sizer case: devices on ngspice's global nets
kit = "sky130"

[[cell]]
name = "global_nets"
netlist = "../netlists/global_nets.spice"
rows = [["M1", "M3"], ["M2"]]
