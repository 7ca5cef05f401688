VGA third harmonic at 200 mVpp differential output and 10 MHz with the loop cells

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param mc_mm_switch=0
.temp 27
.param v_dd=1.2

* cells and harness
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_sources.xschem.spice
.include ../../build/vga/vga_cmfb.xschem.spice
.include ../../build/vga/vga_bias.xschem.spice
.param code=0 vin_cm=1.025 i_bias=20u r_on=1m r_off=1e12
.include ../../benches/vga/loop_harness.spice

.option noinit
.control
set num_threads=1

* operating point
op
let vcm_out = (v(outp)+v(outn))/2
let vdiff_out = v(outp)-v(outn)
let tail_node = v(s1)
let vcas_node = v(vcas)
print vcm_out vdiff_out tail_node vcas_node

* gain at 10 MHz
ac lin 1 10meg 10meg
let gain_10mhz = abs(v(outp)-v(outn))
let amplitude = 0.05/gain_10mhz
print gain_10mhz amplitude

* input for 200 mVpp differential out
alter @vinp[sin] = [ 1.025 $&amplitude 10meg 0 0 0 ]
alter @vinn[sin] = [ 1.025 $&amplitude 10meg 0 0 180 ]
tran 0.5n 300n 0 0.5n

* harmonics over the last period
let vd = v(outp)-v(outn)
linearize vd
let window = (time gt 199.9n) * (time lt 299.9n)
let phase = 2*pi*10meg*time
let cos1 = mean(vd*cos(phase)*window)/mean(window)
let sin1 = mean(vd*sin(phase)*window)/mean(window)
let cos3 = mean(vd*cos(3*phase)*window)/mean(window)
let sin3 = mean(vd*sin(3*phase)*window)/mean(window)
let fundamental_vpp = 4*sqrt(cos1*cos1 + sin1*sin1)
let hd3_dbc = 20*log10(sqrt(cos3*cos3 + sin3*sin3)/sqrt(cos1*cos1 + sin1*sin1))
print fundamental_vpp hd3_dbc
.endc

.end
