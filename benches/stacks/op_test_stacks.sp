Test stacks operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/stacks/test_stacks/test_stacks.spice

* supply and input common mode
.param v_dd=1.8 vin_cm=1.2 r_load=4k
vdd vdd 0 {v_dd}
vcm cm 0 {vin_cm}

* Pair from a 200 uA tail, gates at the common mode, resistor loads
itailfree sfree 0 200u
rfree1 vdd dfree1 {r_load}
rfree2 vdd dfree2 {r_load}
xfree cm cm dfree1 dfree2 sfree 0 stack_free

* NMOS mirror, 100 uA into its diode
idummies vdd dummies1 100u
rdummies2 vdd dummies2 {r_load}
xdummies dummies1 dummies2 0 stack_dummies

* Three branches from a 300 uA tail on x, gates at 1.5 V
vodd oddg 0 1.5
itailodd oddx 0 300u
rodda vdd odda {r_load}
roddb vdd oddb {r_load}
roddc vdd oddc {r_load}
xodd oddg odda oddb oddc oddx 0 stack_odd

* Common source at 20 uA, its gate held at its drain through 1 Mohm
isingle vdd singleout 20u
rsingle singleout singleg 1meg
xsingle singleg singleout 0 stack_single

* Three sinks as a 1:1:1 mirror, d1 taken as the diode of a 100 uA reference
isix vdd sixg 100u
rsix2 vdd sixd2 {r_load}
rsix3 vdd sixd3 {r_load}
xsix sixg sixg sixd2 sixd3 0 stack_six

* PMOS mirror, 60 uA out of its diode
ipfet pfet1 0 60u
rpfet2 pfet2 0 {r_load}
xpfet pfet1 pfet2 vdd stack_pfet

* PMOS loads into 50 uA sinks, their gates at the output common mode through 1 Mohm each
iloadsp loadsp 0 50u
iloadsn loadsn 0 50u
rloadsp loadsp loadsbias 1meg
rloadsn loadsn loadsbias 1meg
xloads loadsbias loadsp loadsn vdd stack_loads

* MOS capacitor in inversion at 1.2 V
vmoscap moscaptop 0 1.2
xmoscap moscaptop 0 0 stack_moscap

* Follower and its sink with the input at 1.05 V and the sink gate at 0.75 V, the PMOS stage into 20 kohm
vfollowerin followerin 0 1.05
vfollowerbias followerbias 0 0.75
rfollowerp followerpout 0 20k
xfollower followerin followerbias followerout followerpout vdd 0 stack_follower

.end
