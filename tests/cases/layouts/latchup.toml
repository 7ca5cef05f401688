# Hand-written sizer case: the Figure 6 chain at N_F = 1, whose 50 um fingers lie beyond the latch-up reach
kit = "sky130"
design = "latchup"

[[cell]]
name = "chain"
netlist = "tests/cases/netlists/trails.spice"
rows = [["chain"]]

[[group]]
name = "chain"
cell = "chain"
devices = ["M1", "M2", "M3", "M4"]
pattern = "ABCD"
node = "d1"
