Changes to the plan
===================

The plan of the sizer and the VGA is kept in the project's architecture
document. The changes below were made while the input pair and the tail were
built, and each has a row in the design review table.

Islands of a common-centroid group
----------------------------------

A common-centroid group is first split into the units of its pattern, and
W_g is taken over the units, as before. When the diffusion graph of the units
falls apart into several connected parts, every unit now becomes an island of
its own, and the islands are placed in the pattern's order. Adjacent units of
one device are no longer merged into one island.

The fragmentation M is found on each island after the split, and the
largest is used for every island, so every island has the same M and the
same fold count N_F. For the input pair (pattern ABBA,
100 um devices) every island is one 50 um unit with M = 2, drawn as two 25 um
fingers with the source at both ends and the drain inside. M1 and M2 then
have the same finger widths, the same diffusion regions and the same dummies.

The sizer's matching check compares, for every pair of equal devices in a
pattern group, the number of islands and every diffusion region each device
touches (source or drain, internal or external, and how many gates share it),
next to the centroid and the chirality. A group drawn as A | BB | A fails it.

Reference cascode of the tail mirror
------------------------------------

The mirror's bias diode M9 (12 um / 1 um) now has a cascode replica M10
(12 um / 0.5 um, gate vcas) above it, and the gates of M5, M6 and M9 are tied
to the drain of M10, which is the ibias input. M9 then works at the same
V_ds as the sinks M5 and M6 (about 0.18 V) instead of at its own V_gs
(0.57 V). Without M10 the tail carried 0.427 to 0.437 mA per side against
the 0.48 mA of the 24:1 ratio, below the 0.45 mA target, because the sinks
sit only tens of millivolts above V_dsat where g_ds is high.

The sinks M5 and M6 are 288 um / 1 um (three instances of 96 um) against
12 um for M9, a 24:1 ratio that gives 0.48 mA per side from 20 uA. The
cascodes M7 and M8 are 288 um / 0.5 um and M10 is 12 um / 0.5 um, so M10 has
the current density of M7 and M8. M10 is placed in the centre of the cascode
row, as M9 is in the centre of the sink row. The cascode row is the group M7,
M8, M10 with the pattern ABCBA. Its units are 144, 144 and 12 um, so
W_g = 12 um, M10's island has odd degrees, M = 2 for every island and every
finger is 6 um wide, the same as in the sink row. The PMOS sources and R_L
are sized later for 0.48 mA per side, not for the 0.5 mA of the first sketch.

Cascode gate voltage
--------------------

The cascode gate is not fixed yet. A higher vcas gives the sinks more V_ds
and raises r_t, while a lower one keeps the cascodes in saturation at the
negative peak of the code 0 swing, which HD3 needs. The operating-point
testbench of the cells was run at three values.

.. list-table:: r_t at s1 (kOhm) from benches/vga/op_cells.sp
   :header-rows: 1

   * - vcas
     - tt, 27 C
     - ss, 85 C
     - ss, -40 C
     - ff, -40 C
     - ff, 85 C
   * - 0.735 V
     - 74.7
     - 47.0
     - 30.7
     - 99.8
     - 120.1
   * - 0.755 V
     - 94.1
     - 57.7
     - 45.4
     - 126.8
     - 131.1
   * - 0.78 V
     - 109.6
     - 65.7
     - 67.5
     - 149.9
     - 129.3

At 0.735 V r_t falls under 40 kOhm (8 R_s/2 at code 0) at ss and -40 C. The
review of this change found, on a code 0 core with ideal loads, that HD3 at
ss and 85 C moves from -45.8 dBc at 0.735 V to -40.6 dBc at 0.78 V. The
window is therefore narrow, and vcas will be chosen with the hd3 bench at
every corner and crossing once the VGA is assembled. The bias cell must
generate it from ibias so that it tracks the corners. The cell testbench
holds vcas at 0.78 V until then.

Dummy gate tie
--------------

