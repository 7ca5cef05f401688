* hand-written test input: d1/d2 differ by 3 % and inn/inp by 1 %
.subckt pair inp inn d1 d2 s vss
Cw0 d1 vss 100f
Cw1 d2 vss 97f
Cw2 inp vss 100f
Cw3 inn vss 99f
.ends pair
