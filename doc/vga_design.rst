VGA design
==========

Current sources, common-mode loop and cascode bias
--------------------------------------------------

Three cells complete the VGA's output stage and bias around the signed-off
pair, tail, loads and degeneration. ``vga_sources`` holds the two
pfet_01v8_lvt current sources that carry most of each side's tail current,
so that the loads R_L only carry the rest. ``vga_cmfb`` senses the real
outputs and drives the gate line vcmfb of those sources, so that the output
common mode follows a reference taken from a small copy of the input pair.
``vga_bias`` makes the cascode gate vcas of the tail from the 20 uA bias.
The three cells are drawn in xschem from the kit's symbols, each with a
symbol of its own in design/vga/. They are netlisted by ``make netlists``
into build/vga/ but not sized or drawn yet, so layout.toml does not list
them.

Circuit
~~~~~~~

Each output has one source of 192 um / 1 um (M11 on outp, M12 on outn), with
its gate on vcmfb and its source and body on vdd. The loop fixes each
source's current at whatever brings the outputs to the loop's target, which
with R_L = 4399 ohm is about 0.35 mA, or three quarters of the 0.48 mA tail
current of a side. The schematic gives each source 16 fingers of 6 um, so
that its drains lie between fingers and the outer diffusion of every stack
is on vdd. The schematic's ad, as, pd and ps expressions then give the drain
area of that folded stack (13.92 um2 per 96 um instance), and the benches see
the output capacitance that the layout will have. With one finger the drain
area doubles, and the bandwidth at code 7 falls from 182.9 to 164.3 MHz at tt
and from 167.3 to 149.1 MHz at ss, under the limit.

The loop averages the outputs through two equal sense resistors of 39.6 kOhm
(9.0 R_L). A lift resistor of the same value from vdd raises the sense node
by a third of the way to vdd, so vsense = vcm + (vdd - vcm) / 3. The
reference comes from a copy of the pair (MC1 and MC2, 1.5 um / 0.35 um on
inp and inn) over a sink MC3 on the bias line. Its common source node rs
follows the pair's source node s1. A divider of 59.4 kOhm over 79.2 kOhm
between vdd and rs gives vref = rs + (4/7) (vdd - rs). An nfet pair (MA1 on
the sense node, MA2 on vref, 16 um / 1 um) over a sink MA3 compares the two.
MA2's drain is the diode MA4 of the PMOS mirror, so vcmfb is the gate line of
the sources, and MA5 loads MA1 alike. When the loop settles, the output
common mode is

.. math::

   v_{cm} = rs + \frac{5}{14} (vdd - rs)

so it follows both the pair's source node and the supply. A MOS capacitor MC4
(nfet_01v8_lvt, 20 um / 10 um) on vref filters the ripple at twice the
signal frequency that the copy makes when it rectifies a large input at
code 0. Every resistor of the loop is one strip of res_xhigh_po_1p41 with
L = 13.37 um (19.8 kOhm at tt), repeated in series where a value needs two,
three or four, so the ratios hold at every corner.

The cascode gate comes from a diode MB4 (6 um / 0.5 um, the current density
of the cascodes M7 and M8) stacked on MB5 (2 um / 1 um), whose gate is also
on vcas, so MB5 works in triode. vcas is then V_GS of MB4 plus V_DS of MB5.
Because MB4 sits at the cascodes' current density and above a source of
about the same voltage, the node t1 under each cascode settles at the V_DS of
MB5. MB5 sets the sinks' headroom, and its width was chosen from the HD3 and
r_t figures below. The stack is fed 10 uA by the PMOS mirror MB2 and MB3 from
the sink MB1 on the bias line.

The loop and the bias cell draw their currents from the bias line ibias of
vga_tail, the gates of M5, M6 and M9, through the sinks MC3 and MA3 (12 um /
1 um, 20 uA each) and MB1 (6 um / 1 um, 10 uA). These currents need not be
exact, because MC3 and MA3 only set the g_m of the copy and the comparator,
and MB1 the current of the vcas stack. No sink has a cascode, so vga_cmfb has
no vcas port.

Ports
~~~~~

.. list-table:: vga_sources
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - outp
     - inout
     - drain of M11
   * - outn
     - inout
     - drain of M12
   * - vcmfb
     - input
     - gates of M11 and M12
   * - vdd
     - inout
     - sources and bodies of M11 and M12

.. list-table:: vga_cmfb
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - outp, outn
     - inout
     - the sense resistors RS1A and RS2A
   * - inp, inn
     - input
     - gates of the copy MC1 and MC2
   * - vcmfb
     - output
     - the diode MA4 and the drain of MA2
   * - ibias
     - input
     - gates of the sinks MC3 and MA3
   * - vdd
     - inout
     - lift and divider resistors, copy drains, MA4 and MA5
   * - vss
     - inout
     - sinks, the MOS capacitor, bodies of the nfets and the resistors

.. list-table:: vga_bias
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - ibias
     - input
     - gate of MB1
   * - vcas
     - output
     - the diode MB4 and the gate of MB5
   * - vdd
     - inout
     - sources of MB2 and MB3
   * - vss
     - inout
     - sources of MB1 and MB5, nfet bodies

Devices
~~~~~~~

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - role
     - type
     - W (um)
     - L (um)
     - nf
     - mult
   * - vga_sources
     - M11, M12
     - current sources
     - pfet_01v8_lvt
     - 96
     - 1
     - 16
     - 2
   * - vga_cmfb
     - MC1, MC2
     - copy of the pair
     - nfet_01v8_lvt
     - 1.5
     - 0.35
     - 1
     - 1
   * - vga_cmfb
     - MC3
     - sink of the copy
     - nfet_01v8_lvt
     - 12
     - 1
     - 1
     - 1
   * - vga_cmfb
     - MC4
     - filter of vref
     - nfet_01v8_lvt
     - 20
     - 10
     - 1
     - 1
   * - vga_cmfb
     - MA1, MA2
     - comparator pair
     - nfet_01v8_lvt
     - 16
     - 1
     - 1
     - 1
   * - vga_cmfb
     - MA3
     - comparator sink
     - nfet_01v8_lvt
     - 12
     - 1
     - 1
     - 1
   * - vga_cmfb
     - MA4, MA5
     - PMOS diode (vcmfb) and its twin
     - pfet_01v8_lvt
     - 5.35
     - 1
     - 1
     - 1
   * - vga_bias
     - MB1
     - sink from the bias line
     - nfet_01v8_lvt
     - 6
     - 1
     - 1
     - 1
   * - vga_bias
     - MB2, MB3
     - PMOS mirror
     - pfet_01v8_lvt
     - 4
     - 1
     - 1
     - 1
   * - vga_bias
     - MB4
     - diode at the cascodes' density
     - nfet_01v8_lvt
     - 6
     - 0.5
     - 1
     - 1
   * - vga_bias
     - MB5
     - triode device that sets t1
     - nfet_01v8_lvt
     - 2
     - 1
     - 1
     - 1

