# Hand-written sizer case: ideal parts and sources inside a cell
kit = "sky130"

[[cell]]
name = "ideal_elements"
netlist = "../netlists/ideal_elements.xschem.spice"
rows = [["M1"]]
