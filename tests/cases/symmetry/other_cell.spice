* hand-written test input: a balanced pair and a buffer that no sizing file holds
.subckt pair inp inn d1 d2 s vss
Cw0 d1 vss 1f
Cw1 d2 vss 1f
Cw2 inp vss 1f
Cw3 inn vss 1f
.ends pair
.subckt buffer in out vss
Cw0 in out 1f
.ends buffer