vga_cmfb holds thirteen res_xhigh_po_1p41 strips of L = 13.37 um: RS1A and
RS1B (outp to the sense node), RS2A and RS2B (outn), RL1 and RL2 (the lift),
RT1 to RT3 (vdd to vref) and RB1 to RB4 (vref to rs). Their bodies are on
vss.

Hand calculation
----------------

The figures of this section are worked at tt from the kit's small-signal
values at the operating point, which ``loop_op.sp`` prints (M11 is the
source on outp, and ngspice reports the totals of its two instances).

.. list-table::
   :header-rows: 1

   * - quantity
     - value at tt
   * - I_d of M11
     - 0.348 mA
   * - g_m of M11
     - 2.603 mS
   * - g_ds of M11, so r_o
     - 54.3 uS, 18.4 kOhm
   * - V_dsat and V_SG of M11
     - 0.237 V and 0.718 V
   * - C_gg of M11
     - 0.949 pF
   * - g_m of MA2 and of the diode MA4
     - 196 uS and 73.4 uS

**Output node.** For the differential signal the sense node is a virtual
ground, so each output sees R_L, r_o of its source and its 39.6 kOhm sense
resistor, 1/(227.3 + 54.3 + 25.3) uS = 3.26 kOhm. The pair's output
resistance at code 7 is about 15 kOhm (g_ds of M2, 200 uS, over 1 + g_m R_s/2
with the 533 ohm network), which leaves R_out = 2.67 kOhm. With the 200 fF
that the 100 fF differential load presents to each side alone, the -3 dB
frequency would be 298 MHz. The simulated 182.9 MHz at tt therefore means
326 fF per side, 126 fF of it in devices. The source's share was measured by
setting its drain area to zero, which raised the bandwidth from 182.9 to
194.2 MHz at tt and from 167.3 to 178.4 MHz at ss. The drain junction of M11
is thus 5.8 % (tt) and 6.2 % (ss) of the node, about 19 fF per side, and the
source's g_ds is 15 % of the output conductance.

