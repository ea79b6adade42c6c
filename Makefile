CELLS := jial_ota jial_opamp jial_bias jial_pass jial_divider jial_cout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/%.spice)

.PRECIOUS: cells/%.sch

.PHONY: all deps netlists test signoff tt crossings clean
all: netlists

netlists: $(NETLISTS)

cells/jial_divider.cell cells/jial_cout.cell: cells/arrays.py
	$(PYTHON) cells/arrays.py

cells/%.sch: cells/%.cell cells/draw.py
	$(PYTHON) cells/draw.py $<

# xschem needs a writable ~/.xschem, and undo in memory so parallel runs do not collide
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build -N $*.spice $< > build/$*.xschem.log 2>&1 || (cat build/$*.xschem.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# NumPy for the measurement code, pytest for its tests
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2> /dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps netlists
	$(PYTHON) -m pytest -q tests

tt: deps netlists
	signoff sim signoff/jial.toml reg --corner tt

signoff: deps netlists
	signoff run signoff/jial.toml

clean:
	rm -rf build

crossings: deps netlists
	benches/crossings.sh
