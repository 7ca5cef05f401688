* hand-written test input: three nets, the loads outn and outp and their supply vdd
.subckt loads outn outp bias vdd
Cw0 outn vdd 2.9f
Cw1 outp vdd 2.4f
Cw2 outn outp 0.6f
.ends loads
