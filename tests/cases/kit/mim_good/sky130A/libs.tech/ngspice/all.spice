* hand-written test input: every device file of the made-up library
.include "../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