**Loop gain.** A rise of the sense node by dv shifts g_m,MA2 dv / 2 out of
the diode MA4, which moves vcmfb by that over g_m,MA4 and each source's
current by g_m,M11 times that. The common-mode resistance of a side is
R_L || r_o || 118.8 kOhm (each side's share of the sense and lift path),
3.45 kOhm, and the sense node sees two thirds of the output common mode, so

.. math::

   T_0 = \frac{2}{3} \, \frac{g_{m,MA2}}{2 g_{m,MA4}} \, g_{m,M11} \, R_{cm}
       = \frac{2}{3} \cdot 1.34 \cdot 2.60\,\mathrm{mS} \cdot 3.45\,\mathrm{k\Omega} = 8.0

or 18.1 dB. The dominant pole sits on vcmfb, with g_m,MA4 = 73.4 uS against
2 x 0.949 pF of source gates and the 0.5 pF of C2 in vga_mim, about 2.4 pF,
so p1 = 4.9 MHz and the unity-gain frequency is T_0 p1 = 39 MHz. The next
poles are the sense node (13.2 kOhm of resistors against about 0.1 pF, mostly
the 89 fF of MA1's gate at 2/3 of 8.3 fF/um2, about 120 MHz) and the outputs
in common mode (3.45 kOhm against the 126 fF of devices, 366 MHz, because the
differential load does not load the common mode). They take 18 and 6 degrees
at 39 MHz, which leaves a phase margin of about 66 degrees.

**Target.** With rs = 0.332 V at tt, the target is 0.332 + (5/14)(1.2 -
0.332) = 0.642 V. The loop gain of 8 leaves part of the corner's error, so
the loop holds 0.653 V at tt.

**Cascode bias.** vcas = V_GS,MB4 + V_DS,MB5. At tt V_GS of the cascodes is
0.720 - 0.129 = 0.591 V, so MB5 sets t1 = 0.129 V, and M5 keeps t1 - V_dsat
= 0.129 - 0.111 = 18 mV. The same figure is 10 to 21 mV at every corner,
because V_DS of MB5 follows V_dsat of M5. The cascodes keep the rest of the
tail node (0.346 - 0.129 - 0.090 = 127 mV at tt) for the swing of s1 at
code 0.

Simulated figures
-----------------

Every figure below was printed by one run of ``benches/vga/loop_cells.sh``
(ngspice-45, the kit's combined library, one thread per run and at most two
runs at a time) at commit b4a0f78, after ``make setup`` and ``make all``.
The script netlists the cells, writes a copy of each deck per corner into
build/vga/, runs it there with the kit's init, and prints the tables. It
reads the passive corners of the specification (high resistors and
capacitors at ss, low at ff) by including the kit's
parameters_res_*.spice and parameters_cap_*.spice after the ``.lib`` line.
The crossings are ss at -40 C and 1.14 V (ss_cold) and ff at 85 C and 1.14 V
(ff_hot).

.. list-table:: Decks
   :header-rows: 1

   * - deck
     - what it measures
   * - loop_op.sp
     - operating point, margins, r_t, supply current, gain and bandwidth
   * - loop_gain.sp
     - loop gain by double injection at vcmfb (Middlebrook)
   * - loop_startup.sp
     - supply and bias ramped from zero in 1 us, 4 us of transient
   * - loop_hd3.sp
     - HD3 at 200 mVpp differential output and 10 MHz, with mismatch seeds
   * - loop_vcm_sweep.sp
     - HD3 at code 0 against the target of an ideal loop

All five include loop_harness.spice. It instantiates the sized netlist
build/vga/vga.spice (vga_pair, vga_tail, vga_degeneration, vga_loads,
vga_mim) and the three cells, with the input common mode at 1.025 V, 20 uA
into ibias, 100 fF between outp and outn and an ideal switch stand-in of
1 mOhm across every branch that the code turns on (a0 to b0 alone at
code 0).

The benches cost 134 ngspice runs in ``signoff run signoff/vga.toml`` (6
ac, 21 steps, 24 hd3, 80 hd3 under mismatch and 3 codes). A clean clone's
``bash .ci/run`` held to two cores with ``taskset -c 0,1`` took 426 s in all,
of which the VGA's sign-off took 205 s, at commit 84e540d.

Operating point
~~~~~~~~~~~~~~~

.. list-table:: Code 7
   :header-rows: 1

   * - figure
     - unit
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - output common mode
     - V
     - 0.653
     - 0.610
     - 0.692
     - 0.585
     - 0.665
   * - tail node v(s1)
     - V
     - 0.346
     - 0.341
     - 0.342
     - 0.294
     - 0.389
   * - copy source node rs
     - V
     - 0.332
     - 0.319
     - 0.336
     - 0.269
     - 0.383
   * - vcas
     - V
     - 0.720
     - 0.733
     - 0.711
     - 0.752
     - 0.686
   * - vcmfb
     - V
     - 0.482
     - 0.413
     - 0.541
     - 0.248
     - 0.577
   * - tail current per side
     - mA
     - 0.4774
     - 0.4786
     - 0.4751
     - 0.4772
     - 0.4768
   * - supply current with the bias (codes 0 and 7)
     - mA
     - 1.040
     - 1.041
     - 1.038
     - 1.040
     - 1.039
   * - r_t at s1
     - kOhm
     - 61.0
     - 47.1
     - 65.5
     - 43.3
     - 70.0
   * - M1 V_ds - V_dsat
     - mV
     - 198
     - 136
     - 267
     - 204
     - 147
   * - M5 V_ds - V_dsat
     - mV
     - 16.5
     - 10.0
     - 21.1
     - 11.9
     - 15.6
   * - M7 V_ds - V_dsat
     - mV
     - 127
     - 91
     - 163
     - 121
     - 138
   * - M11 V_sd - V_dsat
     - mV
     - 308
     - 264
     - 365
     - 363
     - 193
   * - MA1 V_ds - V_dsat
     - mV
     - 114
     - 86
     - 144
     - 23
     - 157
   * - MA2 V_ds - V_dsat
     - mV
     - 137
     - 81
     - 198
     - 31
     - 182
   * - MA3 V_ds - V_dsat
     - mV
     - 150
     - 100
     - 192
     - 60
     - 169
   * - MC3 V_ds - V_dsat
     - mV
     - 219
     - 186
     - 246
     - 178
     - 252
   * - M11 g_m
     - mS
     - 2.603
     - 2.480
     - 2.779
     - 3.247
     - 2.231
   * - M11 g_ds
     - uS
     - 54.3
     - 61.0
     - 49.9
     - 58.6
     - 75.2
   * - gain at code 7
     - dB
     - 15.61
     - 14.76
     - 16.21
     - 15.97
     - 14.33
   * - gain at code 0
     - dB
     - -5.32
     - -5.54
     - -5.06
     - -5.22
     - -5.88
   * - bandwidth at code 7
     - MHz
     - 182.9
     - 167.3
     - 209.5
     - 162.4
     - 227.0

The output common mode follows the tail node as intended. The copy's node rs
sits 6 to 25 mV under s1.
The supply current does not depend on the code, because no DC current flows
in the degeneration.

The bandwidth keeps 11.5 % over the 150 MHz limit at ss and 8.3 % at
ss_cold, against the 10 % and 5 % that the block's wiring needs. The gain at
code 7 keeps 2.3 dB or more over its limit. Both depend on the degeneration
values, which are used as signed off.

Loop
~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - hand, tt
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - loop gain at DC
     - dB
     - 18.1
     - 17.8
     - 17.1
     - 18.3
     - 18.1
     - 15.1
   * - unity-gain frequency
     - MHz
     - 39
     - 34.4
     - 29.4
     - 39.8
     - 41.8
     - 22.4
   * - phase margin
     - deg
     - 66
     - 77.0
     - 77.1
     - 77.6
     - 67.0
     - 88.4
   * - gain margin
     - dB
     -
     - 19.2
     - 19.9
     - 18.8
     - 20.2
     - 23.1
   * - start-up, within 10 mV of the operating point
     - us
     -
     - 1.086
     - 1.104
     - 1.070
     - 1.144
     - 1.061

The loop figures are the same at code 0 and code 7 to the printed digits.
The hand figures lie within 14 % of the simulated ones at tt. In the
start-up run the supply and the bias current rise from zero in 1 us with
every node starting at zero. The outputs settle within 0.15 us of the end of
the ramp, to the operating point within 0.001 mV and with no differential
output, at every corner, so there is no second state.

Distortion
~~~~~~~~~~

.. list-table:: HD3 at 200 mVpp differential output and 10 MHz
   :header-rows: 1

   * - code
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - 0
     - -52.1
     - -47.5
     - -56.2
     - -45.5
     - -53.2
   * - 7
     - -57.6
     - -49.6
     - -64.8
     - -59.0
     - -50.2

Every figure is at least 5.5 dB under the -40 dBc limit. The input is set
from an AC run at 10 MHz, and the measured fundamental lies between 196.5
and 201.4 mVpp. HD3 comes from a transient of 300 ns at a 0.5 ns step,
taken over the last period.

Ten mismatch samples at ss, code 0 (the kit's mismatch models with
mc_mm_switch = 1 and the seeds 1 to 10, set by ``setseed`` before a
``reset``) gave an output common mode of 0.612 V mean with a sigma of
7.4 mV (0.594 to 0.622 V) and HD3 between -49.7 and -45.2 dBc.

Choice of the target
~~~~~~~~~~~~~~~~~~~~

``loop_vcm_sweep.sp`` replaces the loop with an ideal one (a gain of 20
into 100 kOhm on vcmfb) and keeps the sense resistors as a load. It steps the
target at code 0, and the measured output common mode lies within 3 mV of
each column's value.

.. list-table:: HD3 (dBc) at code 0 against the output common mode
   :header-rows: 1

   * - output common mode (V)
     - 0.58
     - 0.60
     - 0.62
     - 0.64
     - 0.66
     - 0.68
     - 0.70
     - 0.72
   * - ss
     - -44.9
     - -48.8
     - -46.2
     - -43.6
     - -41.9
     - -40.5
     - -39.4
     - -38.1
   * - ff_hot
     - -33.7
     - -36.7
     - -40.5
     - -45.0
     - -50.4
     - -57.5
     - -68.9
     - -63.0
   * - ss_cold
     - -47.0
     - -45.6
     - -44.7
     - -44.1
     - -43.7
     - -43.3
     - -42.9
     - -42.5

At ff every point lies under -52 dBc. ss needs the outputs low and ff_hot
needs them high, where the pair's V_dsat is highest (M1 keeps 147 mV at
0.665 V). A fixed target would have to sit near 0.64 V, where ss keeps
3.6 dB and ff_hot 5.0 dB. Between ss and ff_hot the copy's node rs rises by
64 mV, so the target rs + (5/14)(vdd - rs) rises by 41 mV (0.612 to
0.653 V). The loop's residual error adds 14 mV in the same direction, which
puts ss at 0.610 V and ff_hot at 0.665 V.

vcas was chosen the same way, on an earlier copy of the sweep deck that had
an ideal vcas source and no sense resistors and was not kept. With the
outputs at 0.64 V, HD3 at ss and code 0 was -58.5, -56.0, -49.7, -44.6,
-41.0 and -38.7 dBc at 0.68, 0.70, 0.72, 0.74, 0.76 and 0.78 V. A sweep of
MB5's width on an earlier version of the harness gave 0.766 V at ss with
1.5 um, with 39 mV of margin on M5 but only 63 mV on M7. At 2 um M5 keeps
10 to 21 mV and r_t stays at 43.3 kOhm or more. A wider MB5 would lower HD3
further but takes M5 under V_dsat (at 2.5 um, -9 mV and r_t of 36.5 kOhm at
ss).

Operating notes
---------------

The plain Newton start of ngspice's operating point lands at ff, code 0 on a
false point with the outputs at 1.89 V and the sense node at -143 V.
loop_harness.spice therefore sets ``.option noopiter``, which starts with
gmin stepping. Every run's operating point must then lie in its window
(output common mode 0.5 to 0.85 V, differential output under 0.2 V at zero
input), and the operating point must equal the state that the start-up
transient reaches. The script stops on either. In the run above gmin
stepping met a singular matrix 9 times in 49 runs on its way to the working
point, and one transient printed a range error of a model expression in a
rejected time step. Both are counted and printed, not treated as failures.

Limits of these figures
~~~~~~~~~~~~~~~~~~~~~~~

The figures are at schematic level. The switches are ideal, there is no
decoder and no wiring, and the signed-off cells are taken from the sized
netlist. Only 10 mismatch samples were run, at ss and code 0. vga_cmfb
holds both resistors and MOS devices in one cell, which the sizer refuses
for now, so its layout must split it. The bandwidth holds only if the layout
folds the sources so that their drains are internal, as the schematic
assumes.

The weakest figures are the comparator's margins at ss_cold (MA1 23 mV, MA2
31 mV), where vcmfb falls to 0.248 V because V_SG of the sources rises to
0.89 V, the sinks' 10 mV over V_dsat at ss (r_t 47.1 kOhm, 43.3 kOhm at
ss_cold), and the bandwidth at ss_cold (162.4 MHz, 8.3 % over the limit).

