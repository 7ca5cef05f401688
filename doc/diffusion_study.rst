Diffusion study
===============

The sizer predicts the AD, AS, PD and PS of every device and every dummy gate
of a cell and writes them into sizing.json. The diffusion bench compares these
predictions, node by node, with the netlist that Magic extracts from the drawn
cell, and prints the largest error as ``error_pct``, which the specification's
row ``diffusion_prediction`` bounds.

Magic's convention
------------------

The figures below were read from the netlists that Magic 8.3.629 writes through
``signoff extract``. They were produced with these commands:

.. code-block:: sh

   make all
   signoff extract signoff/vga.toml vga_pair vga_tail
   make stacks
   signoff extract signoff/stacks.toml stack_free stack_dummies stack_odd \
       stack_single stack_six stack_pfet stack_loads stack_moscap stack_follower
   signoff extract signoff/stacks.toml cs_pair mirror chain chain_unfolded \
       degenerated mirror331 cs_pair_folded nand2_stack random_02 random_03 \
       random_04 random_06 random_08 random_11 random_13 random_14 random_15 \
       random_16 random_18 random_19 random_20 control_block source_ammeter \
       amp_defaults param_after_ends hierarchy case_nets

Every extracted netlist is written to build/extracted/CELL.spice, with one
device line per finger.

Shared regions
~~~~~~~~~~~~~~

A region between two gates is split half and half between the two fingers
beside it, and its perimeter counts every edge, both gate edges included. In
cs_pair (1 um fingers, K_i = 0.28 um) every active finger has ``ad=0.14 pd=1.28``
on each inner side, which is half of 1 x 0.28 um2 and half of 2 x 1 + 2 x 0.28 um.
In vga_pair (25 um fingers) an inner side has ``ad=3.5 pd=25.28``.

An end region without a dummy gate belongs whole to its finger, with its full
perimeter. In random_02 (pfet_01v8_lvt, 1.5 um fingers, two contact columns at
each end, K_e = 0.625 um) the end side of X0 has ``ad=0.9375 pd=4.25``, which is
1.5 x 0.625 um2 and 2 x 1.5 + 2 x 0.625 um.

The test stacks of tests/cases/layouts/test_stacks.toml draw two contact
columns in every end region, so their K_e is 0.625 um against a K_i of
0.28 um, and they show the convention with the two lengths apart. In
stack_free (1 um fingers, no dummies) each end finger of M1 has
``ad=0.625 pd=3.25`` on d1, which is 1 x 0.625 um2 and 2 x 1 + 2 x 0.625 um,
while each inner side has ``ad=0.14 pd=1.28``. The lone 0.42 um device of
stack_single has ``ad=as=0.2625 pd=ps=2.09`` (0.42 x 0.625 um2 and
2 x 0.42 + 2 x 0.625 um). In stack_pfet (0.75 um fingers) the dummy that keeps its
end region reads ``ad=0.46875 pd=2.75`` (0.75 x 0.625 um2 and
2 x 0.75 + 2 x 0.625 um).

The sizer predicts in this convention (scenarios 2 and 4 of the fold-count
equations), so you compare the predicted and the extracted figures directly.

Drain and source
~~~~~~~~~~~~~~~~

Magic chooses the drain and the source of each finger on its own. Two fingers
of M1 in cs_pair come out as ``X2 d1 inp s`` and ``X3 s inp d1``, and every cell
of signoff/stacks.toml has at least one device whose fingers face both ways.
The bench therefore compares a node's figure, which is the sum over every
terminal that touches it, and never an AD against an AS.

Shorted dummies
~~~~~~~~~~~~~~~

A device whose drain, gate and source are one net is a shorted dummy. Magic
gives it only one of its two regions (either its end region or its half of the
inner region) on ``ad`` and ``pd``. On ``as`` and ``ps`` exactly one shorted
dummy of the node carries the node's whole area and perimeter, and every other
one carries 0. In cs_pair the node d1 reads as follows.

.. list-table:: d1 of cs_pair in Magic's netlist
   :header-rows: 1

   * - line
     - ad (um2)
     - pd (um)
     - as (um2)
     - ps (um)
   * - ``X1 d1 d1 d1``
     - 0.265
     - 2.53
     - 1.09
     - 10.18
   * - ``X4 d1 d1 d1``
     - 0.14
     - 1.28
     - 0
     - 0

The node holds 1.09 um2 (two inner sides of M1 at 0.14 um2 and two dummies at
0.265 + 0.14 um2), but the own shares in the netlist add up to 0.685 um2. X1 has
lost its inner half and X4 its end region. A sum over the extracted figures
would count such a node almost twice (s1 of vga_pair sums to 88.75 um2 against
54.5 um2), so the bench reads the total from the one terminal that carries it.

