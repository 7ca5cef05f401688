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
