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

This holds on every node with shorted dummies in the 27 cells of
signoff/stacks.toml and in vga_pair and vga_tail. Each node has exactly one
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

The bench was run by hand on every cell of signoff/stacks.toml, with the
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

Note that amp_defaults is predicted in both xschem_cells and
xschem_testbenches, so one run of the bench can take only one of these two
sizing files.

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
- one met2 track for every net of a row, stacked above the lower row, and the
  upper row mirrored above its own tracks,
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
cs_pair           build/stacks/trails              6.02 x 5.57     33.53            33.53        0.00
mirror            build/stacks/trails              9.52 x 4.03     38.37            38.37        0.00
chain             build/stacks/trails              18.62 x 30.37   565.49           565.49       0.00
chain_unfolded    build/stacks/trails              11.06 x 55.37   612.39           612.39       0.00
degenerated       build/stacks/trails              14.32 x 5.13    73.46            73.46        0.00
mirror331         build/stacks/trails              22.32 x 3.93    87.72            87.72        0.00
cs_pair_folded    build/stacks/trails              8.54 x 5.07     43.30            43.30        0.00
nand2_stack       build/stacks/trails              6.02 x 4.67     28.11            28.11        0.00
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
