# Build of every netlist and layout, the tests and the sign-off

PYTHON ?= build/venv/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = vga_pair vga_tail vga_degeneration vga_loads vga_mim
# Cells proved at schematic level only, not sized or drawn yet
SCHEMATIC_CELLS = vga_sources vga_cmfb vga_bias vga_switches vga_decoder
NETLISTS = $(CELLS:%=build/vga/%.xschem.spice) $(SCHEMATIC_CELLS:%=build/vga/%.xschem.spice) build/vga/vga.xschem.spice
LAYOUTS = $(CELLS:%=build/gds/%.gds)
SOURCES = $(wildcard doorstep/*.py)
STACK_CASES = test_stacks trails random_accepted xschem_cells xschem_testbenches
STACK_DRAWN = $(STACK_CASES:%=build/stacks/%/drawn)

.PHONY: all setup netlists size draw test signoff stacks signoff-stacks clean
.DELETE_ON_ERROR:
.PRECIOUS: build/stacks/%/sizing.json

all: $(LAYOUTS)

setup:
	bash .ci/setup

netlists: $(NETLISTS)

# xschem in batch needs $HOME/.xschem, and exits 0 even when it writes nothing
# It runs in design/vga, so that it finds the cells' symbols there.
build/vga/%.xschem.spice: design/vga/%.sch
	@mkdir -p build/vga $(HOME)/.xschem
	cd design/vga && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; set undo_type memory" \
		-o $(CURDIR)/build/vga -N $*.xschem.spice $*.sch > $(CURDIR)/build/vga/$*.xschem.out 2>&1 \
		|| { cat $(CURDIR)/build/vga/$*.xschem.out; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; cat build/vga/$*.xschem.out; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for an instance of $*"; grep 'IS MISSING' $@; exit 1; }

# The block's netlist holds every cell below it
build/vga/vga.xschem.spice: $(wildcard design/vga/*.sch design/vga/*.sym)

size: build/vga/sizing.json

build/vga/sizing.json build/vga/vga.spice &: design/vga/layout.toml benches/vga/op_wires.sp $(NETLISTS) $(SOURCES)
	$(PYTHON) -m doorstep size design/vga/layout.toml --out build/vga

draw: $(LAYOUTS)

$(LAYOUTS) &: build/vga/sizing.json $(SOURCES)
	$(PYTHON) -m doorstep draw build/vga/sizing.json --out build/gds

test:
	$(PYTHON) -m pytest -q

# Test stacks and case cells, each layout file in a folder of its own
stacks: $(STACK_DRAWN)

build/stacks/%/sizing.json: tests/cases/layouts/%.toml benches/stacks/op_%.sp $(SOURCES)
	$(PYTHON) -m doorstep size $< --out build/stacks/$*

build/stacks/%/drawn: build/stacks/%/sizing.json $(SOURCES)
	$(PYTHON) -m doorstep draw $< --out build/stacks/$*/gds
	touch $@

signoff-stacks: stacks
	signoff run signoff/stacks.toml

signoff: all
	signoff run signoff/vga.toml

clean:
	rm -rf build/vga build/gds build/stacks build/signoff
