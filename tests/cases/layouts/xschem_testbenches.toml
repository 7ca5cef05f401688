# Hand-written sizer case: cells read from the netlists of their testbenches
kit = "sky130"
design = "xschem_testbenches"

# Operating point of the branch currents that size the wires
[currents]
bench = "../../../benches/stacks/op_xschem_testbenches.sp"
corners = ["tt", "ss", "ff"]

# Values of the one instance, over the symbol's defaults
[[cell]]
name = "amp_defaults"
netlist = "../netlists/tb_instance_values.xschem.spice"
rows = [["M1"], ["M2"]]

# Output port and label spelled in different case
[[cell]]
name = "case_nets"
netlist = "../netlists/case_nets.xschem.spice"
instance = "xcase"
rows = [["M1"], ["M2"]]
