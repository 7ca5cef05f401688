# hand-written test input: two decoupling capacitors sized from their values
kit = "sky130"
design = "decap"

[[cell]]
name = "decap"
netlist = "decap.spice"
rows = [["first", "second"]]

[[group]]
name = "first"
cell = "decap"
devices = ["C1"]
capacitance = 0.25e-12
aspect = 1.0

[[group]]
name = "second"
cell = "decap"
devices = ["C2"]
capacitance = 0.25e-12
aspect = 2.5