A dummy gate is no longer tied to the row's body net (vss for NMOS, vdd for
PMOS). Its poly is brought out on the side away from the active gate contacts
and tied through li1 to the contact column of its own outer diffusion region,
whose net is that of its inner neighbour. Every dummy therefore has one net on
gate, drain and source. LVS drops only such a device. A dummy whose gate sat
on vss while its diffusion sat on s1 or t1 was counted as an extra device
(4 devices in the layout of vga_pair against 2 in the schematic). The dummy
stays off, because its V_gs is zero, and it adds its gate capacitance to the
net of its outer region.

Reading the netlists that xschem writes
---------------------------------------

The reader now takes every netlist that xschem writes for a cell, whether
from the cell itself, from its testbench or as a flat netlist, and it
separates what it reads from what the sizer accepts.

- A ``.control`` ... ``.endc`` block is skipped whole, as ngspice skips it.
  A block without ``.endc`` stops the run at its ``.control`` line.
- Parameters are evaluated once the whole file is read, so a top-level
  ``.param`` that xschem writes after ``.ends`` (a code block placed at the
  end) applies to every circuit of the file. Where a name is defined twice
  at one level, the last definition wins, as in ngspice. A name is looked up
  on the device's own line first, then in its subcircuit (the instance's
  values, the subcircuit's ``.param`` and the defaults of its ``.subckt``
  line, in that order), then at the top level. The right side of ``W=W``
  is looked up one level out. A parameter defined in terms of itself stops
  the run.
- A cell is sized with the values that its instances in the same file give
  it. xschem writes a symbol's parameters on the instance and its defaults
  on the ``.subckt`` line, so a testbench that sets ``W_N=4`` on the
  instance sizes the cell at 4 um, and ``doorstep size`` prints a note. Two
  instances with different values stop the run, because a cell has one
  layout. When xschem netlists the cell alone it writes neither, and the
  refusal of the undefined parameter says so.
- Net names are compared without regard to case, because ngspice and
  netgen ignore it. A label ``out`` on the port ``OUT`` is one net, drawn
  and written as ``OUT``, and ``doorstep size`` prints a note.
- Every device of the kit's device library is read, with the pins that the
  kit's own ``.subckt`` line gives. The list comes from the kit's combined
  library under ``$PDK_ROOT``, so a kit device that the sizer does not draw
  (``nfet_g5v0d10v5``, ``cap_mim_m3_2``) is read and then refused by the
  sizer, not reported as unknown.
- A line of another element kind (R, C, L, V, I, a controlled source, a
  device with a model of its own) is read and kept with its circuit. At the
  top level of a testbench it does no harm. In a cell that is sized, the
  sizer stops and lists every such line with its kind and what to draw
  instead (a kit resistor, ``cap_mim_m3_1``, or a move to the testbench). A
  kit model on such a line (the metal resistors, which xschem writes as R
  lines) is named as a kit device that the sizer does not draw.
- A 0 V source with no other value is xschem's ammeter. It is read as a wire,
  its two nets are joined under the port's name (or else under the name that
  xschem did not number), and ``doorstep size`` prints a note. Joins are
  followed through chains of ammeters, and one that would join two ports is
  refused. A group whose named node was joined away is refused with the
  name that it now has.
- ``0``, ``gnd`` (in any case) and the nets of ``.global`` are global in
  ngspice, so a device of a sized cell on one of them is refused with the
  advice to bring the net out as a port.
- An instance of a subcircuit that is not a kit device is read. The sizer
  refuses it in a cell that it sizes and names the fix (netlist the cell flat
  with xschem's ``flat_netlist`` option, or size the subcircuit as a cell of
  its own). The sized netlist therefore never drops a line of the cell. An
  instance of another cell of the same layout.toml is refused as well,
  because placing signed-off cells in a block (the assembled VGA) is a step
  of its own that is not built yet.
