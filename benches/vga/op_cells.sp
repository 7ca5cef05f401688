VGA pair and cascoded tail operating point

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* cells from xschem
.include ../../build/vga/vga_pair.xschem.spice
.include ../../build/vga/vga_tail.xschem.spice

* bias and common mode
.param vin_cm=1.025 vout_cm=0.8 v_cas=0.78 i_bias=20u
vinp inp 0 {vin_cm}
vinn inn 0 {vin_cm}
voutp outp 0 {vout_cm}
voutn outn 0 {vout_cm}
vcas vcas 0 {v_cas}
ibias 0 ibias {i_bias}

* pair and tail
xpair inp inn outp outn s1 s2 0 vga_pair
xtail s1_tail s2_tail vcas ibias 0 vga_tail

* Each tail side is fed through a zero-volt source, so its current reads the
* DC tail current and, under the AC test current, the current into the tail alone.
vsense1 s1 s1_tail 0
vsense2 s2 s2_tail 0
itest 0 s1 dc 0 ac 1

.control
set num_threads=1

* operating point at 0.8 V out
op
foreach p gm gds vdsat vth vds vgs id
  let m1_$p = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[$p]
  let m5_$p = @m.xtail.xm5.msky130_fd_pr__nfet_01v8_lvt[$p]
  let m7_$p = @m.xtail.xm7.msky130_fd_pr__nfet_01v8_lvt[$p]
  let m9_$p = @m.xtail.xm9.msky130_fd_pr__nfet_01v8_lvt[$p]
  let m10_$p = @m.xtail.xm10.msky130_fd_pr__nfet_01v8_lvt[$p]
  print m1_$p m5_$p m7_$p m9_$p m10_$p
end

* tail node and current
let tail_node = v(s1)
let t1_node = v(xtail.t1)
let tail_current = i(vsense1)
let tail_current_s2 = i(vsense2)
print tail_node t1_node tail_current tail_current_s2

* saturation margins
let m1_margin = m1_vds - m1_vdsat
let m5_margin = m5_vds - m5_vdsat
let m7_margin = m7_vds - m7_vdsat
print m1_margin m5_margin m7_margin

* tail output resistance
ac lin 1 1 1
let r_t = real(v(s1) / i(vsense1))
print r_t

* pair margin at 0.66 V out
alter voutp dc = 0.66
alter voutn dc = 0.66
op
let m1_vds_low = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vdsat_low = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1_margin_low = m1_vds_low - m1_vdsat_low
print m1_vds_low m1_vdsat_low m1_margin_low
.endc

.end
