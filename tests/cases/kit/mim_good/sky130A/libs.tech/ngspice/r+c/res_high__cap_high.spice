* hand-written test input: process tolerances at the high corner
.param
+ tol_m3 = -0.03u
.include "../sky130_fd_pr__model__r+c.model.spice"
