# doorstep-vga-sizer

doorstep turns a transistor-level xschem schematic into the smallest SKY130 layout that still meets its specification. You draw the circuit with the kit's symbols and name its matched groups in a layout.toml. `doorstep size` reads the netlist that xschem writes and sizes every group with the layout equations of "Appendix A: Analog and Mixed-Signal Layout Rules" (folding, stacking on closed Euler trails, fold counts, areas). `doorstep draw` draws each cell with klayout.db from the project's own primitives. The machine's `signoff` command then runs the kit's DRC, LVS, parasitic extraction and the benches at every corner.

The first design is a 1.2 V source-degenerated variable-gain amplifier (VGA). Its input pair, cascoded tail, degeneration resistors, loads and decoupling capacitors are drawn and signed off as cells. The degeneration switches and the gain decoder are netlisted and simulated but not drawn yet, and the rest of the block is listed in signoff/pending.

## Commands on a fresh machine

Build every netlist and layout and sign off the VGA:

    make setup signoff

Run the tests:

    make setup test

`.ci/run` also sizes, draws and signs off the project's test stacks and case cells (`make signoff-stacks`, with signoff/stacks.toml). The six test stacks of tests/cases/layouts/test_stacks.toml draw two contact columns in every end region, so their end regions (K_e = 0.625 um) are more than twice as long as the inner ones (K_i = 0.28 um). signoff/stacks.toml runs the diffusion and prediction benches on all of its cells, the symmetry bench on every cell with a common-centroid group, and plants the swapped_constants fault. The document "Diffusion study" gives the results.

`make setup` installs the Debian packages that are missing (make, patch, rsync, python3-venv), makes a Python venv in build/venv with the packages of requirements.txt, and installs doorstep itself into it. Its build backend, setuptools, is fetched from PyPI for that install at the version that pyproject.toml pins. `.ci/run` does both steps and prints signoff/pending.

## Sizing your own cell

`make setup` installs doorstep into build/venv in editable mode, so the `doorstep` command follows your checkout and runs from any folder. Call it by its full path, or put build/venv/bin on your PATH.

Draw the cell in xschem with the kit's symbols and write its netlist with the cell as a subcircuit (`top_is_subckt`), as the Makefile does. Put a layout.toml beside the netlist (the section "layout.toml" gives every key):

    kit = "sky130"
    design = "ota5t"

    [[cell]]
    name = "ota5t"
    netlist = "ota5t.xschem.spice"
    rows = [["pair", "M5"], ["mirror"]]

    [[group]]
    name = "pair"
    cell = "ota5t"
    devices = ["M1", "M2"]
    pattern = "ABBA"
    node = "out"

    [[group]]
    name = "mirror"
    cell = "ota5t"
    devices = ["M3", "M4"]
    pattern = "ABBA"

Size and draw the cell from that folder:

    doorstep size layout.toml --out build
    doorstep draw build/sizing.json --out build/gds

The size step writes sizing.json, the sized netlist (ota5t.spice) and the kit's ngspice init (.spiceinit) into build, and the draw step writes one GDS file for each cell. tests/cases/user_ota holds this example.

