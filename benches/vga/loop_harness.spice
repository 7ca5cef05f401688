* VGA harness of the loop cells

* supply, bias and input
vdd vdd 0 dc {v_dd} pwl(0 {v_dd} 1 {v_dd})
ibias 0 ibias dc {i_bias} pwl(0 {i_bias} 1 {i_bias})
vinp inp 0 dc {vin_cm} ac 0.5 sin({vin_cm} 0 10meg 0 0 0)
vinn inn 0 dc {vin_cm} ac -0.5 sin({vin_cm} 0 10meg 0 0 180)

* signed-off cells
xpair inp inn outp outn s1 s2 0 vga_pair
xtail s1_tail s2_tail vcas ibias 0 vga_tail
xdegeneration s1 s2 a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 0 vga_degeneration
xloads outp outn vdd 0 vga_loads
xmim vcas vgate vdd 0 vga_mim

* loop cells
xsources outp outn vgate vdd vga_sources
xcmfb outp outn inp inn vcmfb ibias vdd 0 vga_cmfb
xbias ibias vcas vdd 0 vga_bias

* Switch stand-ins: branch 0 always on, branch k on from code k
rswitch0 a0 b0 {r_on}
rswitch1 a1 b1 {code >= 1 ? r_on : r_off}
rswitch2 a2 b2 {code >= 2 ? r_on : r_off}
rswitch3 a3 b3 {code >= 3 ? r_on : r_off}
rswitch4 a4 b4 {code >= 4 ? r_on : r_off}
rswitch5 a5 b5 {code >= 5 ? r_on : r_off}
rswitch6 a6 b6 {code >= 6 ? r_on : r_off}
rswitch7 a7 b7 {code >= 7 ? r_on : r_off}

* differential load
cload outp outn 100f

* The tail sides pass zero-volt sources, so their currents and r_t can be read.
vtail1 s1 s1_tail 0
vtail2 s2 s2_tail 0
itest 0 s1 dc 0 ac 0

* The PMOS gate line passes a zero-volt source with a current source beside it,
* the injection points of the loop-gain bench; both are idle elsewhere.
vinject vcmfb vgate dc 0 ac 0
iinject 0 vgate dc 0 ac 0

* Skip the plain Newton start of the operating point and go to gmin stepping, because
* at ff and code 0 the plain start lands on a false point with the sense node at -143 V.
.option noopiter