Gain control
------------

The gain of the VGA is set by the degeneration between the source nodes s1
and s2 of the input pair. The network is a base branch, which is always on,
and seven switched branches in parallel with it. The 3-bit gain word g2 g1 g0
selects code *k* (0 to 7, 111 is the highest gain), and a thermometer decoder
turns on branches 1 to *k*, so each code adds one branch and lowers the
degeneration by a step of 3 dB in gain. Each branch is two equal resistor
halves with an nfet_01v8_lvt switch between them. The switch sits at the
branch midpoint, where the differential signal is zero, so it carries no
signal swing, only the common mode of the source nodes.

The steps of 3 dB hold at low frequency, at 1 MHz where the steps deck reads
them, and at 10 MHz, at every corner. At the lower codes the capacitance at
s1 and s2 bypasses the degeneration, so the gain of code 0 rises with
frequency before it rolls off, while code 7 stays flat to its bandwidth. The
steps between the low codes therefore shrink inside the band, and the step
from code 0 to code 1 fails the specification's 2.6 dB well inside the
150 MHz band, at 50 MHz at every corner.

Three cells make up the gain control:

* vga_degeneration holds the resistor halves (see "Degeneration and loads"
  in "VGA cells").
* vga_switches holds the eight switches.
* vga_decoder holds the 3-to-7 thermometer decoder.

The plan places the switches inside vga_degeneration. The sizer refuses a
cell that holds both MOS devices and resistors, so the switches are a cell of
their own for now. vga_switches and vga_decoder are netlisted with xschem by
``make all`` and simulated, but they are not sized or drawn yet, so they are
not in layout.toml and not signed off. Their schematics are written by
``design/vga/make_switch_cells.py``, which takes the branch totals from
``design/vga/make_resistor_cells.py``, so the switch widths follow the
branches whenever the generators are run again.

Ports
~~~~~

.. list-table:: vga_switches
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - a0 to a7
     - inout
     - one end of switch *k*, the s1 half of branch *k* in vga_degeneration
   * - b0 to b7
     - inout
     - the other end of switch *k*, the s2 half of branch *k*
   * - d1 to d7
     - input
     - gate of switch *k* (1 to 7), from the decoder
   * - vdd
     - inout
     - gate of the base switch M0
   * - vss
     - inout
     - bodies of all switches

The ports are in this order: ``a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7
b7 d1 d2 d3 d4 d5 d6 d7 vdd vss``.

.. list-table:: vga_decoder
   :header-rows: 1

   * - port
     - direction
     - description
   * - g2, g1, g0
     - input
     - gain word, g2 the most significant bit, 1.2 V CMOS levels
   * - d1 to d7
     - output
     - dk is high when the code is k or more
   * - vdd, vss
     - supply
     - supply and body of the decoder

The ports are in this order: ``g2 g1 g0 d1 d2 d3 d4 d5 d6 d7 vdd vss``.

Switches
~~~~~~~~

