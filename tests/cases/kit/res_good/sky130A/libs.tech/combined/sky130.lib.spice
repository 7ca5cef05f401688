* hand-written test input: a made-up library for the strip reader, read without fault
.lib tt
.param corner_factor=1
.param MC_PR_SWITCH=0
.param MC_MM_SWITCH=0
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl tt

.lib ll
.param corner_factor=1
.param MC_PR_SWITCH=0
.param MC_MM_SWITCH=0
.include continuous/parameters_res_low.spice
.include continuous/models_resistors.spice
.endl ll

.lib nomodels
.param corner_factor=1
.include continuous/parameters_res_nom.spice
.endl nomodels
