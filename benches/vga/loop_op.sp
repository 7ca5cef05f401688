VGA operating point and AC with the loop cells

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
let tail_node = v(s1)
let t1_node = v(xtail.t1)
let vcas_node = v(vcas)
let vcmfb_node = v(vcmfb)
let sense_node = v(xcmfb.sense)
let vref_node = v(xcmfb.vref)
let rs_node = v(xcmfb.rs)
let tail_current = i(vtail1)
let idd_ma = (-i(vdd) + 20u)*1e3
print vcm_out vdiff_out tail_node t1_node vcas_node vcmfb_node sense_node vref_node rs_node tail_current idd_ma

* saturation margins
let m1_margin = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m5_margin = @m.xtail.xm5_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtail.xm5_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m7_margin = @m.xtail.xm7_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xtail.xm7_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m11_margin = abs(@m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ma1_margin = @m.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ma2_margin = @m.xcmfb.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ma3_margin = @m.xcmfb.xma3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xma3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mc3_margin = @m.xcmfb.xmc3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xmc3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mb1_margin = @m.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mb3_margin = abs(@m.xbias.xmb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print m1_margin m5_margin m7_margin m11_margin ma1_margin ma2_margin ma3_margin mc3_margin mb1_margin mb3_margin

* PMOS source at its bias
let m11_gm = @m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[gm]
let m11_gds = @m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[gds]
let m11_id = abs(@m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[id])
let m11_vdsat = abs(@m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m11_vsg = abs(@m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[vgs])
let m11_cgg = @m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[cgg]
let m11_cbd = @m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[capbd]
let m11_cgd = @m.xsources.xm11.msky130_fd_pr__pfet_01v8_lvt[cgdo]
let m2_cbd = @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m2_gds = @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
let ma2_gm = @m.xcmfb.xma2.msky130_fd_pr__nfet_01v8_lvt[gm]
let ma4_gm = @m.xcmfb.xma4.msky130_fd_pr__pfet_01v8_lvt[gm]
let ma4_id = abs(@m.xcmfb.xma4.msky130_fd_pr__pfet_01v8_lvt[id])
print m11_gm m11_gds m11_id m11_vdsat m11_vsg m11_cgg m11_cbd m11_cgd m2_cbd m2_gds ma2_gm ma4_gm ma4_id

* tail output resistance
alter vinp ac = 0
alter vinn ac = 0
alter itest ac = 1
ac lin 1 1 1
let r_t = real(v(s1)/i(vtail1))
print r_t

* differential gain and bandwidth
alter vinp ac = 0.5
alter vinn ac = -0.5
alter itest ac = 0
ac dec 40 1e5 1e10
let gain = db(abs(v(outp)-v(outn)))
meas ac gain_db find gain at=1e5
let gain_3db = gain_db - 3
meas ac bw when gain=gain_3db fall=1
let bw_mhz = bw/1e6
print bw_mhz
.endc

.end
