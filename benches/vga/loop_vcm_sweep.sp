VGA third harmonic against the output common mode with an ideal loop

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param v_dd=1.2

* cells
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_sources.xschem.spice
.include ../../build/vga/vga_bias.xschem.spice
.param code=0 vin_cm=1.025 i_bias=20u r_on=1m r_off=1e12 vcm_target=0.6

* supply, bias and input
vdd vdd 0 {v_dd}
ibias 0 ibias {i_bias}
vinp inp 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 10meg 0 0 0)
vinn inn 0 dc {vin_cm} ac -0.5 sin({vin_cm} 0 10meg 0 0 180)

* signed-off cells, the PMOS sources and the cascode bias
xpair inp inn outp outn s1 s2 0 vga_pair
xtail s1 s2 vcas ibias 0 vga_tail
xdegeneration s1 s2 a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 0 vga_degeneration
xloads outp outn vdd 0 vga_loads
xmim vcas vcmfb vdd 0 vga_mim
xsources outp outn vcmfb vdd vga_sources
xbias ibias vcas vdd 0 vga_bias
rswitch0 a0 b0 {r_on}
cload outp outn 100f

* The sense resistors stay, so the outputs see the loop's load.
xsense outp outn sense vdd 0 sense_load
.subckt sense_load outp outn sense vdd vss
xrs1a sp outp vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
xrs1b sense sp vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
xrs2a sn outn vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
xrs2b sense sn vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
xrl1 lift vdd vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
xrl2 sense lift vss sky130_fd_pr__res_xhigh_po_1p41 L=13.37
.ends

* Ideal loop: a gain of 20 into 100 kOhm drives the PMOS gate line toward the target.
eloop drive 0 vol='0.45 + 20*((v(outp)+v(outn))/2 - vcm_target)'
rloop drive vcmfb 100k

.option noinit noopiter
.control
set num_threads=1
let targets = vector(10)*0.02 + 0.58
let n = 0
while n < 10
  let target = targets[n]
  alterparam vcm_target = $&target
  reset

  * operating point
  op
  let vcm_out = (v(outp)+v(outn))/2
  let tail_node = v(s1)
  print vcm_out tail_node

  * gain at 10 MHz
  ac lin 1 10meg 10meg
  let amplitude = 0.05/abs(v(outp)-v(outn))

  * harmonics over the last period
  alter @vinp[sin] = [ 1.025 $&amplitude 10meg 0 0 0 ]
  alter @vinn[sin] = [ 1.025 $&amplitude 10meg 0 0 180 ]
  tran 0.5n 300n 0 0.5n
  let vd = v(outp)-v(outn)
  linearize vd
  let window = (time gt 199.9n) * (time lt 299.9n)
  let phase = 2*pi*10meg*time
  let cos1 = mean(vd*cos(phase)*window)/mean(window)
  let sin1 = mean(vd*sin(phase)*window)/mean(window)
  let cos3 = mean(vd*cos(3*phase)*window)/mean(window)
  let sin3 = mean(vd*sin(3*phase)*window)/mean(window)
  let hd3_dbc = 20*log10(sqrt(cos3*cos3 + sin3*sin3)/sqrt(cos1*cos1 + sin1*sin1))
  print hd3_dbc
  let n = n + 1
end
.endc

.end