- A file with no ``.subckt`` at all (xschem's flat netlist) is a cell at its
  top level, with the ports of its own ``*.PININFO`` (or ``*.ipin``,
  ``*.opin`` and ``*.iopin``) comments ahead of the first expanded instance.
  A flat testbench has none of its own and is refused as no cell.
- Where the ports of a ``.subckt`` line are not those of the ``*.PININFO``
  or pin comments that xschem writes under it (compared as sets, because the
  order may differ), the run stops. xschem takes the port list from a symbol
  of the cell's name when its library path has one, so a cell named
  ``ammeter`` gets the ports of xschem's ammeter symbol, and a symbol that
  lacks a new pin of its schematic gives a stale port list.

Two causes that rule out M = 2
------------------------------

A group whose diffusion graph has odd vertices needs M = 2, which halves
W_g. Two different causes can forbid that half: W_g / 2 can fall under the
model's smallest width (0.21 um for a 0.42 um inverter device), or W_g can
be an odd number of 5 nm steps, so that its half lies off the grid
(1.005 um gives 0.5025 um). The plan's open-trail rule covers both. A graph
with exactly two odd vertices is drawn as an open trail with M = 1 in either
case, and any other graph stops the sizer with the cause that applies.

W_g itself is checked first. Where the greatest common divisor of a group's
widths is under the smallest width (0.42 um and 0.63 um give 0.21 um), no
fold count can draw the group, and the sizer stops with the widths and their
divisor. A device width off the 5 nm grid, and a pattern unit off it (a
10.005 um device split in two by ABBA), stop the sizer as well.

Refusals of the sizer
---------------------

Every refusal of ``doorstep size`` about a device names the netlist file and
line of that device and the group with its file and line in layout.toml, or
says that the device is sized alone. The sizer now refuses a gate length
under 0.35 um or off the 5 nm grid itself, and a cell of more than two rows,
which the drawing does not take yet, so that every group it accepts can be
drawn.

Mirror-symmetric trails
-----------------------

The plan asks for the trail of a common-centroid group to be symmetric about
the stack centre. The sizer now takes this in its geometric sense. The finger
at each place from the left end and the finger at the same place from the
right end belong to the same device and face opposite ways, so the net
sequence of the stack reads the same from both ends (D1-A-S-B-D2-B-S-A-D1 for
a common-source pair in ABBA with one unit per half). Every device then has
its centroid at the stack centre and as many fingers with the source on the
left as on the right.

The left half of such a trail runs from the stack end to the centre over half
of every device's fingers, and the right half retraces it. A mirror-symmetric
trail therefore exists exactly when every device has an even number of
fingers and the graph of the half counts has no more than two odd vertices.
The sizer builds the left half as an Euler trail of that graph (Fleury's
rule), taking at each place the device that the pattern's letters ask for
where it can, and tries every admissible stack end. The earlier builder only
made two-finger petals around one net that every device touches, so it
refused the common-source pair, the mirror with its diode and the stacking
example of Figure 6 of the appendix. It gives the same trail as before for
the tail's sink row.

Among the admissible stack ends, the sizer first takes the one that gives the
own drain and source nets of devices with equal finger counts the same number
of regions, and then the one that follows the pattern best. The Figure 6
chain at N_F = 2 then starts and ends on S, and D1 and D2 carry the same
diffusion (42 and 62.25 um2 when it started on D1). Where the balance cannot
be had, ``doorstep size`` prints a note with the two areas. A common-source
pair in ABBA with one unit per half must end on a drain, so D1 carries
1.09 um2 against 0.28 um2 on D2 for 1 um fingers, while at N_F = 2 the trail
S-A-D1-A-S-B-D2-B-S-B-D2-B-S-A-D1-A-S balances them.

Where no mirror-symmetric trail exists (a device with an odd finger count, or
more than two odd vertices in the half graph), the sizer searches the closed
trails in a fixed order for one that gives every device the same centroid and
as many fingers with the source on the left as on the right, and that passes
the matching check. The search stops after 200,000 finger placements. A
mirror with its diode and two 3x outputs (3:3:1, so M = 2 gives 6, 6 and 2
fingers) has no mirror image but such a trail, and is drawn with it. Where
the search finds none, the sizer stops, names the condition that fails, says
whether the search was complete, and names N_F = 2 N_F where that is
admissible, because every half degree is then even and a mirror image exists.
Three matched sinks on one net with two fingers each are refused this way.
The tests enumerate every closed trail of every pattern group in tests/cases
with up to 24 fingers per island, and of every connected group of up to three
devices on four nets with up to eight fingers.

A pattern group whose only island must be an open trail (M = 2 is ruled out
by the smallest width or the grid) has no mirror image, because its two ends
lie on different nets. The matching check refuses it where its centroids or
chirality differ, and says that the open trail is the cause.

Gate straps
-----------

A stack may now hold gates on several nets, such as a common-source pair in
one island (inp and inn) or the series stack of a NAND gate (a and b). Each
gate net has a li strap of its own. The first net from the left keeps the
strap next to the diffusion, and each further net is placed 0.34 um higher
(li.1 plus li.3). The poly of a gate runs up to its own net's strap and is
contacted only there, passing under the lower straps without a contact. Every
gate net has one mcon and one met1 riser to its own track, to the right of the
region risers, and one npc box covers the contacts of every level. The tap
ring's near edge and the latch-up reach follow the number of levels. Each
extra gate net makes the cell about 0.74 um taller (its strap level and its
met2 track) and 0.40 um wider (its riser). A stack with one gate net is drawn
exactly as before.

Dummies in the sized netlist
----------------------------

The sized netlist now carries the whole diffusion of every node. Every dummy
gate is written as a shorted kit device of its own (drain, gate and source on
the net of its outer region, body on the row's body, the stack's L and W,
``nf=1``) with the outer region whole and half of the region it shares with
the first or last active gate. Magic extracts such a dummy with one diffusion
terminal, so both sides are written on ``ad`` and ``pd`` (writing half on each
terminal gives 1.5% less junction capacitance on a 2 um device). The dummies
follow the active devices of their cell in the netlist. LVS now compares them
with the drawn dummies, and vga_pair matches with 10 devices (its two active
devices and eight dummies). Before the change, vga_pair's sized netlist
carried 14.0 um2 of the 54.5 um2 that Magic finds on each of s1 and s2.

The extracted netlist that ``signoff extract signoff/vga.toml vga_pair``
wrote for this change puts each such node's whole area on the empty source
of one shorted dummy while the other devices keep their own ``ad`` and
``as``. A sum of the extracted figures per net therefore
counts those nodes 1.6 to 2 times (s1 of vga_pair sums to 88.75 um2 against
54.5 um2). The per-node totals of Magic's own extraction agree with the sized
netlist on every node of vga_pair and vga_tail. The diffusion bench must
therefore take Magic's node totals, not a sum over the extracted devices.

Every sized cell is drawn
-------------------------

``doorstep size`` now builds the layout of every cell in memory before it
writes its result, and a cell that the drawing cannot take is refused with the
group of the row at fault, its netlist line and its line in layout.toml. This
shows that the drawing takes the cell. That what it draws is clean in DRC and
LVS is shown by the sign-off of the test stacks, the random groups that the
sizer accepts and the case cells (signoff/stacks.toml).

The drawing's latch-up check now measures from the farthest point of every
diffusion to the nearest side of the tap ring, sides included. It took only
the top and bottom before, so it refused a tall and narrow stack that LU.2
allows. The stacking example of Figure 6 of the appendix at N_F = 1 (twelve
fingers of 50 um in a row 11 um wide) is now drawn and passes DRC. One device
of 3000 um in 60 fingers of 50 um lies about 20 um from the ring on every
side, and it is refused with the advice to raise N_F.

The fold count and the named node's place
-----------------------------------------

The sizer chooses N_F for every group that names a node and sets no
``folds`` in layout.toml. It evaluates Eqs. 7 to 9 for every admissible N_F
(up to 64) and for every place of the node: inside the trail, or at the ends
of a closed trail (an odd vertex of an open trail is always an end). The
candidates are ranked by capacitance, then by diffusion area (Eqs. 25 and 26),
and the first that gives a trail and passes the matching check is drawn, after
at most eight tries. Where none of the eight does, the sizer refuses the group
with the first cause, its netlist line and its line in layout.toml. The trail
of every island that holds the node is then started on a net that puts the
node where it was chosen. An island without the node is not constrained, and a
net that is the only vertex of its island (a MOS capacitor) can only end its
trail. The capacitance is evaluated island by island and summed.

In a common-centroid group the named node has twins: the nets on the same pin
of the devices of equal width (outp for outn in a pair of loads). Among the
first eight choices that give a trail, the sizer draws the one whose worse
side, between the node and its twins, is the least. A pair of loads on vdd in
ABBA therefore takes N_F = 2 and ends on vdd, because at N_F = 1 every
mirror-symmetric trail ends on one of the outputs. Where layout.toml sets ``folds``, the sizer keeps that
N_F and places the node for the least capacitance at it, and prints a note
when another N_F would give less.

Three points go beyond the plan's equations.

- With dummies, the outer region of each dummy gate at a stack end lies on the
  end net, so the start and end vertex of a closed trail also carries two such
  regions (one for an open trail). Their length is K_e.
- C_A, C_P and the gate-edge sidewall capacitance are read from the kit's
  combined library at tt (``cjs``, ``cjsws`` and ``cjswgs`` with their grading
  coefficients and potentials, equal in every bin of the model) and taken at
  the group's ``bias``, a reverse bias in V given in layout.toml (0 V by
  default). In the full-perimeter scenarios the perimeter along a gate takes
  the gate-edge value, as the kit's BSIM4 models do with the ``pd`` and ``ps``
  they are given. For an internal region of 2 um fingers at 0 V, Eq. 4 with
  one C_P gives 0.82 fF and with the gate edges at ``cjswgs`` 1.40 fF. An
  ngspice run of the kit's nfet_01v8_lvt agrees with the second form
  (``tests/test_junction.py::test_ngspice_drain_junction``).