Each switch is one nfet_01v8_lvt at L = 0.35 um, its body on vss. The gate
of switch *k* is on dk, and the gate of the base switch M0 is on vdd, so that
every branch, the base included, carries the same share of switch
resistance. The on-resistance of each switch is 5 % of its branch resistance,
both taken at ss (1.14 V, 85 C, high resistors), where the gate drive is
least. The channel sits at the DC level of the source nodes (0.343 V at ss in
the sweep bench), and the switches are sized at 0.35 V. With every switch at
the same share, the effective degeneration at every code is the resistor
value times the same factor 1 + R_on/R, so the ratios between the codes, and
with them the steps, do not depend on how far the switches move over the
corners.

The width follows from the product R_on W at ss. For M1, the narrowest
switch (6.65 um), the switch bench reads 1346.6 ohm, so R_on W is about
8950 ohm um. The wider switches read up to 2.3 % less (M7 at 4.88 % of its
branch against 4.99 % for M1), so they come out a little under their share. A 1.41 um strip at ss
reads 1.1493 times its tt value (the loads in the sweep bench, 5051.7 against
4395.5 ohm), so

    W_k = 8950 ohm um / (0.05 x 1.1493 x R_k)

with R_k the branch total at tt. For branch 7 (1300 ohm) this gives
119.81 um. Every width is rounded up to 0.05 um (M0 needs 14.5004 um, so it
is drawn at 14.55 um), and a switch wider than
100 um is written as repeated instances (mult), as the tail's devices are.

.. list-table:: Switch sizes and on-resistance, from ``benches/vga/corners.sh switch_ron``
   :header-rows: 1

   * - switch
     - branch total at tt (ohm)
     - W by hand (um)
     - W drawn (um)
     - R_on at ss (ohm)
     - share at ss (%)
     - share at tt (%)
     - share at ff (%)
   * - M0 (base, gate on vdd)
     - 10741
     - 14.50
     - 14.55
     - 605.1
     - 4.90
     - 3.37
     - 2.33
   * - M1
     - 23479
     - 6.63
     - 6.65
     - 1346.6
     - 4.99
     - 3.41
     - 2.34
   * - M2
     - 15969
     - 9.75
     - 9.8
     - 903.2
     - 4.92
     - 3.38
     - 2.33
   * - M3
     - 10668
     - 14.60
     - 14.6
     - 603.0
     - 4.92
     - 3.39
     - 2.34
   * - M4
     - 6936
     - 22.45
     - 22.5
     - 389.8
     - 4.89
     - 3.37
     - 2.33
   * - M5
     - 4324
     - 36.02
     - 36.05
     - 242.6
     - 4.89
     - 3.37
     - 2.33
   * - M6
     - 2518
     - 61.85
     - 61.9
     - 141.0
     - 4.88
     - 3.37
     - 2.33
   * - M7
     - 1300
     - 119.81
     - 2 x 59.95
     - 72.8
     - 4.88
     - 3.37
     - 2.33

The switch bench holds both ends of vga_degeneration at 0.35 V, feeds 1 uA
into each half's free end to read the branch, and feeds 1 uA through each
switch of vga_switches, all gates on vdd, with its other end at 0.35 V. It
prints ``branch_k``, ``ron_k`` and ``share_pct_k`` for every branch.

Decoder
~~~~~~~

Each line dk is a static CMOS gate, which drives the complement of dk, and an
inverter. The output inverter keeps every switch gate on a full rail.

.. list-table:: Decoder gates
   :header-rows: 1

   * - line
     - logic
     - first gate
     - pull-down network (nfet_01v8)
   * - d1
     - g2 + g1 + g0
     - NOR3
     - g2, g1, g0 in parallel
   * - d2
     - g2 + g1
     - NOR2
     - g2, g1 in parallel
   * - d3
     - g2 + g1 g0
     - AOI21
     - g2 in parallel with g1 over g0
   * - d4
     - g2
     - inverter
     - g2
   * - d5
     - g2 (g1 + g0)
     - OAI21
     - g2 over g1 and g0 in parallel
   * - d6
     - g2 g1
     - NAND2
     - g2 over g1
   * - d7
     - g2 g1 g0
     - NAND3
     - g2 over g1 over g0

Every pull-up network is the dual of its pull-down network. Each network is
a series-parallel stack whose inputs are listed in the order g2, g1, g0, and
that order is a common Euler trail of both networks, so each gate can be drawn
as one diffusion row of each type. Every nfet_01v8 is 0.42 um / 0.15 um and
every pfet_01v8 is 0.84 um / 0.15 um, 48 devices in all. The decoder switches
only when the gain word changes, so its speed is not a concern. The widest
load is the gate of M7 (2 x 59.95 um x 0.35 um).

``benches/vga/corners.sh decoder`` drives all eight codes at tt, ss and ff,
with the decoder driving vga_switches. Each switch has one end at 0.35 V and
the other 10 mV above it, and is taken as on when it reads under 100 kOhm.
The bench prints ``lines_k`` (the lines that are high at code k, d1 as bit 0)
and ``switches_k`` (the switches that are on, M0 as bit 0), and counts every
line or switch in the wrong state, or a line between 10 % and 90 % of vdd.

.. list-table:: Decoder and switches, from ``benches/vga/corners.sh decoder``
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - decoder_errors
     - 0
     - 0
     - 0
   * - switch_errors
     - 0
     - 0
     - 0
   * - lowest high line (V)
     - 1.200
     - 1.140
     - 1.260
   * - highest low line (uV)
     - 0.28
     - 2.4
     - 0.013
   * - largest on-resistance (ohm)
     - 815.9
     - 1374.5
     - 475.6
   * - smallest off-resistance
     - 12.0 GOhm
     - 192 MOhm
     - 13.9 GOhm

At every corner ``lines_k`` reads 2^k - 1 and ``switches_k`` reads
2^(k+1) - 1, so the lines form a thermometer code and the base switch is
always on.

Branch values
~~~~~~~~~~~~~

The base branch keeps the plan's total of 10741 ohm, so the gain and the
source swing at code 0, where HD3 is tightest, stay where the plan's budget
took them. The seven switched branches are solved for steps of exactly
3.0 dB at tt on the whole circuit: the signed-off vga_pair, vga_tail and
vga_loads, the degeneration with its switches, and a stand-in for the PMOS
sources and the common-mode loop. The stand-in is an ideal current source on
each output at 0.36 mA (three quarters of the 0.48 mA pair current) plus an
ideal loop of 1 S that moves both sources together to hold the output common
mode at 0.7 V. It leaves the differential signal alone, and it reads a PMOS
share of 0.762 at tt. The input common mode is 1.025 V, vcas is an ideal
0.78 V and ibias is 20 uA, as in the cell benches.

