* hand-written test input: the .subckt is not closed
.subckt pair inp inn d1 d2 s vss
Cw0 d1 vss 1f
Cw1 d2 vss 1f
Cw2 inp vss 1f
Cw3 inn vss 1f
