# Hand-written sizer case: the OTA on the global nets VDD and GND
kit = "sky130"
design = "ota5t"

[[cell]]
name = "ota5t"
netlist = "ota5t_global.spice"
rows = [["M1", "M2", "M5"], ["M3", "M4"]]