Hand calculation
^^^^^^^^^^^^^^^^

In the half circuit the drain current i flows through R_L and through the
source impedance Z_s, which is half the degeneration R_s in parallel with the
tail's r_t. With v_s = i Z_s and v_d = -i R_L,

    i = g_m (v_in - v_s) - g_mb v_s + g_ds (v_d - v_s)

so the differential gain is

    A = g_m R_L / (1 + g_ds R_L + (g_m + g_mb + g_ds) Z_s),
    Z_s = (R_s / 2) || r_t

and R_s at code *k* includes the switches,

    1 / R_s(k) = sum over j = 0 .. k of 1 / (R_j (1 + f))

with R_j the resistor total of branch *j* and f the switch share at the
corner. The small-signal figures at the operating point come from
``benches/vga/corners.sh degeneration_sweep`` (M1 of vga_pair, r_t from a
test current into s1, R_L from the load current).

.. list-table:: Operating point of the half circuit
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - g_m (mS)
     - 7.276
     - 6.443
     - 8.549
   * - g_mb (mS)
     - 1.049
     - 0.937
     - 1.227
   * - g_ds (mS)
     - 0.176
     - 0.167
     - 0.188
   * - R_L (ohm)
     - 4395.5
     - 5051.7
     - 3736.0
   * - r_t (kOhm)
     - 112.8
     - 68.2
     - 151.7
   * - source node (V)
     - 0.347
     - 0.343
     - 0.342
   * - switch share f (%)
     - 3.37
     - 4.90
     - 2.33

At tt, g_m R_L = 31.98, 1 + g_ds R_L = 1.772 and g_m + g_mb + g_ds =
8.501 mS. At code 0, R_s = 10741 x 1.0337 = 11103 ohm, Z_s = 5551 || 112845 =
5291 ohm, and A = 31.98 / (1.772 + 44.98) = 0.684 (-3.30 dB). The gain at
code *k* must be A_k = 0.684 x 10^(3k/20), which needs

    Z_s(k) = (g_m R_L / A_k - 1.772) / 8.501 mS,
    R_s(k) = 2 / (1 / Z_s(k) - 1 / r_t)

and branch *k* then takes the conductance 1/R_s(k) - 1/R_s(k-1), divided by
1 + f for its switch.

.. list-table:: Hand solution at tt
   :header-rows: 1

   * - code
     - gain (dB)
     - Z_s (ohm)
     - R_s with switches (ohm)
     - branch total by hand (ohm)
     - branch total solved (ohm)
   * - 0
     - -3.30
     - 5291
     - 11103
     - 10741
     - 10741
   * - 1
     - -0.30
     - 3685
     - 7619
     - 23487
     - 23479
   * - 2
     - 2.70
     - 2548
     - 5213
     - 15976
     - 15969
   * - 3
     - 5.70
     - 1743
     - 3540
     - 10673
     - 10668
   * - 4
     - 8.70
     - 1173
     - 2371
     - 6941
     - 6936
   * - 5
     - 11.70
     - 770
     - 1550
     - 4329
     - 4324
   * - 6
     - 14.70
     - 484
     - 972
     - 2522
     - 2518
   * - 7
     - 17.70
     - 282
     - 565
     - 1304
     - 1300

The hand totals lie within 0.33 % of the solved ones. Note that the body
effect must be kept. Without g_mb, g_ds and r_t, the usual form g_m R_L /
(1 + g_m R_s / 2) gives -2.24 dB at code 0, 13 % above the full form in
linear gain. With the same formula and the figures of ss and ff (each branch
scaled as the load strips are, by 1.1493 at ss and 0.8499 at ff, and by
1 + f), the solved totals give these steps by hand:

.. list-table:: Steps by hand
   :header-rows: 1

   * - corner
     - code 0 (dB)
     - code 7 (dB)
     - steps 1 to 7 (dB)
   * - tt
     - -3.30
     - 17.71
     - 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00
   * - ss
     - -3.09
     - 17.55
     - 2.89, 2.92, 2.94, 2.96, 2.97, 2.98, 2.98
   * - ff
     - -3.33
     - 17.91
     - 3.05, 3.04, 3.03, 3.03, 3.03, 3.03, 3.04

The first step is the smallest at ss because r_t there is only 10.5 times
R_s/2 at code 0 (20.3 times at tt, 32.5 at ff). The tail then shunts the
degeneration more at code 0 than at code 1, which lifts the gain at code 0
and shortens the step.

Solving on the whole circuit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``build/venv/bin/python benches/vga/solve_branches.py`` runs the switch bench
and the sweep bench at tt, ss and ff. The sweep bench replaces the
degeneration by an ideal resistor between s1 and s2 and reads the gain at
100 kHz at 73 values from 100 ohm to 100 kOhm (24 a decade). Because no DC
current flows in the degeneration, the operating point stays the same over
the sweep, and at low frequency the gain depends only on R_s. The script
interpolates the gain in log R_s, takes the gain at code 0 from the base
branch and its switch, and solves R_s for each further 3.0 dB at tt. It then
predicts the steps at ss and ff from each branch's measured resistance and
switch share at that corner, and prints the totals that
``design/vga/make_resistor_cells.py`` holds. A second run on the regenerated
cells gave the same totals within 3 ohm.

.. list-table:: Branch totals before and after the solve
   :header-rows: 1

   * - branch
     - before (ohm)
     - strips per half before
     - after (ohm)
     - strips per half after
     - switch W (um)
   * - base
     - 10741
     - 2
     - 10741
     - 2
     - 14.55
   * - 1
     - 22632
     - 1
     - 23479
     - 1
     - 6.65
   * - 2
     - 15432
     - 2
     - 15969
     - 2
     - 9.8
   * - 3
     - 10319
     - 3
     - 10668
     - 2
     - 14.6
   * - 4
     - 6718
     - 4
     - 6936
     - 4
     - 22.5
   * - 5
     - 4201
     - 5
     - 4324
     - 5
     - 36.05
   * - 6
     - 2457
     - 9
     - 2518
     - 9
     - 61.9
   * - 7
     - 1278
     - 17
     - 1300
     - 17
     - 2 x 59.95

