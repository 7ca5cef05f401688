ota5t with a current source into a floating node, which has no operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ota5t.spice

vsupply vdd 0 1.8
vinp inp 0 0.9
vinn inn 0 0.9
vbn vbn 0 0.7
ifloat 0 nowhere 1m
cfloat nowhere 0 1p

x1 inp inn out vbn vdd 0 ota5t

.end