The sized netlist must be simulated with the kit's ngspice init file ($PDK_ROOT/sky130A/libs.tech/ngspice/spinit), because without its `set ngbehavior=hsa` ngspice stops on small fingers with "Fatal: Pclm = ... is not positive". The copy that `doorstep size` leaves in its --out folder serves when you run ngspice in that folder, or in any other folder with SPICE_USERINIT_DIR set to it. A .spiceinit in the working folder is read first and replaces it. Your deck loads the kit's models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`) and includes the sized netlist.

## Tools

| tool | use |
|---|---|
| xschem | netlists design/vga/*.sch in batch mode with the kit's xschemrc (it needs `$HOME/.xschem`, which the Makefile makes) |
| Python 3.11 or newer, networkx, klayout | the sizer and the drawing |
| ngspice | operating points and benches |
| Magic, Netgen, KLayout | run by `signoff` |
| signoff | the project's sign-off |

`signoff` is the sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which CI prints. The specification is the locked pair signoff/vga.limits.toml and signoff/stacks.limits.toml, copied unchanged from the project's lock, and signoff/vga.toml includes it.

Every Python package that the project imports is served by PyPI at the pinned version.

## Schematics the sizer reads

`doorstep size` reads the SPICE netlist that xschem writes for a cell, for its testbench, or flat. A cell is the `.subckt` of its name in the netlist that layout.toml gives. Where the file has no `.subckt` at all (xschem's `flat_netlist` option), its top level is the cell and its ports are those of the `*.PININFO` comment.

| in the netlist | what the sizer does |
|---|---|
| a device of the kit (`sky130_fd_pr__...`) | reads it with the kit's own pins, draws nfet_01v8_lvt, pfet_01v8_lvt, res_xhigh_po and cap_mim_m3_1, and refuses every other kit device with its line |
| `.control` ... `.endc`, `.save`, `.include`, `.lib`, `.option` | skips it, as in ngspice |
| `.param`, wherever it stands, and the defaults of a `.subckt` line | evaluates them before any device |
| a 0 V source (xschem's ammeter) | draws a wire in its place and prints a note, but refuses one between two ports |
| R, C, L, V, I, controlled sources, devices with models of their own | keeps them where they are harmless (a testbench's top level) and refuses them in a cell, naming what to draw instead |
| an instance of a subcircuit that is not a kit device | refuses it in a cell, so netlist the cell flat or size the subcircuit as a cell of its own |
| a device on `0`, `gnd` or a `.global` net | refuses it in a cell, because ngspice takes the net as global |
| net names that differ only in case | reads them as one net, as ngspice and netgen do, and prints a note |

Every refusal names the file and line at fault: the netlist's for a device, together with its group and the group's line in layout.toml, and layout.toml's own for a key.

Two habits of xschem matter here. It writes the parameters of a cell's symbol only where the cell is instantiated, so a cell sized by its symbol's parameters is read from the netlist of its testbench or of a parent. The cell then takes the values of its instance there, over the defaults of its `.subckt` line, and two instances with different values are refused because a cell has one layout. It also takes a cell's port list from a symbol of the same name in its library path, so a cell named like a library symbol (`ammeter`, `res`) gets the wrong ports. The reader stops on such a cell, because its `*.PININFO` comment disagrees.

## layout.toml

layout.toml names the cells, their rows and the matched groups. Every path in it is read from the folder that holds it, so the same file works from any working folder. An unknown key is refused at its own line, together with the keys that are allowed there.

| top-level key | meaning |
|---|---|
| kit | the process kit, `"sky130"` |
| design | the name of the sized netlist, DESIGN.spice (default: the name of the folder of layout.toml) |
| currents | the `[currents]` table of the operating point that sizes the wires |
| block | a `[[block]]` table for each block of cells |

Each cell has a `[[cell]]` table.

| key of a cell | meaning |
|---|---|
| name | the cell, which is the `.subckt` of this name in the netlist |
| netlist | the netlist that xschem writes for the cell, its testbench or a parent, read from the folder of layout.toml |
| rows | one or two rows, the first at the bottom, each a list of groups and of devices in no group, from left to right (`rows = [["pair", "M5"], ["mirror"]]`) |
| instance | the cell's instance at the top level of the currents bench (`instance = "xtail"`); a cell without one gets no wire figures |

The `[currents]` table names the bench whose operating point gives the branch currents (see "Wire widths and vias").

| key of [currents] | meaning |
|---|---|
| bench | a plain ngspice op deck that biases the cells, read from the folder of layout.toml |
| corners | the corners of the operating point, from tt, ss and ff (default all three) |

A block instantiates cells in its own xschem schematic, and its `[[block]]` table names the netlist that xschem writes for it (see "Blocks").

| key of a block | meaning |
|---|---|
| name | the block, which is the `.subckt` of this name in the netlist |
| netlist | the hierarchical netlist that xschem writes for the block's schematic, read from the folder of layout.toml |

Each matched group has a `[[group]]` table. A device in no group is sized alone and named in a row by its name in the netlist (M5 for XM5).

| key of a group | meaning |
|---|---|
| name | the group, a plain identifier |
| cell | the cell that holds the group |
| devices | the devices of the group, by their names in the netlist |
| pattern | the common-centroid order of the group's units, a letter for each unit (A for the first device, B for the second); ABBA splits each device of a pair in two units |
| node | the net whose junction capacitance the fold count is chosen for |
| bias | the node's reverse bias to the body in V, at which C_A and C_P are taken (default 0) |
| budget_ff | the most junction capacitance in fF that the node may carry as drawn, a number above 0 (default: the least capacitance plus 10 %) |
| twins | the nets that weigh alike with the node, each a drain or source of the group (`twins = ["outp"]`, default: the node's mirror image) |
| folds | the extra fold count N_F; where it is left out and a node is named, the sizer chooses it |
| dummies | a dummy gate at each end of every stack (default true) |
| scenario | the regions of Eq. 4: 1 or 2 with dummies, 3 or 4 without, 1 and 3 leaving the gate edges out of the perimeter (default 2 with dummies, 4 without) |
| end_columns | contact columns in each end region, 1 or 2 |
| capacitance | the value of a MiM group's one capacitor in F (`capacitance = 1e-12`), which sets its sides |
| aspect | the ratio Y/X of the capacitor's vertical side to its horizontal side (default 1) |
| area | the drawn top-plate area X Y in um2, in place of aspect |

The letters of a pattern must name exactly the group's devices, and every device must have its centroid at the same place, so AB, AABB and ABAB are refused and ABBA, ABBAABBA and ABCCBA are taken. The units are drawn in the written order where the stack can hold it. Otherwise `doorstep size` prints a note with the drawn order and the reason. The usual reasons are that the order is no trail of the group's nets, that it would give one device's drain more diffusion than its twin's, or that a unit of more than two fingers is interleaved with the others two fingers at a time.

Every device is drawn at L = 0.35 um or longer, the project's least length for every MOS.

## Blocks

A block is drawn from its cells, and its schematic instantiates their symbols, so xschem writes its netlist with the block's `.subckt` first and a `.subckt` for every cell below it. `doorstep size` writes the block into the sized netlist after the cells: one X line for each instance, with the cell's sized `.subckt`. A cell of the block that layout.toml does not size yet is taken with its schematic values from the block's netlist, and `doorstep size` prints a note naming it. The block itself holds only instances of cells, so a device, a kit device or a dot card at its top level is refused with its line, and so is an instance whose pins differ from its cell's ports or a sized cell whose ports the schematic gives in another order.

The VGA's block schematic design/vga/vga.sch is written by design/vga/make_vga.py from the cells' symbols, one instance of each cell with a net label on every pin, so every net of the block has the name of the cell ports on it. The symbols are written by design/vga/make_symbols.py from each cell's schematic and netlist, with the pins in the order of the cell's `.subckt` line, inputs on the left. xschem must run in design/vga so that it finds them.

## Groups and stacks

`doorstep size` prints one line for each group and each device sized alone.

| figure | meaning |
|---|---|
| W_g | the unit width, the greatest common divisor of the widths of the group's units (Eq. 2) |
| M | the fragmentation, 1 where every net of the diffusion graph has an even degree, and otherwise 2, which splits every unit in two fingers so that the stack closes (a group whose W_g cannot be halved keeps 1 and is drawn as one open trail) |
| N_F | the extra fold count, which the sizer chooses for the named node or layout.toml sets |
| W_d | the drawn finger width, W_g / (M N_F) (Eq. 3) |

For a named node, the sizer reads C_A and C_P of the group's model at tt from the kit's own library (cjs, cjsws and cjswgs with their grading coefficients and potentials, which must agree in every bin) and evaluates Eqs. 7 to 9 with C = A C_A + P C_P (Eq. 4) for every admissible N_F and for the node inside the trail or at its ends. The part of the perimeter that runs along a gate takes the gate-edge sidewall value (cjswgs, 5.6 times cjsws for nfet_01v8_lvt), as the kit's models do with the pd and ps they are given. With dummies, the outer region of each dummy gate at a stack end is on the end net and is counted there too.

Every named node has a capacitance budget, the `budget_ff` of its group or by default its least capacitance plus 10 %. Each choice of N_F and node place that gives a trail, passes the matching check and keeps the node within its budget is an option. The sizer draws the options of all the groups of a cell together that give the smallest predicted bounding box (the footprint that `doorstep check prediction` compares with the drawing), so that the rows come out of equal width, the stacks of a row of like height and no corner empty where a choice allows it. It tries every combination of the groups' options where there are at most 4096. Past that it takes the groups in row order, the bottom row first and each row from left to right, and each group takes the option of least predicted area with the groups before it at their choice and the groups after it at their least capacitance. Equal areas go to the lesser capacitance, group by group in the same order. Where the best combination cannot be drawn (a finger beyond latch-up reach), the next is tried, up to eight. The prediction at this step has no wire figures yet, so it takes every met2 track at its rule width.

A group without a named node keeps N_F = 1, or the `folds` of layout.toml, and takes no part in the search, because nothing would bound the capacitance that more folds add to its nets. A group whose `folds` are set keeps them too. Its node is placed for the least capacitance at that N_F, a `budget_ff` given beside them is checked, and `doorstep size` prints a note where that N_F is not the one of least capacitance. A node that must end its trail (a MOS capacitor's one net) is folded as far as its budget and the area allow.

In a common-centroid group the node's twins weigh alike. A twin is the net that the same pin of every pair of matched devices (equal width and length) swaps with the node, such as outp for outn, and both nets must carry signal. The pairs are taken from every pattern group of the cell, not only the node's own. A net that one pin keeps and another swaps is no twin, and neither is a diode net (a net on which any device of the cell has its gate and its drain or source, in a group or sized alone) or a supply. The supplies are the body nets, the nets with a rail's customary name (vdd, vss, vcc, vee, gnd and their variants such as avdd or vdda, vpwr, vgnd) and the nets that an always-on device ties to one of those (its gate on a rail other than its own body, its other diffusion on a supply). A mirror's output is therefore folded for its own capacitance, and so is the output of an input pair whose other drain is the mirror's diode or a supply. The budget and the least then hold the worse side of the node and its twins, so a pair of loads on vdd takes N_F = 2 and ends on vdd. `twins = ["outp"]` names the twins where you want others, and `twins = []` leaves none. Note that a supply of another name that no body uses is still taken as a twin, so give such a group `twins = []`. A twin that is no drain or source of the group is refused at the line of the key, and so is a budget under the least, with the least figure and its N_F.

sizing.json gives each named node under `node_capacitance` of its group, and each cell's search under `fold_choice`. `doorstep size` prints a line with the drawn figure and the budget of every node that the sizer chose for, and one with the search of every cell that has such nodes.

| figure | meaning |
|---|---|
| capacitance_ff | the node's capacitance as drawn, counted region by region |
| worse_side_ff | the larger of the node's and its twins' capacitance as drawn (the node's own without twins) |
| least_ff | the least worse side over every choice that can be drawn |
| budget_ff, budget_from | the budget and whether layout.toml or the default gives it |
| least | the N_F, place, capacitance and diffusion area of the node's least choice alone |
| folds_from | footprint where the cell's search chose N_F, layout.toml or default otherwise |
| combinations, searched | the count of combinations of a cell's options, and whether every one was tried or the groups chose in row order |

A pattern group whose units form one diffusion island is drawn as one mirror-symmetric stack. The finger at each place from the left end is the mirror image of the finger at that place from the right end, so every device has its centroid at the stack centre and equal chirality. Such a stack exists exactly when every device has an even number of fingers and half of those fingers leave no more than two odd vertices. Where it does not exist, the sizer takes another closed trail that gives every device the same centroid and equal chirality (a 3:3:1 mirror with 6, 6 and 2 fingers has one), and where none exists `doorstep size` says which condition fails and which N_F gives a mirror image (three matched sinks on one net with two fingers each need four). Among such stacks the sizer takes the one that gives the matched devices' own drain and source nets equal diffusion, and prints a note with both areas where none does (a common-source pair in ABBA with one unit per half ends on one drain, and N_F = 2 balances it). A pattern group whose units fall apart into several islands (a degenerated pair) gets one stack for every unit, placed in the pattern's order.

A stack may hold gates on several nets (a common-source pair in one island, a series stack of a NAND gate). Each gate net gets its own strap and riser.

## Resistor arrays

Resistors are drawn in res_xhigh_po. A cell of resistors is one array in one row, and a cell that holds both resistors and MOS devices is refused for now. Each resistor of the schematic (a res_xhigh_po_W symbol with its L, or the generic res_xhigh_po with W and L) keeps its value, which the sizer reads from the kit's own model at tt and 27 C. The sheet resistance, the width and length offsets and the head resistance are taken from the kit's model files, so a kit update needs no change to the project.

Each resistor is built from strips of one allowed width (0.35, 0.69, 1.41, 2.85 or 5.73 um), each at least 5 squares long, in the least number of equal parallel strips. Lengths lie on the 5 nm grid, which moves a value by at most 3.7 ohm per 1.41 um strip, divided by the strip count. A group of two resistors is a matched pair, and a matched array obeys these rules, each of which stops `doorstep size` with the rule and the resistors named:

| rule | constraint |
|---|---|
| width >= 200% of the minimum | every strip of a matched pair at 1.41 um or wider |
| every strip >= 5 squares | a shorter value is built from more parallel strips |
| one width per array | every strip of the cell at one width |
| equal strips within each matched pair | the two members of a pair at the same count and length, so their values must be equal |
| dummies | a dummy strip at each end of the array, at the strip pitch, with both heads on the body net (`dummies = false` is refused) |
| common centroid | a pair with a pattern is drawn in the written order, a letter for each unit of strips, and the pattern must be common-centroid |

A pair without a pattern is drawn as a mirror image: the row lists the pairs from the left end to the axis, their first members stand left of the axis in that order, and their second members right of it in the reverse order. The VGA's degeneration halves are drawn so, s1's halves left and s2's right. A pair with a pattern such as ABBABAAB is interleaved, and that pattern is also a mirror image of itself with A and B swapped, so both members see the same wiring. Every strip's top head takes the net that more of the array's resistors share (s1, s2 or vdd), and all tops are aligned. Each net gets a met2 track above or below the tap ring, and nets whose risers do not overlap share one row of tracks. The keys node, bias, folds, scenario and end_columns belong to MOS groups and are refused on a resistor group.

The sized netlist writes every strip as an instance of its own (ngspice ignores m= and mult= on the kit's res_xhigh_po subcircuits) and leaves the dummies out. `benches/vga/resistor_values.py` feeds a test current into every branch half and load in the schematic, the sized and the extracted netlist with ngspice, and fails where one differs from the schematic by more than 1 %.

## MiM capacitors

Capacitors are drawn in cap_mim_m3_1. A cell of capacitors is one row of plates, and a cell that holds capacitors and other devices is refused for now. A capacitor in a group takes its value from the group's capacitance, and one in no group keeps the W and L of the schematic. The sizer reads the kit's model from the .lib tt section of its ngspice library, $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, and the files it includes: C = C_A (X + d)(Y + d) + 2 C_P (X + Y + 2d), with C_A = camimc, C_P = cpmimc and d = m3_dw + tol_m3. The side limits (wmin, wmax, lmin, lmax, 2 to 30 um) come from Magic's device defaults of the kit. A kit update therefore needs no change to the project.

X is the horizontal side (w in every netlist) and Y the vertical side (l). For a given C, X follows from the aspect ratio (Eq. 34) or from the area (Eq. 31), must lie in the range of Eq. 32, and Y follows from Eq. 33. X is rounded to the nearest 5 nm step in that range and Y is solved again and rounded, which moves C by at most 0.13 %. `doorstep size` prints each capacitor's sides and drawn value. It stops with the file and line at fault on a value that no side pair between the limits gives, on a value or ratio that is zero or negative, on an area and an aspect ratio given together, and on a model file that is missing or cannot be read. Note that Eq. 31 holds a rectangle only for areas close to the square that holds C, so an aspect ratio is the usual choice.

| drawn | rule |
|---|---|
| top plate | capm, X by Y |
| bottom plate | met3, 0.14 um beyond the top plate (capm.3) |
| contacts | via3 cuts of 0.2 um at a 0.4 um pitch, at least 0.14 um inside the top plate (capm.4) |
| top metal | met4, 0.065 um beyond the cuts (m4.3) |
| next plate | 1.2 um from the bottom plate (capm.2b) |

The top plate is the first pin (c0) and the bottom plate the second (c1), as Magic extracts them. The top plate's net is labelled on met4 and the bottom plate's on its met3 margin. Put the bias or signal line on c0 and the supply on c1, because the bottom plate carries the coupling to the substrate. The sized netlist writes each capacitor with its drawn W and L.

## Dummies

Every MOS stack sized with dummies has one dummy gate at each end, and every resistor array one dummy strip at each end, each at the pitch of the active gates or strips beside it. `doorstep check dummies` reads the GDS and sizing.json of each cell and prints one line for every stack and array. A gate is read as a dummy where its poly is joined through licon and li to a diffusion region beside it, and a strip where its two heads lie on one met1 shape. Pitches are measured centre to centre and must agree exactly in database units. Beside a lone active gate or strip, the drawing's own pitch stands in. The stacks and arrays of sizing.json are matched with the diffusion islands and URPM polygons of the GDS in bands from the bottom up, left to right in each band.

| figure | meaning |
|---|---|
| dummy_errors | array ends without exactly one dummy (or with one where the sizing has none), dummies off the active pitch, and arrays whose active count differs from sizing.json |

The check exits 0 only when dummy_errors is 0. A missing or garbled sizing.json, a cell without its CELL.gds, a GDS without the cell or a strip that cannot be read stops it with the file named, and no figure is printed. signoff/vga.toml runs it as the bench dummies on every cell but vga_mim, which has no stack or array, with the row dummies at 0, and plants the fault deleted_dummies (tests/faults/deleted_dummies.patch), which draws the resistor arrays without their dummy strips.

## Channel tracks

Each row of MOS stacks has a band of met2 tracks in the channel beside its gate contacts, and in a cell of two rows the upper row's band faces the lower one's across the channel. Every net of a row gets one track segment in the band, from its leftmost to its rightmost via1 there. A net that both rows use is joined left of the rows, so its two segments run out to the joint. Segments whose spans do not overlap, with the met2 space between them, share one row of the band. The segments are taken by their left ends, the band's order breaking a tie, and each goes to the first row from the devices outwards where it fits. This left-edge assignment gives a band the fewest rows that its spans allow, and each row is as high as its widest segment. A port's segment is lengthened to at least 0.37 um where it is shorter, so that a via2 can land on it, and its label lies in its middle.

CELL.drawn.json lists every segment as a track with its net, its band (`row`) and its `box_um`, and every joint with its net and `box_um`. `doorstep check wires` names the unlabelled nets from the tracks and judges the joints against their own figures. The footprint that `doorstep size` predicts places the same risers, joints and rows from the sized stacks and the rules, without building a shape, so the prediction bench finds the built bounding box exactly.

The rows are filled by the left ends alone, so a band of segments of unlike widths can come out higher than it need be, and the segments of nets that both rows use cannot share a row with one another because all of them reach the joints on the left. Both are listed misses in tests/test_shared_tracks.py.

## Matched cells

A matched cell gives the two nets of each mirrored pair the same wiring, not only the same devices. The mirrored nets are the twins of a cell's common-centroid groups: the drain, gate and source of two devices of equal width and length, swapped pin by pin (inp and inn, outn and outp, s1 and s2 in the input pair). A net that one pair keeps and another swaps, a diode net and a supply have no twin, by the rule of the section "Groups and stacks". sizing.json lists the pairs of each cell under `mirrored`.

In a row that holds a mirrored pair, the drawing places the met2 tracks as a palindrome under the mirror (the body at both ends, the two nets of a pair at equal distance from the middle and never side by side, both at the wider of their two widths), runs every riser across the whole band, and puts a tap column with a body strap between every two stacks. Two mirrored gate nets of one stack rise at opposite ends where the trail ends on an unmirrored net. The second row of a cell is centred on the first, and a net that both rows use is joined at both sides. Every port track is wide enough for a via2. A cell with a mirrored pair shares no rows of tracks, and every net keeps a track across the whole cell in each band. Because the risers there cross the whole band, shared rows would have to keep the segments of every pair mirror images with like neighbours, which the drawing does not attempt. The VGA's input pair and tail would gain nothing from it, because the spans of all their nets overlap in every band. The section "Equal wiring of matched cells" of the cell notes "VGA cells" shows the rules on the input pair, with their cost in area and capacitance.

`doorstep check symmetry` compares the extracted wiring of each mirrored pair: the two totals, and each net's coupling to a third net against its twin's coupling to that net's twin, in % of the larger total. signoff holds the worst at 5 % or less in the row `wiring_symmetry`. A single-island pair whose trail ends on one of its own mirrored nets (a common-source pair in ABBA at N_F = 1) cannot reach it, and neither can two mirrored gate nets strapped at two heights in one island, so give such a pair an N_F that ends its trail on its shared net. The test cells of this kind have a row each in signoff/stacks.toml, listed in signoff/pending.

## Wire widths and vias

`doorstep size` gives every net of a cell that names an `instance` the least width of each metal and the least cut count of each via that its current needs (Eqs. 21 and 22 of the appendix "Analog and Mixed-Signal Layout Rules", section A.4.3). The limits are the DCCURRENTDENSITY AVERAGE values of the kit's technology LEF ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef), in mA/um for met1 to met5 and in mA per cut for mcon, via, via2, via3 and via4. The least width of each metal is read from the same file.

| figure | rule |
|---|---|
| width W | I / J_max, rounded up to the 5 nm grid; the drawing takes the larger of W and the layer's least width |
| cuts N | ceil(I / I_max) for one cut, at least 1 on a current-carrying net |

The LEF gives no limit for li1 and licon. Every current-carrying finger is therefore strapped to met1 through mcon, and sizing.json lists li1 and licon as "no kit limit, not checked". A missing LEF, a missing limit for met1 to met5 or mcon to via4, and a LEF statement that cannot be read stop the size step with the file and line. A LEF that gives li1 or licon a limit is refused as well, because the sizer would not apply it.

### Branch currents

The currents come from an ngspice operating point of the sized netlist in the bench of `[currents]`. The bench is a plain deck: a title line, the `.lib` of the kit's combined library at tt, an `.include` of DESIGN.spice, the sources and one instance of each cell, and no `.control` block or analysis. For each corner, `doorstep size` writes a copy into its --out folder (op_wires.tt.sp for the VGA) with the library at that corner, the corner's temperature (tt 27 C, ss 85 C, ff -40 C, as in op_cells.sh) and its own op and prints. The corners run in parallel, one ngspice process each, with the kit's init file and one thread.

Every device terminal of a named instance is read through a 0 V source in series with it, which the tool adds in a copy of the sized netlist (op_wires.ammeters.spice). The BSIM4 model of ngspice reports no source or bulk current, and its [id] stays positive when a device conducts from source to drain, so the device's own figures cannot give the terminal currents.

The current of a net is the total that flows into it, (sum of |I_k| + |sum of I_k|) / 2 over the device terminals on the net, where I_k flows into the device at terminal k and the cell's port supplies the rest. The largest over the corners is kept with its corner, rounded up to 1 nA, and the figures are taken from that value. A net that carries more than 1 uA is current-carrying. A run that fails, an operating point that ngspice reaches only past a singular matrix or through a transient op, and a current that is missing or cannot be read stop `doorstep size` with the corner and the device named.

### Segment currents

A net's current flows whole only through its met2 tracks and the block's wiring above them. The sizer therefore takes each layer's figure from the current that the most loaded segment of that layer carries in the drawing:

| segment | layers | current |
|---|---|---|
| met2 track, and the block's met3, met4, via2 and via3 over the cell | met2 to met5, via2 to via4 | the cell's whole current on the net (a block trunk carries the sum of the cells it feeds) |
| riser over one contact column, with its mcon and via1 cuts | met1, mcon, via | one diffusion region (the fingers on both sides of it, each at its device's current over its finger count) or one strip head |
| joint beside the rows of a two-row cell, with its via1 cuts | met1 and via of the joint's own figures | what one row's devices draw from the net, because one joint may carry it all |

A joint has figures of its own, because it often carries far more than any riser of its net (t1 of the tail takes 0.48 mA through a joint and 0.02 mA up a riser). The met1 width and via1 count of `widths_um` and `cuts` are therefore the risers' figures, and each net that the joints carry has `joint_widths_um` (met1) and `joint_cuts` (via) beside them, with the joint current as `joint` in `segment_ma`. A net that no joint carries has neither key.

A port is labelled on the lower row's track where that row uses the net, so the joints of a port carry what the upper row draws (the tail's vss joints carry only the cascode row's bulk current, while t1 and t2 cross between the rows whole). This holds only where the block lands a via2 on every met2 track of a port net, because no figure counts a current between two tracks of one net (the body has a track at each end of a mirrored band). The contacts of a tap ring and of a gate strap are judged against the bulk and gate currents of their net (ring_mcon and gate_mcon in sizing.json).

For each cell with an instance, sizing.json holds the figures of every net in mA and um, with the segment currents of the four layers drawn inside a cell:

    "currents": {
     "bench": "benches/vga/op_wires.sp",
     "corners": ["tt", "ss", "ff"],
     "nets": {
      "t1": {"current_ma": 0.480014, "corner": "ss", "carrying": true,
             "widths_um": {"met1": 0.01, "met2": 0.175, "met3": 0.075, "met4": 0.075, "met5": 0.05},
             "cuts": {"mcon": 1, "via": 1, "via2": 2, "via3": 2, "via4": 1},
             "segment_ma": {"met1": 0.020001, "met2": 0.480014, "mcon": 0.020001, "via": 0.020001,
                            "ring": 0.0, "gate": 0.0, "joint": 0.480014},
             "ring_mcon": 1, "gate_mcon": 1,
             "joint_widths_um": {"met1": 0.175}, "joint_cuts": {"via": 2}},
      "vcas": {"current_ma": 0.0, "corner": "tt", "carrying": false, "widths_um": {}, "cuts": {}}
     },
     "unchecked": {"li1": "no kit limit, not checked", "licon": "no kit limit, not checked"}
    }

`doorstep size` prints one line for each current-carrying net with the layers drawn inside a cell (`size: wires: vga_tail t1 0.480 mA (ss): met1 0.01 um, met2 0.175 um, mcon 1, via 1, joint met1 0.175 um, joint via 2`), and a note for each cell without an instance, whose wires are not sized.

benches/vga/op_wires.sp biases the five signed-off cells of the VGA as op_cells.sp does. The loads run from vdd = 1.2 V to the outputs, and ideal current sources stand in for the PMOS sources at three quarters of each pair current, where the common-mode loop holds them. The degeneration sits between s1 and s2 at code 7 with ideal switches, so it carries only the DC that an imbalance drives, which is none in this bench. The PMOS gate line vcmfb of vga_mim is held at 0.6 V. The Makefile sizes the VGA again when the bench changes.

### Drawing and checking the wires

The drawing widens a net's met2 tracks to the larger of the rule width and the met2 figure, and gives them enough via1 rows for the riser's via figure at every riser crossing. A riser is never widened. A joint is drawn at the larger of the riser width and its own met1 figure, and it is widened further, rather than the track, until it holds enough via1 columns over each track crossing for the joint's via figure with the rows that the track already has (two columns, 0.58 um, for t1 and t2 of the tail). A joint 3 um wide or wider is placed at the wide-metal space from its neighbours. Where a net needs more met1 than its riser, more mcon cuts than a contact column or strip head holds, or more than one mcon at a tap ring riser of the body net, `doorstep draw` stops with the net named, and so does a current-carrying net that both rows use without joint figures. The two nets of a mirrored pair are drawn at the larger figure of the two.

`doorstep check wires` reads the GDS, CELL.drawn.json (for the names of nets without a port label and the joints) and sizing.json of each cell, follows every net through li1, mcon, met1, via1 and met2, and prints one line per current-carrying net with the narrowest segment and the fewest cuts of every layer against their figures. A cut array is the set of cuts inside one overlap of the net's lower and upper conductor. The met1 of the joints that drawn.json records and the via1 arrays on them are judged against the joint figures (`met1 joints` and `via joints` in the line), and every other segment and array against the net's own figures. The check exits 0 only when wire_errors is 0. A cell without currents, a missing or garbled sizing.json, GDS or drawn.json, a shape that is no rectangle, or a current-carrying net that is drawn nowhere stops it with the cause named. So do a joint that is no met1 box of the GDS or lies on another net, a current-carrying net that both rows of a cell use without joint figures in sizing.json, and a drawn.json that records no joint of such a net.

| figure | meaning |
|---|---|
| wire_errors | segments narrower than their layer's figure and cut arrays with fewer cuts, over every current-carrying net |

signoff/vga.toml runs it as the bench wires on every cell, with the row wires at 0, and plants the fault narrow_trunks (tests/faults/narrow_trunks.patch), which draws every met2 track at its rule width. `build/venv/bin/python benches/vga/wire_table.py` prints the table of every current-carrying net of the VGA cells that doc/vga_cells.rst holds. The test stacks and case cells are checked too. signoff/stacks.toml runs the same check as its bench wires on every cell it signs off, with the row wires at 0. Each layout file of those cases names a deck of benches/stacks/ (op_trails.sp for trails.toml), which biases every signed-off cell from 1.8 V as its circuit would be biased, for example a mirror from a current source into its diode or a pair from a tail source with its gates at a common mode. The chains carry 0.5 mA a side, about the current of the VGA's input pair, so their tracks and via1 rows are wider than the rule widths. The Makefile sizes a case again when its deck changes.

## Benches of the VGA

The binding rows of the specification are measured on the block vga by plain ngspice decks in benches/vga/, which signoff runs at tt, ss and ff (with their supplies, temperatures and passive corners) for each code that a row names. Until the block is drawn, each row's item ROW/schematic holds the sized netlist's block to it. Each deck drives the block as the port table gives it: 1.05 V input common mode, 20 uA into ibias, 100 fF between the outputs and the gain word from the row's code on g2, g1 and g0. The decks drive inp and inn from ideal voltage sources. The rows hold only for a source of at most 50 Ohm per side and an input common mode between 1.025 and 1.05 V. The source resistance and the input capacitance of the pair add a pole, and a source of 200 Ohm per side fails the bandwidth row at ss, -40 C, 1.14 V. HD3 at code 0 depends steeply on the input common mode: above the window the pair leaves saturation at the signal peak, and below it the sinks and cascodes run out of headroom. At ss it reaches the limit 25 mV above 1.05 V and fails 50 mV either side of 1.05 V, at 1.00 V and at 1.10 V.

| bench | deck | prints |
|---|---|---|
| ac | ac.sp | gain_db at 1 MHz, bw_mhz (-3 dB), idd_ma (vdd plus the 20 uA reference), vcm_out_v, tail_v (s1) |
| steps | steps.sp | step_db, the gain at the code less the gain at the code below it |
| hd3 | hd3.sp | hd3_dbc at 200 mVpp differential output and 10 MHz, the input set from the gain at 10 MHz; vout_pp, vcm_out_v |
| codes | codes.sp | decoder_errors and switch_errors over all eight codes, the least and most gate drive of the switches |

Every deck checks its operating point before it measures: the output common mode must lie between 0.55 and 0.9 V and the differential output under 0.2 V at zero input, and a run that lands elsewhere prints the reason and exits with an error, so it gives no figure. The kit's res_xhigh_po grows a negative resistance past about 90 V across a strip, so the DC solver can settle on states with nodes far beyond the rails. The decks therefore start the search with a `.nodeset` at the state that the start-up transient reaches at tt, on the outputs, the source nodes, vcas, vcmfb and the nodes of the common-mode loop. HD3 is the ratio of the third to the first Fourier coefficient of the differential output over two settled periods (100 to 300 ns at a 0.5 ns step), computed in the deck.

signoff/vga.toml adds the project's own rows: hd3_mismatch (HD3 at code 0 in each of 40 mismatch samples at ss and at ff) and decoder and switches at 0. benches/vga/crossings.toml holds the crossings that are run once outside CI (ss at -40 C and 1.14 V, ff at 85 C and 1.14 V, and tt with high and with low resistors and capacitors), with `signoff sim benches/vga/crossings.toml BENCH --schematic --corner NAME`.

## Layout of the repository

| folder | contents |
|---|---|
| doorstep/ | netlist reader, folding and sizing, sized netlist writer, layout primitives, command line |
| design/vga/ | xschem schematics and layout.toml (groups, named nodes, rows) |
| benches/vga/ | ngspice decks and their runners |
| benches/stacks/ | the operating-point decks of the test stacks and case cells (op_CASE.sp), and the table of named-node capacitance |
| signoff/ | vga.toml, stacks.toml, the locked limits, pending |
| tests/ | pytest tests; tests/cases holds the project's own netlists and layouts, the xschem schematics from which tests/cases/xschem/netlist.sh writes the `*.xschem.spice` cases, and tests/cases/random/make_groups.py, which writes the random groups from a fixed seed |
| doc/ | cell notes, the design review table |

Build products go under build/ and are never committed.

## Flow

| step | output | command |
|---|---|---|
| netlist | build/vga/CELL.xschem.spice | `make netlists` |
| size | build/vga/sizing.json, build/vga/vga.spice, the corner decks and logs of the wire currents | `make size` |
| draw | build/gds/CELL.gds | `make draw` |
| sign off | build/signoff/vga/report.json | `signoff run signoff/vga.toml` |
| diffusion prediction | predicted against extracted AD, AS, PD and PS of every node, `error_pct` | `build/venv/bin/python -m doorstep check diffusion --sizing build/vga/sizing.json --netlist build/extracted/vga_pair.spice` (after `signoff extract signoff/vga.toml vga_pair`) |
| area prediction | predicted against built bounding box of each cell, `area_error_pct`. It also prints each cell's built area over its device floor, the sum of every device alone in its own primitive (a MOS device as a two-finger stack in its own tap ring), and the largest of these ratios as `area_ratio_max`, which no row bounds | `build/venv/bin/python -m doorstep check prediction --sizing build/vga/sizing.json --gds build/gds` |
| dummies | dummy gates and strips at each array end and their pitch, `dummy_errors` | `build/venv/bin/python -m doorstep check dummies --sizing build/vga/sizing.json --gds build/gds` |
| wires | every segment and cut array of the current-carrying nets against their figures, `wire_errors` | `build/venv/bin/python -m doorstep check wires --sizing build/vga/sizing.json --gds build/gds` |
| wiring symmetry | the worst difference between the extracted wiring of two mirrored nets, `asym_pct` | `build/venv/bin/python -m doorstep check symmetry --sizing build/vga/sizing.json --netlist build/extracted/vga_pair.spice` (after `signoff extract signoff/vga.toml vga_pair`) |
| named-node capacitance | a table of every named node, drawn and at N_F = 1 | `PYTHONPATH=. build/venv/bin/python benches/stacks/node_capacitance.py` |
| test stacks and case cells | build/stacks/CASE/ with the corner decks and logs of the wire currents, build/signoff/stacks/report.json | `make signoff-stacks` |
| operating points | a table on the terminal | `benches/vga/op_cells.sh` |
| resistor values | each branch half and load in the schematic, sized and extracted netlists | `build/venv/bin/python benches/vga/resistor_values.py` (after `signoff extract signoff/vga.toml vga_degeneration vga_loads`) |
| switch resistance | each degeneration branch and its switch at the corners, `share_pct_k` | `benches/vga/corners.sh switch_ron` |
| decoder | the decoder lines and the switches at every code and corner, `decoder_errors`, `switch_errors` | `benches/vga/corners.sh decoder` |
| gain steps | gain at every code through the decoder and switches, with ideal PMOS sources and loop, `step_db_k` | `benches/vga/corners.sh gain_steps` |
| branch totals | the degeneration totals for 3.0 dB steps at tt, and the steps they give at ss and ff | `build/venv/bin/python benches/vga/solve_branches.py` |
| binding rows on the schematic | every row at tt, ss and ff, hd3 under mismatch | `signoff sim signoff/vga.toml ac --schematic` (and steps, hd3, codes) |
| MiM values | each capacitor of vga_mim against ngspice with the kit's model at tt | `build/venv/bin/python -m pytest -m ngspice tests/test_mim.py` |

The sized netlist build/vga/vga.spice is the LVS reference and the netlist of the schematic benches. It is written from the xschem connectivity and the sizing result, never from the drawn shapes, so a drawing error shows up in LVS. Every dummy gate is written in it as a shorted device with its own diffusion, so the schematic benches see the whole junction area of every node, and LVS compares those devices with the drawn dummies.
