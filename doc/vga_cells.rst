VGA cells
=========

The VGA's input stage is drawn as two xschem cells in design/vga/. The cell
``vga_pair`` holds the input pair M1 and M2. Their sources are separate nets
(s1 and s2) because the degeneration network sits between them. The cell
``vga_tail`` holds the two cascoded tail sinks (M5 under M7 and M6 under M8),
the mirror's bias diode M9 and its cascode replica M10. The sinks are mirrored
from M9 at 24:1, so 20 uA into ibias sets 0.48 mA per side. M10 keeps M9 at
the V_ds of the sinks, so the ratio holds. The cascode gate vcas will come
from a bias cell that is not built yet. The testbench holds it at an ideal
0.78 V until the hd3 bench of the assembled VGA chooses its value. The
resistor cells follow in the section "Degeneration and loads", and the MiM
capacitors in "Decoupling cell".

Ports
-----

.. list-table:: vga_pair
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - inp
     - input
     - gate of M1
   * - inn
     - input
     - gate of M2
   * - outp
     - output
     - drain of M2
   * - outn
     - output
     - drain of M1
   * - s1
     - inout
     - source of M1, tail side 1 and one end of the degeneration
   * - s2
     - inout
     - source of M2, tail side 2 and the other end of the degeneration
   * - vss
     - inout
     - bodies of M1 and M2

.. list-table:: vga_tail
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - s1
     - inout
     - drain of the cascode M7 (tail side 1)
   * - s2
     - inout
     - drain of the cascode M8 (tail side 2)
   * - vcas
     - input
     - gates of M7, M8 and M10
   * - ibias
     - input
     - drain of M10, gates of M5, M6 and M9 (20 uA in)
   * - vss
     - inout
     - sources of M5, M6 and M9, all bodies

Devices
-------

All devices are nfet_01v8_lvt with their bodies on vss. The schematics keep
the symbol's default ad, as, pd and ps expressions and draw each device with
nf = 1, because the fold count is chosen by the sizer.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - role
     - W (um)
     - L (um)
     - mult
     - total W (um)
   * - vga_pair
     - M1, M2
     - input pair
     - 100
     - 0.35
     - 1
     - 100
   * - vga_tail
     - M5, M6
     - tail sinks
     - 96
     - 1
     - 3
     - 288
   * - vga_tail
     - M7, M8
     - cascodes
     - 96
     - 0.5
     - 3
     - 288
   * - vga_tail
     - M9
     - mirror diode
     - 12
     - 1
     - 1
     - 12
   * - vga_tail
     - M10
     - cascode replica of M9
     - 12
     - 0.5
     - 1
     - 12

The project writes a device wider than 100 um as repeated instances of the
kit's device, which is why M5 to M8 are three 96 um instances. Note that the
combined models of the PDK did not show that limit in op_mult.sp. Their widest
nfet_01v8_lvt bin reaches 1010 um, and one 288 um instance carried 0.09 % more
drain current than three 96 um instances at the bias of M5 at tt.

The g_m, g_ds and I_d that ngspice reports for a device with mult = 3 are the
totals of its three instances. In op_mult.sp the g_m of three 96 um instances
is 3.000 times that of one. V_dsat, V_th and the terminal voltages are those
of one instance.

Operating point
---------------

Run the testbench from the project root with PDK_ROOT set:

.. code-block:: sh

   benches/vga/op_cells.sh

The script netlists both schematics with xschem into build/vga/, writes a
corner copy of benches/vga/op_cells.sp next to them, runs ngspice once per
corner with one thread, and prints one table. It also runs op_mult.sp at tt.
It exits non-zero when xschem or ngspice fails or a figure is missing from a
log. After the netlists exist, ``ngspice -b benches/vga/op_cells.sp`` runs the
deck alone at tt.

The testbench connects the pair to the tail at s1 and s2 and drives the cells
from ideal sources.

.. list-table::
   :header-rows: 1

   * - source
     - value
   * - vinp, vinn
     - 1.025 V
   * - voutp, voutn
     - 0.8 V, then 0.66 V for the second operating point
   * - vcas
     - 0.78 V
   * - ibias
     - 20 uA into ibias