This holds on every node with shorted dummies in the 27 case cells of
signoff/stacks.toml that were drawn before the test stacks, and in vga_pair
and vga_tail. The test stacks were checked by the bench only. A MOS capacitor (stack_moscap,
drain and source on bot) is read the same way, because Magic gives any device
whose drain and source are one net a single diffusion terminal. The bench
therefore takes every such device as shorted, dummy or not. Each node has exactly one
carrier, every other empty terminal is 0, and every dummy has lost exactly one
of its two regions. The carrier is sometimes the dummy that kept its end region
(X1 of cs_pair) and sometimes the one that kept its inner half (X15 on t0 of
vga_tail).

Totals per diffusion type
~~~~~~~~~~~~~~~~~~~~~~~~~

The carried total covers one diffusion type only, because Magic keeps a node's
area per resistance class (``*ndiff``, ``*pdiff``, ``*mvndiff``). In hierarchy
the net mid touches the n-diffusion of M1_X1, M3 and two dummies and the
p-diffusion of M2_X1. The dummy X3 carries 2.74 um2 and 22.74 um, which is the
n-diffusion alone, while the 0.56 um2 of p-diffusion stay on the two PMOS
fingers as their own shares. The bench therefore treats the n-diffusion and the
p-diffusion of one net as two nodes.

Magic counts tap diffusion in the same class, n-tap with n-diffusion and p-tap
with p-diffusion, so the tap ring of a row joins the total of every node of the
other polarity on the row's body net. In stack_follower the NMOS follower ends
on vdd with its dummies, beside a PMOS row whose n-tap ring is on vdd, and the
total of vdd (n-diffusion) reads 5.63 um2 and 42.18 um, of which the ring is
3.82 um2 and 30.56 um. The sizer predicts each row's ring from the same rule
lengths as the footprint and adds it to such a node.

The diffusion bench
-------------------

Run the bench on a sizing file and an extracted netlist:

.. code-block:: sh

   build/venv/bin/python -m doorstep check diffusion --sizing build/vga/sizing.json \
       --netlist build/extracted/vga_pair.spice

``--sizing`` can be given several times. signoff runs the same command as the
bench ``diffusion`` of signoff/vga.toml, with the netlist of both VGA cells in
``$SIGNOFF_NETLIST``.

For every node (a net and a diffusion type) the bench compares these figures.

.. list-table:: Compared figures
   :header-rows: 1

   * - figure
     - Magic
     - prediction
   * - active area and perimeter, every node
     - sum over the terminals of the devices that are not shorted
     - sum of ad and pd on the drain net and as and ps on the source net of
       the devices that are not shorted
   * - total area and perimeter, nodes with a shorted device
     - the largest terminal figure on the node, which must be at least the sum
       of every other one
     - sum over every device, dummy gates included

Devices are matched by model, gate net, drain and source nets, body net and
length, and their total width and finger count must agree. The bench fails
without printing ``error_pct`` on a device or node found on one side only, a
width or finger count that differs, a total that it cannot read, a figure where
Magic has 0 and the prediction does not, a cell of the netlist that no sizing
file predicts, a cell predicted in two sizing files, and a missing or garbled
file. A cell that a sizing file predicts and the netlist does not hold is named
in a line of its own and not compared.

Results
~~~~~~~

``signoff run signoff/stacks.toml`` runs the bench once on the netlist of all
36 cells and gave ``error_pct`` 0.0001 % (the run of commit a225f2d). The
table below gives every node of the test stacks and of the VGA cells, from the
printed lines of the bench on each cell's own netlist (``signoff extract``
above, then ``doorstep check diffusion --sizing build/stacks/test_stacks/sizing.json
--netlist build/extracted/CELL.spice``, and ``--sizing build/vga/sizing.json``
for the VGA cells). Areas are in um2 and perimeters in um. A total is compared
only on a node with shorted dummies.

