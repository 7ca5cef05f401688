* hand-written test input: made-up process parameters for the junction reader
.param sw_cj = {0.002+corner_factor*0.0004} + MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_func_cj = {sw_cj/0.002}
