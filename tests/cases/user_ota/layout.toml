# Five-transistor OTA drawn as a new user would
kit = "sky130"
design = "ota5t"

# Mirror on top, pair and tail below
[[cell]]
name = "ota5t"
netlist = "ota5t.xschem.spice"
rows = [["pair", "M5"], ["mirror"]]

# Input pair as a common-centroid quad
[[group]]
name = "pair"
cell = "ota5t"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"

# Mirror load, diode M3 and output M4
[[group]]
name = "mirror"
cell = "ota5t"
devices = ["M3", "M4"]
pattern = "ABBA"
