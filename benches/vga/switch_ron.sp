VGA degeneration switches against their branches

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized degeneration and the switches from xschem
.include ../../build/vga/vga.spice
.include ../../build/vga/vga_switches.xschem.spice

* supply and the midpoint level, about the source node
.param vdd=1.2
.param v_mid=0.35 i_test=1u
vdd vdd 0 {vdd}
vmid mid 0 {v_mid}

* Both ends of the degeneration sit at the midpoint level, and a test
* current into each half's free end reads that half.
xdegeneration mid mid a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 0 vga_degeneration
ia0 0 a0 {i_test}
ib0 0 b0 {i_test}
ia1 0 a1 {i_test}
ib1 0 b1 {i_test}
ia2 0 a2 {i_test}
ib2 0 b2 {i_test}
ia3 0 a3 {i_test}
ib3 0 b3 {i_test}
ia4 0 a4 {i_test}
ib4 0 b4 {i_test}
ia5 0 a5 {i_test}
ib5 0 b5 {i_test}
ia6 0 a6 {i_test}
ib6 0 b6 {i_test}
ia7 0 a7 {i_test}
ib7 0 b7 {i_test}

* Every switch is on, one end at the midpoint level and a test current into the other.
xswitches mid c0 mid c1 mid c2 mid c3 mid c4 mid c5 mid c6 mid c7 vdd vdd vdd vdd vdd vdd vdd vdd 0 vga_switches
ic0 0 c0 {i_test}
ic1 0 c1 {i_test}
ic2 0 c2 {i_test}
ic3 0 c3 {i_test}
ic4 0 c4 {i_test}
ic5 0 c5 {i_test}
ic6 0 c6 {i_test}
ic7 0 c7 {i_test}

.control
set num_threads=1

* branch and switch resistances
op
let test_current = @ic0[dc]
let share_min = 100
let share_max = 0
foreach k 0 1 2 3 4 5 6 7
  let branch_$k = (v(a$k) + v(b$k) - 2 * v(mid)) / test_current
  let ron_$k = (v(c$k) - v(mid)) / test_current
  let share_pct_$k = 100 * ron_$k / branch_$k
  print branch_$k ron_$k share_pct_$k
  if share_pct_$k < share_min
    let share_min = share_pct_$k
  end
  if share_pct_$k > share_max
    let share_max = share_pct_$k
  end
end

* spread of the shares
let share_min_pct = share_min
let share_max_pct = share_max
print share_min_pct share_max_pct
.endc

.end
