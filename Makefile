PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
SOURCES := $(wildcard galder/*.py) tech/template.toml tech/gds2mag.tcl

.PHONY: all venv cells views unit signoff test clean
.DELETE_ON_ERROR:

all: cells build/lef/galder_site.lef

venv: $(BIN)/galder

$(BIN)/galder: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES) | $(BIN)/galder
	$(BIN)/galder synth $<

build/lef/galder_site.lef: tech/template.toml | $(BIN)/galder
	mkdir -p $(@D)
	$(BIN)/galder site $@

# copy the built LEF into lef/ for committing
views: all
	cp build/lef/*.lef lef/

unit: all
	$(BIN)/python -m pytest -q tests

signoff: all
	signoff run signoff/galder.toml

test: unit signoff

clean:
	rm -rf build
