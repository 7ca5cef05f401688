VGA small-signal gain, bandwidth, supply current and operating point

* gain word from the code that the row gives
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

* operating point and its window
op
let vcm_out_v = (v(outp) + v(outn)) / 2
let vdiff_out_v = v(outp) - v(outn)
let idd_ma = (-i(vdd) + 20e-6) * 1000
let tail_v = v(xdut.s1)
echo "vcm_out_v = $&vcm_out_v"
echo "vdiff_out_v = $&vdiff_out_v"
echo "tail_v = $&tail_v"
if (vcm_out_v < 0.55) | (vcm_out_v > 0.9) | (abs(vdiff_out_v) > 0.2)
  echo "ac: operating point outside its window (output common mode 0.55 to 0.9 V, differential under 0.2 V)"
  quit 1
end
echo "idd_ma = $&idd_ma"

* gain and bandwidth
ac dec 50 1e5 1e11
let vd = v(outp) - v(outn)
meas ac gain_db find vdb(vd) at=1e6
let edge = gain_db - 3
meas ac bw_hz when vdb(vd)=edge fall=1
let bw_mhz = bw_hz / 1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
