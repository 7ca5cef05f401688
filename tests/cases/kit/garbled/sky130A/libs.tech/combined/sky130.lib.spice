* hand-written test input: a made-up library for the junction reader, with a garbled cjs
.lib ss
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/models_fet.spice
.endl ss

.lib tt
.param corner_factor=0
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/models_fet.spice
.endl tt