- ``scenario`` defaults to 2 with dummies and 4 without, and a scenario that
  contradicts ``dummies`` is refused.

At the kit's region lengths the inside of a trail always costs less than its
ends, so every named node of the project's groups is drawn inside at N_F = 1.
More folds pay only where the node must end the trail.

The prediction benches read lists of cells
------------------------------------------

The plan places the test stacks side by side in one cell so that the diffusion
and prediction benches read one extracted netlist. The benches instead name
every cell of signoff/stacks.toml in the bench's ``cell`` list, and signoff
hands them one netlist that holds all of those cells. The test stacks are six
cells of their own (stack_free, stack_dummies, stack_odd, stack_single,
stack_six and stack_pfet), and the benches also judge the trail cases, the
random groups and the xschem cases. A ``--sizing`` file or ``--gds`` folder can
be limited to some of its cells (``PATH:CELL,CELL``), because the testbench
case and the cell case both hold a different cell named amp_defaults.

Both benches run once per corner, since signoff runs a command bench at every
corner, and their figures do not depend on it. The prediction bench reads the
extracted netlist only to confirm that every cell it measures is a
``.subckt`` of it with the ports of its sizing file, because signoff refuses a
command bench with cells that never reads ``$SIGNOFF_NETLIST``.

Magic's node totals in the extracted netlist
--------------------------------------------

