VGA third harmonic at 200 mVpp differential output and 10 MHz

* gain word of the code that the row gives
.param word={code}
.param bit2='floor(word/4)' bit1='floor(word/2)-2*floor(word/4)' bit0='word-2*floor(word/2)'
.param vin_cm=1.05 amplitude=0.01

* supply, bias and gain word
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
vg2 g2 0 {bit2*vdd}
vg1 g1 0 {bit1*vdd}
vg0 g0 0 {bit0*vdd}

* differential input, its amplitude set from the gain at 10 MHz, and load
vinp inp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {amplitude} 10e6 0 0 0)
vinn inn 0 dc {vin_cm} ac -0.5 sin({vin_cm} {-amplitude} 10e6 0 0 0)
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

* operating point and its window
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let vdiff_out_v = v(outp) - v(outn)
echo "vcm_out_v = $&vcm_out_v"
echo "vdiff_out_v = $&vdiff_out_v"
if (vcm_out_v < 0.55) | (vcm_out_v > 0.9) | (abs(vdiff_out_v) > 0.2)
  echo "hd3: operating point outside its window"
  quit 1
end

* input for 0.1 V peak of differential output at 10 MHz, around the input common mode
let middle = v(inp)
set middle = "$&middle"
ac lin 1 10e6 10e6
let gain = abs(v(outp) - v(outn))
let peak = 0.1 / gain / 2
alter vinp sin = [ $middle $&peak 10e6 0 0 0 ]
let negative = -peak
alter vinn sin = [ $middle $&negative 10e6 0 0 0 ]

* two settled periods of the differential output
tran 0.5n 300n 100n 0.5n
linearize
let vd = v(outp) - v(outn)
let total = length(vd)
let count = total - 1
let w = 2 * pi * 10e6 * (time - time[0])

* first and third harmonic over the whole periods, the closing point left out
let product = vd * cos(w)
let c1 = 2 * (mean(product) * total - product[$&count]) / count
let product = vd * sin(w)
let s1 = 2 * (mean(product) * total - product[$&count]) / count
let product = vd * cos(3 * w)
let c3 = 2 * (mean(product) * total - product[$&count]) / count
let product = vd * sin(3 * w)
let s3 = 2 * (mean(product) * total - product[$&count]) / count
let first = sqrt(c1 * c1 + s1 * s1)
let third = sqrt(c3 * c3 + s3 * s3)
let hd3_dbc = 20 * log10(third / first)
let vout_pp = 2 * first
echo "vout_pp = $&vout_pp"
if abs(vout_pp - 0.2) > 0.004
  echo "hd3: the output swing is $&vout_pp V, not the 0.2 V differential at which HD3 is specified"
  quit 1
end
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
