VGA thermometer decoder and degeneration switches at every code

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* decoder and switches from xschem
.include ../../build/vga/vga_switches.xschem.spice
.include ../../build/vga/vga_decoder.xschem.spice

* supply, gain word and the midpoint level
.param vdd=1.2
.param code=0
.param v_mid=0.35 v_test=10m
vdd vdd 0 {vdd}
vg2 g2 0 {vdd * floor(code / 4)}
vg1 g1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vg0 g0 0 {vdd * (code - 2 * floor(code / 2))}
vmid mid 0 {v_mid}

* Each switch has one end at the midpoint level and the other 10 mV above
* it, so the current in its test source reads its resistance.
vtest0 c0 mid {v_test}
vtest1 c1 mid {v_test}
vtest2 c2 mid {v_test}
vtest3 c3 mid {v_test}
vtest4 c4 mid {v_test}
vtest5 c5 mid {v_test}
vtest6 c6 mid {v_test}
vtest7 c7 mid {v_test}

* decoder driving the switches
xdecoder g2 g1 g0 d1 d2 d3 d4 d5 d6 d7 vdd 0 vga_decoder
xswitches mid c0 mid c1 mid c2 mid c3 mid c4 mid c5 mid c6 mid c7 d1 d2 d3 d4 d5 d6 d7 vdd 0 vga_switches

.control
set num_threads=1

* supply level and the counters
setplot const
let supply = 0
let lines = 0
let switches = 0
let high_min = 0
let low_max = 0
let ron_max = 0
let roff_min = 0
op
let const.supply = v(vdd)
setplot const
let decoder_errors = 0
let switch_errors = 0
let high_min = supply
let low_max = 0
let ron_max = 0
let roff_min = 1e30

* every gain word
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
  op

  * read the lines, dk high from code k up
  let const.lines = 0
  foreach n 1 2 3 4 5 6 7
    let level = v(d$n) / v(vdd)
    if level > 0.9
      let const.lines = const.lines + 2^($n - 1)
      if $n > $k
        let const.decoder_errors = const.decoder_errors + 1
      end
      if level * const.supply < const.high_min
        let const.high_min = level * const.supply
      end
    else
      if $n <= $k
        let const.decoder_errors = const.decoder_errors + 1
      end
      if level > 0.1
        let const.decoder_errors = const.decoder_errors + 1
      end
      if level * const.supply > const.low_max
        let const.low_max = level * const.supply
      end
    end
  end

  * read the switches, switch 0 always on
  let const.switches = 0
  foreach n 0 1 2 3 4 5 6 7
    let resistance = (v(c$n) - v(mid)) / abs(i(vtest$n))
    if resistance < 1e5
      let const.switches = const.switches + 2^$n
      if $n > $k
        let const.switch_errors = const.switch_errors + 1
      end
      if resistance > const.ron_max
        let const.ron_max = resistance
      end
    else
      if $n <= $k
        let const.switch_errors = const.switch_errors + 1
      end
      if resistance < const.roff_min
        let const.roff_min = resistance
      end
    end
  end
  setplot const
  let lines_$k = lines
  let switches_$k = switches
  print lines_$k switches_$k
end

* results
let high_min_v = high_min
let low_max_v = low_max
let ron_max_ohm = ron_max
let roff_min_ohm = roff_min
print high_min_v low_max_v ron_max_ohm roff_min_ohm
print decoder_errors switch_errors
.endc

.end
