* hand-written test input: a capacitor line without its value
.subckt pair inp inn d1 d2 s vss
Cw0 d1 vss 1f
Cw1 d2 vss
Cw2 inp vss 1f
Cw3 inn vss 1f
.ends pair
