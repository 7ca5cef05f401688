* hand-written test input: an NMOS follower of two 1 um fingers from vdd-out-vdd with dummies on vdd, beside a PMOS row whose n-tap ring (2.5 um2, 21 um) lies on vdd; X2 carries the total of vdd, ring included
.subckt follower in out vdd vss
X0 vdd in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X1 out in vdd vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X2 vdd vdd vdd vss sky130_fd_pr__nfet_01v8_lvt ad=0.265 pd=2.53 as=3.59 ps=31.18 w=1 l=0.35
X3 vdd vdd vdd vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0 ps=0 w=1 l=0.35
.ends follower
