One diode-connected sink at 0.725 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sink.spice
idiode 0 d 0.725m
xsink d 0 sink
.end
