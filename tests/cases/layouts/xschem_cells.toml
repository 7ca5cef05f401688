# Hand-written sizer case: cells as xschem writes them, each read and sized
kit = "sky130"
design = "xschem_cells"

# Operating point of the branch currents that size the wires
[currents]
bench = "../../../benches/stacks/op_xschem_cells.sp"
corners = ["tt", "ss", "ff"]

# Simulation block inside the cell
[[cell]]
name = "control_block"
netlist = "../netlists/control_block.xschem.spice"
instance = "xcontrol"
rows = [["M1"], ["M2"]]

# Ammeter in the source lead, taken as a wire
[[cell]]
name = "source_ammeter"
netlist = "../netlists/source_ammeter.xschem.spice"
instance = "xammeter"
rows = [["M1"]]

# Symbol parameters on the .subckt line of a testbench's netlist
[[cell]]
name = "amp_defaults"
netlist = "../netlists/tb_defaults.xschem.spice"
instance = "xdefaults"
rows = [["M1"], ["M2"]]

# Parameters of a code block placed after .ends
[[cell]]
name = "param_after_ends"
netlist = "../netlists/param_after_ends.xschem.spice"
instance = "xpair"
rows = [["M1", "M2"]]

# Flat netlist of a hierarchical schematic, whose top level is the cell
[[cell]]
name = "hierarchy"
netlist = "../netlists/hierarchy_flat.xschem.spice"
instance = "xhierarchy"
rows = [["M1_X1", "M3"], ["M2_X1"]]
