# Five-transistor OTA of the new user, with the bench of its wire currents
kit = "sky130"
design = "ota5t"

[currents]
bench = "ota_op.sp"
corners = ["tt", "ff"]

[[cell]]
name = "ota5t"
netlist = "../../user_ota/ota5t.xschem.spice"
instance = "x1"
rows = [["pair", "M5"], ["mirror"]]

[[group]]
name = "pair"
cell = "ota5t"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"

[[group]]
name = "mirror"
cell = "ota5t"
devices = ["M3", "M4"]
pattern = "ABBA"
