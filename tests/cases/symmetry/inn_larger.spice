* hand-written test input: inn couples 3 fF to vss and inp 2 fF, out of totals of 4 and 3.5 fF (25 %)
.subckt pair inp inn d1 d2 s vss
Cw0 inn vss 3f
Cw1 inn s 1f
Cw2 inp vss 2f
Cw3 inp s 1.5f
Cw4 d1 vss 1f
Cw5 d2 vss 1f
.ends pair
