** hand-written reader case: a continuation line with nothing before it
+ L=0.35 W=2
.subckt loose_continuation a b vss
.ends
