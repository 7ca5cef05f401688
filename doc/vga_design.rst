VGA design
==========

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
