* hand-written test input: process tolerances at the typical corner
.param
+ tol_m2 = 0.0
+ tol_m3 = 0.01u
.include "../sky130_fd_pr__model__r+c.model.spice"
