# Five-transistor OTA with two 2 um fingers on every device
kit = "sky130"
design = "ota5t"

# Mirror on top, pair and tail below
[[cell]]
name = "ota5t"
netlist = "ota5t.xschem.spice"
rows = [["pair", "M5"], ["mirror"]]

# Input pair as a common-centroid quad
# N_F is held at 1 so that each half of the quad is one 2 um finger. The least capacitance at out
# would take N_F = 2.
[[group]]
name = "pair"
cell = "ota5t"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"
folds = 1

# Mirror load, diode M3 and output M4
[[group]]
name = "mirror"
cell = "ota5t"
devices = ["M3", "M4"]
pattern = "ABBA"
folds = 1
