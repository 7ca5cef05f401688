xschem testbench cells operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/stacks/xschem_testbenches/xschem_testbenches.spice

* supply and PMOS load gate line
vdd vdd 0 1.8
vvb vb 0 0.7

* Common-source stage on its PMOS load, the input held at the output through 1 Mohm
rcase caseout casein 1meg
xcase casein vb caseout vdd 0 case_nets

.end
