# Hand-written sizer case: m=2 on a res_xhigh_po, which ngspice ignores
kit = "sky130"

[[cell]]
name = "repeated"
netlist = "cells.spice"
rows = [["R1"]]
