VGA gain against an ideal degeneration resistor

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/vga/vga.spice

* supply, bias and common mode
.param vdd=1.2
.param vin_cm=1.025 v_cas=0.78 i_bias=20u
.param source_current=0.36m vcm_target=0.7 loop_gain=1
vdd vdd 0 {vdd}
vinp inp 0 dc {vin_cm} ac 0.5
vinn inn 0 dc {vin_cm} ac 0.5 180
vcas vcas 0 {v_cas}
ibias 0 ibias {i_bias}

* The PMOS sources are ideal, three quarters of each pair current, and an
* ideal loop on the output common mode adds the rest. The loop moves both
* sources together, so it leaves the differential signal alone.
bsourcep vdd outp i = {source_current} - {loop_gain} * ((v(outp) + v(outn)) / 2 - {vcm_target})
bsourcen vdd outn i = {source_current} - {loop_gain} * ((v(outp) + v(outn)) / 2 - {vcm_target})

* Each tail side is fed through a zero-volt source, so that a test current
* into s1 reads the tail's own output resistance.
vsense1 s1 s1_tail 0
vsense2 s2 s2_tail 0
itest 0 s1 dc 0 ac 0

* signed-off cells, the degeneration an ideal resistor
xpair inp inn outp outn s1 s2 0 vga_pair
xtail s1_tail s2_tail vcas ibias 0 vga_tail
xloads outp outn vdd 0 vga_loads
rdegeneration s1 s2 1k

* The ideal sources admit a second operating point with the outputs about
* 2 V apart (found at ss, code 1), so the solver starts from the balanced one.
.nodeset v(outp)=0.7 v(outn)=0.7 v(s1)=0.35 v(s2)=0.35

.control
set num_threads=1

* operating point
op
let vcm_out = (v(outp) + v(outn)) / 2
let vdiff_out = v(outp) - v(outn)
let source_node = v(s1)
let pair_current = i(vsense1)
let source_share = (@bsourcep[i]) / pair_current
let m1_gm = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let m1_gmb = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let m1_gds = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let m1_vds_margin = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print vcm_out vdiff_out source_node pair_current source_share
print m1_gm m1_gmb m1_gds m1_vds_margin

* check the operating point
let op_errors = 0
if abs(vcm_out - 0.7) > 0.01
  let op_errors = op_errors + 1
end
if abs(vdiff_out) > 0.001
  let op_errors = op_errors + 1
end
print op_errors

* measure the load resistance
let load_resistance = (v(vdd) - v(outp)) / (pair_current - @bsourcep[i])
print load_resistance

* measure r_t at s1
alter vinp acmag = 0
alter vinn acmag = 0
alter itest acmag = 1
alter rdegeneration = 1e9
ac lin 1 100k 100k
let r_t = real(v(s1) / i(vsense1))
print r_t

* sweep the degeneration, 24 points a decade from 100 ohm to 100 kOhm
alter itest acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
setplot const
let points = 73
let r_s_ohm = vector(points)
let gain_db = vector(points)
let n = 0
while n < points
  let r = 100 * 10^(n / 24)
  alter rdegeneration = $&r
  ac lin 1 100k 100k
  let const.gain_db[const.n] = db(v(outp) - v(outn))
  setplot const
  let r_s_ohm[n] = r
  let n = n + 1
end
print r_s_ohm gain_db
.endc

.end
