VGA gain step between a code and the code below it

* gain word of the code
.param code={code} level={vdd}
.param bit2='floor(code/4)' bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
.param vin_cm=1.05

* supply, bias and gain word
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
vg2 g2 0 {bit2*level}
vg1 g1 0 {bit1*level}
vg0 g0 0 {bit0*level}

* differential input and load
vinp inp 0 dc {vin_cm} ac 0.5
vinn inn 0 dc {vin_cm} ac -0.5
cload outp outn 100f

xdut inp inn outp outn g2 g1 g0 ibias vdd vss vga

.control
set num_threads=1
let level = {vdd}
let below = {code} - 1

* gain at the code
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let vdiff_out_v = v(outp) - v(outn)
if (vcm_out_v < 0.55) | (vcm_out_v > 0.9) | (abs(vdiff_out_v) > 0.2)
  echo "steps: operating point outside its window at code {code}"
  quit 1
end
ac lin 1 1e6 1e6
let upper_db = db(v(outp) - v(outn))
set upper = "$&upper_db"

* gain at the code below
let level2 = floor(below / 4) * level
let level1 = (floor(below / 2) - 2 * floor(below / 4)) * level
let level0 = (below - 2 * floor(below / 2)) * level
alter vg2 dc = $&level2
alter vg1 dc = $&level1
alter vg0 dc = $&level0
op
let vcm_below_v = (v(outp) + v(outn)) / 2
let vdiff_below_v = v(outp) - v(outn)
if (vcm_below_v < 0.55) | (vcm_below_v > 0.9) | (abs(vdiff_below_v) > 0.2)
  echo "steps: operating point outside its window at the code below {code}"
  quit 1
end
ac lin 1 1e6 1e6
let lower_db = db(v(outp) - v(outn))

* step
let step_db = $upper - lower_db
echo "step_db = $&step_db"
.endc
.end
