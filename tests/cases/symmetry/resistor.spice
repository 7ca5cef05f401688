* hand-written test input: resistance extraction has split d1 into d1 and d1_1
.subckt pair inp inn d1 d2 s vss
Cw0 d1 vss 1f
Cw1 d2 vss 1f
Cw2 inp vss 1f
Cw3 inn vss 1f
R0 d1 d1_1 12.5
.ends pair