==============  ===========  ========  ======  ========  ======  =======  ======  =======  ======  =======
cell            node         active A  Magic   active P  Magic   total A  Magic   total P  Magic   error %
==============  ===========  ========  ======  ========  ======  =======  ======  =======  ======  =======
stack_free      d1           1.25      1.25    6.5       6.5     -        -       -        -       0.00
stack_free      d2           0.28      0.28    2.56      2.56    -        -       -        -       0.00
stack_free      s            0.56      0.56    5.12      5.12    -        -       -        -       0.00
stack_dummies   d1           0.28      0.28    3.12      3.12    -        -       -        -       0.00
stack_dummies   d2           0.28      0.28    3.12      3.12    -        -       -        -       0.00
stack_dummies   vss          0.56      0.56    6.24      6.24    1.325    1.325   12.3     12.3    0.00
stack_odd       a            0.168     0.168   1.76      1.76    1.086    1.086   8.42     8.42    0.00
stack_odd       b            0.168     0.168   1.76      1.76    -        -       -        -       0.00
stack_odd       c            0.168     0.168   1.76      1.76    -        -       -        -       0.00
stack_odd       x            0.504     0.504   5.28      5.28    -        -       -        -       0.00
stack_single    out          0.2625    0.2625  2.09      2.09    -        -       -        -       0.00
stack_single    vss          0.2625    0.2625  2.09      2.09    -        -       -        -       0.00
stack_six       d1           0.28      0.28    2.56      2.56    -        -       -        -       0.00
stack_six       d2           0.28      0.28    2.56      2.56    -        -       -        -       0.00
stack_six       d3           0.28      0.28    2.56      2.56    -        -       -        -       0.00
stack_six       vss          0.84      0.84    7.68      7.68    2.37     2.37    16.74    16.74   0.00
stack_pfet      d1           0.42      0.42    4.12      4.12    -        -       -        -       0.00
stack_pfet      d2           0.42      0.42    4.12      4.12    -        -       -        -       0.00
stack_pfet      vdd          0.84      0.84    8.24      8.24    1.9875   1.9875  15.8     15.8    0.00
stack_loads     outn         0.28      0.28    3.12      3.12    -        -       -        -       0.00
stack_loads     outp         0.28      0.28    3.12      3.12    -        -       -        -       0.00
stack_loads     vdd          0.56      0.56    6.24      6.24    1.325    1.325   12.3     12.3    0.00
stack_moscap    bot          0         0       0         0       1.885    1.885   18.54    18.54   0.00
stack_follower  out          0.56      0.56    5.12      5.12    -        -       -        -       0.00
stack_follower  pout         0.28      0.28    2.56      2.56    -        -       -        -       0.00
stack_follower  vdd (ndiff)  0.28      0.28    2.56      2.56    5.63     5.63    42.18    42.18   0.00
stack_follower  vdd (pdiff)  0.28      0.28    2.56      2.56    1.81     1.81    11.62    11.62   0.00
stack_follower  vss          0.28      0.28    2.56      2.56    1.81     1.81    11.62    11.62   0.00
vga_pair        outn         14        14      101.12    101.12  -        -       -        -       0.00
vga_pair        outp         14        14      101.12    101.12  -        -       -        -       0.00
vga_pair        s1           14        14      101.12    101.12  54.5     54.5    404.36   404.36  0.00
vga_pair        s2           14        14      101.12    101.12  54.5     54.5    404.36   404.36  0.00
vga_tail        ibias        1.68      1.68    12.56     12.56   -        -       -        -       0.00
vga_tail        s1           40.32     40.32   301.44    301.44  -        -       -        -       0.00
vga_tail        s2           40.32     40.32   301.44    301.44  -        -       -        -       0.00
vga_tail        t0           3.36      3.36    25.12     25.12   8.22     8.22    62.74    62.74   0.00
vga_tail        t1           80.64     80.64   602.88    602.88  90.36    90.36   678.12   678.12  0.00
vga_tail        t2           80.64     80.64   602.88    602.88  90.36    90.36   678.12   678.12  0.00
vga_tail        vss          82.32     82.32   615.44    615.44  87.18    87.18   653.06   653.06  0.00
==============  ===========  ========  ======  ========  ======  =======  ======  =======  ======  =======

The bench was also run by hand on every cell of signoff/stacks.toml, with the
extracted netlist of each cell and the sizing file of its layout file
(build/stacks/CASE/sizing.json), and on the VGA cells by ``signoff run
signoff/vga.toml``. Every cell prints ``error_pct = 0.0001`` or less, which is
the rounding of Magic's figures (404.35999 um for 404.36 um). The bench rounds
the printed error up, so an error just past the limit never prints under it.

.. list-table:: Largest error per cell
   :header-rows: 1

   * - cells
     - sizing file
     - error_pct
   * - vga_pair, vga_tail
     - build/vga/sizing.json
     - 0.0001
   * - cs_pair, mirror, chain, chain_unfolded, degenerated, mirror331,
       cs_pair_folded, nand2_stack
     - build/stacks/trails/sizing.json
     - 0.0001 (nand2_stack 0.0000)
   * - random_02 to random_20 (13 cells)
     - build/stacks/random_accepted/sizing.json
     - 0.0001 (random_04, random_18, random_19 and random_20 0.0000)
   * - control_block, source_ammeter, amp_defaults, param_after_ends,
       hierarchy
     - build/stacks/xschem_cells/sizing.json
     - 0.0001
   * - case_nets
     - build/stacks/xschem_testbenches/sizing.json
     - 0.0001
   * - stack_free, stack_dummies, stack_odd, stack_single, stack_six,
       stack_pfet, stack_loads, stack_moscap, stack_follower
     - build/stacks/test_stacks/sizing.json
     - 0.0001 or less

Note that amp_defaults is predicted in both xschem_cells and
xschem_testbenches, and the two are different cells. The bench of
signoff/stacks.toml therefore takes only case_nets from the testbench case
(``--sizing build/stacks/xschem_testbenches/sizing.json:case_nets``).

