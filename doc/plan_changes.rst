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

The fragmentation M is found once for the whole group, so every island has
the same M and the same fold count N_F. For the input pair (pattern ABBA,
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

M10 has the current density of the cascodes M7 and M8 and is placed in the
centre of the cascode row, as M9 is in the centre of the sink row. The
cascode row is the group M7, M8, M10 with the pattern ABCBA.

Cascode gate voltage
--------------------

With the reference cascode in place, a cascode gate of 0.735 V leaves M5
only 14 mV above V_dsat at ss and 85 C. At 0.78 V both M5 and M7 keep 53 mV
at ss, and r_t rises from 47 kOhm to 66 kOhm. The operating-point testbench
therefore holds vcas at 0.78 V, and 0.78 V at tt is the target of the bias
cell that will generate vcas from ibias.
