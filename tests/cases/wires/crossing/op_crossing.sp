A cascoded sink whose inner net t crosses between its two rows at about 0.9 mA
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/crossing.spice
iref vdd vb 0.93m
xm0 vb vb 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40
vdd vdd 0 1.8
vc vc 0 1.8
vout out 0 1.8
xcrossing vb vc out 0 crossing
.end