A zero-volt source in series with each tail side reads the tail current. For
r_t, a 1 A AC current at 1 Hz is injected into s1 and r_t is taken as v(s1)
over the AC current in that series source. The series source carries the
tail's current alone, so the pair stays connected and the tail is measured at
its true operating point. The cells have no vdd, so only the process and the
temperature of a corner matter.

The figures below were printed by ``benches/vga/op_cells.sh`` with ngspice-45
and xschem 3.4.7, run with the kit's ngspice init (``set ngbehavior=hsa``)
after it was added to every bench. Without it, the ss and ff columns read up
to 1 % apart in g_ds (r_t 65.7 and 149.9 kOhm). They are taken at an output common mode of 0.8 V unless the
row names 0.66 V.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - M1 g_m
     - mS
     - 7.376
     - 6.553
     - 8.633
   * - M1 g_ds
     - uS
     - 146.35
     - 136.26
     - 162.06
   * - M1 V_dsat
     - V
     - 0.107
     - 0.130
     - 0.082
   * - M1 V_ds
     - V
     - 0.451
     - 0.454
     - 0.456
   * - M5 g_m
     - mS
     - 7.033
     - 6.233
     - 8.294
   * - M5 g_ds
     - uS
     - 259.79
     - 318.04
     - 246.53
   * - M5 V_dsat
     - V
     - 0.110
     - 0.131
     - 0.087
   * - M5 V_ds
     - V
     - 0.181
     - 0.184
     - 0.169
   * - M7 g_m
     - mS
     - 8.632
     - 7.618
     - 10.057
   * - M7 g_ds
     - uS
     - 375.16
     - 459.33
     - 335.79
   * - M7 V_dsat
     - V
     - 0.090
     - 0.107
     - 0.070
   * - M7 V_ds
     - V
     - 0.166
     - 0.160
     - 0.173
   * - M9 g_m
     - mS
     - 0.292
     - 0.258
     - 0.346
   * - M9 g_ds
     - uS
     - 10.03
     - 11.92
     - 9.71
   * - M9 V_dsat
     - V
     - 0.110
     - 0.130
     - 0.087
   * - M9 V_ds
     - V
     - 0.185
     - 0.189
     - 0.174
   * - M10 g_m
     - mS
     - 0.366
     - 0.325
     - 0.425
   * - M10 g_ds
     - uS
     - 6.20
     - 5.73
     - 6.88
   * - M10 V_dsat
     - V
     - 0.087
     - 0.103
     - 0.067
   * - M10 V_ds
     - V
     - 0.393
     - 0.388
     - 0.415
   * - tail node v(s1)
     - V
     - 0.348
     - 0.344
     - 0.343
   * - cascode source v(t1)
     - V
     - 0.181
     - 0.184
     - 0.170
   * - tail current per side
     - mA
     - 0.4833
     - 0.4857
     - 0.4802
   * - r_t at s1
     - kOhm
     - 109.6
     - 66.0
     - 148.5
   * - M1 V_ds - V_dsat
     - V
     - 0.344
     - 0.325
     - 0.374
   * - M1 V_ds - V_dsat, 0.66 V
     - V
     - 0.205
     - 0.185
     - 0.235
   * - M5 V_ds - V_dsat
     - V
     - 0.070
     - 0.053
     - 0.082
   * - M7 V_ds - V_dsat
     - V
     - 0.077
     - 0.053
     - 0.103

The two tail sides carry the same current to the printed digits. The script
also prints V_th, V_gs and I_d of each device.

Crossings
---------

The same deck was run once by hand at the crossings, with the ``.lib``
section and ``.temp`` changed in a copy under build/vga/ (the cells have no
vdd, so the supply of a crossing does not enter).

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - ss, -40 C
     - ff, 85 C
   * - tail node v(s1)
     - V
     - 0.297
     - 0.391
   * - tail current per side
     - mA
     - 0.4858
     - 0.4803
   * - r_t at s1
     - kOhm
     - 67.4
     - 129.3
   * - M1 V_ds - V_dsat, 0.66 V
     - V
     - 0.278
     - 0.142
   * - M5 V_ds - V_dsat
     - V
     - 0.038
     - 0.099
   * - M7 V_ds - V_dsat
     - V
     - 0.098
     - 0.058

Design targets
--------------

