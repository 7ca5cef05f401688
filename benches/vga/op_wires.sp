VGA cells operating point for the wire currents

* kit models and corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* sized netlist
.include ../../build/vga/vga.spice

* supply, bias and common mode
.param v_dd=1.2 vin_cm=1.025 v_cas=0.78 i_bias=20u source_share=0.75
vdd vdd 0 {v_dd}
vinp inp 0 {vin_cm}
vinn inn 0 {vin_cm}
vcas vcas 0 {v_cas}
ibias 0 ibias {i_bias}

* The PMOS sources are ideal and carry three quarters of each pair current,
* as the common-mode loop holds them, so the loads carry the rest.
vpairp outp drainp 0
vpairn outn drainn 0
fsourcep vdd outp vpairp {source_share}
fsourcen vdd outn vpairn {source_share}

* signed-off cells, the degeneration at code 7 with ideal switches
xpair inp inn drainp drainn s1 s2 0 vga_pair
xtail s1 s2 vcas ibias 0 vga_tail
xdegeneration s1 s2 m0 m0 m1 m1 m2 m2 m3 m3 m4 m4 m5 m5 m6 m6 m7 m7 0 vga_degeneration
xloads outp outn vdd 0 vga_loads

* decoupling, its PMOS gate line held where the loop would hold it
vcmfb vcmfb 0 0.6
xmim vcas vcmfb vdd 0 vga_mim

.end
