Random groups operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/stacks/random_accepted/random_accepted.spice

* supply
vdd vdd 0 1.8

* Each cell runs from the supply or into ground through its own devices, fed by an ideal current. Each gate
* is held through 1 Mohm at the drain of one of its devices, so that device runs as a diode and the ideal
* source, not the corner, sets the current.

* random_02: PMOS from b on vdd into a 100 uA sink
irandom_02 r02a 0 100u
rrandom_02 r02a r02g1 1meg
xrandom_02 r02a vdd r02g1 vdd random_02

* random_03: two NMOS from a to b on ground, 120 uA into a
irandom_03 vdd r03a 120u
rrandom_03g1 r03a r03g1 1meg
rrandom_03g2 r03a r03g2 1meg
xrandom_03 r03a 0 r03g1 r03g2 0 random_03

* random_04: two NMOS from b to a on ground, 60 uA into b
irandom_04 vdd r04b 60u
rrandom_04 r04b r04g1 1meg
xrandom_04 0 r04b r04g1 0 random_04

* random_06: NMOS from a to d on ground, 60 uA into a
irandom_06 vdd r06a 60u
rrandom_06 r06a r06g2 1meg
xrandom_06 r06a 0 r06g2 0 random_06

* random_08: PMOS M2 from c on vdd to b, then M1 and M3 to a, into a 40 uA sink
irandom_08 r08a 0 40u
rrandom_08g1 r08a r08g1 1meg
rrandom_08g2 r08b r08g2 1meg
xrandom_08 r08a r08b vdd r08g1 r08g2 vdd random_08

* random_11: PMOS from a on vdd into a 50 uA sink at c
irandom_11 r11c 0 50u
rrandom_11 r11c r11g2 1meg
xrandom_11 vdd r11c r11g2 vdd random_11

* random_13: NMOS M2 and M3 into d and M1 from d to b on ground, 40 uA into a, c through 20 kohm
irandom_13 vdd r13a 40u
rrandom_13c vdd r13c 20k
rrandom_13 r13a r13g1 1meg
xrandom_13 r13a 0 r13c r13d r13g1 0 random_13

* random_14: PMOS from d on vdd into a 100 uA sink at c, M1 and M3 in series beside M2
irandom_14 r14c 0 100u
rrandom_14g1 r14c r14g1 1meg
rrandom_14g2 r14c r14g2 1meg
xrandom_14 r14a r14c vdd r14g1 r14g2 vdd random_14

* random_15: PMOS from a on vdd into a 100 uA sink at b
irandom_15 r15b 0 100u
rrandom_15 r15b r15g1 1meg
xrandom_15 vdd r15b r15g1 vdd random_15

* random_16: NMOS from c to a on ground, M1 beside M2 and M3 in series, 100 uA into c
irandom_16 vdd r16c 100u
rrandom_16g1 r16c r16g1 1meg
rrandom_16g2 r16c r16g2 1meg
xrandom_16 0 r16c r16d r16g1 r16g2 0 random_16

* random_18: PMOS diode from c on vdd into a 50 uA sink at b
irandom_18 r18b 0 50u
xrandom_18 r18b vdd vdd random_18

* random_19: two NMOS between d and a on ground, 60 uA into d
irandom_19 vdd r19d 60u
rrandom_19 r19d r19g1 1meg
xrandom_19 0 r19d r19g1 0 random_19

* random_20: PMOS diode from c on vdd into a 50 uA sink at d
irandom_20 r20d 0 50u
xrandom_20 vdd r20d vdd random_20

.end