The strip counts are those that ``doorstep size`` printed. Branch 3 now
reaches 10,667 ohm per strip, above the 10,462 ohm of a strip of exactly
5 squares, so it needs two strips per half, and the degeneration has 42
strips per side instead of 43. With the budget's totals and these switches,
the sweep predicted steps of 2.95 to 3.09 dB at tt, 2.94 to 2.98 dB at ss and
2.99 to 3.14 dB at ff, because the budget's sketch solved them with its own
output stage and switches.

Simulated gain
^^^^^^^^^^^^^^

``benches/vga/corners.sh gain_steps`` runs the whole circuit with the drawn
strips of the sized netlist, vga_switches and vga_decoder from xschem, the
stand-in, and 100 fF between outp and outn. It sets each code through the
levels of g2, g1 and g0, checks the operating point at every code (output
common mode within 10 mV of 0.7 V and the outputs within 1 mV of each other,
``op_errors``), reads the gain at 100 kHz, and reads the -3 dB bandwidth at
code 7.

.. list-table:: Gain and steps, from ``benches/vga/corners.sh gain_steps tt ss ff``
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - gain at code 0 (dB)
     -
     - -3.297
     - -3.076
     - -3.329
   * - gain at code 7 (dB)
     - 12 or more
     - 17.705
     - 17.558
     - 17.900
   * - step 1 (dB)
     - 2.6 to 3.4
     - 3.000
     - 2.887
     - 3.051
   * - step 2 (dB)
     - 2.6 to 3.4
     - 3.000
     - 2.919
     - 3.038
   * - step 3 (dB)
     - 2.6 to 3.4
     - 3.000
     - 2.942
     - 3.030
   * - step 4 (dB)
     - 2.6 to 3.4
     - 3.000
     - 2.958
     - 3.025
   * - step 5 (dB)
     - 2.6 to 3.4
     - 3.000
     - 2.970
     - 3.025
   * - step 6 (dB)
     - 2.6 to 3.4
     - 3.001
     - 2.977
     - 3.027
   * - step 7 (dB)
     - 2.6 to 3.4
     - 3.001
     - 2.982
     - 3.033
   * - bandwidth at code 7 (MHz)
     - 150 or more
     - 171.6
     - 149.3
     - 202.3
   * - op_errors
     - 0
     - 0
     - 0
     - 0

Every simulated step lies within 0.01 dB of the hand figure, and the gain at
code 7 within 0.02 dB. The same deck was run at the crossings with
``benches/vga/corners.sh gain_steps ss_cold ff_hot ss_low ff_high``, each
with the corner's supply (1.14 V unless named) and temperature.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - gain at code 7 (dB)
     - smallest step (dB)
     - largest step (dB)
     - bandwidth (MHz)
   * - ss, -40 C, 1.14 V, high resistors
     - 18.576
     - 2.926 (step 1)
     - 3.237 (step 7)
     - 145.4
   * - ff, 85 C, 1.14 V, low resistors
     - 16.565
     - 2.754 (step 7)
     - 2.998 (step 1)
     - 207.9
   * - ss, 85 C, 1.14 V, low resistors
     - 16.796
     - 2.812 (step 7)
     - 2.927 (step 2)
     - 199.8
   * - ff, -40 C, 1.26 V, high resistors
     - 18.514
     - 3.044 (step 1)
     - 3.198 (step 7)
     - 150.5

Every step at every corner and crossing lies between 2.754 and 3.237 dB, so
the least margin is 0.15 dB (ff, 85 C, step 7), and the gain at code 7 is at
least 16.565 dB.

Bandwidth
^^^^^^^^^

The bandwidth at code 7 misses 150 MHz at ss (149.3 MHz) and at the ss,
-40 C crossing (145.4 MHz) in this bench. It is set by the output node (R_L
with 100 fF differential and the drain and resistor capacitance), and the
switches take little of it. In the ss copy of the deck with the eight
switches replaced by zero-volt sources (``build/vga/gain_steps.ss.sp`` with
``xswitches`` changed, run by hand), code 7 read 150.1 MHz. The stand-in has
no PMOS drain capacitance and none of the loop's sense resistors, so this
figure does not predict the bandwidth of the assembled VGA, whose ac bench
decides the row.

Running the benches
~~~~~~~~~~~~~~~~~~~

Run ``make all`` first, so that build/vga holds the sized netlist and the
xschem netlists of vga_switches and vga_decoder. Then run from the project
root with PDK_ROOT set:

.. code-block:: sh

   benches/vga/corners.sh switch_ron
   benches/vga/corners.sh decoder
   benches/vga/corners.sh gain_steps tt ss ff ss_cold ff_hot ss_low ff_high
   build/venv/bin/python benches/vga/solve_branches.py

``corners.sh`` writes a corner copy of the deck into build/vga with the
corner's ``.lib`` section, temperature and ``.param vdd``, copies the kit's
ngspice init beside it, runs ngspice there with one thread, and prints every
``name = value`` line with the corner in front. The combined library pairs
its resistor and capacitor corners with typical transistors only, so at ss
and ff the script reads the corner's resistor and capacitor parameters
(``parameters_res_high.spice`` and ``parameters_cap_high.spice``, or the low
ones) after the ``.lib`` line, where they replace the nominal values. At ss this
read the same strip resistance and MiM capacitance as a copy of the ss
section with its passive files swapped, which is how the signoff tool builds
the corner. The script fails when ngspice fails, when the log shows
that the kit's init was not read, or when the log reports an error, a
singular matrix or a convergence failure.

The ideal sources of the stand-in admit a second operating point, with the
outputs about 2 V apart, into which the ss run at code 1 fell before the
decks set ``.nodeset`` on the outputs and source nodes. ``op_errors`` of
the gain and sweep benches catches such a run.

Limits of these figures
~~~~~~~~~~~~~~~~~~~~~~~

The figures are schematic figures with the stand-in output stage. The real
PMOS sources add their output conductance, and the loop's sense resistors
(9 R_L on each output) load the outputs, so the gain of the assembled VGA
will be lower. The plan's budget, with a real loop, read 15.6 dB at code 7
and tt for branch totals close to these. That loss is nearly the same at
every code, so the steps move much less than the gain, but the pair's g_ds
term changes with R_out, and the steps must be checked again on the
assembled VGA. The switches and the decoder are not drawn, so no wiring is
included. No mismatch samples were run, and HD3 and the supply current were
not simulated in this work.

