* hand-written test input: the PMOS loads with Magic's substrate resistors and a continued device line
* outn carries 1.0 + 0.4 + 0.2 = 1.6 fF and outp 0.95 + 0.42 + 0.2 = 1.57 fF, so the worst is vdd, 0.05/1.6 = 3.125 %
.subckt loads outn outp bias vdd
X0 outn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28
+ as=0.14 ps=1.28 w=1 l=0.5
X1 outp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
Cw0 outn vdd 1.0f
Cw1 outp vdd 0.95f
Cw2 outn untied_substrate 0.4f
Cw3 outp untied_substrate 0.42f
Cw4 outn bias 0.2f
Cw5 outp bias 0.2f
Cw6 untied_substrate vdd 4.47877e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends loads
