PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
SOURCES := $(wildcard galder/*.py) tech/template.toml tech/gds2mag.tcl

.PHONY: all venv cells views unit signoff test clean sizing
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

SIZING_DECKS := $(sort $(basename $(notdir $(wildcard benches/sizing/*.spice))))
SIZING_LOGS := $(SIZING_DECKS:%=build/sizing/%/ngspice.log)
SIZING_CELLS := cells/DAND2X1.spice cells/RNCL2W11OF2X1.spice cells/NCL2W111OF3X1.spice

sizing: $(SIZING_LOGS)
	$(PYTHON) benches/sizing/collect.py $$(git rev-parse --short HEAD 2>/dev/null || echo unknown) benches/sizing/results.txt $^

build/sizing/RNCL2W11OF2X1_no_hold_low.spice: cells/RNCL2W11OF2X1.spice
	mkdir -p $(@D)
	sed -e '/^XMN[QH]/d' -e '/hold-low path/d' -e 's/RNCL2W11OF2X1/RNCL2W11OF2X1_NO_HOLD_LOW/g' $< > $@

build/sizing/rncl2w11of2x1_study/ngspice.log: build/sizing/RNCL2W11OF2X1_no_hold_low.spice

# ngspice reads the .spiceinit of the folder that it runs in, and the kit's models want hsa compatibility
build/sizing/%/ngspice.log: benches/sizing/%.spice $(wildcard benches/sizing/*.inc) $(SIZING_CELLS)
	test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	rm -rf $(@D)
	mkdir -p $(@D)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n' > $(@D)/.spiceinit
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/$< > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }

clean:
	rm -rf build
