VGA common-mode loop gain by double injection at the PMOS gate line

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param v_dd=1.2

* cells and harness
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_sources.xschem.spice
.include ../../build/vga/vga_cmfb.xschem.spice
.include ../../build/vga/vga_bias.xschem.spice
.param code=7 vin_cm=1.025 i_bias=20u r_on=1m r_off=1e12
.include ../../benches/vga/loop_harness.spice

.control
set num_threads=1

* operating point
op
let vcm_out = (v(outp)+v(outn))/2
let vdiff_out = v(outp)-v(outn)
print vcm_out vdiff_out

* voltage injection
alter vinp ac = 0
alter vinn ac = 0
alter vinject ac = 1
ac dec 40 1e3 1e10
let loop_tv = -v(vcmfb)/v(vgate)

* current injection
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1e3 1e10
let driver_current = -i(vinject)
let loop_ti = driver_current/(1 - driver_current)

* Middlebrook's combination of the two
let loop = (ac1.loop_tv*loop_ti - 1)/(ac1.loop_tv + loop_ti + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc_db find loop_db at=1e3
meas ac unity_hz when loop_db=0
meas ac unity_phase find loop_phase when loop_db=0
let phase_margin = 180 + unity_phase
let unity_mhz = unity_hz/1e6
meas ac loop_at_180_db find loop_db when loop_phase=-180
let gain_margin_db = -loop_at_180_db
print phase_margin unity_mhz gain_margin_db
.endc

.end
