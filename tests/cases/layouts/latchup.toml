# Hand-written sizer case: 60 fingers of 50 um, whose centre lies beyond the latch-up reach of the tap ring
kit = "sky130"
design = "latchup"

[[cell]]
name = "wide"
netlist = "../netlists/latchup.spice"
rows = [["M1"]]

[[group]]
name = "M1"
cell = "wide"
devices = ["M1"]
node = "d"
folds = 30
