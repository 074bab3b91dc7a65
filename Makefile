ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3.11
VENV := .venv
VENV_HDL21 := .venv-hdl21
CELLS := wurx_comparator wurx_reference wurx_detector
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SAMPLES ?= 500

.PHONY: all build venv tables netlists layout extracted test size resize yield check-branches check-guard-ring signoff clean help

all: build

help:
	@echo "make            the venv, the gm/ID tables, the netlists and the layout of every built cell, into build/"
	@echo "make venv       the Python environments: .venv from pyproject.toml, .venv-hdl21 from generators/requirements.txt"
	@echo "make tables     the gm/ID tables of both devices at the five process corners, in build/gmid/"
	@echo "make netlists   build/netlist/CELL.spice of every cell of design/wurx_slice.json, through hdl21"
	@echo "make layout     build/gds/CELL.gds of every built cell, from its Magic script"
	@echo "make test       all of the above, then the pytest tests"
	@echo "make size       the sizer: the gm/ID first cut and the exploration around it into build/sizer/, and the first cut into design/wurx_slice.json"
	@echo "make resize     the sizer again from the gm/ID first cut with the CI budgets, and the Optuna refinement, into build/sizer/"
	@echo "make extracted  build/extracted/CELL.spice, the netlists that sign-off extracts from each layout"
	@echo "make yield      500 mismatch samples (SAMPLES=N) of the margin bench at ss_1v0 on the extracted cells, into build/yield/"
	@echo "make check-branches  every branch current of the slice at the tt rest point against design/wurx_slice.json"
	@echo "make check-guard-ring  every deep n-well of build/gds/wurx_detector.gds in a closed p+ tap ring on VSS, by layout/rules/guard_ring.lydrc"
	@echo "make signoff    all of the above, then signoff run on signoff/wurx_slice.toml"
	@echo "make clean      remove build/"

build: venv tables netlists layout

venv: $(VENV)/.installed $(VENV_HDL21)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

$(VENV_HDL21)/.installed: generators/requirements.txt
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install -q -r generators/requirements.txt
	touch $@

tables: build/gmid/.built

build/gmid/.built: src/wurx/gmid.py src/wurx/spice.py $(VENV)/.installed
	$(VENV)/bin/wurx tables
	touch $@

netlists: build/netlist/.built

build/netlist/.built: design/wurx_slice.json src/wurx/netlist.py src/wurx/generators.py src/wurx/templates/cells.spice.j2 \
		generators/wurx_cells.py $(VENV)/.installed $(VENV_HDL21)/.installed
	$(VENV)/bin/wurx netlists
	touch $@

# the sizes files are named here, so that make keeps them and writes a missing one again
layout: $(CELLS:%=build/layout/%_sizes.tcl) $(CELLS:%=build/gds/%.gds)

# the paths are given, because the editable install takes its defaults from the folder it was installed in
build/layout/%_sizes.tcl: design/wurx_slice.json src/wurx/layout.py src/wurx/netlist.py $(VENV)/.installed
	$(VENV)/bin/wurx layout-sizes --design design/wurx_slice.json --folder build/layout --cell $*

# magic exits with 0 after an error in its script, so the old GDS is removed first and test -s catches it
build/gds/%.gds: layout/%.tcl layout/lib.tcl build/layout/%_sizes.tcl design/wurx_slice.json
	mkdir -p build/gds build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/mag/$*.out 2>&1 || { tail -40 build/mag/$*.out; exit 1; }
	test -s $@ || { tail -40 build/mag/$*.out; exit 1; }

test: build
	$(VENV)/bin/pytest -q -n 3 --dist loadfile

size: venv tables
	$(VENV)/bin/wurx size --design design/wurx_slice.json --write-design design/wurx_slice.json --folder build/sizer

resize: venv tables
	$(VENV)/bin/wurx resize --design design/wurx_slice.json --folder build/sizer

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds signoff/wurx_slice.toml
	signoff extract signoff/wurx_slice.toml $*

yield: venv extracted
	$(VENV)/bin/wurx yield --samples $(SAMPLES) --corner ss_1v0 --seed 1000 $(EXTRACTED:%=--cell %) --folder build/yield

check-branches: netlists
	$(VENV)/bin/wurx check-branches

check-guard-ring:
	klayout -b -r layout/rules/guard_ring.lydrc -rd gds=build/gds/wurx_detector.gds -rd top=wurx_detector

signoff: build
	signoff run signoff/wurx_slice.toml

clean:
	rm -rf build
