Design review table
===================

Every finding about the plan and the design has one row here. A row gives the
failing case, its severity, the fix (or the reason for none) and the test or
run that covers it. Where that test belongs to a part that is not built yet,
the row names the part and its row in signoff/pending.

Severity is high when a binding row of the specification would fail or the
flow would stop, medium when margin is lost or a check could pass a bad
design, and low for wording and reporting.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Each tail sink sits in parallel with R_s/2 in the half circuit. At a
       0.85 V input common mode a plain sink gives 3 to 7 kOhm against
       7.7 kOhm, so every step falls under 2.6 dB.
     - high
     - Input common mode 1.025 V, cascoded sinks, r_t above 8 R_s/2
       (40 kOhm) at code 0, branch values solved with r_t included.
     - r_t from ``benches/vga/op_cells.sh``: 66.0 kOhm at ss, 109.6 kOhm at
       tt, 148.5 kOhm at ff, and 67.5 kOhm at the ss, -40 C crossing run by
       hand ("VGA cells", Operating point and Crossings).
       On the schematic block, the steps bench gives 2.835 to 3.114 dB at
       tt, ss and ff (gain_step/schematic of ``signoff run
       signoff/vga.toml``) and 2.817 to 3.250 dB at the crossings ("VGA
       design", Crossings).
   * - R2
     - R_out without the PMOS r_o gives 7.9 dB at code 7 with a 0.35 um
       PMOS source.
     - high
     - PMOS source at least 1 um long, R_out with the kit's g_ds.
     - gain_max/schematic: 14.21 dB at ss, 13.72 dB at the ff, 85 C,
       1.14 V crossing, with the 192 um / 1 um PMOS sources of vga_sources
       ("VGA design", Binding rows on the schematic).
   * - R3
     - Output node budgeted at half its capacitance leaves 155 MHz at ff.
     - high
     - About 300 fF per side, bandwidth budgeted at ff and -40 C.
     - bandwidth/schematic: 168.1 MHz at ss, 209.7 MHz at ff, 162.5 MHz at
       the ss, -40 C crossing, before the block's wiring
       (``vga:spec:bandwidth`` for the layout).
   * - R4
     - At 0.85 V input common mode the tail node falls to 0.11 V at ss and
       -40 C and the sinks leave saturation.
     - high
     - 1.025 V input common mode, tail node of at least 0.28 V.
     - Tail node from ``benches/vga/op_cells.sh``: 0.343 V at ff, 0.344 V
       at ss, 0.348 V at tt, and 0.297 V at the ss, -40 C crossing run by
       hand. On the schematic block the ac bench prints the tail node:
       0.362 to 0.367 V at tt, ss and ff.
   * - R5
     - One strip unit over the whole degeneration array needs about 194
       strips and 15,600 um2.
     - high
     - One width per array, equal strips inside each matched pair, each
       branch at its own length.
     - ``tests/test_resistor_cells.py::test_vga_degeneration_counts_and_order``
       (43 strips of 1.41 um per side, 86 in all, 3,281.5 um2 drawn), and
       drc, lvs and pex of vga_degeneration in ``signoff run
       signoff/vga.toml``; the block area waits for ``vga:spec:area``.
   * - R6
     - The technology LEF gives no current limit for li1 and licon.
     - medium
     - Fingers strapped to met1 through mcon, li1 and licon at rule width
       and reported as not checked.
     - The MOS primitive straps every region in met1 through an mcon
       column. ``tests/test_wires.py::test_li1_and_licon_are_named_not_checked``,
       ``test_bad_lef_fails_at_its_line`` and ``test_kit_lef_limits`` read
       the LEF; the wires row of ``signoff run signoff/vga.toml`` checks
       every drawn segment and cut array of the VGA cells and prints li1 and
       licon as not checked.
   * - R7
     - W_g = 2 um at N_F = 3 gives 0.667 um fingers, off the 5 nm grid.
     - medium
     - Only the N_F for which W_g / 5 nm divides by M N_F are admitted.
     - ``tests/test_folding.py::test_fold_count_on_grid`` and
       ``test_fold_count_brute_force``,
       ``tests/test_fold_choice.py::test_least_capacitance_and_budget``
       (the brute force takes the same admissible set); drc of vga_pair,
       vga_tail and every cell of signoff/stacks.toml.
   * - R8
     - swapped_constants is not caught when the drawing follows the
       sizer's K_i and K_e.
     - medium
     - The MOS primitive takes every region length from the rule constants
       and its own contact choices.
     - ``tests/test_draw.py``; the swapped_constants fault of
       signoff/stacks.toml, caught by spec:diffusion_prediction at 123.2 %.
   * - R9
     - One island per connected part gives two islands for the ABBA pair,
       and the common-centroid rule stops the sizer.
     - high
     - Units of the pattern first, W_g over the units. Changed again by Q3.
     - ``tests/test_sizing.py::test_pair_is_four_equal_islands``; lvs of
       vga_pair.
   * - R10
     - A lone 0.42 um device has odd degrees and cannot be split, so the
       sizer stops.
     - medium
     - An open trail with M = 1 for a graph with exactly two odd vertices.
     - ``tests/test_folding.py::test_narrow_device_stays_one_finger``; lvs
       and the diffusion bench of stack_single (one 0.42 um device) in
       signoff/stacks.toml; lvs of the decoder cells waits for
       ``plan:cell:vga_decoder``.
   * - S1
     - At 1.0 V input common mode HD3 at code 0 is -40.2 dBc at ss and
       85 C.
     - high
     - 1.025 V input common mode, cascode bias that tracks the corners.
     - hd3/schematic: -45.8 dBc at ss, code 0, the worst code and corner;
       -46.2 dBc at the ff, 85 C, 1.14 V crossing.
   * - A1
     - 100 fF between the outputs counted as 100 fF per side.
     - high
     - 200 fF per side plus devices, the ac bench loads between outp and
       outn.
     - The ac deck loads 100 fF between outp and outn;
       bandwidth/schematic.
   * - A2
     - Loads carrying the whole tail current drop more than the supply.
     - high
     - PMOS sources carry about three quarters of the tail current, the ac
       bench prints vcm_out_v.
     - vcm_out_v of the ac bench: 0.665 V at tt, 0.622 V at ss, 0.704 V at
       ff.
   * - A3
     - The VGA's stacks all have dummies, so swapped_constants changes no
       prediction there.
     - medium
     - Test stacks with K_e at least 1.5 K_i and dummy-free ends.
     - The six test stacks of signoff/stacks.toml (K_e = 0.625 um against
       K_i = 0.28 um) and its swapped_constants fault.
   * - A4
     - Doubling one of many parallel strips moves a step by hundredths of a
       dB.
     - medium
     - The double_strip patch targets a branch drawn as one strip per half.
     - ``plan:fault:double_strip``.
   * - A5
     - M1 and M2 share no net, so the pair has no single trail.
     - high
     - Islands, one per unit (Q3).
     - ``tests/test_folding.py::test_components_of_degenerated_pair``,
       ``tests/test_sizing.py::test_pair_is_four_equal_islands``.
   * - A6
     - Three binary switches give steps from 6 dB down to under 1 dB.
     - high
     - A 3-to-7 thermometer decoder and seven branches.
     - gain_step/schematic at every code, and the rows decoder and switches
       of the codes bench (0 errors at tt, ss and ff). The decoder is not
       drawn yet (``plan:cell:vga_decoder``).
   * - A7
     - A floating dummy gate, or a dummy whose outer diffusion has its own
       net, is an extra device in LVS.
     - high
     - Dummy gates tied to the row's body net, outer diffusion on the inner
       net.
     - lvs of vga_pair and vga_tail in ``signoff run signoff/vga.toml``.
       Each resistor array has a dummy strip at each end with both heads
       on vss, which LVS drops as shorted: lvs of vga_degeneration and
       vga_loads, ``tests/test_resistor_cells.py::test_dummies_at_both_ends``
       and the dummies bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - Mismatch in the open-loop output common mode can use up the 25 mV of
       pair headroom that HD3 has at ff, 85 C, 1.14 V, and the hd3 bench
       runs without mismatch.
     - high
     - The hd3 own check runs code 0 with the 40 mismatch seeds at that
       crossing, and every sample must meet -40 dBc. The systematic part of
       the same mechanism was found in the tail mirror (F1) and fixed.
     - Not built yet (``plan:bench:hd3_mismatch``).
   * - Q2
     - The offset row names no code, so a deck at code 7 passes while code
       0 misses by far (2 uA of tail mismatch needs 10 mV at code 0).
     - high
     - The offset deck is fixed at code 0 and prints the signed
       input-referred offset there.
     - Not built yet (``plan:bench:offset``).
   * - Q3
     - The ABBA pair with separate sources gives the islands A, BB, A, so
       M1 gets four 25 um fingers and M2 two 50 um fingers, and every
       existing check passes.
     - high
     - Every unit is an island of its own with one M and N_F for the group,
       and the matching check compares islands and diffusion regions of
       equal devices.
     - ``tests/test_sizing.py::test_matching_refuses_merged_centre_island``
       and ``test_pair_is_four_equal_islands``; lvs of vga_pair.
   * - Q4
     - The fold rule takes area only as a tie-break, so a node inside the
       trail always gets N_F = 1 (164 um2 against 95 um2 at N_F = 5 for a
       60 um / 1 um PMOS source, for 4% more drain perimeter).
     - medium
     - Each named node has a capacitance budget (``budget_ff``, or the
       least plus 10 %), and the sizer draws the combination of the cell's
       fold choices within every budget that gives the least predicted
       area, still reporting the least-capacitance fold count.
     - ``tests/test_fold_budget.py``; rows F1 to F8.

Found while building the cells
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The mirror's diode M9 worked at its own V_gs (0.57 V) while the sinks
       sat at 0.15 V, so the tail carried 0.427 to 0.437 mA per side, under
       the 0.45 mA target.
     - high
     - A cascode replica M10 above M9, gate on vcas. The tail now carries
       0.480 to 0.486 mA per side.
     - ``benches/vga/op_cells.sh`` at tt, ss and ff ("VGA cells",
       Operating point).
   * - F2
     - With M10, a cascode gate of 0.735 V left M5 only 14 mV above V_dsat
       at ss, and r_t fell to 47 kOhm at ss and 85 C and to 30.7 kOhm at ss
       and -40 C, under the 40 kOhm of R1.
     - high
     - The testbench holds vcas at 0.78 V (r_t at least 66.0 kOhm over the
       corners and crossings). The final value is chosen with the hd3 bench
       (C2).
     - ``benches/vga/op_cells.sh`` and the vcas table of "Changes to the
       plan", Cascode gate voltage; ``plan:cell:vga_bias``.
   * - F3
     - The plan says that the kit's models take at most 100 um per
       instance. The per-device model files under libs.ref do bin at
       wmax = 100 um, but the combined library that the benches and signoff
       load reaches 1 mm, and one 288 um instance ran there.
     - low
     - None needed. The sized netlist writes wider devices as repeated
       instances of at most 100 um, which both libraries accept.
     - ``benches/vga/op_mult.sp`` (three 96 um instances against one
       288 um instance, 0.09% apart in drain current at tt);
       ``tests/test_sizing.py::test_wide_device_split_under_model_limit``.
   * - F4
     - A dummy gate tied to the row's body net while its diffusion sits on
       another net (s1, t1) is a device with three distinct terminals, and
       LVS counts it (4 devices in the layout of vga_pair against 2).
     - high
     - Every dummy gate is tied through li1 to its own outer diffusion, so
       the dummy has one net on gate, drain and source and is dropped. A
       dummy is still off, because its V_gs is zero.
     - lvs of vga_pair and vga_tail in ``signoff run signoff/vga.toml``;
       ``tests/test_draw.py::test_dummies_short_to_their_diffusion``.

Review of the plan changes
--------------------------

The changes in "Changes to the plan" were reviewed once by a reviewer who got
only the specification, the operating conditions, the plan and the changes,
and who checked figures with short ngspice runs on a code 0 core with ideal
loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Read with the plan's 300 um sinks, M10 makes the mirror exactly 25:1
       (0.50 mA), so PMOS sources set for the old mirror leave the output
       common mode at 0.48 to 0.62 V and HD3 at code 0 at -28.8 dBc at the
       ff, 85 C, 1.14 V crossing.
     - high
     - The change now states the widths. The sinks are 288 um against
       12 um (24:1), the tail carries 0.480 to 0.486 mA per side, and the
       PMOS sources and R_L are sized for 0.48 mA.
     - ``benches/vga/op_cells.sh`` (tail current); the output common mode
       waits for ``plan:cell:vga_sources`` and ``vga:spec:hd3``.
   * - C2
     - A cascode gate of 0.78 V was chosen by the quiescent margin. At the
       negative peak of the code 0 swing the cascode leaves saturation, and
       HD3 at ss and 85 C moves from -45.8 dBc (0.735 V) to -40.6 dBc
       (0.78 V) in the ideal core, about -37 dBc in the full sketch.
     - high
     - vcas is chosen with the hd3 bench at every corner and crossing. The
       window is bounded below by r_t (30.7 kOhm at 0.735 V at ss and
       -40 C, 45.4 kOhm at 0.755 V).
     - Not built yet (``vga:spec:hd3``, ``plan:cell:vga_bias``).
   * - C3
     - A fixed vcas in the testbench hides the spread of the bias cell,
       whose window is about 25 mV wide.
     - medium
     - The benches of the VGA take vcas from the bias cell generated from
       ibias, never from an ideal source.
     - Not built yet (``plan:cell:vga_bias``).
   * - C4
     - "M found once for the whole group" gives M = 1 for the ABBA quad,
       whose group-level degrees are all even.
     - medium
     - The wording now says that M is found on each island and the largest
       is used, which is what the sizer does.
     - ``tests/test_sizing.py::test_pair_is_four_equal_islands`` (M = 2,
       W_d = 25 um).
   * - C5
     - Read with 300 um cascodes, W_g = gcd(150, 150, 12) = 6 um gives 3 um
       fingers and a cascode row twice as long as the sink row.
     - medium
     - With 144 um halves and 12 um for M10, W_g = 12 um and every finger
       is 6 um. The change now states the widths.
     - ``tests/test_sizing.py::test_tail_rows``.

Review of the dummy gate tie
----------------------------

The section "Dummy gate tie" of "Changes to the plan" was reviewed once by a
second reviewer, who got only the specification, the plan and that section,
and measured gate capacitances with single-device ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A PMOS load dummy whose gate leaves vdd puts its gate-to-well
       capacitance on outp or outn, about 2.1 fF/um against 0.4 fF/um with
       the gate on vdd (21.0 fF against 4.0 fF for 10 um at L = 1 um, 0.66 V,
       tt). A 30 um unit would add about 51 fF per dummy.
     - medium
     - The PMOS source stacks must end on vdd (an even fold count per unit
       gives vdd, out, vdd), or a dummy that must sit on an output gets a
       diffusion of its own with every terminal on vdd.
     - The PMOS sources are not drawn yet (``plan:cell:vga_sources``, whose
       reason carries the rule); spec:bandwidth (``vga:spec:bandwidth``).
   * - D2
     - A closed trail starts and ends on one net, so an ABBA load stack
       ending on a drain puts both dummies on one output.
     - medium
     - The nets at the two ends of a matched stack must mirror, with equal
       dummy counts on the two outputs (the fix of D1 gives this).
     - ``plan:cell:vga_sources``.
   * - D3
     - The fold-count cost counts only diffusion, while the dummy gate
       capacitance grows with W_d. The benches and the diffusion prediction
       would miss it if dummies were dropped before extraction.
     - medium
     - Only the LVS compare drops the shorted dummies; the extracted
       netlist of the benches keeps them (lvs of vga_pair passes with the
       dummies' bodies on vss). The fold choice still weighs junction
       capacitance only, within each node's budget, and leaves out the
       dummy gate term.
     - lvs and pex of vga_pair and vga_tail; the gate term is listed with
       no test.

The reviewer found no conduction through a dummy (0.62 pA at every corner
and crossing), less than 1 fF per 10 um of change on the pair and tail
nets, and no way for a mis-tied dummy to pass LVS.


Repairs of the reader and the refusals
--------------------------------------

Netlists that xschem writes for ordinary analog cells stopped the reader, and
several refusals named no cause or a wrong one. Each case below is an xschem
schematic in tests/cases/xschem (netlisted by tests/cases/xschem/netlist.sh)
or a hand-written netlist in tests/cases/netlists, with a layout.toml in
tests/cases/layouts. Before the repair, ``pytest tests/test_xschem_cases.py``
gave 18 failed, 2 passed and 2 errors. The two that passed were the check
that the generated netlists are current and the open trail of E6, which the
existing rule already gave.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A ``.control`` block in a cell (control_block) was read as circuit
       lines and stopped on "cannot read the element 'save'".
     - high
     - The block is skipped up to ``.endc``. A block without ``.endc``
       stops the run at its first line.
     - ``tests/test_xschem_cases.py::test_control_block_is_skipped`` and
       ``test_control_block_without_end_fails``.
   * - E2
     - A source or an ideal R or C in a cell (ideal_elements) stopped with
       "cannot read the element 'V1'", naming neither the cause nor the
       fix, and a testbench with sources could not be read at all.
     - medium
     - Every element is read. In a cell that is sized, each one is listed
       with its line, its kind and what to draw instead. A testbench keeps
       its sources. A 0 V source is xschem's ammeter and is drawn as a
       wire, and one between two ports is refused. The rule is in the
       README, "Schematics the sizer reads".
     - ``test_ideal_elements_are_refused_with_their_lines``,
       ``test_testbench_sources_are_carried_and_defaults_apply``,
       ``test_ammeter_is_a_wire``, ``test_ammeter_between_ports_is_refused``;
       ``tests/test_netlist.py::test_ammeter_keeps_the_port_or_the_given_name``
       and ``test_source_with_a_value_is_no_ammeter``.
   * - E3
     - The defaults of a ``.subckt`` line (``W_N=2 L_N=0.5``, as xschem
       writes a child from its symbol's template) were dropped, so the
       device's W was reported as undefined.
     - high
     - The defaults form the subcircuit's own parameter scope, also after
       ``params:``. An undefined parameter inside a subcircuit gets a hint
       that xschem writes a symbol's parameters only where the cell is
       instantiated.
     - ``test_testbench_sources_are_carried_and_defaults_apply``,
       ``test_params_keyword_on_subckt_line``,
       ``test_symbol_parameters_missing_when_netlisted_alone``.
   * - E4
     - A top-level ``.param`` that xschem writes after ``.ends`` (a code
       block placed at the end) was reported as not defined.
     - high
     - Parameters are evaluated after the whole file is read, on first
       use, with a stop on a parameter defined in terms of itself.
     - ``test_param_after_ends``, ``test_parameter_cycle_fails``.
   * - E5
     - The sized netlist, which is the LVS reference, dropped every
       instance of a non-kit subcircuit in a cell without a word.
     - high
     - The sizer refuses the instance with its line and the fix (netlist
       the cell flat, or size the subcircuit as a cell). xschem's flat
       netlist is read, with its top level as the cell and the ports of
       ``*.PININFO``.
     - ``test_hierarchy_is_refused_never_dropped``,
       ``test_flat_netlist_top_level_is_the_cell``,
       ``test_top_level_without_ports_fails``,
       ``tests/test_netlist.py::test_undefined_subcircuit_with_an_include_is_carried``.
   * - E6
     - A group whose W_g is an odd number of 5 nm steps (three 1.005 um
       devices from one source) was refused with "W_g / 2 = 0.5025 um is
       under the smallest width 0.42 um", which is false.
     - low
     - Each cause has its own message (off the 5 nm grid, or under the
       smallest width). The open-trail rule covers both, as "Changes to the
       plan", Two causes that rule out M = 2, now says.
     - ``test_odd_grid_half_is_named_off_grid``,
       ``test_narrow_half_is_named_too_narrow``,
       ``test_odd_single_is_an_open_trail``.
   * - E7
     - "group M5: nfet_01v8 has no layout primitive" named no file and no
       line.
     - medium
     - Every refusal about a device names its netlist file and line and its
       group with the group's line in layout.toml, or says that it is sized
       alone.
     - ``test_undrawn_device_names_file_line_and_layout``; the refusals of
       ``tests/test_sizing.py::test_bad_layout_fails``.
   * - E8
     - The sizer accepted L under 0.35 um, and only the drawing refused it.
     - medium
     - The sizer refuses L under 0.35 um or off the 5 nm grid, with file
       and line, and a cell of more than two rows.
     - ``test_short_length_refused_by_the_sizer`` and
       ``test_lengths_just_inside_and_outside`` (0.35 um passes,
       0.345 um fails).
   * - E9
     - Found while writing the cases. A cell named ``ammeter`` was written
       by xschem as ``.subckt ammeter plus minus savecurrent``, because
       xschem took the ports from its own ammeter symbol. The cell's
       devices then sat on nets that were no ports, and only the drawing
       stopped, with "port plus is on no net of the rows".
     - medium
     - The reader compares the ports of the ``.subckt`` line with the
       ``*.PININFO`` comment under it and stops with the cause and the fix
       (rename the cell).
     - ``test_cell_named_like_a_library_symbol_fails``.
   * - E10
     - Found while writing the cases. A kit device outside a short typed
       table (``nfet_g5v0d10v5``, ``pfet_01v8_hvt``, ``cap_mim_m3_2``) was
       reported as "unknown device for the kit sky130", which is false.
     - medium
     - The reader takes the kit's devices and their pins from the kit's
       combined library under ``$PDK_ROOT``, and fails on a missing or
       garbled library.
     - ``test_kit_devices_the_sizer_does_not_draw_are_read``;
       ``tests/test_netlist.py::test_missing_kit_library_fails`` and
       ``test_garbled_kit_library_fails``.

The five cells of tests/cases/layouts/xschem_cells.toml and the two of
xschem_testbenches.toml are sized and drawn by
``test_xschem_cells_are_sized_and_drawn`` and
``test_testbench_cells_are_sized_and_drawn``. They are signed off with drc,
lvs and pex in CI by signoff/stacks.toml, except the testbench case
amp_defaults, which shares its name with the cell case amp_defaults
(``plan:cell:xschem_cases``).

Review of the reader change
---------------------------

The sections "Reading the netlists that xschem writes", "Two causes that
rule out M = 2" and "Refusals of the sizer" of "Changes to the plan" were
reviewed once by a reviewer who got only the specification, the plan, the
product requirement and those sections, and who read none of the code. The
reviewer ran xschem, ngspice and netgen on small cells of their own. The
rows below were fixed in the change and its code afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A testbench writes ``x1 ... rcell W=10`` and ``.subckt rcell ...
       W=5``. The cell was sized at the default 5 um, while ngspice
       simulated 10 um. Two instances with 10 and 20 um left the size
       undefined.
     - high
     - The cell takes the values of its instances in the same file, over
       its defaults, with a note. Instances that differ stop the run with
       both lines. The hint for an undefined parameter also names
       ``only_toplevel=true`` code blocks.
     - ``tests/test_xschem_cases.py::test_instance_values_over_defaults``
       and ``test_instances_that_differ_are_refused``.
   * - P2
     - A port ``OUTP`` and a label ``outp`` are one net in ngspice, netgen
       and xschem's flat netlist, but were two nets to the reader, so LVS
       would fail on an accepted cell.
     - high
     - Net names are folded to one spelling (the port's, or the first),
       with a note.
     - ``test_nets_differing_in_case_are_one_net``; the cell case_nets
       passed drc, lvs and pex in a scratch signoff run outside CI.
   * - P3
     - A flat testbench has no ``.subckt`` and carries the cell's
       ``*.PININFO`` inside each expanded instance, so it was read as a
       cell with the cell's ports and its sources were refused with a false
       cause. A flat netlist written with ``top_is_subckt 0`` has only
       ``*.ipin`` comments.
     - high
     - Ports of a flat file come only from its own port comments ahead of
       the first ``*--------BEGIN_`` marker, and ``*.ipin``, ``*.opin`` and
       ``*.iopin`` are read too. A flat testbench is refused as no cell.
     - ``test_flat_testbench_is_no_cell``,
       ``test_flat_netlist_top_level_is_the_cell``.
   * - P4
     - ngspice looks a name up on the device's own line first (``ad``
       uses the line's ``W`` and ``nf``), and ``W=W`` in a sub-schematic
       refers to the level above.
     - high
     - Each device line is a scope of its own over its subcircuit's, and a
       name on its own right side is looked up one level out.
     - ``test_values_from_the_line_and_from_a_default_of_the_same_name``.
   * - P5
     - ``GND`` inside a subcircuit is ngspice's node 0, so a device on a
       ``gnd`` label was read as on a local net and drawn unconnected.
     - high
     - A device of a sized cell on ``0``, ``gnd`` or a ``.global`` net is
       refused with the advice to bring the net out as a port.
     - ``test_global_nets_are_refused``.
   * - P6
     - With instances refused and at most two rows per cell, the VGA could
       not be sized as one flat cell.
     - high
     - None in the reader. The VGA is sized as signed-off cells, each of
       one or two rows, and placing cells in a block is a step that is not
       built yet. An instance of another cell of the same layout.toml is
       refused with that reason.
     - ``test_instance_of_a_cell_of_the_same_layout``; the assembly waits
       for ``plan:cell:vga``.
   * - P7
     - W_g = gcd(0.42, 0.63) = 0.21 um is under the smallest width, and a
       pattern unit of a 10.005 um device is off the grid. Neither had a
       refusal of its own.
     - high
     - W_g is checked against the smallest width before M is chosen, and a
       device width or pattern unit off the grid is refused with the device
       named.
     - ``test_group_width_under_the_smallest_finger``,
       ``test_width_off_grid``, ``test_pattern_unit_off_grid``.
   * - P8
     - xschem writes the ``*.PININFO`` ports in another order than the
       ``.subckt`` line, and a testbench's child has only ``*.ipin``
       comments, so an ordered check refuses good cells and a check on
       ``*.PININFO`` alone skips the child.
     - medium
     - The ports are compared as sets, and the pin comments are read too.
     - ``test_pin_comments_that_disagree_fail``,
       ``test_cell_named_like_a_library_symbol_fails``.
   * - P9
     - The kit's metal resistors are written as R lines with a kit model,
       and were refused as ideal resistors with the advice to draw a kit
       resistor.
     - low
     - A kit model on a plain element line is named as a kit device that
       the sizer does not draw.
     - ``test_kit_model_on_a_plain_element``.
   * - P10
     - A chain of ammeters can join two ports, and a node that layout.toml
       names can be joined away.
     - medium
     - Joins are followed through the chain before the port check, and a
       group whose node was joined away is refused with the net's new name.
     - ``tests/test_netlist.py::test_ammeter_keeps_the_port_or_the_given_name``,
       ``test_node_joined_away_by_an_ammeter``.
   * - P11
     - A refusal names the device's line, while the value at fault may come
       from a ``.param``, a default or an instance line.
     - low
     - None yet. The device line shows the expression, and a value from an
       instance is named in a note of ``doorstep size``.
     - Listed here only.
   * - P12
     - A bench that reads the current of an ammeter (``i(vmeas)``) loses
       it once the sized netlist draws the ammeter as a wire.
     - low
     - None. The sized netlist is the LVS reference, and the project's
       benches probe with their own sources.
     - Listed here only.

Repairs of trails, gate straps and node diffusion
-------------------------------------------------

Random groups were sized and drawn, and the signed-off cells were extracted
and compared node by node. Each fault below has its own case in tests/cases
and a test that failed before its repair. ``doorstep size`` gave the first
two refusals on tests/cases/layouts/trails.toml and star.toml before the
repair, and ten tests of tests/test_trails.py and tests/test_folding.py
failed on the earlier trail builder. The cells of signoff/stacks.toml
(the trail cases, the thirteen random groups that the sizer accepts and the
xschem case cells) pass drc, lvs and pex in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A common-source pair in ABBA with one unit per half (cs_pair) and
       the mirror with its diode were refused with "M1: 1 fingers cannot
       form two-finger petals", although D1-A-S-B-D2-B-S-A-D1 is symmetric.
     - high
     - The symmetric trail is searched in general: the left half is an
       Euler trail of half of every device's fingers, guided by the
       pattern, and the right half retraces it.
     - ``tests/test_trails.py::test_trail_cases_are_sized``,
       ``test_sizer_finds_a_mirror_trail_whenever_one_exists`` (every
       closed trail of every pattern group of tests/cases with up to 24
       fingers per island), ``test_small_graphs_match_enumeration``;
       cs_pair and mirror in signoff/stacks.toml.
   * - T2
     - The stacking example of Figure 6 of the appendix (chain, widths 100,
       100, 200 and 200 um) was refused with any pattern, because the
       builder needed one net that every device touches.
     - high
     - Same search as T1, which needs no common net.
     - ``test_trail_cases_are_sized`` (chain, N_F = 2),
       ``test_sizer_finds_a_mirror_trail_whenever_one_exists`` at N_F = 1
       and 2; chain in signoff/stacks.toml.
   * - T3
     - Three matched sinks on one net (star, pattern ABC) were refused with
       "all have an odd number of petals; only one can sit in the centre",
       which gives no cause a designer can act on.
     - low
     - The refusal names the condition that fails: a device with an odd
       finger count, or the odd vertices of the half graph, with the
       pattern that works.
     - ``test_star_is_refused_plainly``,
       ``tests/test_folding.py::test_symmetric_trail_refuses_three_leaves``
       and ``test_symmetric_trail_refuses_uneven_device``.
   * - T4
     - A pattern group that must be one open trail (random_01, random_10)
       was refused only with "common centroid broken".
     - low
     - The refusal adds that M = 2 is ruled out and that an open trail has
       no mirror image.
     - ``test_sizer_finds_a_mirror_trail_whenever_one_exists`` on
       random_01 and random_10.
   * - T5
     - A stack with more than one gate net (cs_pair, nand2_stack, the
       chain, five of the random groups) was sized and then stopped in
       ``doorstep draw`` with "each gate net needs a stack of its own".
     - high
     - One li strap level, mcon and met1 riser per gate net, 0.34 um apart;
       the tap ring and the latch-up reach follow the level count. Stacks
       with one gate net keep their shapes.
     - ``tests/test_draw.py::test_each_gate_net_strapped_to_its_own_riser``,
       ``test_every_net_whole_and_apart``,
       ``test_single_gate_cells_unchanged``,
       ``test_latchup_reach_counts_strap_levels``,
       ``tests/test_random_groups.py::test_every_accepted_group_is_drawn``;
       cs_pair, nand2_stack, chain and random_03, 04, 08, 14 and 16 in
       signoff/stacks.toml.
   * - T6
     - The sizer accepted cells that the drawing refuses, and the refusal
       came from ``doorstep draw`` without a netlist or layout.toml line.
       One nfet of 3000 um in 60 fingers of 50 um lies about 20 um from the
       tap ring on every side (LU.2 allows 15 um).
     - high
     - ``doorstep size`` draws every cell in memory and refuses one that
       the drawing cannot take, naming the group of the row with its
       netlist and layout.toml lines, and advises a larger N_F for LU.2.
     - ``tests/test_trails.py::test_wide_device_beyond_latchup_reach_is_refused``
       (tests/cases/layouts/latchup.toml).
   * - T7
     - The sized netlist left out the diffusion beside and under the
       dummies: 14.0 of 54.5 um2 on s1 and s2 of vga_pair, and 11 to 60%
       missing on t0, t1, t2 and vss of vga_tail. Schematic benches that
       read build/vga/vga.spice saw too little capacitance there.
     - high
     - Every dummy gate is written as a shorted kit device with its own
       ``ad`` and ``pd``, which LVS drops; a dummy name that would clash
       with a device is refused.
     - ``tests/test_sizing.py::test_pair_node_totals_by_hand`` and
       ``test_tail_node_totals_by_hand`` (hand calculation from licon.1,
       licon.11 and licon.5a), ``test_dummy_name_taken_fails``; lvs of
       vga_pair and vga_tail in signoff/vga.toml.
   * - T8
     - The extracted netlist that signoff simulates writes a node's whole
       diffusion on the empty source of one shorted dummy while every other
       device keeps its own figures, so a sum per net gives 88.75 um2 on s1
       of vga_pair against the 54.5 um2 of the node (t1 of vga_tail 175.86
       against 90.36 um2). The excess is not even the same on two nodes that
       are mirror images: in a cell of the review below, 3.5 against
       3.0 um2 on nodes of 2.0 um2 each.
     - medium
     - None in the project, because the extraction belongs to signoff. The
       row ``plan:tool:extracted_dummy_area`` stays in signoff/pending, and
       the diffusion bench must read Magic's node totals.
     - ``signoff extract signoff/vga.toml vga_pair vga_tail`` of this change,
       compared with ``spice.node_totals`` of the sized netlist.
   * - T9
     - In a matched pair drawn as one island with two gate nets (the
       drawing test cell island_pair), the higher gate net's poly runs under
       the lower strap, so the gate wiring is not symmetric. Its extraction
       gave d1 to inn 0.85 fF against d2 to inp 0.07 fF.
     - medium
     - The band, riser and gate riser rules of "Equal wiring of matched
       cells" in "Changes to the plan". cs_pair now gives d1 to inn 0.18 fF
       against d2 to inp 0.09 fF (1.8 %). The straps still lie at two
       heights (M4).
     - ``tests/test_wiring_symmetry.py::test_case_repaired`` (cs_pair);
       ``stacks:spec:wiring_symmetry_cs_pair`` for what remains.
   * - T10
     - The first mirror-symmetric trail of the Figure 6 chain at N_F = 2
       started on D1, so the matched internal nodes D1 and D2 carried 42 and
       62.25 um2 of diffusion. The common-source pair at N_F = 1 has 1.09
       against 0.28 um2 on its drains, and no mirror trail avoids it.
     - medium
     - Among the stack ends, the one that balances the own nets of devices
       with equal finger counts is taken first. An imbalance that remains is
       printed by ``doorstep size`` as a note with both areas.
     - ``tests/test_trails.py::test_chain_start_balances_its_branches``,
       ``test_folded_pair_is_balanced``, ``test_unbalanced_drains_are_noted``
       and ``test_imbalance_counts_twin_nets``.
   * - T11
     - A group name that SPICE cannot take (``input pair``) would have given
       dummy instance names that break the sized netlist, and a name clash
       found by the netlist writer left a sizing.json behind.
     - low
     - layout.toml refuses a group name that is no plain identifier, and
       ``doorstep size`` writes the sized netlist before sizing.json.
     - ``tests/test_sizing.py::test_bad_layout_fails`` (two cases).

Review of the trail, strap and dummy change
-------------------------------------------

The sections "Mirror-symmetric trails", "Gate straps", "Dummies in the sized
netlist" and "Every sized cell is drawn" of "Changes to the plan" were
reviewed once by a reviewer who got only the specification, the plan, the
appendix, the product requirement and those sections, and who read none of
the code. The reviewer ran ngspice, netgen and Magic on small cells of their
own and enumerated trails with scripts of their own. The paragraph on
balanced stack ends was added while the review ran and was not part of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The mirror trail D1-A-S-B-D2-B-S-A-D1 puts both end regions and both
       dummies on D1. The reviewer's ngspice run gave 8.24 fF on D1 against
       2.54 fF on D2 for 2 um fingers, and 2.55 fF on both drains with four
       fingers each ending on S.
     - high
     - The sizer takes the stack end that balances matched nets (T10) and
       prints a note with both areas where no end does. It does not refuse
       the pair, because the mirror with its diode is drawn this way on
       purpose (the ends on the diode node), and a pair with one unit per
       half has no other mirror trail. A designer who needs equal drains
       sets N_F = 2, as cs_pair_folded does.
     - ``test_unbalanced_drains_are_noted``, ``test_folded_pair_is_balanced``;
       cs_pair and cs_pair_folded in signoff/stacks.toml.
   * - V2
     - The latch-up check took only the top and bottom of the ring. The
       reviewer's DRC run of a 50 um tall, 12 um wide diffusion between
       contacted tap columns gave no LU.2 error, so the Figure 6 chain at
       N_F = 1 was refused although LU.2 allows it.
     - high
     - The reach is measured to the nearest side of the ring (``ring_reach``).
       The chain at N_F = 1 is drawn and signed off.
     - ``tests/test_draw.py::test_ring_reach_takes_the_nearer_side``,
       ``test_narrow_tall_stack_is_reached_from_the_sides``,
       ``test_latchup_reach_counts_strap_levels``; chain_unfolded in
       signoff/stacks.toml (drc passes).
   * - V3
     - The extracted netlist counts dummy nodes twice and unevenly (T8).
     - medium
     - None in the project. When a bench reads the extracted netlist, the
       configuration's ``extracted`` setting can hand signoff a netlist
       with the node totals instead (``plan:tool:extracted_dummy_area``).
     - T8.
   * - V4
     - Magic's node totals are easy to misread. Tap diffusion shares a resist
       class with the opposite device type, vss is written as a substrate
       record, and the totals do not separate AD from AS.
     - medium
     - Carried to the diffusion bench, which is not built yet
       (``stacks:spec:diffusion_prediction``): it must read substrate and
       merge records and leave the tap ring out of the device nets.
     - The diffusion bench, when built.
   * - V5
     - A 3:3:1 mirror with 6, 6 and 2 fingers has a common-centroid trail
       with equal chirality but no mirror image, and was refused.
     - medium
     - Where no mirror image exists, the closed trails are searched (up to
       200,000 finger placements) for one that is common-centroid and passes
       the matching check. A refusal names N_F = 2 N_F where admissible.
     - ``tests/test_trails.py::test_common_centroid_trail_without_a_mirror_image``
       (mirror331), ``test_search_budget_is_reported``,
       ``test_balanced_centroid_both_ways``; mirror331 in
       signoff/stacks.toml.
   * - V6
     - "LVS drops the shorted dummies on both sides" did not describe the
       run. LVS compares the dummies of the sized netlist with the drawn
       ones.
     - low
     - The plan change and the README say that LVS compares them. A stack
       has one L, so every dummy takes the L of its stack.
     - lvs of vga_pair (10 devices) and vga_tail (26 devices) in
       signoff/vga.toml.
   * - V7
     - Both sides of a dummy on ``ad``/``pd`` give 4.154 fF against 4.091 fF
       split over both terminals. New dummy instances can move the kit's
       mismatch draws.
     - low
     - Kept in Magic's convention, because the extracted netlist is what
       signoff simulates. The dummies follow the active devices of their
       cell, and no mismatch figure of the VGA exists yet to compare.
     - None needed.
   * - V8
     - The second gate net's poly is longer and crosses the lower strap, and
       every net takes a full-width strap level even when the gates do not
       overlap (a and b of a NAND).
     - low
     - For a mirrored pair of gate nets each strap now spans every active
       gate and the risers stand at opposite ends (M4, M7). Levels are not
       assigned by overlap.
     - Listed with no test for the NAND; M4 for the pair.
   * - V9
     - Refusals did not name the N_F that works, and "drawn" does not show
       "clean".
     - low
     - The trail refusal names N_F = 2 N_F where admissible, and the
       latch-up refusal advises a larger N_F. Cleanliness is shown by the
       signed-off test stacks and random groups, as "Every sized cell is
       drawn" now says.
     - ``test_search_budget_is_reported``,
       ``test_wide_device_beyond_latchup_reach_is_refused``.

Fold count, predictions and test stacks
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - The node total that Magic writes on one shorted dummy covers one
       diffusion type. On the net mid of the hierarchy case (n- and
       p-diffusion) a bench reading totals per net gave 20.44 %.
     - medium
     - The diffusion bench takes the n- and p-diffusion of a net as two
       nodes.
     - ``tests/test_check_diffusion.py`` (the mixed case); hierarchy in
       the bench of signoff/stacks.toml.
   * - N2
     - The testbench case and the cell case both hold a cell named
       amp_defaults, with different sizes, so a bench over all case sizing
       files cannot tell which was drawn.
     - low
     - ``--sizing`` and ``--gds`` take ``PATH:CELL,CELL``, and the stacks
       benches take only case_nets from the testbench case.
     - ``test_sizing_file_gives_only_the_cells_named`` in
       tests/test_check_diffusion.py and tests/test_prediction.py,
       ``test_gds_folder_gives_only_the_cells_named``.
   * - N3
     - Eq. 4 with one C_P for the whole perimeter takes the gate edges at
       cjsws, while the kit's models take them at cjswgs (5.6 times more for
       nfet_01v8_lvt). An internal region of 2 um fingers read 0.82 fF
       against 1.40 fF.
     - medium
     - The full-perimeter scenarios take the gate edges at the kit's
       gate-edge sidewall value. The models use W_eff = W - 2 dwc of each
       gate edge where the sizer takes the drawn W, 5 % more on a 1 um
       finger and 0.2 % on a 25 um one, which is left as it is.
     - ``tests/test_capacitance.py::test_gate_edges_take_their_own_sidewall_by_hand``,
       ``tests/test_junction.py::test_ngspice_drain_junction``.
   * - N4
     - With ``folds`` set, the trail started on the first net, so a named
       node could sit at both ends (parallel_folds: 1.5753 fF against
       0.8249 fF inside) with no note.
     - medium
     - At a set N_F the sizer still places the node for its least
       capacitance.
     - ``tests/test_fold_choice.py::test_set_folds_place_the_node_least``.
   * - N5
     - A group of two islands where only one holds the node: the trail of
       the other island was also asked to end on the node, so a choice with
       the node at the ends failed and a dearer one was drawn (0.3671 fF
       against 0.1985 fF, at made-up region lengths).
     - low
     - An island without the node is not constrained.
     - ``tests/test_fold_choice.py::test_ends_win_at_made_up_lengths``
       (apart.both).
   * - N6
     - ``folds = true`` was drawn at N_F = 1 and ``scenario = true`` taken
       as scenario 1, because TOML reads true as a boolean and Python counts
       it as 1.
     - low
     - Whole numbers of layout.toml must be integers that are not booleans,
       ``end_columns`` included.
     - ``tests/test_sizing.py::test_group_key_refused_with_its_line``.
   * - N7
     - Once the named node is placed for least capacitance, the mirror case,
       which named its diode node d1, put the output d2 at the stack ends
       with both dummies, and cs_pair_folded put s inside and lost the
       balance of its drains.
     - low
     - The cases name the node that matters: d2 for the mirror, a drain for
       the folded pair, whose trail then ends on s.
     - ``tests/test_trails.py::test_unbalanced_drains_are_noted`` and
       ``test_folded_pair_is_balanced``.
   * - N8
     - The predicted footprint repeats the drawing's placement rules, so a
       change to the drawing that is not repeated in the prediction moves
       the two apart.
     - medium
     - None beyond the checks: the prediction bench judges every signed-off
       cell, and a test draws random cells and compares.
     - spec:area_prediction in signoff/vga.toml and signoff/stacks.toml,
       ``tests/test_prediction.py::test_footprint_matches_random_drawings``.
   * - N9
     - The diffusion bench takes every device whose drain, gate and source
       are one net for a dummy, as Magic does, so a schematic device wired
       that way is compared as one.
     - low
     - None; the result is the same on every cell so far.
     - Listed.
   * - N10
     - A cell that a sizing file predicts and the extracted netlist lacks is
       only named, not failed, so the benches rely on the cell list of their
       configuration.
     - low
     - None; signoff puts every cell of the bench's list in the netlist.
     - Listed.
   * - N11
     - The junction reader takes the parameters at the models' own
       temperature and leaves the temperature coefficients out (cjs about
       0.24 % lower at 27 C than at 30 C, worked from tcj).
     - low
     - None; the choice of N_F does not depend on it.
     - Listed.
   * - N12
     - A garbled value in a kit model card is reported at the ``.model``
       line, not at the continuation line that holds it.
     - low
     - None yet.
     - ``tests/test_junction.py::test_faulty_kit_refused`` checks the
       message, not the line.

Review of the fold-count and prediction change
----------------------------------------------

The sections "The fold count and the named node's place", "The prediction
benches read lists of cells", "Magic's node totals in the extracted netlist"
and "Predicted footprints" of "Changes to the plan" were reviewed once by a
reviewer who got only the specification, the plan, the appendix, the product
requirement, the issue and those sections, and who read none of the code. The
reviewer ran Magic, ngspice, netgen and a trail enumeration on small stacks of
their own. Figures marked "by hand" in the reviewer's report were not
simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A common-centroid pair whose devices share a net (loads on vdd in
       ABBA): placing the named output inside at N_F = 1 puts its twin
       output at both stack ends with both dummies, and breaks the rule
       that such a stack ends on vdd.
     - high
     - The sizer weighs the worse side of the node and its twins (see "The
       fold count and the named node's place"). The loads take N_F = 2 and
       end on vdd. After eight choices without a trail it refuses with the
       first cause.
     - stack_loads in signoff/stacks.toml;
       ``tests/test_fold_choice.py::test_least_capacitance_and_budget``
       (the twin enumeration), ``tests/test_trails.py::test_trail_cases_are_sized``.
   * - W2
     - Least capacitance favours N_F = 1 and the widest fingers, with no
       finger-width limit from the gate resistance (appendix A.2.1.3). The
       reviewer's figures for the input pair: 25 um x 0.35 um fingers of
       3.44 kOhm of poly end to end against 549 Ohm of 1/g_m per finger
       (g_m 7.28 mS from an ngspice run).
     - high
     - None yet. The finger width limit needs each device's g_m, from an
       operating point or from layout.toml, and changes the signed-off
       input pair, so it is left to its own item.
     - ``plan:sizer:finger_width`` in signoff/pending.
   * - W3
     - A MOS capacitor (drain on source) takes the node's total on its
       empty terminal like a dummy, so a bench that reads only d = g = s as
       shorted fails a correct prediction.
     - high
     - Every device with drain and source on one net is read as shorted, on
       both sides.
     - stack_moscap in signoff/stacks.toml (drc, lvs, pex, both benches);
       ``tests/test_check_diffusion.py::test_mos_capacitor_total``.
   * - W4
     - Magic's totals are per resistance class, so a tap of the same class on
       the net joins the total (the reviewer's NMOS stack on vdd beside an
       n-well tap: +6.9 % of area), and one total covers every stack on the
       net.
     - high
     - The sizer predicts each row's tap ring and the bench adds it to the
       node of the same class on the body net. Totals are summed over every
       device of the cell.
     - stack_follower in signoff/stacks.toml (vdd of n-diffusion 5.63 um2
       with its ring of 3.82 um2, and two stacks on out);
       ``test_tap_ring_joins_the_node_total``.
   * - W5
     - The netlist that the post-layout benches simulate carries a node's
       total on top of the shares, +44 % of junction capacitance on the
       reviewer's node.
     - medium
     - None in the project, because the extraction belongs to signoff.
     - ``plan:tool:extracted_dummy_area`` in signoff/pending (T8).
   * - W6
     - Eqs. 7 to 9 over the whole group miscount a node that spans islands.
     - medium
     - None needed: the sizer evaluates them island by island and sums,
       which the plan change now says.
     - ``tests/test_fold_choice.py`` (apart.both, two islands).
   * - W7
     - netgen keeps shorted devices, and a designer's own schematic dummy
       looks like a drawn one.
     - medium
     - None needed: the sized netlist writes every drawn dummy, so LVS
       compares them (V6), and the bench's node figures treat a schematic
       dummy as Magic does.
     - lvs of every cell of signoff/stacks.toml.
   * - W8
     - Two constants cannot describe an uncontacted region between series
       gates or mixed end columns, and K_e / K_i could fall under 1.5.
     - medium
     - The MOS primitive draws a contact in every region, and the dummies'
       outer regions take the stack's own end columns, so two lengths
       describe every drawn stack.
     - ``tests/test_sizing.py::test_test_stacks_have_long_end_regions``.
   * - W9
     - The exchanged constants also move the fold choice, so the fault could
       change the drawing or stop the sizer.
     - medium
     - None needed: the fault's build runs ``make stacks`` and the fault is
       caught by spec:diffusion_prediction, not by a crash.
     - The swapped_constants fault of signoff/stacks.toml.
   * - W10
     - The footprint repeats the drawing's rule formulas, so a margin error
       in the drawing shows in both figures.
     - medium
     - None; the prediction is computed from the equations and the rule
       lengths without shapes, and a margin error of the drawing is DRC's to
       find (N8).
     - drc of every signed-off cell.
   * - W11
     - One netlist cannot hold two different cells of one name.
     - medium
     - The benches take a sizing file or GDS folder for some of its cells
       (N2). The testbench case's amp_defaults stays out of stacks.toml.
     - ``plan:cell:xschem_cases`` in signoff/pending.
   * - W12
     - The first six test stacks had no N_F above 1, no node forced to an
       end, no twins, no MOS capacitor and no net shared by two stacks.
     - medium
     - stack_loads (twins, N_F = 2), stack_moscap (node forced to the ends,
       N_F = 8) and stack_follower (two stacks on out, dummies on vdd beside
       a PMOS row) are added.
     - signoff/stacks.toml.
   * - W13
     - A node at the stack ends also carries the gate of each dummy (the
       reviewer's run: 1.90 fF for a 2 um x 0.35 um dummy against 1.40 fF
       for an inner region), which the choice leaves out.
     - low
     - None yet. It only makes the ends dearer, and the ends already lose
       wherever the node can lie inside.
     - Listed.
   * - W14
     - A W_g of an odd number of 5 nm steps has no M = 2.
     - low
     - None needed: the sizer draws an open trail or refuses with the cause
       ("Two causes that rule out M = 2").
     - ``tests/test_xschem_cases.py::test_odd_single_is_an_open_trail``
       and the refused odd_grid case.
   * - W15
     - The prediction bench reads the extracted netlist only to check the
       cells and ports, and measures the GDS given on its command line.
     - low
     - None; signoff gives command benches no path to the layout it used.
     - Listed.

Review of the Blocks section
----------------------------

One reviewer read the Blocks section of the plan against the whole plan, the
requirements and the specification, read the Magic extractions of vga_pair
and vga_tail, and ran a reduced AC bench of the pair and tail with the
sources, loads, sense resistors, the code-7 network and a 100 fF load. Rows
B1 to B4 belong to the assembled block, so each names its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The extracted pair puts 19.4 fF of wiring on outn and 18.5 fF on
       outp, which cost 2.2 % of bandwidth at the ss, -40 C crossing of the
       reduced bench. Full-width port tracks through the source, load and
       loop cells and a met4 trunk add 11 to 25 fF per output and take the
       ss corner from 160 to about 145 MHz.
     - high
     - Output ports are stubs under their columns, labelled over the loads,
       with a 6 fF block budget per output that the block check enforces.
       The schematic keeps 10 % bandwidth margin at ss and ff and 5 % at the
       crossings. Note that the equal-wiring repair raised the pair's
       outputs to 21.2 and 21.1 fF (M5, K6).
     - The block check is not built yet (``plan:bench:block_check``), and
       spec:bandwidth waits for the assembled VGA (``vga:spec:bandwidth``).
   * - B2
     - Two MiM cells at the capm spacing leave their bottom plates 0.56 um
       apart against capm.2b (1.2 um), and a met3 column 0.4 um from a
       plate breaks capm.2b_a.
     - high
     - met3 and capm count among the layers that set instance spacing,
       plates stay 1.2 um apart, and the router keeps met3 1.2 um from a
       plate.
     - drc of the assembled block (``plan:cell:vga``, ``plan:cell:vga_mim``).
   * - B3
     - Every via2 and via3 cut is 8 Ohm, so single cuts on s1 and s2 add
       48 to 64 Ohm to the 533 Ohm code-7 network (top step 2.83 to
       2.87 dB), and two cuts on the tail's vss path give 10 to 14 mV of
       drop against the 8 mV that M5 keeps above saturation. signoff
       extracts no resistance unless parasitics = "rc".
     - medium
     - Widths and cut counts from the larger of the current and a resistance
       budget (5 Ohm per side on s1 and s2, 2 mV of vss drop), and the block
       extracted with parasitics = "rc".
     - ``plan:sizer:wire_widths`` and ``plan:run:block_rc``; the steps and
       ac rows after extraction (``vga:spec:gain_step``,
       ``vga:spec:gain_max``).
   * - B4
     - Two mirrored instances of a 42 um source cell put the centroids of a
       pair 42 um apart, and vdd fed at one edge crosses about 7 Ohm to the
       far side, which costs about 2.4 dB of HD3 at ss, code 0.
     - medium
     - Every matched pair is one common-centroid cell on the axis, with vdd
       fed at the axis.
     - The matching check of each such cell once it is drawn
       (``plan:cell:vga_sources``, ``plan:cell:vga_loads``) and the hd3
       mismatch row (``plan:bench:hd3_mismatch``).
   * - B5
     - In a centred cell the two nets of a pair lie on tracks at different
       heights, so a mirrored column lands on another neighbourhood. The
       extracted pair gave inp to vss 2.84 fF against inn to vss 1.15 fF,
       outn to inn 1.68 fF against outp to inp 0.06 fF and s1 31.9 fF
       against s2 29.1 fF, and the tail s1 to t2 16.08 fF against s2 to t1
       0.83 fF. A check that only prints passes any of this.
     - medium
     - The drawing rules of "Equal wiring of matched cells" in "Changes to
       the plan", and the symmetry bench, which fails above 5 % of the
       larger total. vga_pair is at 0.11 % and vga_tail at 0.07 %.
     - spec:wiring_symmetry in signoff/vga.toml and signoff/stacks.toml;
       ``tests/test_wiring_symmetry.py`` (the five cases of
       tests/cases/symmetry/cells.toml, which all failed on the drawing of
       4c619fd and pass now); ``tests/test_check_symmetry.py`` (a case just
       past 5 %); ``tests/test_equal_wiring.py``.

Equal wiring of matched cells
-----------------------------

Rows M1 to M8 were found while the drawing was repaired, each by extracting
the cells with ``signoff extract`` and running the symmetry bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - With tap columns between the pair's islands, the outer islands A
       still saw open field beyond the ring, where the inner islands B saw
       the next island beyond their column. s1 carried 11.13 fF to vss
       against 9.71 fF on s2 (4.0 %), and the figures swapped with the
       pattern's devices.
     - medium
     - A met1 strap on the body runs the whole height of every ring side and
       column of a matched row. s1 and s2 now differ by 0.06 %.
     - spec:wiring_symmetry of vga_pair; ``tests/test_equal_wiring.py::``
       ``test_twin_stacks_see_the_same_shapes``.
   * - M2
     - With the unpaired nets in the middle of each band, the tail's two
       bands met with t2 beside s2 across the gap, while t1 and s1 lay at
       the far ends. s1 to t1 was 59.8 fF against s2 to t2 72.7 fF (13 %).
     - medium
     - The body lies at both ends of every band with a mirrored pair, so the
       row, the other band and the open side all see the body.
     - spec:wiring_symmetry of vga_tail (0.07 %);
       ``test_band_of_the_pair_by_hand``.
   * - M3
     - A single-island pair whose trail ends on one of its mirrored nets
       gives that net both outer regions and their dummies: cs_pair 45.1 %
       (d1 against d2 totals) and chain_unfolded 22.3 %.
     - medium
     - None by wiring. The sizer prints a balance note for these stacks, and
       N_F = 2 (cs_pair_folded, chain) ends on s.
     - ``stacks:spec:wiring_symmetry_cs_pair`` and
       ``stacks:spec:wiring_symmetry_chain_unfolded`` in signoff/pending;
       listed misses in ``tests/test_wiring_symmetry.py``.
   * - M4
     - The two gate straps of a single-island pair lie at two heights, so the
       upper strap lies beside the tap ring. cs_pair_folded gave 13.0 % with
       both risers at the right end, and 6.2 % with the risers at opposite
       ends (inn to vss 1.62 fF against inp to vss 1.29 fF).
     - medium
     - Risers at opposite ends, which leaves 6.2 %. A crossover of the two
       straps needs a third strap level, because two li straps cannot
       cross, and a poly jumper does not fit between gates at L = 0.35 um.
     - ``stacks:spec:wiring_symmetry_cs_pair_folded``; listed miss in
       ``tests/test_wiring_symmetry.py``.
   * - M5
     - The repair costs area and capacitance: vga_pair grew from 424.3 to
       487.8 um2 and vga_tail from 2,766.8 to 3,085.0 um2 (the tap columns
       and the second track of every unpaired net), the pair's outputs from
       19.4 and 18.5 fF of wiring to 21.2 and 21.1 fF, and its source nodes
       from 31.9 and 29.1 fF to 38.7 and 38.6 fF. The plan's block estimate
       of about 8,900 um2 grows by about 380 um2.
     - medium
     - The block stays under the 12,000 um2 limit by the estimate. The input
       pair is held at N_F = 1 by its budget in layout.toml (row F6), and
       vga_tail keeps N_F = 1 in both rows (row F1).
     - spec:area (``vga:spec:area``) and spec:bandwidth
       (``vga:spec:bandwidth``) of the assembled VGA.
   * - M6
     - The twin rule left out a net that one pair swaps and another keeps
       only within one pair. Across pairs such a net was paired: three
       matched devices M1 (d1, inp, s), M2 (d2, inn, s) and M3 (d3, inp, s)
       gave inp/inn, and random_14 of the random groups gave g1/g2 at
       17.7 %, although g1 drives two of its three devices.
     - medium
     - A net that any pair keeps and any pair swaps has no mirror image.
     - ``tests/test_twins.py::test_three_matched_devices_have_no_pair`` and
       ``test_net_kept_by_one_pair_and_swapped_by_another_has_no_image``.
   * - M7
     - Gate risers at opposite ends made cs_pair worse, because its trail
       ends on d1: both risers then stood beside d1, and d1 to inn rose to
       0.64 fF against d2 to inp 0.09 fF (10.3 %).
     - medium
     - The risers stand at opposite ends only where both ends of the trail
       lie on one unmirrored net. cs_pair is back at 0.18 against 0.09 fF
       (1.8 %).
     - ``tests/test_wiring_symmetry.py::test_case_repaired`` (cs_pair) and
       ``tests/test_equal_wiring.py::``
       ``test_stack_ending_on_a_mirrored_net_keeps_both_risers_right``.
   * - M8
     - The issue gave the s1 and s2 totals of the pair as 9.6 %, which is
       their difference over the smaller total. The bench divides by the
       larger total, as the rule asks, and reads 8.76 %.
     - low
     - None needed.
     - ``tests/test_check_symmetry.py::test_three_nets_worked_by_hand``.

Review of the equal-wiring change
---------------------------------

The section "Equal wiring of matched cells" of "Changes to the plan" was
reviewed once by a reviewer who got only the requirements, the plan, the
specification and that section. The reviewer sized, drew and extracted
seventeen cells of their own with the project's commands and ``signoff
extract``, and compared each extracted netlist with its sized netlist by a
script of their own, but ran no DRC, no LVS and no bandwidth simulation. The
figures below are theirs, at commit 6649fc9, except where a fix names a later
figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - Every single island with two or more gate nets misses 5 %. At N_F = 2
       the reviewer's common-source pairs gave 6.94 % (PMOS, 8 um), 6.28 %
       and 5.36 %, and one pair with a third gate net on its tail 15.79 %
       (inn to vb 1.26 fF against inp to vb 0.14 fF). The same pair drawn by
       hand as one island per unit gave 0.21 % at 155.6 against 85.2 um2.
     - medium
     - None yet. One island per unit for a pattern group whose twins have
       different gate nets, or one strap per run of fingers at a single
       height, is the candidate. No cell of the VGA is such a stack.
     - ``plan:sizer:gate_islands`` in signoff/pending;
       ``stacks:spec:wiring_symmetry_cs_pair_folded``.
   * - K2
     - Without a node or folds the fold choice can end a matched trail on a
       mirrored net, with only a note: a common-source pair at N_F = 1 gave
       44.82 % (17.75 against 2.80 um2 of drain diffusion), a pair under its
       PMOS sources 26.17 %. Below 1.68 um per device in ABBA, N_F = 2 is not
       admissible at all (45.07 % at N_F = 1).
     - medium
     - None yet. The fold choice of a group with mirrored nets should admit
       only stack ends on an unmirrored net, and fall back to islands or stop
       where none exists.
     - ``plan:sizer:matched_ends`` in signoff/pending;
       ``stacks:spec:wiring_symmetry_cs_pair``.
   * - K3
     - The twin rule dropped every net of a 1:1:1 mirror whose diode has the
       outputs' size, so the bench did not compare da against db (37.08 % by
       hand). Three equal sinks have no pair at all and pass unchecked
       (36.8 to 38.6 %).
     - medium
     - The diode's net is now taken out of the other nets' images, so da and
       db stay twins (mirror111: 0.31 %). Three equal sinks still have no
       pair, because a pair rule cannot hold three nets equal.
     - ``tests/test_twins.py::test_mirror_with_an_equal_diode_pairs_its_``
       ``outputs`` and ``test_three_equal_sinks_have_no_pair``; mirror111 in
       spec:wiring_symmetry of signoff/stacks.toml. Three equal sinks are
       listed with no test.
   * - K4
     - The twin rule reads drain, gate and source, so the resistor arrays
       (R_L, the sense resistors, the degeneration halves) will give no
       mirrored nets, and the switch at each branch midpoint is its own
       mirror image. Reasoned only, because no array is drawn yet.
     - medium
     - The rule must take two-terminal devices of equal value and strips, and
       a device whose two ends swap, when the arrays are drawn.
     - ``plan:cell:vga_loads`` and ``plan:cell:vga_degeneration``.
   * - K5
     - One open row for three cells showed only the worst (cs_pair at
       45.1 %), so cs_pair_folded or chain_unfolded could grow unseen.
     - medium
     - Each open cell has its own bench and row.
     - ``stacks:spec:wiring_symmetry_cs_pair``, ``..._cs_pair_folded`` and
       ``..._chain_unfolded``.
   * - K6
     - The change quoted only outn's growth. outp grows more (18.48 to
       20.94 fF), and in the reviewer's PMOS source cell (192 um / 1 um per
       side) the outputs grew by 0.66 and 2.25 fF to 28.7 fF each. By the
       plan's sensitivities about 4.7 fF more on outp costs 0.9 to 2.1 MHz at
       ss, where the sketch had 4 MHz to spare at the ss, -40 C crossing.
     - medium
     - Both outputs are now given (21.2 and 21.1 fF at bc796ab). The wiring of
       every cell on the output path must be booked against the plan's 5 to
       10 % of bandwidth for wiring.
     - ``vga:spec:bandwidth`` and ``plan:bench:block_check``.
   * - K7
     - With no other unpaired net, the innermost pair lay on adjacent tracks:
       inp to inn rose from 0.06 to 1.89 fF in vga_pair, which loads each
       input with twice that in differential mode.
     - low
     - The body now lies in the middle of such a band too. inp to inn is
       0.10 fF, at 6.7 um2 more area.
     - ``tests/test_equal_wiring.py::test_band_of_the_pair_by_hand``.
   * - K8
     - Area grows 13 % for the pair and 11.5 % for the tail, and the plan's
       floorplan figures (424 and 2,767 um2) and its 19 fF per output are out
       of date.
     - low
     - The figures are given in "Changes to the plan" and in "VGA cells".
       Whether the extra unpaired nets can lie once beyond the
       outer body track was not measured.
     - ``vga:spec:area``; M5.
   * - K9
     - The matching check passed a pair at N_F = 1 with 6.3 times the drain
       diffusion on d1, and only the wiring figure flagged it.
     - low
     - None yet. The sizer prints a balance note for it; a comparison of the
       mirrored nets' AD and PD in the symmetry bench is the candidate.
     - Listed with no test.
   * - K10
     - The change said that the bench reads ``mirrored``, while it derives the
       pairs again from the groups, and it quoted one output only.
     - low
     - Both statements corrected.
     - None needed.
   * - K11
     - The drawing stopped when the two nets of a pair got tracks of different
       widths: a pair with one drain as a port (0.28 um) and the other inside
       the cell (0.26 um), or a ``wires`` width on s1 alone.
     - high (narrow)
     - Both nets of a pair take the wider of their two tracks, in the drawing
       and in the predicted footprint.
     - ``tests/test_equal_wiring.py::test_twins_take_the_wider_track``.

A new user's own cell
---------------------

A five-transistor OTA of the project's own (tests/cases/xschem/ota5t.sch,
with the layout.toml of tests/cases/user_ota) was taken through the flow as
a new user would. Each row has a case in tests/cases that failed before its
repair, checked by running the new tests on the commit before it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - ``make setup`` installed only requirements.txt, so the ``doorstep``
       command of the README did not exist, and ``python -m doorstep``
       failed outside the checkout.
     - high
     - ``make setup`` installs the checkout into build/venv in editable mode
       (setuptools pinned as the build backend), and reinstalls only when
       pyproject.toml changes. The README has a section on sizing your own
       cell with the command.
     - ``tests/test_install.py``, from a folder outside the checkout.
   * - U2
     - A sized netlist with two 2 um fingers per device stopped ngspice with
       "Fatal: Pclm = -0.142818 is not positive" unless the kit's
       ``set ngbehavior=hsa`` was read. The VGA's wide fingers hid it, and
       the ss and ff operating points moved by up to 1 % in g_ds with it.
     - high
     - ``doorstep size`` copies the kit's spinit beside the sized netlist as
       .spiceinit, and the junction test and ``benches/vga/op_cells.sh`` run
       ngspice beside a copy. The figures of "VGA cells" and
       row R1 were taken again with it.
     - ``tests/test_sized_simulation.py`` (also runs without the init and
       expects the fatal); ``tests/test_junction.py`` checks that ngspice
       printed its compatibility mode.
   * - U3
     - The patterns AABB, ABAB, AB, ABBAABBA and ABC drew the same stack
       with no note, and C named no device.
     - medium
     - A pattern whose letters are not exactly the group's devices, or whose
       devices' centroids differ, is refused at the line of its key. A
       one-island stack takes the written order where it is a mirror image
       trail that balances no worse, and otherwise ``doorstep size`` prints
       the drawn order and the reason. The test cases chain, chain_unfolded
       (ABCD) and mirror331 and star (ABC) were written as ABCDDCBA and
       ABCCBA, which draw the same stacks.
     - ``tests/test_new_user.py`` (five refused patterns, ABBA drawn as
       written, ABBAABBA noted, a written order drawn against the pattern's
       pairs).
   * - U4
     - layout.toml read its netlist paths from the working folder, and a
       missing netlist was reported with neither layout.toml nor its line.
     - medium
     - Paths are read from the folder of layout.toml, and a missing netlist
       names the file, the line of its key and the path tried.
     - ``tests/test_new_user.py::test_netlist_is_read_from_the_layout_folder``
       and ``::test_missing_netlist_names_the_key``.
   * - U5
     - The keys of layout.toml were given only by the test cases, a
       misspelled key was reported at its table's line without the valid
       keys, and a misspelled top-level key without a line.
     - low
     - The README has a table row for every key. An unknown key is refused
       at its own line with the keys allowed there, and a value of the wrong
       kind at its key's line.
     - ``tests/test_new_user.py::test_unknown_key_at_its_own_line``,
       ``::test_garbled_cell_refused_at_its_line``,
       ``::test_readme_gives_every_key``.
   * - U6
     - The size line printed W_g, M, N_F and W_d, which the README did not
       define, the least drawn length was not given, and a device on a
       global net was told to use vss whatever the net.
     - low
     - The README defines the four figures and the 0.35 um length. A device
       on 0 or gnd is told to join a ground port of its own name, and one on
       a .global net to make that net a port.
     - ``tests/test_new_user.py::test_readme_defines_the_size_line`` and
       ``::test_global_net_names_its_own_port``.
   * - U7
     - Once netlist paths were checked on reading, the fold-choice survey
       read design/vga/layout.toml before ``make netlists`` had written the
       VGA's netlists, so ``make test`` failed on a clean clone.
     - high
     - The survey netlists the cells into build/tests/vga and reads a copy
       of layout.toml beside them.
     - ``tests/test_fold_choice.py``, run with build/vga moved aside.

