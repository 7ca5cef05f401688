ota5t operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ota5t.spice

* supply through an ammeter, inputs at the common mode, tail gate
vsupply supply 0 1.8
vmeter supply vdd 0
vinp inp 0 0.9
vinn inn 0 0.9
vbn vbn 0 0.7

x1 inp inn out vbn vdd 0 ota5t

.end