.. list-table::
   :header-rows: 1

   * - target
     - worst figure
     - result
   * - tail current 0.45 to 0.5 mA per side
     - 0.4802 mA (ff), 0.4858 mA (ss, -40 C)
     - met
   * - tail node at least 0.28 V
     - 0.297 V (ss, -40 C)
     - met
   * - r_t above 8 R_s/2 at code 0 (R_s = 10.06 kOhm, so 40 kOhm)
     - 66.0 kOhm (ss)
     - met
   * - M1 in saturation at 0.8 V out
     - V_ds - V_dsat = 0.325 V (ss)
     - met
   * - M1 in saturation at 0.66 V out
     - V_ds - V_dsat = 0.142 V (ff, 85 C)
     - met

Without M10 the same deck gave 0.4266 to 0.4366 mA per side, because M9 then
worked at its own V_gs of about 0.57 V while M5 sat at 0.15 V, so the 24:1
ratio was lost. With M10 and vcas at 0.735 V, M5 kept only 14 mV above
V_dsat at ss and r_t fell to 47 kOhm. At 0.78 V both stacked devices keep
53 mV at ss. The tail node at ss and -40 C holds only 17 mV above its
target, and that corner also leaves M5 with its least margin (38 mV).

Layout
------

``make all`` sizes both cells from design/vga/layout.toml and draws them into
build/gds/. The sizer prints one line per group.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - pattern
     - W_g (um)
     - M
     - N_F
     - W_d (um)
     - islands
   * - pair
     - M1, M2
     - ABBA
     - 50
     - 2
     - 4
     - 6.25
     - 4 of 8 fingers, each from source to source
   * - sink
     - M5, M6, M9
     - ABCBA
     - 12
     - 2
     - 1
     - 6
     - 1 of 98 fingers, M9 in the centre
   * - cascode
     - M7, M8, M10
     - ABCBA
     - 12
     - 2
     - 1
     - 6
     - 5, M10 in the centre

The sizer chose N_F for each named node within its budget and for the least
predicted area of the cell. The tail's budgets are the least capacitance plus
10 %, and it keeps N_F = 1 in both rows (t1 88.90 fF against a budget of
97.79 fF, s1 80.56 fF against 88.61 fF), because every other of its 240
combinations is larger. Its cascode row stays 38.4 um shorter than its sink
row, an empty corner of 19.2 um beside each end (review row F1). Within the
default budget the pair would take N_F = 4 (23.80 fF on outn against its
least of 23.69 fF) and shrink from 15.94 x 30.6 um (487.8 um2) to
31.06 x 11.85 um (368.1 um2), but its outputs would carry 31.9 and 31.8 fF of
wiring against 21.2 and 21.1 fF (review row F6). The bandwidth at ss keeps only
12 % of margin before the block's wiring, so design/vga/layout.toml gives the
pair ``budget_ff = 23.7``, which holds it at N_F = 1.

Each stack has a dummy gate at both ends at the active gate pitch (L plus
0.28 um). The dummy's gate is tied to its own outer diffusion, so LVS drops it
as shorted. Each row sits in a substrate tap ring of li1 on vss, and the nets
run on met2 tracks in a band above the pair's row and in two bands between the
two rows of the tail. Every port track is 0.28 um wide, so a via2 can land on
it when the block is routed.