Resistor arrays
---------------

Rows X1 to X5 were found while the res_xhigh_po arrays and the dummy check
were built, each by running the named bench or test on the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A band with mirrored pairs lists the body at both ends, and the first
       drawing of the arrays gave the second vss track no via, so a met2
       piece floated. DRC, LVS and pex passed, and the symmetry bench
       stopped on the floating net that Magic wrote.
     - medium
     - Every track of a net takes the risers' vias.
     - ``tests/test_resistor_cells.py::test_every_track_segment_has_a_via``;
       spec:wiring_symmetry of vga_degeneration (0.0000 %) and vga_loads
       (0.1268 %).
   * - X2
     - An array whose body net lies on no strip (no dummies) stopped the
       drawing with a KeyError, found while the deleted_dummies fault was
       tried.
     - low
     - The body's track width is taken whether or not a strip uses it.
     - The fault deleted_dummies of ``signoff run signoff/vga.toml``.
   * - X3
     - The plan's budget counts 92 degeneration strips. The least count of
       at least 5 squares gives 86 (2, 5 and 17 strips for the base branch
       and branches 5 and 7, against 3, 6 and 18).
     - low
     - The least counts are drawn, every strip at 7.05 um or longer, within
       0.03 % of its schematic value.
     - ``tests/test_resistor_cells.py::test_vga_degeneration_counts_and_order``
       and ``benches/vga/resistor_values.py`` ("VGA cells", Resistance after
       extraction).
   * - X4
     - signoff refuses a command bench that never reads
       ``$SIGNOFF_NETLIST``, so a geometry check cannot stand as a bench on
       its own.
     - low
     - ``doorstep check dummies`` takes ``--netlist`` and checks that every
       cell it measures is a subcircuit of that netlist with the ports of
       sizing.json, as the prediction bench does.
     - ``tests/test_check_dummies.py``.
   * - X5
     - The switches of the degeneration branches belong to the same cell in
       the plan, while a cell of MOS devices and resistors is refused by the
       sizer.
     - medium
     - None yet. The resistor halves are signed off as vga_degeneration with
       the switch nodes as ports.
     - ``plan:cell:vga_degeneration``;
       ``tests/test_resistor_cells.py::test_refused_with_rule_and_place``
       (mixed).