The diffusion bench reads the netlist that signoff extracts. Magic gives each
finger its own share of every region beside it, so the bench compares the sum
of those shares on each node with the prediction for the devices whose drain
and source are different nets. Magic drops one region of each shorted dummy and writes the node's
whole area and perimeter on the empty terminal of exactly one shorted dummy of
the node, so on a node with dummies the bench also compares that total (the
largest terminal figure, which must cover the sum of all others) with the
predicted sum over every device, dummies included. A device whose drain and
source are one net (a dummy gate or a MOS capacitor) is read the same way,
because Magic gives it a single diffusion terminal. Magic keeps these totals
per diffusion type, with n-tap counted as n-diffusion and p-tap as
p-diffusion, so the n- and p-diffusion of one net are two nodes, and the tap
ring of a row joins the total of a node of the other polarity on its body net.
The sizer predicts every row's ring (area and perimeter) from the rule lengths
of the footprint.

Predicted footprints
--------------------

The predicted footprint of a cell adds, to each stack's diffusion length from
Eq. 25 or 26, the margins that the rules give the MOS primitive and the
cell's floorplan: gate-net risers and the space between stacks, strap levels
and poly contacts, the tap ring with its implant or well, one met2 track per
net and the second row. These margins are the same rule formulas that the
drawing uses, so the prediction equals the built bounding box to the
nanometre on every cell. The bounding box of a two-row cell includes the empty
corner beside the shorter row.

