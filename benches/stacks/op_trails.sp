Trail cells operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/stacks/trails/trails.spice

* supply and input common mode
.param v_dd=1.8 vin_cm=1.2 r_load=4k
vdd vdd 0 {v_dd}
vcm cm 0 {vin_cm}

* Common-source pairs from 200 uA tails, gates at the common mode, resistor loads
itailcs cs 0 200u
rcs1 vdd csd1 {r_load}
rcs2 vdd csd2 {r_load}
xcspair cm cm csd1 csd2 cs 0 cs_pair
itailfolded folded 0 200u
rfolded1 vdd foldedd1 {r_load}
rfolded2 vdd foldedd2 {r_load}
xcspairfolded cm cm foldedd1 foldedd2 folded 0 cs_pair_folded

* NMOS mirror, 50 uA into its diode
imirror vdd mirror1 50u
rmirror2 vdd mirror2 8k
xmirror mirror1 mirror2 0 mirror

* Cascoded sinks from a 1 mA tail, the sink gates at 1.0 V and the cascode gates at 1.45 V. Each side carries
* 0.5 mA, about the 0.48 mA of the VGA's input pair (the devices of M1 and M2), because 0.48 mA would put the
* via2 and mcon counts exactly on their limits, where the simulator's rounding picks the count.
vchaing12 chaing12 0 1.0
vchaing34 chaing34 0 1.45
itailchain chains 0 1m
rchain3 vdd chaind3 800
rchain4 vdd chaind4 800
xchain chaing12 chaing34 chains chaind3 chaind4 0 chain
itailunfolded unfoldeds 0 1m
runfolded3 vdd unfoldedd3 800
runfolded4 vdd unfoldedd4 800
xchainunfolded chaing12 chaing34 unfoldeds unfoldedd3 unfoldedd4 0 chain_unfolded

* Degenerated pair, a 100 uA sink on each source and 2 kohm between them
isinkdeg1 degs1 0 100u
isinkdeg2 degs2 0 100u
rdeg degs1 degs2 2k
rdeg1 vdd degd1 {r_load}
rdeg2 vdd degd2 {r_load}
xdegenerated cm cm degd1 degd2 degs1 degs2 0 degenerated

* Mirrors of 30 uA (3:3:1) and 50 uA (1:1:1) into their diodes dc
i331 vdd m331c 30u
r331a vdd m331a 8k
r331b vdd m331b 8k
xmirror331 m331a m331b m331c 0 mirror331
i111 vdd m111c 50u
r111a vdd m111a 8k
r111b vdd m111b 8k
xmirror111 m111a m111b m111c 0 mirror111

* NAND2 pull-down with both inputs high, pulled up through 10 kohm
rnand vdd nandout 10k
xnand vdd vdd nandout 0 nand2_stack

.end
