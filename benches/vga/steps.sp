VGA gain step between a code and the code below it

* gain word of the code that the row gives
.param word={code}
.param bit2='floor(word/4)' bit1='floor(word/2)-2*floor(word/4)' bit0='word-2*floor(word/2)'
.param vin_cm=1.05

* supply, bias and gain word
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
vg2 g2 0 {bit2*vdd}
vg1 g1 0 {bit1*vdd}
vg0 g0 0 {bit0*vdd}

* differential input and load
vinp inp 0 dc {vin_cm} ac 0.5
vinn inn 0 dc {vin_cm} ac -0.5
cload outp outn 100f

xdut inp inn outp outn g2 g1 g0 ibias vdd vss vga

* The kit's res_xhigh_po turns negative past about 90 V across a strip, so the DC solver
* can settle with nodes far beyond the rails. The search starts from the state that the
* start-up transient reaches at tt, and the window check fails any run that lands elsewhere.
.nodeset v(outp)=0.67 v(outn)=0.67 v(xdut.s1)=0.37 v(xdut.s2)=0.37 v(xdut.vcas)=0.72 v(xdut.vcmfb)=0.48
.nodeset v(xdut.xcmfb.sense)=0.84 v(xdut.xcmfb.vref)=0.84 v(xdut.xcmfb.rs)=0.35 v(xdut.xcmfb.tc)=0.27
.nodeset v(xdut.xcmfb.da)=0.46 v(xdut.xcmfb.sp)=0.75 v(xdut.xcmfb.sn)=0.75 v(xdut.xcmfb.lift)=1.02

.control
set num_threads=1

* gain at the code, and the levels of the code below, read back from the gain word
op
let level = v(vdd)
let below = 4 * floor(v(g2) / level + 0.5) + 2 * floor(v(g1) / level + 0.5) + floor(v(g0) / level + 0.5) - 1
let level2 = floor(below / 4) * level
let level1 = (floor(below / 2) - 2 * floor(below / 4)) * level
let level0 = (below - 2 * floor(below / 2)) * level
set level2 = "$&level2"
set level1 = "$&level1"
set level0 = "$&level0"
let vcm_out_v = (v(outp) + v(outn)) / 2
let vdiff_out_v = v(outp) - v(outn)
if (vcm_out_v < 0.55) | (vcm_out_v > 0.9) | (abs(vdiff_out_v) > 0.2)
  echo "steps: operating point outside its window at the code"
  quit 1
end
ac lin 1 1e6 1e6
let upper_db = db(v(outp) - v(outn))
set upper = "$&upper_db"

* gain at the code below
alter vg2 dc = $level2
alter vg1 dc = $level1
alter vg0 dc = $level0
op
let vcm_below_v = (v(outp) + v(outn)) / 2
let vdiff_below_v = v(outp) - v(outn)
if (vcm_below_v < 0.55) | (vcm_below_v > 0.9) | (abs(vdiff_below_v) > 0.2)
  echo "steps: operating point outside its window at the code below"
  quit 1
end
ac lin 1 1e6 1e6
let lower_db = db(v(outp) - v(outn))

* step
let step_db = $upper - lower_db
echo "step_db = $&step_db"
.endc
.end
