# Hand-written sizer case: a cell netlisted alone, without the parameters of its symbol
kit = "sky130"

[[cell]]
name = "amp_defaults"
netlist = "../netlists/amp_defaults.xschem.spice"
rows = [["M1"], ["M2"]]