Binding rows on the schematic
-----------------------------

The block vga is the sized netlist's ``.subckt vga``: the signed-off cells
with their sized devices, and vga_sources, vga_cmfb, vga_bias, vga_switches
and vga_decoder with their schematic values. ``signoff run
signoff/vga.toml`` runs the ac, steps, hd3 and codes benches on it at the
three corners of the specification, and holds each binding row's item
ROW/schematic to it until the block is drawn. The figures below are from
that run at commit ba6628f, which met every schematic item (the layout items
wait for the assembled block and stand in signoff/pending).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - worst margin
   * - gain at code 7 (dB)
     - at least 12
     - 15.21
     - 14.21
     - 15.92
     - 2.21 dB at ss
   * - gain steps (dB)
     - 2.6 to 3.4
     - 2.928 to 3.053
     - 2.835 to 2.953
     - 2.974 to 3.114
     - 0.235 dB at ss, code 1
   * - bandwidth at code 7 (MHz)
     - at least 150
     - 183.4
     - 168.1
     - 209.7
     - 18.1 MHz (12.1 %) at ss
   * - supply current (mA)
     - at most 1.5
     - 1.041
     - 1.042
     - 1.039
     - 0.458 mA at ss
   * - HD3, worst code (dBc)
     - at most -40
     - -56.5
     - -45.8 (code 0)
     - -61.8
     - 5.8 dB at ss, code 0
   * - HD3 at code 0, 40 mismatch samples (dBc)
     - at most -40
     -
     - -47.6 to -41.0
     - -65.3 to -57.8
     - 1.0 dB at ss, sample 5
   * - decoder and switch errors
     - 0
     - 0
     - 0
     - 0
     -

The output common mode is 0.665 V at tt, 0.622 V at ss and 0.704 V at ff,
and the tail node 0.367, 0.362 and 0.364 V. Under mismatch the output common
mode spreads with a sigma of 8.3 mV at ss (0.600 to 0.633 V) and 7.8 mV at ff
(0.683 to 0.714 V), and the differential output at zero input stays within
-25 to +35 mV.

HD3 is taken in the hd3 deck as the ratio of the third to the first Fourier
coefficient of the differential output over two settled periods. The same
waveform at ss, code 0 gave -45.83 dBc in the deck and -45.89 dBc from
ngspice's own ``fourier`` command (harmonic 3 at 0.50380 mV against
99.225 mV), run once by hand on the deck of that run. A run deck that you run by hand must read the kit's ngspice init, as signoff's
runs do: the run deck of ``signoff sim signoff/vga.toml hd3 --schematic
--corner ss --at code=0`` gave 0.622 V and -45.83 dBc under signoff and
0.616 V and -45.04 dBc when run by hand without the init.
On a stand-in block
with a known cubic term the deck agrees with the hand figure and with
``fourier`` within 0.5 dB (``tests/test_vga_benches.py``).

Operating point
~~~~~~~~~~~~~~~

The kit's res_xhigh_po model grows its resistance with the voltage across a
strip and turns negative past about 90 V, so the DC solver can settle on
states with nodes far beyond the rails. Newton's first try at tt, code 0 gave
the outputs 2.23 V apart with the tail node at -0.24 V, and gmin stepping
down to 1e-15 S or 1e-13 S gave such states in one of 80 mismatch samples.
Every deck therefore starts its search from a ``.nodeset`` at the state that
the start-up transient reaches at tt (the outputs, the source nodes, vcas,
vcmfb and the nodes of the common-mode loop), and checks the operating point
it finds before it measures: a run whose output common mode lies outside
0.55 to 0.9 V, or whose differential output exceeds 0.2 V at zero input,
exits with an error and gives no figure. A test plants a wrong ``.nodeset``
on a stand-in block with a false state and sees every bench fail.

Crossings
~~~~~~~~~

The ac, steps and hd3 benches were run once outside CI at the crossings of
``benches/vga/crossings.toml`` with ``signoff sim benches/vga/crossings.toml
BENCH --schematic --corner NAME``, at commit ba6628f.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at code 7 (dB)
     - steps (dB)
     - bandwidth (MHz)
     - supply (mA)
     - HD3, worst code (dBc)
   * - ss, -40 C, 1.14 V, high R and C
     - 15.59
     - 2.840 to 3.250
     - 162.5
     - 1.041
     - -51.1
   * - ff, 85 C, 1.14 V, low R and C
     - 13.72
     - 2.817 to 2.943
     - 228.7
     - 1.039
     - -46.2
   * - tt, high R and C
     - 15.25
     - 2.910 to 3.130
     - 164.7
     - 1.041
     - -55.5
   * - tt, low R and C
     - 15.10
     - 2.945 to 2.969
     - 208.2
     - 1.041
     - -57.8
   * - ss, 85 C, 1.14 V, low R and C
     - 14.12
     - 2.811 to 2.907
     - 210.6
     - 1.042
     - -51.3
   * - ff, -40 C, 1.26 V, high R and C
     - 16.04
     - 2.940 to 3.296
     - 165.0
     - 1.039
     - -60.8

The last two rows, transistors at one end with the passives at the other, were
run later from the same configuration, on the sized netlist of commit f19d0df
with the decks that check the hd3 output swing. Every crossing meets every
row. The tightest is the step at code 7 at ff, -40 C, 1.26 V with high
resistors and capacitors: 3.296 dB, 0.10 dB under its limit.

HD3 at code 0 with 40 mismatch samples at ff, 85 C, 1.14 V ranged from -49.2
to -41.7 dBc, every sample met, with the output common mode at 0.657 to
0.687 V. The same mismatch run met in every sample at the tt crossings (worst
-53.4 and -55.4 dBc) and at ss, 85 C with low passives (worst -49.1 dBc). At
ss, -40 C, 1.14 V, 2 of 40 samples settled in false states (the output common
mode at -0.36 V in one, the outputs 2.0 V apart in the other), and so did 1 of
40 at ff, -40 C, 1.26 V with high passives. The window check failed those
runs, so they gave no figure. A trial of the decks without vcmfb in the
``.nodeset`` found the working state of both samples and met in all 40
(worst -47.7 dBc), but let gmin stepping overflow the resistor model's
expression at ff, codes 1 and 2. The ``.nodeset`` stays as it is, and the
three samples are listed in the design review.
