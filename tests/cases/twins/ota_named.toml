# Hand-written sizer case: the OTA's input pair with the diode's drain named as a twin
kit = "sky130"
design = "ota"

[[cell]]
name = "ota"
netlist = "cells.spice"
rows = [["pair", "M5"], ["mirror"]]

[[group]]
name = "pair"
cell = "ota"
devices = ["M1", "M2"]
pattern = "ABBA"
node = "out"
twins = ["da"]

[[group]]
name = "mirror"
cell = "ota"
devices = ["M3", "M4"]
pattern = "ABBA"
