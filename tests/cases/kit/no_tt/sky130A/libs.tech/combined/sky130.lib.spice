* hand-written test input: a made-up library for the junction reader, with no section .lib tt
.lib ss
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/models_fet.spice
.endl ss
