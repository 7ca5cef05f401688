VGA start-up on a supply ramp with the loop cells

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param v_dd=1.2

* cells and harness
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_sources.xschem.spice
.include ../../build/vga/vga_cmfb.xschem.spice
.include ../../build/vga/vga_bias.xschem.spice
.param code=0 vin_cm=1.025 i_bias=20u r_on=1m r_off=1e12
.include ../../benches/vga/loop_harness.spice

.control
set num_threads=1

* reference operating point
op
let vcm_op = (v(outp)+v(outn))/2
print vcm_op

* Ramp the supply and the bias current together from zero in 1 us, with every node
* starting at zero, so that the run does not start from the operating point.
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&supply 5u $&supply ]
alter @ibias[pwl] = [ 0 0 1u 20u 5u 20u ]
tran 2n 4u 0 2n uic
let vcm = (v(outp)+v(outn))/2
let vdiff = v(outp)-v(outn)
meas tran vcm_2us find vcm at=2u
meas tran vcm_end find vcm at=4u
meas tran vdiff_end find vdiff at=4u
meas tran vcm_peak max vcm from=0 to=4u
meas tran vcas_end find v(vcas) at=4u
let settle_window = abs(vcm - op1.vcm_op) gt 0.01
meas tran settled_at when settle_window=0.5 fall=last
let settled_us = settled_at*1e6
let final_error_mv = (vcm_end - op1.vcm_op)*1e3
print settled_us final_error_mv
.endc

.end
