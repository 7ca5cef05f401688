* hand-written test input: inn/inp differ by 3 % and d1/d2 by 1 %, written inn/inp first
.subckt pair inp inn d1 d2 s vss
Cw0 inp vss 100f
Cw1 inn vss 97f
Cw2 d1 vss 100f
Cw3 d2 vss 99f
.ends pair
