* hand-written test input: a made-up ngspice library for the MiM reader
.lib tt
.param mc_mm_switch=0
.param mc_pr_switch=0
.include "corners/tt.spice"
.include "r+c/res_typical__cap_typical.spice"
.include "r+c/res_typical__cap_typical__lin.spice"
.endl tt

.lib hh
.param mc_mm_switch=0
.param mc_pr_switch=0
.include "corners/tt.spice"
.include "r+c/res_high__cap_high.spice"
.include "r+c/res_high__cap_high__lin.spice"
.endl hh
