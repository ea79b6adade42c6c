CELLS := jial_ota jial_opamp jial_bias jial_pass jial_divider jial_cout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/%.spice) build/jial_core.spice
GDS := build/gds/jial_core.gds

.PHONY: all deps netlists gds test signoff tt crossings pictures datasheet clean
all: netlists gds

netlists: $(NETLISTS)

gds: $(GDS)

cells/jial_divider.sch cells/jial_cout.sch: cells/arrays.py
	$(PYTHON) cells/arrays.py

# xschem needs a writable ~/.xschem, and undo in memory so parallel runs do not collide
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1 || (cat build/$*.xschem.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# the drawn core's schematic for LVS and --schematic runs: its leaf cells and the levels above them
build/jial_core.spice: build/jial_ota.spice build/jial_opamp.spice build/jial_bias.spice \
		spice/jial_erramp.spice spice/jial_core.spice
	cat $^ > $@

build/gds/jial_core.gds: layout/jial_core.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/jial_core.py -rd out=$@ > build/gds/jial_core.log 2>&1 \
	    || (cat build/gds/jial_core.log; exit 1)
	@test -s $@ || (echo "no GDS written"; cat build/gds/jial_core.log; exit 1)

# NumPy for the measurement code, pytest for its tests, klayout for the rule script
deps:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2> /dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout

test: deps netlists gds
	$(PYTHON) -m pytest -q tests

tt: deps netlists gds
	signoff sim signoff/jial.toml reg --corner tt

signoff: deps netlists gds
	signoff run signoff/jial_core.toml
	signoff run signoff/jial.toml

clean:
	rm -rf build

crossings: deps netlists gds
	benches/crossings.sh

# the layout picture from the GDS, and the main curves from the last sign-off run (needs matplotlib)
pictures: deps gds
	$(PYTHON) layout/picture.py build/gds/jial_core.gds doc/jial_core.png
	$(PYTHON) doc/plots.py

# the datasheet's tables from the spec tables of sign-off runs, the first run given winning a row
DATASHEET_RUNS ?= build/signoff/jial/spec build/signoff/jial_core/spec
datasheet:
	$(PYTHON) doc/datasheet_tables.py $(DATASHEET_RUNS)