The swapped_constants fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/swapped_constants.patch exchanges K_i and K_e in
``predict.constants``, which every prediction of capacitance, AD, AS, PD, PS
and area takes and the drawing never reads. In the fault run of
``signoff run signoff/stacks.toml`` (commit a225f2d) the diffusion bench
printed 123.2 % on the patched copy, so spec:diffusion_prediction caught it. On
the VGA cells alone the exchange would hardly show, because one end column
gives K_e = 0.265 um against K_i = 0.28 um.

The fold count
--------------

For a named node the sizer evaluates Eqs. 7 to 9 for every admissible N_F and
for the node inside the trail or at its ends. It reports the least, and it
draws the choice that gives the cell its least predicted area within the
node's budget (the least plus 10 % unless layout.toml gives one). Two figures
decide the least at the kit's lengths.

- Inside the trail a node has D M N_F / 2 internal regions. Their area and
  gate edges add up to the same figure at every N_F, while each region adds
  2 K_i of field-side perimeter, so the capacitance grows slowly with N_F.
- At the ends of a closed trail the node has one internal region fewer and
  two external regions more (with dummies, two more internal regions and the
  dummies' outer regions), which always costs more than the inside at
  K_e = 0.265 um or 0.625 um.

So a named node that can lie inside its trail has its least there, at
N_F = 1 unless its twins ask for more (see below), and every further fold
adds only a little. The budget therefore admits most fold counts with the
node inside, and the cell's area picks among them: the VGA's input pair would
take N_F = 4 for 23.80 fF against its least of 23.69 fF, but its budget in
design/vga/layout.toml holds it at N_F = 1, because the folded pair adds about
10.7 fF of wiring on each output. More folds lower the capacitance where the
node must end the trail. The MOS capacitor stack_moscap has only the net bot, which
starts and ends its trail, and the sizer takes N_F = 8. Its eight 0.5 um
fingers give bot 4.35 fF against 13.44 fF for one 4 um finger, because the
end regions and the dummies' outer regions shrink with W_d while the inner
regions add only their short sides. The test
``tests/test_capacitance.py::test_more_folds_win_an_open_end`` shows the same
for an open trail with made-up widths.

In a common-centroid group the named node has twins, the nets that the same
pin of every matched pair swaps with it (outp for outn in a pair of loads),
and a pair is only as good as its worse side. The least and the budget
therefore hold the worse side of the node and its twins. The PMOS loads of
stack_loads take N_F = 2. At N_F = 1 every mirror-symmetric trail of such a
pair ends on one output (BAAB puts outp at both ends with both dummies), while
at N_F = 2 the stack ends on the shared net and both outputs have two inner
regions. A diode-connected device's drain is no twin, so the mirrors take
N_F = 1 with the output inside and the diode's drain at the stack ends. At made-up lengths of K_i = 0.5 um and
K_e = 0.1 um without dummies the ends win, and
``tests/test_fold_choice.py::test_ends_win_at_made_up_lengths`` checks that the
sizer's least is then there.

The table was printed by
``PYTHONPATH=. build/venv/bin/python benches/stacks/node_capacitance.py`` at
commit f19d0df. C_A, C_P and the gate-edge C_P are taken at tt and at each
group's bias (0.7, 0.18 and 0.35 V for the VGA groups, 0 V elsewhere). The
saving is the node's capacitance at the ends of a trail at N_F = 1 less the
drawn one. "footprint" marks an N_F that the cell's search chose within the
budget. The chain and cs_pair_folded keep the N_F that their layout.toml
sets, and the sizer places the named node for the least capacitance at that
N_F.

=======================  ====  ===  ===========  ========  =================  ======================  ========  ============
group                    node  N_F  from         drawn fF  N_F = 1 inside fF  N_F = 1 at the ends fF  saved fF  least
=======================  ====  ===  ===========  ========  =================  ======================  ========  ============
vga_pair.pair            outn  1    footprint    23.69     23.69              85.78                   62.09     1 inner
vga_tail.sink            t1    1    footprint    88.9      88.9               98.37                   9.469     1 inner
vga_tail.cascode         s1    1    footprint    80.56     80.56              97.88                   17.32     1 inner
stack_free.pair          s     1    footprint    1.432     1.432              2.733                   1.301     1 inner
stack_dummies.mirror     d2    1    footprint    0.7159    0.7159             3.449                   2.733     1 inner
stack_odd.star           x     1    footprint    1.31      1.31               2.99                    1.679     1 inner
stack_single.M1          out   1    footprint    0.447     -                  0.447                   0         1 open_end
stack_six.sinks          d1    1    footprint    0.7159    0.7159             3.449                   2.733     1 inner
stack_pfet.mirror        d2    1    footprint    1.096     1.096              4.863                   3.767     1 inner
stack_loads.loads        outn  2    footprint    0.799     0.7475             3.353                   2.554     1 inner
stack_moscap.cap         bot   8    footprint    4.352     -                  13.44                   9.092     8 closed_end
stack_follower.follower  out   1    footprint    0.7159    0.7159             3.449                   2.733     1 inner
stack_follower.sink      out   1    footprint    0.7159    0.7159             3.449                   2.733     1 inner
stack_follower.load      pout  2    footprint    0.799     0.7475             3.353                   2.554     1 inner
cs_pair.pair             s     1    footprint    1.432     1.432              3.247                   1.815     1 inner
mirror.mirror            d2    1    footprint    0.7159    0.7159             2.531                   1.815     1 inner
chain.chain              d1    2    layout.toml  104.8     104.7              192.9                   88.14     1 inner
chain_unfolded.chain     d1    1    layout.toml  104.7     104.7              192.9                   88.19     1 inner
degenerated.pair         d1    1    footprint    0.734     0.734              2.602                   1.867     1 inner
mirror331.mirror         da    1    footprint    1.101     1.101              2.035                   0.9337    1 inner
cs_pair_folded.pair      d1    2    layout.toml  0.734     0.7159             2.531                   1.797     1 inner
nand2_stack.stack        x     1    footprint    0.734     0.734              1.668                   0.9337    1 inner
mirror111.mirror         da    2    footprint    0.734     0.7159             2.531                   1.797     1 inner
=======================  ====  ===  ===========  ========  =================  ======================  ========  ============

Brute force
~~~~~~~~~~~

``tests/test_fold_choice.py`` enumerates, for every group with a named node
whose finger count at N_F = 1 is six or less (23 groups in tests/cases at
commit a225f2d, among them the nine test stacks), every admissible N_F, every
start vertex and, up to eight fingers per island, every closed trail. It
counts the node's regions on each drawn sequence with its own code and
confirms that the sizer's least capacitance is the least found and that the
drawn capacitance lies within the node's budget. For a matched group with
twins it enumerates every closed trail that passes the sizer's matching check,
up to eight fingers, and confirms the same of the worse side. Every group
passes. ``tests/test_fold_budget.py`` checks the cell's choice against every
combination of its groups' choices on cells of its own. The VGA groups (8 and 98 fingers at N_F = 1) and the larger trail
cases are too large to enumerate and are listed by the test.

Hand calculations
~~~~~~~~~~~~~~~~~

Each kind of figure was compared once with a calculation written in its test:

- Eq. 4 for one internal and one external region, by hand:
  ``tests/test_capacitance.py::test_one_internal_and_one_external_region`` and
  ``test_gate_edges_take_their_own_sidewall_by_hand``;
- C_A and C_P of the kit at tt, by hand from the library's lines
  (``tests/test_junction.py::test_nfet_tt_by_hand``), and against an ngspice
  run of the kit's nfet_01v8_lvt at 0 V and 0.6 V
  (``test_ngspice_drain_junction``);
- AD and PD of one internal and one external region of stack_free:
  ``tests/test_sizing.py::test_free_stack_regions_by_hand``;
- the stack areas of Eqs. 23 to 26 and one footprint:
  ``tests/test_prediction.py``.

Predicted areas
---------------

The sizer predicts the bounding box of every cell it sizes and writes it into
sizing.json as ``prediction.footprint`` (``width_um``, ``height_um``,
``area_um2`` and the stacks' own ``diffusion_um2``). You can read this figure
to plan a floorplan before anything is drawn.

Each stack's diffusion length is its area from Eq. 25 (with dummies) or Eq. 26
(without) divided by W_d, with K_i and K_e taken from ``predict.constants``.
The rows then add the margins that the kit's rules give the MOS primitive:

- the met1 risers of the region contacts and one riser for each gate net to
  the right of every stack, and the met1 space to the next stack,
- the poly contacts of every strap level above the diffusion and the dummy
  gate ties below it, each with its space to the tap ring,
- the tap ring, the implant around it (psdm for NMOS) or the n-well of a PMOS
  row,
- the met2 track segments of every net of a row, nets whose spans do not
  overlap sharing a row of the band, stacked above the lower row, and the
  upper row mirrored above its own band,
- the met1 joints of the nets that both rows share, left of both rings.

No shape is built or measured for the prediction. The prediction bench
compares it with the bounding box of the top cell of each GDS file and prints
the largest error as ``area_error_pct``, which the specification's row
``area_prediction`` bounds.

The table was made on the VGA cells and on every folder of test stacks and case
cells with these commands:

.. code-block:: sh

   make all
   make stacks
   build/venv/bin/python -m doorstep check prediction --sizing build/vga/sizing.json --gds build/gds
   for folder in build/stacks/*/; do
       build/venv/bin/python -m doorstep check prediction \
           --sizing $folder/sizing.json --gds $folder/gds
   done

================  ===============================  ==============  ===============  ===========  =========
cell              sizing.json in                   predicted (um)  predicted (um2)  built (um2)  error (%)
================  ===============================  ==============  ===============  ===========  =========
vga_pair          build/vga                        14.32 x 29.63   424.30           424.30       0.00
vga_tail          build/vga                        131.75 x 21     2766.75          2766.75      0.00
stack_free        build/stacks/test_stacks         5.48 x 5.245    28.74            28.74        0.00
stack_dummies     build/stacks/test_stacks         10.36 x 3.53    36.57            36.57        0.00
stack_odd         build/stacks/test_stacks         7.6 x 4.83      36.71            36.71        0.00
stack_single      build/stacks/test_stacks         3.19 x 3.125    9.97             9.97         0.00
stack_six         build/stacks/test_stacks         8.8 x 4.83      42.50            42.50        0.00
stack_pfet        build/stacks/test_stacks         10.47 x 3.91    40.94            40.94        0.00
stack_loads       build/stacks/test_stacks         10.47 x 4.06    42.51            42.51        0.00
stack_moscap      build/stacks/test_stacks         15.36 x 3.53    54.22            54.22        0.00
stack_follower    build/stacks/test_stacks         10.43 x 9.13    95.23            95.23        0.00
cs_pair           build/stacks/trails              6.02 x 5.57     33.53            33.53        0.00
mirror            build/stacks/trails              14.64 x 3.53    51.68            51.68        0.00
chain             build/stacks/trails              18.62 x 30.37   565.49           565.49       0.00
chain_unfolded    build/stacks/trails              11.06 x 55.37   612.39           612.39       0.00
degenerated       build/stacks/trails              14.32 x 5.13    73.46            73.46        0.00
mirror331         build/stacks/trails              22.32 x 3.93    87.72            87.72        0.00
cs_pair_folded    build/stacks/trails              8.54 x 5.07     43.30            43.30        0.00
nand2_stack       build/stacks/trails              6.02 x 4.67     28.11            28.11        0.00
random_02         build/stacks/random_accepted     3.93 x 4.735    18.61            18.61        0.00
random_03         build/stacks/random_accepted     15.04 x 4.595   69.11            69.11        0.00
random_04         build/stacks/random_accepted     4.58 x 3.945    18.07            18.07        0.00
random_06         build/stacks/random_accepted     6.96 x 4.93     34.31            34.31        0.00
random_08         build/stacks/random_accepted     14.72 x 5.54    81.55            81.55        0.00
random_11         build/stacks/random_accepted     5.79 x 4.31     24.95            24.95        0.00
random_13         build/stacks/random_accepted     15.82 x 4.73    74.83            74.83        0.00
random_14         build/stacks/random_accepted     12.59 x 6.2     78.06            78.06        0.00
random_15         build/stacks/random_accepted     5.19 x 5.56     28.86            28.86        0.00
random_16         build/stacks/random_accepted     9.03 x 5.91     53.37            53.37        0.00
random_18         build/stacks/random_accepted     3.21 x 3.335    10.71            10.71        0.00
random_19         build/stacks/random_accepted     3.73 x 3.605    13.45            13.45        0.00
random_20         build/stacks/random_accepted     3.21 x 3.335    10.71            10.71        0.00
control_block     build/stacks/xschem_cells        7.325 x 9.33    68.34            68.34        0.00
source_ammeter    build/stacks/xschem_cells        4.96 x 5.03     24.95            24.95        0.00
amp_defaults      build/stacks/xschem_cells        7.325 x 9.33    68.34            68.34        0.00
param_after_ends  build/stacks/xschem_cells        8.88 x 6.23     55.32            55.32        0.00
hierarchy         build/stacks/xschem_cells        9.19 x 11.13    102.28           102.28       0.00
amp_defaults      build/stacks/xschem_testbenches  7.325 x 12.33   90.32            90.32        0.00
case_nets         build/stacks/xschem_testbenches  7.325 x 9.33    68.34            68.34        0.00
================  ===============================  ==============  ===============  ===========  =========

Every prediction matches the drawing to the nanometre, because every margin
above is derived from the same rule constants that the drawing uses. The
bench therefore shows where the drawing and the prediction drift apart after a
change to either of them. The pytest suite also draws 150 random cells of one
or two rows (either device, one to three gate nets, with and without dummies,
one or two end columns, wide met2 wires) and checks that each footprint
matches the drawing exactly.

Note that the bounding box of a two-row cell includes the empty corner beside
the shorter row (about 1,000 um2 of vga_tail), because the rows are aligned at
their left ends.

Area ratio
~~~~~~~~~~

The prediction bench also prints the area ratio of every cell, which is the
bounding box of the built cell over its device floor, and the largest ratio as
``area_ratio_max``. No row of the specification bounds this figure, so
``signoff run`` keeps it only in the bench's log
(build/signoff/NAME/spec/prediction/tt/command.log).

The device floor is the sum over the cell's devices of the footprint that the
prediction gives for each device alone in its own primitive
(``predict.device_floor``):

- A MOS device is folded into two fingers of half its total width, ordered
  source, drain, source, at its own length. The total width is the sum of its
  finger widths in sizing.json, so a multiplier m is included. The stack takes
  the dummies and the end columns of the first stack of the cell that holds
  the device, and it stands in a row of the device's model with a tap ring on
  the device's body. The one-group cell that ``predict.footprint`` is given
  holds that row, the cell's ports, wire widths and current figures on the
  device's own nets, and no mirrored pairs.
- A resistor's strips stand in an array of their own, with the strip width,
  body and dummy strips of the cell's array and the tap ring around them,
  through the footprint of the resistor array.
- A MiM capacitor's plate stands alone, through the footprint of the MiM
  primitive.

The half width is taken as it falls, without snapping it to the 5 nm grid,
and a device narrower than 0.84 um gives fingers narrower than the kit
allows. A cell whose floor cannot be computed (a finger without a width, an
unknown model, a garbled array) fails the bench before any figure is printed.

Note that the floor is no lower bound. Each device alone takes its own tap
ring, tracks and dummies, which a cell shares between its devices, and a wide
device stands as two tall fingers (the 288 um sinks and cascodes of vga_tail
as two 144 um fingers each). A cell that shares well therefore comes out below
1, and a cell that holds one device as a two-finger stack comes out at exactly
1 (random_02). The test of tests/test_area_ratio.py that the floor lies under
the built cell lists vga_tail as a strict expected failure for this reason.

The columns before the joint fold choice were made at commit a6744db with
these commands, and the columns after it with the same commands once the joint
fold choice and the shared channel tracks were merged (at the commit that added
them, with the input pair held at N_F = 1 by its budget):

.. code-block:: sh

   make all
   make stacks
   build/venv/bin/python -m doorstep check prediction --sizing build/vga/sizing.json --gds build/gds
   for folder in test_stacks trails random_accepted xschem_cells; do
       build/venv/bin/python -m doorstep check prediction \
           --sizing build/stacks/$folder/sizing.json --gds build/stacks/$folder/gds
   done
   build/venv/bin/python -m doorstep check prediction \
       --sizing build/stacks/xschem_testbenches/sizing.json:case_nets \
       --gds build/stacks/xschem_testbenches/gds:case_nets

The built areas of this run are larger than those of the table of predicted
areas above, which was made at an earlier commit. At this commit the bench
prints ``area_error_pct = 0.000`` on every cell.

.. list-table:: Area ratio of every cell against its device floor
   :header-rows: 1

   * - cell
     - sizing.json in
     - device floor (um2)
     - built before the joint fold choice (um2)
     - ratio before the joint fold choice
     - device floor after (um2)
     - built after (um2)
     - ratio after
   * - vga_pair
     - build/vga
     - 466.52
     - 487.76
     - 1.05
     - 462.9
     - 487.8
     - 1.05
   * - vga_tail
     - build/vga
     - 3630.67
     - 3294.93
     - 0.91
     - 3615.7
     - 3294.9
     - 0.91
   * - vga_degeneration
     - build/vga
     - 3670.01
     - 3262.30
     - 0.89
     - 3670.0
     - 3262.3
     - 0.89
   * - vga_loads
     - build/vga
     - 486.21
     - 414.68
     - 0.85
     - 486.2
     - 414.7
     - 0.85
   * - vga_mim
     - build/vga
     - 759.14
     - 787.02
     - 1.04
     - 759.1
     - 787.0
     - 1.04
   * - stack_free
     - build/stacks/test_stacks
     - 31.90
     - 29.35
     - 0.92
     - 28.7
     - 24.7
     - 0.86
   * - stack_dummies
     - build/stacks/test_stacks
     - 43.96
     - 37.09
     - 0.84
     - 41.6
     - 29.5
     - 0.71
   * - stack_odd
     - build/stacks/test_stacks
     - 62.48
     - 37.54
     - 0.60
     - 56.1
     - 31.2
     - 0.56
   * - stack_single
     - build/stacks/test_stacks
     - 11.33
     - 10.13
     - 0.89
     - 9.7
     - 10.1
     - 1.04
   * - stack_six
     - build/stacks/test_stacks
     - 69.52
     - 43.30
     - 0.62
     - 62.4
     - 32.2
     - 0.52
   * - stack_pfet
     - build/stacks/test_stacks
     - 52.11
     - 41.46
     - 0.80
     - 49.7
     - 34.6
     - 0.70
   * - stack_loads
     - build/stacks/test_stacks
     - 48.75
     - 47.64
     - 0.98
     - 43.9
     - 47.6
     - 1.09
   * - stack_moscap
     - build/stacks/test_stacks
     - 39.01
     - 54.99
     - 1.41
     - 39.0
     - 55.0
     - 1.41
   * - stack_follower
     - build/stacks/test_stacks
     - 70.41
     - 96.89
     - 1.38
     - 63.5
     - 87.3
     - 1.38
   * - cs_pair
     - build/stacks/trails
     - 39.24
     - 36.72
     - 0.94
     - 35.6
     - 36.7
     - 1.03
   * - mirror
     - build/stacks/trails
     - 53.87
     - 52.41
     - 0.97
     - 50.9
     - 38.8
     - 0.76
   * - chain
     - build/stacks/trails
     - 1369.48
     - 592.49
     - 0.43
     - 1362.2
     - 592.5
     - 0.43
   * - chain_unfolded
     - build/stacks/trails
     - 1376.98
     - 637.94
     - 0.46
     - 1369.7
     - 637.9
     - 0.47
   * - degenerated
     - build/stacks/trails
     - 39.24
     - 97.23
     - 2.48
     - 35.6
     - 97.2
     - 2.73
   * - mirror331
     - build/stacks/trails
     - 85.75
     - 98.65
     - 1.15
     - 79.9
     - 98.7
     - 1.23
   * - cs_pair_folded
     - build/stacks/trails
     - 39.24
     - 47.26
     - 1.20
     - 35.6
     - 47.3
     - 1.33
   * - nand2_stack
     - build/stacks/trails
     - 32.92
     - 28.60
     - 0.87
     - 29.3
     - 23.6
     - 0.81
   * - mirror111
     - build/stacks/trails
     - 82.27
     - 87.34
     - 1.06
     - 76.4
     - 87.3
     - 1.14
   * - random_02
     - build/stacks/random_accepted
     - 18.88
     - 18.88
     - 1.00
     - 17.2
     - 17.2
     - 1.00
   * - random_03
     - build/stacks/random_accepted
     - 44.44
     - 70.46
     - 1.59
     - 40.7
     - 57.8
     - 1.42
   * - random_04
     - build/stacks/random_accepted
     - 22.71
     - 18.39
     - 0.81
     - 21.3
     - 16.5
     - 0.77
   * - random_06
     - build/stacks/random_accepted
     - 34.80
     - 34.80
     - 1.00
     - 31.9
     - 31.9
     - 1.00
   * - random_08
     - build/stacks/random_accepted
     - 65.80
     - 83.17
     - 1.26
     - 62.0
     - 70.8
     - 1.14
   * - random_11
     - build/stacks/random_accepted
     - 25.36
     - 25.36
     - 1.00
     - 22.9
     - 22.9
     - 1.00
   * - random_13
     - build/stacks/random_accepted
     - 80.94
     - 76.57
     - 0.95
     - 73.8
     - 56.6
     - 0.77
   * - random_14
     - build/stacks/random_accepted
     - 108.81
     - 79.44
     - 0.73
     - 99.9
     - 68.9
     - 0.69
   * - random_15
     - build/stacks/random_accepted
     - 29.22
     - 29.22
     - 1.00
     - 27.0
     - 27.0
     - 1.00
   * - random_16
     - build/stacks/random_accepted
     - 68.99
     - 54.36
     - 0.79
     - 64.7
     - 46.8
     - 0.72
   * - random_18
     - build/stacks/random_accepted
     - 10.87
     - 10.87
     - 1.00
     - 10.9
     - 10.9
     - 1.00
   * - random_19
     - build/stacks/random_accepted
     - 22.01
     - 13.71
     - 0.62
     - 19.4
     - 12.1
     - 0.63
   * - random_20
     - build/stacks/random_accepted
     - 10.87
     - 10.87
     - 1.00
     - 10.9
     - 10.9
     - 1.00
   * - control_block
     - build/stacks/xschem_cells
     - 54.96
     - 69.22
     - 1.26
     - 49.9
     - 63.1
     - 1.26
   * - source_ammeter
     - build/stacks/xschem_cells
     - 25.20
     - 25.20
     - 1.00
     - 23.1
     - 23.1
     - 1.00
   * - amp_defaults
     - build/stacks/xschem_cells
     - 57.07
     - 69.22
     - 1.21
     - 52.0
     - 63.1
     - 1.21
   * - param_after_ends
     - build/stacks/xschem_cells
     - 54.56
     - 56.30
     - 1.03
     - 50.4
     - 45.1
     - 0.90
   * - hierarchy
     - build/stacks/xschem_cells
     - 89.09
     - 103.39
     - 1.16
     - 82.1
     - 92.0
     - 1.12
   * - case_nets
     - build/stacks/xschem_testbenches
     - 54.96
     - 69.22
     - 1.26
     - 49.9
     - 63.1
     - 1.26

Over the 37 cells of signoff/stacks.toml the ratio lies between 0.43 (chain)
and 2.48 (degenerated), and over the five VGA cells between 0.85 (vga_loads)
and 1.05 (vga_pair). ``signoff run signoff/vga.toml`` printed
``area_ratio_max = 1.046`` at commit a6744db, and ``signoff run
signoff/stacks.toml`` printed ``area_ratio_max = 2.478`` at commit 456830e.
