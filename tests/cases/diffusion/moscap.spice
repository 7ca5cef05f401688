* hand-written test input: a MOS capacitor of two 1 um fingers without dummies in Magic's convention; each finger keeps one region and X0 carries the total of bot
.subckt moscap top bot vss
X0 bot top bot vss sky130_fd_pr__nfet_01v8_lvt ad=0.265 pd=2.53 as=0.81 ps=7.62 w=1 l=1
X1 bot top bot vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0 ps=0 w=1 l=1
.ends moscap