``signoff run signoff/vga.toml -v`` passes drc (the kit's KLayout deck and
Magic's full rules), lvs and pex for both cells. The figures below are from
that run at commit bc796ab.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - drc
     - lvs
     - wiring capacitance (fF)
     - wiring_symmetry (%)
   * - vga_pair
     - 15.94 x 30.6
     - 487.8
     - no violation
     - 2 devices, 7 ports match
     - 96.2
     - 0.11
   * - vga_tail
     - 132.86 x 23.22
     - 3085.0
     - no violation
     - 14 devices, 5 ports match
     - 675.9
     - 0.07

Equal wiring of matched cells
-----------------------------

Both cells are common-centroid, and their two sides also see the same wiring.
The mirrored nets of a cell are the twins of its matched devices (the same pin
of two devices of equal width and length), so the pair mirrors inp onto inn,
outn onto outp and s1 onto s2, and the tail mirrors t1 onto t2 and s1 onto s2.
sizing.json lists them under ``mirrored``.

You can see the rules of the drawing in the pair. Its band of tracks reads,
from the row upwards, vss, outn, s1, inp, vss, inn, s2, outp, vss, so each
net of a pair lies at the same distance from the middle and has like
neighbours, and no two nets of a pair lie side by side.
Every riser crosses the whole band. A tap column with a met1 strap on vss
stands between every two islands, so each island of A B B A sees a tap on
both sides. The tail's sink row and cascode row are centred on one axis, and
t1 and t2, which both rows use, are joined at opposite sides of the cell.

The symmetry bench compares Magic's extraction of each cell pair by pair. For
every mirrored pair it compares the total wiring capacitance of the two nets,
and the coupling of one net to each third net with the coupling of its twin
to that net's twin, each in % of the larger total. It prints the worst as
``asym_pct``, which the row ``wiring_symmetry`` of signoff/vga.toml holds at
5 % or less. You can run it on its own:

.. code-block:: sh

   signoff extract signoff/vga.toml vga_pair vga_tail
   build/venv/bin/python -m doorstep check symmetry --sizing build/vga/sizing.json \
       --netlist build/extracted/vga_pair.spice

.. list-table:: Couplings of the signed-off cells before and after the repair, from Magic's extraction (tests/test_wiring_symmetry.py)
   :header-rows: 1

   * - cell
     - compared
     - at 4c619fd (fF)
     - at bc796ab (fF)
     - difference at bc796ab (% of the larger total)
   * - vga_pair
     - inp to vss against inn to vss
     - 2.842 against 1.155
     - 4.180 against 4.171
     - 0.07
   * - vga_pair
     - outn to inn against outp to inp
     - 1.681 against 0.060
     - 0.112 against 0.111
     - 0.00
   * - vga_pair
     - s1 total against s2 total
     - 31.915 against 29.120
     - 38.669 against 38.644
     - 0.06
   * - vga_tail
     - s1 to t2 against s2 to t1
     - 16.078 against 0.832
     - 1.844 against 1.819
     - 0.02

The repair costs area and capacitance. The pair grew from 424.3 to 487.8 um2
and the tail from 2,766.8 to 3,085.0 um2, mostly from the tap columns and the
second track of each unpaired net. The outputs of the pair now carry 21.2 fF
(outn) and 21.1 fF (outp) of wiring against 19.4 and 18.5 fF, and the source
nodes 38.7 and 38.6 fF against 31.9 and 29.1 fF, because of the body straps of
the columns and the longer risers. The pair's inputs couple 0.10 fF to each
other.

Some matched test cells of tests/cases cannot reach 5 %, and
signoff/stacks.toml holds each of them under a row of its own
(``wiring_symmetry_cs_pair`` and so on), which stays in signoff/pending.

.. list-table:: Matched test cells over the limit (signoff/stacks.toml at bc796ab)
   :header-rows: 1

   * - cell
     - asym_pct (%)
     - cause
   * - cs_pair
     - 45.1
     - The trail at N_F = 1 ends on d1 at both stack ends, so d1 carries both
       outer regions and their dummies. cs_pair_folded (N_F = 2) ends on s.
   * - chain_unfolded
     - 22.3
     - The trail ends on d2 at both stack ends. chain (N_F = 2) ends on s.
   * - cs_pair_folded
     - 6.2
     - The two gate straps lie at two heights, and the upper one lies beside
       the tap ring (inn to vss 1.62 fF against inp to vss 1.29 fF). A
       crossover of the straps needs a third strap level.

Limits of these figures
-----------------------

No mismatch samples were run. The cascode gate and the bias current are ideal sources, so
the figures do not include the tracking of a real bias cell. At ss the log
contains the kit model's warning that Eta0 is negative for the bin of the
cascodes (L = 0.5 um). It is a warning only, and the script does not treat
it as a failure.

Degeneration and loads
----------------------

The VGA's resistors are two cells of res_xhigh_po strips in design/vga/. The
degeneration network vga_degeneration holds the base branch and the seven
switched branches, each split into two equal halves: R\ *k*\ A from s1 to a\ *k*
and R\ *k*\ B from s2 to b\ *k*. The switch of each branch sits between a\ *k*
and b\ *k*, where the differential signal is zero, in the cell vga_switches
(see "Gain control" in "VGA design"), which is not drawn yet. The load cell
vga_loads holds the two loads R_L from vdd to outp and outn.

Both schematics are written by ``design/vga/make_resistor_cells.py``, one
res_xhigh_po_1p41 symbol for each half or load, with the length that gives
its value at tt and 27 C. The branch totals are those solved in "Gain
control" of "VGA design", and the loads those of the plan's
operating-point budget. The sizer turns each into parallel strips of at
least 5 squares.

Resistor ports
--------------

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - description
   * - vga_degeneration
     - s1, s2
     - the source nodes of the input pair
   * - vga_degeneration
     - a0 to a7, b0 to b7
     - the two ends of each branch's switch, 0 for the base branch
   * - vga_degeneration
     - vss
     - the body of the strips, the dummies and the tap ring
   * - vga_loads
     - outp, outn
     - the outputs
   * - vga_loads
     - vdd
     - the supply end of both loads
   * - vga_loads
     - vss
     - the body of the strips, the dummies and the tap ring

Resistor strips
---------------

Every strip is 1.41 um wide. The halves of the degeneration are drawn as a
mirror image: the row lists the branches from the left end to the axis
(branch 7 to branch 0), s1's halves stand left of the axis and s2's right of
it. The loads are interleaved as ABBABAAB, four strips each, which is its own
mirror image with outp and outn swapped. Each array has a dummy strip at
each end with both heads on vss. The figures are those that ``doorstep
size`` printed at commit 4f05353.

.. list-table::
   :header-rows: 1

   * - resistor
     - schematic value (ohm)
     - strips
     - strip length (um)
     - drawn value (ohm)
   * - R0A, R0B (base)
     - 5370.62
     - 2
     - 7.24
     - 5371.43
   * - R1A, R1B
     - 11739.89
     - 1
     - 7.915
     - 11739.89
   * - R2A, R2B
     - 7985.09
     - 2
     - 10.78
     - 7985.90
   * - R3A, R3B
     - 5333.69
     - 2
     - 7.19
     - 5334.50
   * - R4A, R4B
     - 3468.11
     - 4
     - 9.36
     - 3468.58
   * - R5A, R5B
     - 2162.35
     - 5
     - 7.285
     - 2161.86
   * - R6A, R6B
     - 1258.36
     - 9
     - 7.635
     - 1258.48
   * - R7A, R7B
     - 649.79
     - 17
     - 7.445
     - 649.74
   * - RLP, RLN
     - 4398.69
     - 4
     - 11.88
     - 4399.15

The least strip counts give 42 strips for each side of the degeneration, 84
in all. The plan's budget counted 92, with 3, 3, 6 and 18 strips for the
base branch and branches 3, 5 and 7, which would keep every strip at 7.3 um
or longer. One 1.41 um strip of exactly 5 squares (7.05 um) reads 10,462 ohm,
so the least counts are legal. Branch 1 keeps one strip per half, which is
the branch that the planted fault double_strip will lengthen once the VGA is
assembled.

Resistance after extraction
---------------------------

``benches/vga/resistor_values.py`` feeds 1 uA into every half and load, with
the other ends on ground, and reads the node voltage with ngspice at tt and
27 C, once on each netlist: the schematic that xschem writes, the sized
netlist (the LVS reference) and Magic's extraction from ``signoff extract``.
The figures below are from its run on the cells of commit 4f05353. The
extraction reads every strip at its drawn length (7.24 um for the base
branch, for example), and LVS matched the same devices.

.. list-table::
   :header-rows: 1

   * - node
     - schematic (ohm)
     - sized (ohm)
     - extracted (ohm)
     - largest error (%)
   * - a0, b0
     - 5370.62
     - 5371.43
     - 5371.41
     - 0.015
   * - a1, b1
     - 11739.89
     - 11739.89
     - 11739.82
     - 0.001
   * - a2, b2
     - 7985.09
     - 7985.90
     - 7985.87
     - 0.010
   * - a3, b3
     - 5333.69
     - 5334.50
     - 5334.48
     - 0.015
   * - a4, b4
     - 3468.11
     - 3468.58
     - 3468.57
     - 0.014
   * - a5, b5
     - 2162.35
     - 2161.86
     - 2161.86
     - 0.022
   * - a6, b6
     - 1258.36
     - 1258.48
     - 1258.48
     - 0.009
   * - a7, b7
     - 649.79
     - 649.74
     - 649.74
     - 0.007
   * - outp, outn
     - 4398.68
     - 4399.15
     - 4399.14
     - 0.011

Every difference comes from the 5 nm grid of the strip lengths. The bench
exits non-zero where any figure is more than 1 % off its schematic value.

Resistor layout
---------------

``signoff run signoff/vga.toml --only drc,lvs,pex,spec`` at commit 4f05353
passed drc (the kit's KLayout deck and Magic's full rules), lvs (84 strips
and 19 ports) and pex for the degeneration, and drc, lvs and pex for the
loads. The degeneration is 163.77 x 19.92 um (3,262.3 um2) and the loads
20.13 x 20.6 um (414.7 um2), each predicted exactly by its footprint from the
rules. The symmetry bench read 0.69 % for the degeneration (a1 and b1
coupled 1.094 fF against 1.083 fF to vss, s1 and s2 at 48.304 fF each) and
0.13 % for the loads (outp 8.149 fF against outn 8.139 fF).

The bottom band of the degeneration needs only two rows of tracks for its
seventeen nets, because the halves' risers do not overlap: a0 to a7 and b0
to b7 share one row at mirror-image places, and vss has the other.

Limits of the resistor figures
------------------------------

The values are taken at tt and 27 C, with no mismatch and no wire
resistance (the cells are extracted with parasitics = "c").

Decoupling cell
---------------

The cell ``vga_mim`` holds two cap_mim_m3_1 capacitors that hold the VGA's
two bias lines against the signal. C1 decouples the cascode gate vcas to
vss, and C2 decouples vcmfb to vdd. vcmfb is the gate line of the
pfet_01v8_lvt current sources, which the common-mode loop drives. Each
capacitor's top plate (c0, capm under met4) is on the bias line and its
bottom plate (c1, met3) on the supply. The bias line is the higher-impedance
node, and the bottom plate carries the larger coupling to the substrate
(9.2 fF on vss and 5.2 fF on vdd in the extraction, against 2.4 fF on vcas
and 1.6 fF on vcmfb), which then lands on a supply. vcas is decoupled to vss
because the cascodes' gate voltage counts from vss. vcmfb is decoupled to
vdd, the sources of the PMOS devices, so that ripple on vdd above the loop's
bandwidth moves gate and source together and leaves the PMOS current
unchanged.

The schematic is written by ``design/vga/make_mim_cell.py`` from the groups
of layout.toml, with the sides that the sizer chooses, so that it agrees
with the sized netlist.

.. list-table:: vga_mim
   :header-rows: 1

   * - port
     - direction
     - connects to
   * - vcas
     - input
     - top plate of C1, the cascode gate line
   * - vcmfb
     - input
     - top plate of C2, the gate line of the PMOS current sources
   * - vdd
     - inout
     - bottom plate of C2
   * - vss
     - inout
     - bottom plate of C1

Values
~~~~~~

vcas comes from a diode-connected nfet_01v8_lvt fed from the bias input, so
the line's impedance is about 1/g_m of that diode. At 20 uA and the 0.25 to
0.3 V of overdrive that a 0.7 V gate leaves over the lvt threshold, g_m/I_D
is about 7 /V and 1/g_m about 7 kOhm. This is an estimate until the bias
cell is drawn. With 1 pF the line's corner lies at 1/(2 pi 7 kOhm 1 pF),
about 23 MHz, a factor 6.6 under the 150 MHz band edge, so a kick from the
tail nodes at 150 MHz reaches vcas about 16 dB weaker than without the
capacitor. The cascodes' own gate capacitance (about 1.6 pF) does not do
this, because it ends on their sources t1 and t2, which move with the
signal's common mode.

The common-mode loop sets its dominant pole at the PMOS gate. In the plan's
sketch it reached unity gain at 31 to 64 MHz with 83 to 92 degrees of phase
margin over the corners, with about 2.1 pF of gate capacitance on vcmfb
(2/3 W L C_ox of two 192 um / 1 um devices at about 8.2 fF/um2). C2 adds
0.5 pF to that pole only, so the unity-gain frequency falls by 2.1/2.6 to
about 25 to 52 MHz and the phase margin can only rise, which leaves room for
the wiring that the assembled block adds at the loop's other nodes. The
differential signal does not load vcmfb, because outp and outn couple onto
the shared gate line in opposite phase.

Both values cost area against the block's 12,000 um2. The plan's cells come
to about 9,220 um2 with the loop, and vga_mim adds 787 um2, which leaves
about 2,000 um2 for the channels. C2 is drawn twice as tall as wide, so that
both plates stand at one height and the cell wastes no corner.

Sides and values
~~~~~~~~~~~~~~~~

layout.toml gives each capacitor its value in F and an aspect ratio (Y/X),
from which the sizer takes X by Eq. 34 and Y by Eq. 33 on the 5 nm grid.
The kit's model at tt is C = C_A (X + d)(Y + d) + 2 C_P (X + Y + 2d) with
C_A = 2.00 fF/um2, C_P = 0.19 fF/um and d = -0.025 um, read from the kit's
ngspice library, and the side limits 2.00 to 30.0 um from Magic's device
defaults. The sides and drawn values are those that ``make size`` printed
at commit ddc5c42, the ngspice figures come from
``tests/test_mim.py::test_drawn_value_against_ngspice`` (an AC run at 1 MHz
and tt, once with the kit's ngspice library, which the sizer reads, and once
with its combined library, which the benches use), and the extracted
figures from ``signoff extract signoff/vga.toml vga_mim``.

.. list-table::
   :header-rows: 1

   * - capacitor
     - value (pF)
     - aspect ratio
     - X x Y (um)
     - plate area (um2)
     - drawn (fF)
     - ngspice library (fF)
     - combined library (fF)
     - wiring beside it (fF)
   * - C1, vcas to vss
     - 1.0
     - 1
     - 22.195 x 22.2
     - 492.7
     - 1000.091
     - 1000.091
     - 998.822
     - 42.11
   * - C2, vcmfb to vdd
     - 0.5
     - 2
     - 11.055 x 22.12
     - 244.5
     - 500.003
     - 500.003
     - 499.071
     - 21.06

The drawn value and the kit's ngspice library agree exactly, because both
evaluate the same expression. The combined library models the MiM as C_A
(X + 0.15 um)(Y + 0.15 um) with no perimeter term, which reads 0.13 % and
0.19 % less here and at most 0.7 % less on any allowed plate (2 x 30 um).
Rounding both sides to the grid leaves at most half a grid step of Y, which
is under 0.13 % of C on every allowed plate.

Magic's extraction adds about 0.47 fF per um of top-plate edge between the
two plates beside the device, 4.2 % of each value, on top of the model's own
perimeter term. A decoupling capacitor takes it as margin. A matched MiM
would have to count it, and that is listed as ``plan:sizer:mim_fringe``.

Decoupling layout
~~~~~~~~~~~~~~~~~

Each capacitor is a capm top plate with a met3 bottom plate 0.14 um beyond
it on every side (capm.3), a via3 array of 0.2 um cuts at a 0.4 um pitch at
least 0.14 um inside the top plate (capm.4), and a met4 plate 0.065 um
beyond the array (m4.3). The bottom plates stand 1.2 um apart (capm.2b). The
top plate's net is labelled on met4 and the bottom plate's on the met3
margin, where no capm lies over it.

``signoff run signoff/vga.toml`` at commit ddc5c42 passed drc (the kit's
KLayout deck and Magic's full rules), lvs (2 devices and 4 ports) and pex
(83.63 fF of wiring) for vga_mim. The cell is 35.01 x 22.48 um
(787.02 um2), and the prediction bench found it equal to its footprint from
the rules (0.00 %).

Magic extracts the top plate as the first terminal, so c0 is the top plate
and c1 the bottom plate in every netlist, and it reads the horizontal side
as w and the vertical side as l, as the sizer writes them. The symmetry and
dummies benches leave vga_mim out, because it has no mirrored pair and no
stack or array with ends.


Wires
-----

Every current-carrying net of a cell is drawn at least as wide, and with at
least as many cuts, as its current needs by the DC limits of the kit's
technology LEF. The currents come from ``benches/vga/op_wires.sp``, an
operating point of the sized netlist at tt (27 C), ss (85 C) and ff (-40 C),
and the largest of the three is used. The 20 uA bias and the 24:1 mirror set
almost every current, so the corners differ by less than 1 %. The
degeneration carries no DC in the balanced bench and vga_mim none at all.

A met2 track carries its net's whole current, a riser and its mcon and via1
cuts one diffusion region or strip head, and a met1 joint between the two rows
of the tail what one row draws from the net, with a width and cut count of its
own. In the tail, t1 and t2 cross between the rows whole (0.48 mA) but rise
only 0.02 mA in any riser. Their joints therefore take 0.175 um of met1 and
two via1 cuts at each crossing, drawn as two columns in a joint 0.58 um wide,
while their risers take one cut and their tracks stay at the 0.26 um rule
width. The vss trunk is 0.355 um wide for its 0.98 mA. With its wires the tail
is 133.5 x 23.52 um (3139.9 um2) against 132.86 x 23.22 um (3085.0 um2)
without them. While the joints took the figures of the risers, every t1 and t2
crossing had two cuts and their tracks were 0.58 um wide, which made the tail
132.86 x 24.8 um (3294.9 um2). The other cells kept their size, because their
figures lie under the rule widths. li1 and licon have no limit in the LEF and
are not checked.

The table below was printed by ``build/venv/bin/python
benches/vga/wire_table.py`` after ``make all`` at the commit that gave the
joints their own figures. Each entry gives the narrowest drawn segment, or the
fewest cuts in one array, against the figure, and the two joint columns give
the joints of the tail's nets that both rows use. ``doorstep check wires``
found no error, and ``signoff run signoff/vga.toml`` passed the wires row on
the same drawing.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - current (mA)
     - corner
     - met1 drawn / needed
     - met2 drawn / needed
     - mcon drawn / needed
     - via drawn / needed
     - met1 joints drawn / needed
     - via joints drawn / needed
   * - vga_pair
     - outp
     - 0.4800
     - ss
     - 0.26 / 0.09
     - 0.28 / 0.175
     - 70 / 1
     - 1 / 1
     - --
     - --
   * - vga_pair
     - outn
     - 0.4800
     - ss
     - 0.26 / 0.09
     - 0.28 / 0.175
     - 70 / 1
     - 1 / 1
     - --
     - --
   * - vga_pair
     - s1
     - 0.4800
     - ss
     - 0.26 / 0.045
     - 0.28 / 0.175
     - 70 / 1
     - 1 / 1
     - --
     - --
   * - vga_pair
     - s2
     - 0.4800
     - ss
     - 0.26 / 0.045
     - 0.28 / 0.175
     - 70 / 1
     - 1 / 1
     - --
     - --
   * - vga_tail
     - s1
     - 0.4800
     - ss
     - 0.26 / 0.01
     - 0.28 / 0.175
     - 17 / 1
     - 1 / 1
     - --
     - --
   * - vga_tail
     - s2
     - 0.4800
     - ss
     - 0.26 / 0.01
     - 0.28 / 0.175
     - 17 / 1
     - 1 / 1
     - --
     - --
   * - vga_tail
     - ibias
     - 0.0200
     - tt
     - 0.26 / 0.01
     - 0.28 / 0.01
     - 17 / 1
     - 1 / 1
     - 0.26 / 0.01
     - 1 / 1
   * - vga_tail
     - vss
     - 0.9800
     - ss
     - 0.26 / 0.01
     - 0.355 / 0.355
     - 17 / 1
     - 1 / 1
     - 0.26 / 0.005
     - 1 / 1
   * - vga_tail
     - t1
     - 0.4800
     - ss
     - 0.26 / 0.01
     - 0.26 / 0.175
     - 17 / 1
     - 1 / 1
     - 0.58 / 0.175
     - 2 / 2
   * - vga_tail
     - t2
     - 0.4800
     - ss
     - 0.26 / 0.01
     - 0.26 / 0.175
     - 17 / 1
     - 1 / 1
     - 0.58 / 0.175
     - 2 / 2
   * - vga_tail
     - t0
     - 0.0200
     - ff
     - 0.26 / 0.01
     - 0.26 / 0.01
     - 17 / 1
     - 1 / 1
     - 0.26 / 0.01
     - 1 / 1
   * - vga_loads
     - outp
     - 0.1200
     - ss
     - 0.26 / 0.015
     - 0.28 / 0.045
     - 20 / 1
     - 1 / 1
     - --
     - --
   * - vga_loads
     - outn
     - 0.1200
     - ss
     - 0.26 / 0.015
     - 0.28 / 0.045
     - 20 / 1
     - 1 / 1
     - --
     - --
   * - vga_loads
     - vdd
     - 0.2400
     - ss
     - 0.26 / 0.015
     - 0.28 / 0.09
     - 20 / 1
     - 1 / 1
     - --
     - --