Wire currents
-------------

Rows J1 to J3 were found while the wire figures were built, each by running
``doorstep size`` on the VGA and single-device ngspice runs. Rows J4 to J8
were found while the drawing, the check and the planted faults were built,
by running ``make all``, ``doorstep check wires`` and ``signoff run`` on the
VGA cells, except J5, which is reasoned only. Row J9 was found while the
operating-point decks of the test stacks and case cells were built, by
running ``make stacks``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - The BSIM4 model of ngspice gives [id] but no source, gate or bulk
       current, and [id] stays positive when a device conducts from source
       to drain (an nfet with its drain at 0 V, its source at 0.9 V and its
       body at 0.95 V read +3.25 mA, while 4.32 mA flowed out of its drain,
       1.08 mA of it through the drain junction), so device figures give
       wrong net currents.
     - medium
     - Every terminal of a named instance is read through a 0 V source in
       series with it, in a copy of the sized netlist.
     - ``tests/test_wires.py::test_ota_terminal_currents_by_two_methods``
       (the terminals of every device sum to zero, and the supply's own
       current and the tail's [id] agree within 1e-6).
   * - J2
     - Each tail side carries 0.480013 mA at ss, 13 nA over the 0.48 mA of
       one via2 or via3 cut, and the tail's vss 0.980027 mA is 27 nA over
       0.35 um of met1. ngspice resolves the currents to about 0.1 %
       (reltol), so these counts and widths follow the side of the limit on
       which the run lands.
     - low
     - None. The figures take the current as found, and the drawing takes
       the larger of a figure and the layer's rule width.
     - Listed miss
       ``tests/test_wires.py::test_count_holds_within_the_simulator_tolerance``
       (strict xfail).
   * - J3
     - The op bench is balanced, so the degeneration carries no DC and none
       of its nets is current-carrying. The signal current through it at a
       large input is an AC current, which the LEF's DC limits do not cover.
     - low
     - None. The LEF's ACCURRENTDENSITY RMS limits are not read.
     - ``tests/test_wires.py::test_vga_cells_hold_their_currents``.
   * - J4
     - With every figure taken from the net's whole current, the tail's vss
       (0.98 mA) needed 0.355 um of met1 on each of its 60 risers, which are
       0.26 um wide over their contact columns, and ``make all`` stopped in
       ``doorstep draw``. Each of those risers carries one region, 0.02 mA.
     - high
     - The figures of met1, mcon and via1 follow the most loaded riser or
       contact column of the net, the joints have figures of their own
       (row L6), and met2 and above follow the whole current (README
       "Segment currents").
     - ``tests/test_wires.py::test_vga_tail_t1_by_hand`` (segment currents of
       t1 by hand); the wires row of ``signoff run signoff/vga.toml``.
   * - J5
     - A port that both rows of a cell use is labelled on the lower row's
       track, so its joints are sized for what the upper row draws (the bulk
       current for the tail's vss). A block that feeds the port through the
       upper row's track instead would send the whole current through
       0.26 um joints with one via1 cut. Reasoned only.
     - medium
     - None yet. The assembler must land a port's column on its labelled
       track, or the joints must take the port's whole current.
     - Not covered; the block routing waits for the assembled VGA
       (``plan:cell:vga``).
   * - J6
     - The check names a cell's unlabelled nets (t0, t1, t2 of the tail)
       from the track boxes of CELL.drawn.json. A drawing that wrote a wrong
       net name there would have its widths judged against another net's
       figures.
     - low
     - The check stops where a drawn.json track is on no met2 box of the
       GDS or where two names meet on one conductor, and LVS checks the
       drawn connectivity.
     - ``tests/test_check_wires.py::test_missing_drawn_facts_fail``.
   * - J7
     - A body net whose regions need more than one mcon, or a riser wider
       than its contact column, cannot be drawn yet (the tap ring's risers
       hold one mcon each).
     - low
     - ``doorstep draw`` stops with the net named rather than drawing a
       narrow wire.
     - ``tests/test_check_wires.py::test_riser_too_narrow_for_its_current_``
       ``is_refused``.
   * - J8
     - The fault merged_trail cannot be planted in the sizer's trail: the
       sizer's own chain check refuses fingers of M1 and M2 that share no
       net ("fingers of M1 and M2 share no diffusion"), and so does the
       drawing's stack reader.
     - low
     - The patch places the second island of the pair's row on the first
       one's end region, so only lvs sees the merged diffusion.
     - The fault merged_trail of ``signoff run signoff/vga.toml`` (lvs:
       "the ports inp and s1 are shorted").
   * - J9
     - At 1 mA a side from a 2 mA tail, chain_unfolded (N_F = 1, 50 um
       fingers) was refused by ``doorstep draw``: each s region takes two
       fingers, 1 mA, which needs 0.36 um of met1, and d1 and d2 need
       0.27 um, over risers of 0.26 um (0.728 mA). chain (N_F = 2) drew at
       the same bias.
     - low
     - None in the drawing, since a riser is never widened. Both chains run
       at 0.5 mA a side, about the 0.48 mA of the VGA's input pair, whose
       devices M1 and M2 repeat. At 0.48 mA itself the via2 counts and the
       mcon count of d1 and d2 sit exactly on their limits (row J2).
     - Listed miss
       ``tests/test_check_wires.py::test_chain_unfolded_at_one_milliamp_``
       ``a_side_is_drawn`` (strict xfail).

The VGA at schematic level
--------------------------

Rows H1 to H10 are the plan's findings on the block at schematic level, and
rows G1 to G4 were found while the block and its benches were built, by
running ``signoff sim`` and ``signoff run`` on the sized netlist's block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - An open-loop PMOS reference moves the output common mode by more than
       100 mV over the corners.
     - high
     - vga_cmfb senses the real outputs and sets vcmfb.
     - vcm_out_v of the ac bench at tt, ss and ff and the crossings
       (0.585 to 0.704 V, "VGA design").
   * - H2
     - A replica loop spreads the output common mode by a sigma of 42 mV
       under mismatch, and HD3 fails.
     - high
     - Sense resistors of 9 R_L on the real outputs.
     - hd3_mismatch/schematic: sigma 8.3 mV at ss and 7.8 mV at ff, 80 of
       80 samples under -40 dBc.
   * - H5
     - HD3 at code 0 under mismatch fails at ss in 8 of 20 replica-loop
       samples.
     - high
     - The project's row hd3_mismatch at ss and ff with 40 samples each.
     - hd3_mismatch/schematic: worst -41.0 dBc at ss, sample 5; -41.7 dBc
       worst at ff, 85 C, 1.14 V, run once outside CI. The margin at ss is
       1.0 dB.
   * - H6
     - A fixed output common mode target fails HD3 at ss or at ff, 85 C.
     - high
     - The loop's target tracks the copy of the pair's source node.
     - hd3/schematic at every code and corner, and the crossings.
   * - H7
     - A 1 us hd3 transient at a 0.1 ns step takes 44 s a run.
     - medium
     - 300 ns at a 0.5 ns step, two settled periods measured.
     - ``.ci/run`` prints the number of ngspice runs and the CI time.
   * - H8
     - The block was estimated at 5,000 um2.
     - medium
     - Cells sized by the sizer and estimated from their footprints.
     - ``vga:spec:area`` waits for the assembled block.
   * - H9
     - A false operating point (outputs 1.38 V apart) gave -15.9 dBc.
     - high
     - Every deck checks the output common mode and the differential output
       before it measures, and fails the run that lands elsewhere.
     - ``tests/test_vga_benches.py::test_wrong_nodeset_fails_the_run`` on
       a stand-in block with a false state.
   * - H10
     - The copy of the pair rectifies the input at code 0 and moves the
       reference.
     - high
     - A 20 um / 10 um MOS capacitor on vref.
     - hd3/schematic at code 0: -45.8 dBc at ss.
   * - G1
     - Newton's first try at tt, code 0 settled with the outputs 2.23 V
       apart and the tail node at -0.24 V, and gmin stepping at 1e-15 and
       1e-13 S gave false states in one mismatch sample each. The kit's
       res_xhigh_po turns negative past about 90 V across a strip.
     - high
     - Every deck starts from a ``.nodeset`` at the start-up state of tt.
     - Every row of ``signoff run signoff/vga.toml`` ran at every corner and
       sample.
   * - G2
     - At the ss, -40 C, 1.14 V crossing, 2 of 40 mismatch samples still
       settle in false states from that ``.nodeset``. Leaving vcmfb out of
       it finds them, but lets gmin stepping overflow the resistor model at
       ff, codes 1 and 2 (an ngspice error, which voids the run).
     - medium
     - None yet. The window check fails both runs, so no false figure is
       reported; the crossing is not part of the mismatch row.
     - "VGA design", Crossings.
   * - G3
     - signoff hands a deck ``code`` and ``vdd`` as parameters, so a deck
       that writes ``.param code={code}`` defines code by itself and the
       gain word went wrong, and the control block cannot read either.
     - medium
     - The decks take the gain word from ``{code}`` through ``.param
       word`` and read the code and supply back from the node voltages.
     - ``tests/test_vga_benches.py`` runs the decks with the parameters
       signoff defines; the steps rows met at every code.
   * - G4
     - The bandwidth at code 0 lies past 3 GHz, so the ac deck's measure
       failed there and voided the run that also carries the supply
       current.
     - medium
     - The ac sweep runs to 100 GHz (7.2 to 8.1 GHz at code 0).
     - supply_current/schematic at codes 0 and 7.
   * - G5
     - A 200 Ohm source per side, input common mode outside 1.025 to
       1.05 V, or the step from code 0 to code 1 at 50 MHz fails a row.
     - medium
     - Stated in the README and "VGA design".
     - No deck.

Review of the block and the fold budget
---------------------------------------

The block netlist, the VGA's benches, the fold choice under a budget and the
shared channel tracks were reviewed once by a reviewer who got only the
requirements, the plan, the specification and the README sections of these
changes. The reviewer ran ``make all``, ``signoff sim`` of the ac, steps, hd3
(with 40 mismatch samples at ss and ff) and codes benches on the schematic,
crossings of their own, hand-edited copies of the run decks and small cells
of their own, but no ``signoff run``, no DRC, LVS or extraction and no pytest.
The figures below are theirs, except where a fix names a later run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The budget bounds junction capacitance only. Without its budget the
       pair folds to N_F = 4, and its 10.7 fF of extra output wiring takes
       the bandwidth at code 7 from 168.1 to 162.9 MHz at ss and from 162.5
       to 157.3 MHz at the ss, -40 C crossing, under the plan's margins.
       vga_sources, sized with the default budget, goes to N_F = 4 too.
     - high
     - The pair's budget holds it at N_F = 1 (row F6). The pending row
       names the sources as well; counting a node's wiring in its budget is
       not built.
     - ``plan:sizer:wiring_budget``.
   * - Z2
     - The twin rule read only the group's own devices, so the input pair
       of a mirror-loaded OTA took the mirror diode's drain as the twin of
       its output, and a pair with one drain on vdd took vdd.
     - medium
     - Row F8.
     - Row F8.
   * - Z3
     - The joint search leaves every VGA cell as it was: the tail's rows
       differ by a gate pitch ratio of about 1.6, so no fold count evens
       them. The drawn cells come to 8,247 um2, and a rough estimate of the
       cells not drawn yet (vga_sources sized at 701 um2, vga_cmfb near
       1,000 um2) gives about 10,700 um2 before spacing.
     - medium
     - None yet. A floorplan change is needed (``plan:sizer:tail_corner``),
       and the block estimate waits for the drawn cells.
     - ``vga:spec:area``.
   * - Z4
     - The search ranks combinations with rule-width tracks: vga_tail's
       chosen figure is 3,085.0 um2 against 3,294.9 um2 predicted and drawn
       with its wires.
     - low
     - None yet. The figure in sizing.json is the search's, before the
       wires are sized (row F2).
     - ``fold_choice`` of sizing.json against the prediction bench.
   * - Z5
     - Past 4,096 combinations the greedy search keeps one choice, so the
       fallback of up to eight choices never runs there and an undrawable
       pick stops the flow. Reasoned from the code.
     - low
     - None yet (row F4).
     - Not covered.
   * - Z6
     - The area ratio reads 0.91 on vga_tail with about 1,000 um2 of empty
       corner, so it cannot flag wasted area.
     - low
     - None yet. The diffusion study says the floor is no lower bound.
     - ``tests/test_area_ratio.py``, its strict expected failure on vga_tail.
   * - Z7
     - With the switches in a cell of their own, the sixteen midpoint nets
       a0 to b7 run between cells. With 32 Ohm of via2 and via3 cuts on each,
       the code-7 step falls from 2.811 to 2.759 dB at ss with low passives.
     - medium
     - None yet. The resistance budgets name these nets too.
     - ``plan:wires:resistance_budgets``.
   * - Z8
     - The codes deck checked no operating point, its 0.4 V of gate drive
       lay under the lvt threshold with body effect, and the base switch
       was never checked.
     - medium
     - The deck checks the window at every code, asks for 0.6 V of gate
       drive over the midpoint and checks the base switch as well.
     - The rows decoder and switches of ``signoff run signoff/vga.toml``
       (0 errors, least on-drive 0.778 V at ss).
   * - Z9
     - The hd3 deck printed the output swing without checking it, and its
       input common mode was typed in.
     - low
     - The deck fails a run whose swing is off 0.2 V by more than 2 %, and
       takes the input level from the operating point.
     - ``tests/test_vga_benches.py::test_compressed_swing_fails_the_hd3_run``.
   * - Z10
     - The crossings left out the transistor corners with the opposite
       passives, where the step at code 7 is 3.296 dB at ff, -40 C, 1.26 V
       with high resistors and capacitors, 0.10 dB under its limit.
     - medium
     - Both corners are in the crossings configuration and their figures in
       "VGA design", Crossings.
     - The crossings run recorded there.
   * - Z11
     - HD3 under mismatch at ss keeps only 1.0 dB (-41.0 dBc at 0.600 V of
       output common mode, -47.6 dBc at 0.633 V), because the output common
       mode sits at 0.622 V at ss against the plan's 0.70 to 0.72 V.
     - medium
     - None yet. Raising the loop's target at ss by about 20 mV is the
       candidate; the row is met as it stands.
     - hd3_mismatch/schematic of ``signoff run signoff/vga.toml``.
   * - Z12
     - A run deck run by hand without the kit's ngspice init gives 0.616 V
       and -45.04 dBc at ss, code 0, against signoff's 0.622 V and
       -45.83 dBc. The node table of the diffusion study listed the pair at
       N_F = 4.
     - low
     - "VGA design" says that a hand run needs the kit's init, and the node
       table was printed again.
     - None needed.

Review of the wire rule
-----------------------

The segment currents of the section "Segment currents" of the README were
reviewed once by a reviewer who got only the requirements, the plan and that
section. The reviewer ran ``make all``, ``doorstep check wires`` on the VGA
cells, a resistor-network solve of vga_tail's vss from the GDS shapes (LEF
sheet and cut resistances, 0.98 mA spread evenly over the sink row's vss
risers), drc and lvs of an edited tail, synthetic calls of the check, a cell
of their own and three ngspice runs of the loads. They ran no pytest, no pex
and no spec bench. The figures below are theirs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The body vss has two met2 tracks in each band of the tail, and every
       riser drops via1 on both, so the risers form a ladder. Near the port
       label a riser carries 0.094 mA against its figure of 0.020 mA, and a
       side joint up to 0.198 mA in met1 and 0.225 mA through one via1 cut
       (78 % of its limit) where the README said it carried the bulk current
       only. Nothing is overloaded as drawn (risers 0.26 um, one cut).
     - medium
     - The figures hold only where the block feeds every met2 track of a
       port net with its own via2, so that no current crosses between two
       tracks of one net in a cell. The README says so, and the assembler
       must do it (``plan:wires:port_tracks``). The check cannot see a
       current between parallel tracks.
     - Not covered until the block is assembled; the reviewer's solve is the
       only figure.
   * - L2
     - The check named tracks by their height only, so a tail whose vss port
       track was cut to a 1.8 um stub over one riser passed drc, lvs and the
       check while one via1 cut carried 0.98 mA (limit 0.29 mA).
     - medium
     - drawn.json records the box of every track, and the check stops where
       that box is not a met2 shape of the GDS.
     - ``tests/test_check_wires.py::test_track_cut_short_fails``.
   * - L3
     - Widths were measured box by box, so two 0.355 um met2 boxes that meet
       over 0.15 um passed with a neck of 0.15 to 0.21 um.
     - medium
     - Each metal of a net is also measured merged, by a width check at its
       figure.
     - ``tests/test_check_wires.py::test_neck_between_two_wide_boxes_fails``.
   * - L4
     - A current-carrying net with no met2 or no via1 was never judged on
       that layer.
     - medium
     - A missing met1, met2, mcon or via1 on a carrying net is an error.
     - ``tests/test_check_wires.py::test_carrying_net_without_a_layer_fails``.
   * - L5
     - A diode-connected nfet of 0.725 mA needs two mcon cuts in each vss
       region, and the drawing refused it because each tap ring riser holds
       one, although the ring carries only the bulk current. The gate strap's
       mcon of the diode's drain net failed the check the same way.
     - high
     - sizing.json gives each net a ring_mcon and a gate_mcon figure from its
       bulk and gate currents, and the check judges an mcon array by what
       its li reaches through licon: a diffusion region or strip head, a tap
       ring or a gate strap.
     - ``tests/test_check_wires.py::test_sink_with_a_busy_body_is_drawn_``
       ``and_checked``.
   * - L6
     - A joint's figure was folded into the riser figure of its net, so the
       two-cut via of t1 and t2 in the tail (for 0.48 mA across the rows)
       took every t1 and t2 crossing to two cuts and their tracks to
       0.58 um, about 1.2 um of the tail's height. A net that crossed
       between the rows with more than 0.728 mA could not be drawn, because
       joints were never widened.
     - medium
     - Joints have figures of their own (``joint_widths_um`` and
       ``joint_cuts`` in sizing.json), and the riser figures follow the
       risers alone. Each joint is widened for its met1 figure and for
       enough via1 columns over each track crossing, drawn.json records
       its box, and the check judges it against the joint figures. A joint
       3 um wide or wider keeps the 0.28 um space of m1.3ab. The tail's t1
       and t2 tracks are back at 0.26 um, and the tail is 133.5 x 23.52 um
       (3139.9 um2) against 132.86 x 24.8 um (3294.9 um2). drc and lvs of
       the crossing cell, and drc of a tail drawn with 3.2 um joints, passed
       once by hand (``signoff run --only drc,lvs`` on a configuration
       outside the project), because neither cell has a sign-off row.
     - ``tests/test_wires.py::test_vga_tail_t1_by_hand``,
       ``tests/test_check_wires.py::test_tail_tracks_of_t1_and_t2_at_``
       ``their_rule_width``, ``::test_joint_one_cut_short_fails``,
       ``::test_riser_judged_against_the_riser_figure``,
       ``::test_missing_joint_boxes_fail``,
       ``::test_wide_joint_keeps_the_wide_metal_space`` and
       ``::test_crossing_at_0_9_milliamp_is_drawn_and_checked`` (t crosses
       at 0.9 mA through a joint of 1.22 um with four cuts a crossing).
   * - L7
     - The met3, met4, via2 and via3 figures of a cell are its own current
       on the net. A block trunk carries the sum of its pins (the VGA's vdd
       feeds the loads and the PMOS sources, about 0.96 mA against the
       loads' 0.24 mA).
     - medium
     - None yet. The router must size a trunk from the pins along it
       (``plan:cell:vga``).
     - Not covered until the block is assembled.
   * - L8
     - The operating point of the wires runs every corner at 1.2 V with the
       outputs held by ideal sources, vcas at 0.78 V and the input at
       1.025 V. At 1.26 V and a 0.63 V common mode the loads carry 0.143 mA
       against the 0.120 mA recorded, still under every rule width.
     - low
     - None yet. The bench will bias the cells through the assembled
       block's own loop and bias at each corner's supply.
     - Not covered.
   * - L9
     - vga_degeneration passes with nothing judged, because no DC flows in
       it, and the resistance budgets of s1, s2 and vss are not applied.
     - low
     - None yet (``plan:wires:resistance_budgets``).
     - Not covered.
   * - L10
     - "The net's whole current" did not say whether the cell's or the
       block's, met5 and via4 are not used, and the vss joints carry only
       the bulk current only where the block feeds every vss track.
     - low
     - The README says each, with the rule of L1.
     - README "Segment currents".

MiM capacitors
--------------

Rows Y1 to Y5 were found while the cap_mim_m3_1 reader, the plate primitive
and the decoupling cell vga_mim were built, each by running the named test,
bench or extraction on the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The kit models cap_mim_m3_1 twice. Its ngspice library gives
       C_A (X + d)(Y + d) + 2 C_P (X + Y + 2d) with d = -0.025 um, and its
       combined library, which the sized netlist and the benches load, gives
       C_A (X + 0.15 um)(Y + 0.15 um) with no perimeter term. They differ by
       up to 0.69 % (a 2 x 30 um plate).
     - low
     - The sizer reads the ngspice library, and the drawn value is checked
       against ngspice with both libraries within 1 % (0.13 % and 0.19 %
       with the combined library on C1 and C2).
     - ``tests/test_mim.py::test_drawn_value_against_ngspice`` for both
       libraries.
   * - Y2
     - The dummies bench read every cell of sizing.json and stopped on
       vga_mim ("cell vga_mim has no stacks and no arrays"), so the row
       dummies and the fault deleted_dummies failed in
       ``signoff run signoff/vga.toml``.
     - medium
     - The bench and the fault name the cells they judge, and vga_mim is
       left out with the reason in a comment, as it is from the symmetry
       bench.
     - The dummies row of ``signoff run signoff/vga.toml``;
       ``tests/test_check_dummies.py::test_vga_cells_pass`` reads the
       bench's own cell list.
   * - Y3
     - Magic's extraction adds 42.11 fF between vcas and vss and 21.06 fF
       between vcmfb and vdd beside the two devices, about 0.47 fF per um of
       top-plate edge and 4.2 % of each value, on top of the model's own
       perimeter term.
     - low
     - None yet. A decoupling capacitor takes it as margin, and a matched
       MiM would have to count it (``plan:sizer:mim_fringe``).
     - ``tests/test_mim.py::test_extracted_plates_within_one_percent``,
       a strict xfail.
   * - Y4
     - Eq. 31 holds a rectangle only for areas close to the square that
       holds C. For 0.5 pF an area 2 % under that square (239.9 um2) gives a
       4.23 um x 56.7 um plate, past the 30 um limit.
     - low
     - The refusal gives the range of X of Eq. 32 and the aspect ratios that
       reach it, and the VGA's capacitors are sized by aspect ratio.
     - ``tests/test_mim.py::test_area_by_eq_31`` and
       ``::test_value_past_limits_refused``.
   * - Y5
     - Two capacitors of one cell on one net (both to vss) would be drawn
       as two met3 plates that only their labels join.
     - low
     - The drawing refuses a net on two plates until a MiM cell joins them.
     - ``tests/test_mim.py::test_net_on_two_plates_refused``.

Fold choice under a capacitance budget
--------------------------------------

Rows F1 to F7 were found while the budget and the cell's joint fold choice
were built, by sizing and drawing the VGA and the test cases and by the tests
named. Row F8 was found by a reviewer afterwards.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - vga_tail keeps an empty corner. Each row holds one group, the sinks
       at L = 1 um and the cascodes at L = 0.5 um, so the cascode row is
       91.44 um wide against 129.84 um at N_F = 1, and 167.88 um at
       N_F = 2 (3,455.6 against 3,085.0 um2 predicted). The corner beside
       each end of the cascode row is 19.2 um wide and 7.94 um tall.
     - medium
     - None yet. No fold count closes it, so the tail needs another
       floorplan, such as sink and cascode units of one branch in one row.
     - Listed miss
       ``tests/test_fold_budget.py::test_vga_tail_has_no_wide_empty_corner``.
   * - F2
     - The search predicts each combination before the wires are sized, so
       every met2 track is taken at its rule width. vga_tail is predicted
       at 3,085.0 um2 and drawn at 3,292.3 um2 with its current-sized
       tracks, and a combination whose nets carry more current could be
       ranked too low.
     - low
     - None yet. The wire figures come from an operating point of the
       sized netlist, which needs the fold choice first.
     - Listed with no test.
   * - F3
     - The input pair at N_F = 4 moved the tail current on t1 at ss from
       0.480014 to 0.479975 mA, across the 0.48 mA limit of one via2 cut,
       so t1 takes one via2 and one via3 cut where it took two.
     - low
     - None needed for the cells, whose wires stop at met2. The block's
       cuts must not rest on a current within the simulator's tolerance of
       a limit. With the pair held at N_F = 1 (row F6) t1 carries
       0.480014 mA again and takes two.
     - ``tests/test_wires.py::test_vga_tail_t1_by_hand`` and the listed
       miss ``test_count_holds_within_the_simulator_tolerance``.
   * - F4
     - Past 4,096 combinations the groups choose in row order, each with
       the groups after it at their least capacitance, which need not find
       the least area. No cell of the project comes near it (vga_tail has
       240 combinations).
     - low
     - The README names the order, and ``doorstep size`` prints which
       search it ran.
     - ``tests/test_fold_budget.py::test_greedy_order_past_the_limit``.
   * - F5
     - The twin rule weighed a diode-connected device's drain as the
       output's twin, so a PMOS mirror of two 12.39 um / 1.88 um devices
       took N_F = 7 (66.75 x 4.095 um predicted) for 4.67 fF on its output
       against 4.36 fF at N_F = 1 (14.91 x 9.405 um).
     - medium
     - A twin is the net that the same pin of every matched pair swaps
       with the node, and ``twins`` in layout.toml names others. The
       mirrors of the test stacks (stack_dummies, stack_pfet, mirror) now
       take N_F = 1 with the diode's drain at the stack ends.
     - ``tests/test_fold_budget.py::test_mirror_output_has_no_diode_twin``
       and ``test_mirror_footprint_by_hand``.
   * - F6
     - The budget holds junction capacitance only. At N_F = 4 the input
       pair is twice as wide (31.06 um against 15.94 um), and Magic's
       extraction gives outn and outp 31.9 and 31.8 fF of wiring against
       21.2 and 21.1 fF at N_F = 1, while the junction grew by 0.11 fF.
       By the sensitivities of row K6 this can cost several MHz of
       bandwidth at ss.
     - high
     - design/vga/layout.toml holds the pair with ``budget_ff = 23.7``
       (N_F = 1). The fold choice does not count a node's wiring yet
       (``plan:sizer:wiring_budget``).
     - ``vga:spec:bandwidth`` of the assembled VGA; figures from the
       symmetry bench of ``signoff run signoff/vga.toml``.
   * - F7
     - With the pair at N_F = 4 the hd3_mismatch item on the schematic gave
       no value in 2 of 80 runs (ff samples 14 and 20): the DC search
       settled with the common-mode loop's sense node at 2e15 V and the
       outputs at -0.28 V, the res_xhigh_po state that the decks' .nodeset
       avoids elsewhere. The same sample 14 with the pair at N_F = 1 gives
       0.707 V of output common mode and -61.25 dBc.
     - high
     - The pair is held at N_F = 1 (row F6), and every sample then runs.
       The decks' start is still not proved for every N_F and sample
       (row G2).
     - hd3_mismatch/schematic of ``signoff run signoff/vga.toml`` (error).
   * - F8
     - The twin rule of row F5 read only the node's own group and left out
       only body nets. An OTA's input pair (20 um / 0.5 um a side) with node
       out weighed the mirror diode's drain da as the twin of out, with the
       mirror in a group of its own or sized alone, and took N_F = 2
       (7.015 fF, 422.5 um2 predicted) against N_F = 1 (6.997 fF,
       353.5 um2). An nfet pair with its other drain on vdd weighed vdd as
       the twin of out in the same way.
     - medium
     - The twins are taken from every matched pair of the whole cell, and a
       diode net anywhere in the cell and a supply (a body net, a rail's
       customary name, or a net that an always-on device ties to one) are
       no twin. The input pair of the five-transistor OTA in
       tests/cases/ota (pattern_abba), tests/cases/user_ota and
       tests/cases/wires/ota now takes N_F = 1 (206.5 um2 predicted against
       234.4 and 244.3 um2), with a balance note on x and out (2.18 against
       0.56 um2 of drain diffusion). The same map gives the cell's mirrored
       nets, so the OTA cells of tests/cases/ota, whose mirror is sized
       alone, no longer mirror x onto out, and pattern_abbaabba is predicted
       at 244.3 against 234.4 um2 with its tracks no longer a palindrome for
       that pair. The VGA cells and the test stacks keep their choices. A
       supply of another name that no body uses is still a twin, and
       ``twins = []`` in layout.toml drops it.
     - ``tests/test_twins.py::test_pair_output_has_no_twin_in_the_``
       ``mirror_group``, ``::test_pair_output_has_no_twin_in_a_diode_``
       ``sized_alone``, ``::test_pair_with_a_drain_on_vdd_has_no_twin`` and
       ``::test_net_tied_to_a_supply_has_no_image``; the listed miss
       ``::test_supply_of_another_name_has_no_image``.
