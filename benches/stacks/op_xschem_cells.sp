xschem cells operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/stacks/xschem_cells/xschem_cells.spice

* supply and PMOS load gate line
vdd vdd 0 1.8
vvb vb 0 0.7

* Common-source stages on PMOS loads, each input held at its output through 1 Mohm
rcontrol controlout controlin 1meg
xcontrol controlin vb controlout vdd 0 control_block
rdefaults defaultsout defaultsin 1meg
xdefaults defaultsin vb defaultsout vdd 0 amp_defaults

* Common source at 100 uA, its gate held at its drain through 1 Mohm
iammeter vdd ammeterout 100u
rammeter ammeterout ammeterin 1meg
xammeter ammeterin ammeterout 0 source_ammeter

* Pair from a 400 uA tail, gates at 1.3 V, resistor loads
vpaircm paircm 0 1.3
itailpair pairtail 0 400u
rpairn vdd pairoutn 2.5k
rpairp vdd pairoutp 2.5k
xpair paircm paircm pairoutn pairoutp pairtail 0 param_after_ends

* Common-source stage with a PMOS load on MID and a cascode from OUT, OUT through 6 kohm
vhierin hierin 0 0.9
vhiercas hiercas 0 1.35
rhierout vdd hierout 6k
xhierarchy hierin vb hiercas hierout vdd 0 hierarchy

.end
