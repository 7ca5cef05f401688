* hand-written stand-in of the VGA for the bench tests: gain 2 + code, a cubic term, 0.7 V common mode
.param cubic=0.5
.subckt vga inp inn outp outn g2 g1 g0 ibias vdd vss
bdiff d 0 v = v(inp) - v(inn)
bgain g 0 v = 2 + 4*v(g2)/1.2 + 2*v(g1)/1.2 + v(g0)/1.2
bp outpi 0 v = v(cm) + 0.5*(v(g)*v(d) - cubic*v(g)*v(d)*v(d)*v(d))
bn outni 0 v = v(cm) - 0.5*(v(g)*v(d) - cubic*v(g)*v(d)*v(d)*v(d))
rp outpi outp 1k
rn outni outn 1k
cp outp 0 0.5p
cn outn 0 0.5p
* common mode with three operating points, 0.7, 1.0 and 1.3 V, of which 0.7 and 1.3 V are stable
bcm 0 cm i = -0.1*(v(cm)-0.7)*(v(cm)-1.0)*(v(cm)-1.3)
rcm cm 0 1e9
rs1 s1 0 1k
rb ibias 0 1k
rd vdd 0 10k
.ends
