# Equal-wiring cases: matched cells drawn by the sizer, with the couplings that Magic's extraction of them
# gave before the repair. Each coupling of a net to a third net must equal its mirror image, the coupling
# of the net's twin to the third net's twin, within limit_pct of the larger total of the two twins.
limit_pct = 5.0

[[case]]
cell = "vga_pair"
layout = "tests/cases/layouts/vga_cells.toml"
net = "inp"
third = "vss"
before = "inp to vss 2.84 fF against inn to vss 1.15 fF, 14% of the net's total"

[[case]]
cell = "vga_pair"
layout = "tests/cases/layouts/vga_cells.toml"
net = "outn"
third = "inn"
before = "outn to inn 1.68 fF against outp to inp 0.06 fF"

[[case]]
cell = "vga_pair"
layout = "tests/cases/layouts/vga_cells.toml"
net = "s1"
third = ""
before = "s1 total 31.9 fF against s2 total 29.1 fF"

[[case]]
cell = "vga_tail"
layout = "tests/cases/layouts/vga_cells.toml"
net = "s1"
third = "t2"
before = "s1 to t2 16.08 fF against s2 to t1 0.83 fF, 18%"

[[case]]
cell = "cs_pair"
layout = "tests/cases/layouts/trails.toml"
net = "d1"
third = "inn"
before = "d1 to inn 0.85 fF against d2 to inp 0.07 fF"
