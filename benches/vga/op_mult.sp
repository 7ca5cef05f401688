Repeated instances against one wide nfet_01v8_lvt

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* tail sink bias at tt
vg g 0 0.5735
vd d 0 0.148

* three 96 um instances, one 288 um instance, one 96 um instance
xrepeated d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ mult=3 m=3
xwide d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=288 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ mult=1 m=1
xsingle d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=96 nf=1
+ ad='W * 0.29' as='W * 0.29' pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
+ mult=1 m=1

.control
set num_threads=1

* device figures
op
foreach p gm gds id
  let repeated_$p = @m.xrepeated.msky130_fd_pr__nfet_01v8_lvt[$p]
  let wide_$p = @m.xwide.msky130_fd_pr__nfet_01v8_lvt[$p]
  let single_$p = @m.xsingle.msky130_fd_pr__nfet_01v8_lvt[$p]
  print repeated_$p wide_$p single_$p
end

* repeated against single and wide
let gm_ratio = repeated_gm / single_gm
let id_difference_pct = 100 * (repeated_id - wide_id) / wide_id
print gm_ratio id_difference_pct
.endc

.end
