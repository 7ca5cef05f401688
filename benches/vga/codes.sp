VGA gain word to decoder lines and switch gates at all eight codes

* supply, bias and a gain word that the control block steps
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vinp inp 0 1.05
vinn inn 0 1.05

xdut inp inn outp outn g2 g1 g0 ibias vdd vss vga

* The kit's res_xhigh_po turns negative past about 90 V across a strip, so the DC solver
* can settle with nodes far beyond the rails. The search starts from the state that the
* start-up transient reaches at tt, and the window check fails any run that lands elsewhere.
.nodeset v(outp)=0.67 v(outn)=0.67 v(xdut.s1)=0.37 v(xdut.s2)=0.37 v(xdut.vcas)=0.72 v(xdut.vcmfb)=0.48
.nodeset v(xdut.xcmfb.sense)=0.84 v(xdut.xcmfb.vref)=0.84 v(xdut.xcmfb.rs)=0.35 v(xdut.xcmfb.tc)=0.27
.nodeset v(xdut.xcmfb.da)=0.46 v(xdut.xcmfb.sp)=0.75 v(xdut.xcmfb.sn)=0.75 v(xdut.xcmfb.lift)=1.02

.control
set num_threads=1

* supply level
op
let level = v(vdd)
set level = "$&level"
setplot const
let decoder_errors = 0
let switch_errors = 0
let least_on_v = 10
let most_off_v = -10

* each code: lines d1 to d7 high from 1 up to the code, and every selected switch, the base
* one too, with at least 0.6 V of gate drive over its midpoint (the threshold of nfet_01v8_lvt
* with its body at vss, about 0.4 V, and 0.2 V of overdrive)
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4) * $level
  let bit1 = (floor($code / 2) - 2 * floor($code / 4)) * $level
  let bit0 = ($code - 2 * floor($code / 2)) * $level
  set bit2 = "$&bit2"
  set bit1 = "$&bit1"
  set bit0 = "$&bit0"
  alter vg2 dc = $bit2
  alter vg1 dc = $bit1
  alter vg0 dc = $bit0
  op

  * operating point window at zero input
  let vcm_out_v = (v(outp) + v(outn)) / 2
  let vdiff_out_v = v(outp) - v(outn)
  if (vcm_out_v < 0.55) | (vcm_out_v > 0.9) | (abs(vdiff_out_v) > 0.2)
    echo "codes: operating point outside its window at code $code"
    quit 1
  end

  * base switch, its gate on vdd
  let drive = v(vdd) - v(xdut.a0)
  if drive < 0.6
    let const.switch_errors = const.switch_errors + 1
  end
  if drive < const.least_on_v
    let const.least_on_v = drive
  end

  * switched branches
  foreach line 1 2 3 4 5 6 7
    let drive = v(xdut.d$line) - v(xdut.a$line)
    if $line <= $code
      if v(xdut.d$line) < 0.9 * $level
        let const.decoder_errors = const.decoder_errors + 1
      end
      if drive < 0.6
        let const.switch_errors = const.switch_errors + 1
      end
      if drive < const.least_on_v
        let const.least_on_v = drive
      end
    else
      if v(xdut.d$line) > 0.1 * $level
        let const.decoder_errors = const.decoder_errors + 1
      end
      if drive > 0
        let const.switch_errors = const.switch_errors + 1
      end
      if drive > const.most_off_v
        let const.most_off_v = drive
      end
    end
  end
end

* errors over all codes
setplot const
echo "decoder_errors = $&decoder_errors"
echo "switch_errors = $&switch_errors"
echo "least_on_drive_v = $&least_on_v"
echo "most_off_drive_v = $&most_off_v"
.endc
.end