Equal wiring of matched cells
-----------------------------

A matched cell must give the two nets of each mirrored pair the same wiring,
not only the same devices. The sizer takes the mirrored nets from the twins
of each common-centroid group: the drain, gate and source of two devices of
equal width and length, swapped pin by pin. A net that one pin keeps and
another swaps (the drain of a diode-connected device, which is also the gate
of its twin, or a source that a pair shares and another pair swaps) has no
mirror image and is taken out of every other net's images. A net that is
then still swapped with two others (three equal sinks) has no mirror image
either, while the two outputs of a 1:1:1 mirror stay twins. sizing.json lists
the pairs of each cell under ``mirrored`` for the drawing, and the symmetry
bench derives them again from the groups of sizing.json by the same rule.

In a row whose nets hold a mirrored pair, the drawing changes in four ways.

- The met2 band of the row is a palindrome under the mirror. The body net lies
  at both ends of the band, so the row below and the other band or the open
  side above see the same net. The last other unpaired net lies in the
  middle, or the body where there is no other, so that no two nets of a pair
  lie side by side. The rest lie once on each side inside the body, and each
  pair's two nets lie at equal distance from the middle. Both nets of a pair
  take the wider of their two tracks. Every riser crosses the whole band and
  drops via1 only on its own net's tracks, so the risers of both nets of a
  pair cross the same tracks.
- A tap column, drawn like a side of the ring, stands between every two
  stacks of the row, and a met1 strap on the body runs the whole height of
  each side and column. Every stack then sees the same neighbours on both
  sides, whether it stands at the end of the row or between two others. The
  strap matters: without it the outer islands of the input pair saw open
  field beyond the ring, and s1 carried 1.4 fF more to vss than s2 (4.0 %).
- Where a stack's two gate nets are a mirrored pair and both ends of its
  trail lie on one unmirrored net, the first gate net rises at the left end
  and the second at the right end, and each strap spans every active gate.
- In a two-row cell the upper row is centred on the lower one. A net that both
  rows use is joined beside the rows by a met1 column that crosses both bands:
  the two nets of a pair on opposite sides, every other net on both sides.

Every port track is at least 0.28 um wide, so that the block's router can
land a via2 on it (via2.1a and via2.4). The predicted footprint follows each
of these rules, so it still equals the built bounding box.

The repair costs area and capacitance. The input pair grows from 424.3 to
487.8 um2 and the tail from 2,766.8 to 3,085.0 um2, mostly from the tap
columns and the doubled tracks of unpaired nets. The wiring of the pair's
outputs grows from 19.4 (outn) and 18.5 fF (outp) to 21.2 and 21.1 fF, and
that of its source nodes from 31.9 and 29.1 fF to 38.7 and 38.6 fF, because
of the body straps and the longer risers. The plan's floorplan figures for
the pair and the tail (424 and 2,767 um2) and the 19 fF per output of its
bandwidth estimate are therefore out of date, and the block estimate of about
8,900 um2 grows by about 380 um2.

Two kinds of stack cannot be repaired by wiring. A single-island pair whose
trail ends on one of its own mirrored nets (cs_pair at N_F = 1, whose trail
ends on d1) gives that net both outer regions and their dummies. The sizer
already prints a note for it, and N_F = 2 balances it where that N_F is
admissible. A single-island pair with two or more gate nets keeps its straps
at several heights, so the upper strap lies beside the tap ring and the lower
beside the contact columns. Swapping two straps halfway needs a third strap
level, because two li straps cannot cross. One island per unit, as the input
pair is drawn, does balance such a pair, at almost twice its area. signoff
holds each of these test cells under a row of its own, so that none can grow
unseen behind another.
