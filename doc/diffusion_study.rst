Diffusion study
===============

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
