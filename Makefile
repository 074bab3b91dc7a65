ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3.11
VENV := .venv
CELLS := wurx_comparator

.PHONY: all build venv layout test signoff clean

all: build

build: venv layout

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/lib.tcl design/%.spice
	mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/mag/$*.out 2>&1 || { tail -40 build/mag/$*.out; exit 1; }
	test -s $@

test: build
	$(VENV)/bin/pytest -q

signoff: build
	signoff run signoff/wurx_slice.toml

clean:
	rm -rf build
