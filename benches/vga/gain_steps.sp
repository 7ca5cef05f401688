VGA gain at every code with ideal PMOS sources and common-mode loop

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist, switches and decoder from xschem
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_switches.xschem.spice
.include ../../build/vga/vga_decoder.xschem.spice

* supply, bias and common mode
.param vdd=1.2
.param code=7
.param vin_cm=1.025 v_cas=0.78 i_bias=20u
.param source_current=0.36m vcm_target=0.7 loop_gain=1
vdd vdd 0 {vdd}
vinp inp 0 dc {vin_cm} ac 0.5
vinn inn 0 dc {vin_cm} ac 0.5 180
vcas vcas 0 {v_cas}
ibias 0 ibias {i_bias}

* gain word
vg2 g2 0 {vdd * floor(code / 4)}
vg1 g1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg0 g0 0 {vdd * (code - 2 * floor(code / 2))}

* The PMOS sources are ideal, three quarters of each pair current, and an
* ideal loop on the output common mode adds the rest. The loop moves both
* sources together, so it leaves the differential signal alone.
bsourcep vdd outp i = {source_current} - {loop_gain} * ((v(outp) + v(outn)) / 2 - {vcm_target})
bsourcen vdd outn i = {source_current} - {loop_gain} * ((v(outp) + v(outn)) / 2 - {vcm_target})

* signed-off cells, switches and decoder
xpair inp inn outp outn s1 s2 0 vga_pair
xtail s1 s2 vcas ibias 0 vga_tail
xdegeneration s1 s2 a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 0 vga_degeneration
xswitches a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 d1 d2 d3 d4 d5 d6 d7 vdd 0 vga_switches
xdecoder g2 g1 g0 d1 d2 d3 d4 d5 d6 d7 vdd 0 vga_decoder
xloads outp outn vdd 0 vga_loads

* load
cload outp outn 100f

* The ideal sources admit a second operating point with the outputs about
* 2 V apart (found at ss, code 1), so the solver starts from the balanced one.
.nodeset v(outp)=0.7 v(outn)=0.7 v(s1)=0.35 v(s2)=0.35

.control
set num_threads=1

* supply level for the gain word
setplot const
let supply = 0
let vcm = 0
let vdiff = 0
op
let const.supply = v(vdd)
setplot const
let op_errors = 0
let vcm_min = 10
let vcm_max = -10
let gains = vector(8)

* gain at every code
foreach k 0 1 2 3 4 5 6 7
  let b2 = floor($k / 4)
  let b1 = floor($k / 2) - 2 * b2
  let b0 = $k - 2 * floor($k / 2)
  let level2 = supply * b2
  let level1 = supply * b1
  let level0 = supply * b0
  alter vg2 dc = $&level2
  alter vg1 dc = $&level1
  alter vg0 dc = $&level0

  * check the operating point
  op
  let const.vcm = (v(outp) + v(outn)) / 2
  let const.vdiff = v(outp) - v(outn)
  setplot const
  if abs(vcm - 0.7) > 0.01
    let op_errors = op_errors + 1
  end
  if abs(vdiff) > 0.001
    let op_errors = op_errors + 1
  end
  if vcm < vcm_min
    let vcm_min = vcm
  end
  if vcm > vcm_max
    let vcm_max = vcm
  end

  * measure the gain
  ac lin 1 100k 100k
  let const.gains[$k] = db(v(outp) - v(outn))
  setplot const
  let gain_db_$k = gains[$k]
  print gain_db_$k
end

* steps
let step_min = 100
let step_max = -100
foreach k 1 2 3 4 5 6 7
  let step_db_$k = gains[$k] - gains[$k - 1]
  print step_db_$k
  if step_db_$k < step_min
    let step_min = step_db_$k
  end
  if step_db_$k > step_max
    let step_max = step_db_$k
  end
end
let step_min_db = step_min
let step_max_db = step_max
let vcm_out_min = vcm_min
let vcm_out_max = vcm_max
print step_min_db step_max_db vcm_out_min vcm_out_max op_errors

* bandwidth at code 7
let top = supply
alter vg2 dc = $&top
alter vg1 dc = $&top
alter vg0 dc = $&top
ac dec 50 100k 10g
let gain = db(v(outp) - v(outn))
let corner_level = gain[0] - 3
meas ac bw_hz when gain=$&corner_level fall=1
let bw_mhz = bw_hz / 1e6
print bw_mhz
.endc

.end
