kit = "sky130"
design = "sink"

[currents]
bench = "op_sink.sp"
corners = ["tt"]

[[cell]]
name = "sink"
netlist = "sink.xschem.spice"
instance = "xsink"
rows = [["M1"]]
