CELLS := jial_ota jial_opamp jial_bias jial_pass jial_divider jial_cout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/%.spice) build/jial_core.spice
GDS := build/gds/jial_core.gds
MODEL := build/jial_ldo.osdi

.PHONY: all help deps netlists gds model test signoff tt crossings pictures datasheet sweeps clean
all: netlists gds model

# KIT
# Every goal but these needs the kit, so a missing or wrong PDK_ROOT stops here in one line
# rather than deep in xschem, KLayout or Magic.
KITLESS_GOALS := help clean deps model datasheet $(MODEL)
ifneq ($(filter-out $(KITLESS_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set, and it must name the folder that holds ihp-sg13g2, the IHP SG13G2 kit)
else ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no ihp-sg13g2/libs.tech, and it must name the folder that holds the IHP SG13G2 kit)
endif
endif

help:
	@echo "make all        netlists, the core's GDS and the compiled model (the default)"
	@echo "make netlists   the leaf cells' netlists from their schematics, and the core's for LVS"
	@echo "make gds        the drawn core's GDS from layout/jial_core.py"
	@echo "make model      the Verilog-A model compiled by OpenVAF"
	@echo "make deps       NumPy, pytest and KLayout's module for $(PYTHON) where missing"
	@echo "make test       pytest on the measurement code, after the netlists, the GDS and the model"
	@echo "make tt         the reg bench at tt"
	@echo "make signoff    both sign-off configurations, the drawn core and the regulator"
	@echo "make crossings  the short benches at the crossings, into doc/crossings.csv"
	@echo "make sweeps     the model fitted at tt and slow, its sweeps and its check, into doc/model_* (needs matplotlib)"
	@echo "make pictures   the layout picture and the plots of the last sign-off run (needs matplotlib)"
	@echo "make datasheet  the datasheet's tables from the sign-off runs' spec tables"
	@echo "make clean      removes build/"
	@echo "make help       this list"

netlists: $(NETLISTS)

gds: $(GDS)

model: $(MODEL)

$(MODEL): model/jial_ldo.va
	@mkdir -p build
	openvaf $< -o $@ > build/jial_ldo.openvaf.log 2>&1 || (cat build/jial_ldo.openvaf.log; exit 1)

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

test: deps netlists gds model
	$(PYTHON) -m pytest -q tests

tt: deps netlists gds
	signoff sim signoff/jial.toml reg --corner tt

signoff: deps netlists gds model
	signoff run signoff/jial_core.toml
	signoff run signoff/jial.toml

clean:
	rm -rf build

crossings: deps netlists gds
	benches/crossings.sh

# load-step and supply-rejection sweeps on the model fitted at tt, and its check against the transistors
# at tt and slow (needs matplotlib). signoff sim judges every model row at the one corner given, so its
# status tells nothing of the fit. The bench writes params.json only when all its runs and fits
# passed, into a folder emptied first, and jialmeas.sweeps fails without it.
SWEEP_FITS := build/signoff/jial.sweeps
sweeps: deps netlists gds model
	@$(PYTHON) -c 'import matplotlib, numpy' 2> /dev/null || { echo "make sweeps needs matplotlib and numpy for $(PYTHON)"; exit 1; }
	rm -rf $(SWEEP_FITS)
	for corner in tt slow; do signoff sim signoff/jial.toml model --corner $$corner --out $(SWEEP_FITS)/$$corner || true; done
	$(PYTHON) -m jialmeas.sweeps $(SWEEP_FITS)/tt/spec/model/tt $(SWEEP_FITS)/slow/spec/model/slow

# the layout picture from the GDS, and the main curves from the last sign-off run (needs matplotlib)
pictures: deps gds
	$(PYTHON) layout/picture.py build/gds/jial_core.gds doc/jial_core.png
	$(PYTHON) doc/plots.py

# the datasheet's tables from the spec tables of sign-off runs, the first run given winning a row
DATASHEET_RUNS ?= build/signoff/jial/spec build/signoff/jial_core/spec
datasheet:
	$(PYTHON) doc/datasheet_tables.py $(DATASHEET_RUNS)
