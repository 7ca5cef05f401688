# hand-written test input: two capacitors at the sides that the schematic gives
kit = "sky130"
design = "decap"

[[cell]]
name = "decap"
netlist = "decap.spice"
rows = [["C2", "C1"]]
