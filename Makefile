PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.spice))))
CHARACTERISER := $(addprefix galder/views/,__init__.py characterise.py liberty.py logic.py verilog.py)
# the modules that lay out a cell; the views, block tools and checks do not change a layout
SOURCES := $(wildcard galder/*.py galder/layout/*.py) \
    tech/template.toml tech/gds2mag.tcl

.PHONY: all venv cells cases views characterise benchmark-characterise benchmark-kinds benchmark-models energy-cycle platform block block-check block-tb completion-check fo4-schematic fo4-check fo4-liberty unit signoff margin-check cases-check regressions regression-check euler-check probes probe-check datasheets test clean sizing sizing-extracted sizing-static sizing-study sizing-two-point sizing-plots
.DELETE_ON_ERROR:

all: cells build/lef/galder_site.lef cases regressions probes characterise build/cdl/galder.cdl build/datasheets/index.rst block

venv: $(BIN)/galder

$(BIN)/galder: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice cells/%.toml $(SOURCES) | $(BIN)/galder
	$(BIN)/galder synth $<

# the synthesiser's test cases, each in a process of its own; one that fails is graded as a miss, so the step
# goes on past it
CASE_NETLISTS := $(sort $(wildcard tests/cases/*.spice))

cases: build/cases/synth/summary.csv

build/cases/synth/summary.csv: $(CASE_NETLISTS) $(CASE_NETLISTS:.spice=.toml) signoff/cases.toml $(SOURCES) galder/verify/cases.py | $(BIN)/galder
	rm -rf build/cases
	$(BIN)/python -m galder.verify.cases synth -j $(JOBS) $(CASE_NETLISTS)

# the regression cases, laid out as the cases are; the configuration lists them, so a case added there lays
# them out again
REGRESSION_NETLISTS := $(sort $(wildcard tests/regressions/*.spice))

regressions: build/regressions/synth/summary.csv

build/regressions/synth/summary.csv: $(REGRESSION_NETLISTS) $(REGRESSION_NETLISTS:.spice=.toml) signoff/regressions.toml $(SOURCES) galder/verify/cases.py | $(BIN)/galder
	rm -rf build/regressions
	$(BIN)/python -m galder.verify.cases synth -j $(JOBS) --build build/regressions $(REGRESSION_NETLISTS)

# probe cells of the template's limits, judged beside library cells by probe-check
PROBES := $(sort $(basename $(notdir $(wildcard tests/probes/*.spice))))

probes: $(PROBES:%=build/probes/gds/%.gds)

build/probes/gds/%.gds: tests/probes/%.spice tests/probes/%.toml $(SOURCES) | $(BIN)/galder
	$(BIN)/galder synth $< --build build/probes

build/lef/galder_site.lef: tech/template.toml | $(BIN)/galder
	mkdir -p $(@D)
	$(BIN)/galder site $@

# copy the built views into the committed folders
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/cdl/galder.cdl cdl/
	mkdir -p doc/datasheets
	cp build/datasheets/*.rst doc/datasheets/

# characterisation on the netlists that signoff extracts, one ngspice process per cell and corner
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBS := $(CORNERS:%=build/lib/galder_%.lib)
JOBS ?= $(shell nproc)

characterise: $(LIBS)

build/extracted/%.spice: build/gds/%.gds signoff/galder.toml
	signoff extract signoff/galder.toml $*

$(LIBS) $(CELLS:%=build/verilog/%.v) &: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=cells/%.toml) $(CHARACTERISER) | $(BIN)/galder
	$(BIN)/galder characterise $(CORNERS:%=--corner %) -j $(JOBS) $(CELLS)

# not a test: prints the time and peak memory of characterising every cell at both corners
benchmark-characterise: $(CELLS:%=build/extracted/%.spice) | $(BIN)/galder
	$(BIN)/python benches/characterise/benchmark.py -j $(JOBS) $(CELLS)

# not a test: prints the time of one process of each cell at tt on its capacitance-only and RC netlists, of one cell
# of each kind with the reference step settings, and the plan's 21 cells projected from them
benchmark-kinds: $(CELLS:%=build/extracted/%.spice) | $(BIN)/galder
	$(BIN)/python benches/characterise/kinds.py

# not a test: prints where an ngspice process spends its time on the models, and what a cell beside idle cells costs
benchmark-models: build/extracted/INVX1.spice build/extracted/NCL2W111OF3X1.spice build/extracted/RNCL2W11OF2X1.spice
	$(PYTHON) benches/characterise/models.py

# not a test: prints where INVX1's supply charge goes over one output cycle at the fastest input, at the smallest and
# the sixth load, beside the own capacitance of the energy hand check and the Liberty's figures
energy-cycle: build/extracted/INVX1.spice build/lib/galder_tt_025C_1v80.lib | $(BIN)/galder
	$(BIN)/python benches/characterise/energy_cycle.py

build/cdl/galder.cdl: $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.toml) galder/views/cdl.py | $(BIN)/galder
	mkdir -p $(@D)
	$(BIN)/galder cdl $(CELLS:%=cells/%.spice) --output $@

unit: all
	$(BIN)/python -m pytest -q tests

signoff: all
	began=$$(date +%s); signoff run signoff/galder.toml; status=$$?; \
	    echo "signoff run of galder: $$(( $$(date +%s) - began )) s"; exit $$status

# the PDF of every cell with the margin figures of the last signoff run, which it never starts; the rule of
# build/datasheets/index.rst empties the folder, so this runs after it
datasheets: | $(BIN)/galder
	$(BIN)/python -m galder.views.pdf --klayout-python "$(KLAYOUT_PYTHON)" $(CELLS)

# reads the figures of the last signoff run, so that it never starts one
margin-check:
	$(BIN)/python -m galder.verify.margins

# a run that cannot read its configuration exits 2 and leaves no report to grade; one that fails exits 1
cases-check: cases build/gds/TAP.gds
	began=$$(date +%s); signoff run signoff/cases.toml --only drc,lvs,pex,lef,original; status=$$?; \
	    echo "signoff run of the cases: $$(( $$(date +%s) - began )) s"; [ $$status -le 1 ] || exit $$status
	$(BIN)/python -m galder.verify.cases grade

# graded case by case: every case that is not clean must stand on signoff/pending as plan:regression:CASE
regression-check: regressions build/gds/TAP.gds
	began=$$(date +%s); signoff run signoff/regressions.toml --only drc,lvs,pex,lef,original; status=$$?; \
	    echo "signoff run of the regressions: $$(( $$(date +%s) - began )) s"; [ $$status -le 1 ] || exit $$status
	$(BIN)/python -m galder.verify.cases grade --each --config signoff/regressions.toml \
	    --report build/signoff/regressions/report.json --summary build/regressions/synth/summary.csv

# --only leaves the verdict PARTIAL, exit 0, when every check that it runs passes
probe-check: probes build/gds/TAP.gds build/gds/INVX1.gds build/gds/DAND2X1.gds
	began=$$(date +%s); signoff run signoff/probes.toml --only drc,lvs,abutment; status=$$?; \
	    echo "signoff run of the probes: $$(( $$(date +%s) - began )) s"; exit $$status

euler-check: | $(BIN)/galder
	$(BIN)/python -m galder.verify.brute

test: unit block-check block-tb completion-check fo4-schematic fo4-check fo4-liberty signoff sizing-two-point datasheets margin-check cases-check regression-check probe-check euler-check

# run-time block platform: the kit's 3.33 um technology LEF with the galder_core site, and the cells as built
KIT_TECH_LEF ?= $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
PLATFORM := build/platform
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BLOCKS := ks4
BLOCK_THREADS ?= 2
PHYSICAL_CELLS := TAP FILL1
# OpenROAD-flow-scripts' layer resistance and capacitance of the kit's 3.33 um platform, for the latency
KIT_RC ?= $(FLOW_HOME)/platforms/sky130hs/setRC.tcl

platform: $(PLATFORM)/galder.tlef

$(PLATFORM)/galder.tlef: $(CELLS:%=build/gds/%.gds) $(LIBS) $(wildcard block/platform/*) tech/template.toml galder/block/platform.py | $(BIN)/galder
	test -f "$(KIT_TECH_LEF)" || { echo "no technology LEF at '$(KIT_TECH_LEF)'; is FLOW_HOME set?" >&2; exit 1; }
	test -f "$(KIT_RC)" || { echo "no layer RC file at '$(KIT_RC)'; is FLOW_HOME set?" >&2; exit 1; }
	rm -rf $(PLATFORM)
	mkdir -p $(PLATFORM)/lef $(PLATFORM)/gds $(PLATFORM)/lib
	cp $(CELLS:%=build/lef/%.lef) $(PLATFORM)/lef/
	cp $(CELLS:%=build/gds/%.gds) $(PLATFORM)/gds/
	cp $(LIBS) $(PLATFORM)/lib/
	cp $(KIT_RC) $(PLATFORM)/rc.tcl
	cp block/platform/*.tcl block/platform/lefdef.map $(PLATFORM)/
	$(BIN)/galder platform $(KIT_TECH_LEF) $(PLATFORM)

block: $(BLOCKS:%=build/block/%/6_final.gds)

.SECONDEXPANSION:
build/block/%/6_final.gds build/block/%/6_final.odb &: block/%/config.tcl block/$$*/$$*.v block/flow.tcl block/latency.tcl block/merge_gds.py $(PLATFORM)/galder.tlef
	test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	rm -rf build/block/$*
	mkdir -p build/block/$*
	PLATFORM_DIR=$(PLATFORM) RESULTS_DIR=build/block/$* BLOCK_CONFIG=block/$*/config.tcl \
	    openroad -exit -no_init -threads $(BLOCK_THREADS) block/flow.tcl > build/block/$*/flow.log 2>&1 \
	    || { tail -n 30 build/block/$*/flow.log; exit 1; }
	awk '/^Total wire length =/ { wire = $$5 } /^Total number of vias =/ { vias = $$6; sub(/\.$$/, "", vias) } \
	    END { if (wire == "" || vias == "") exit 1; print "wire_um " wire; print "vias " vias }' \
	    build/block/$*/flow.log >> build/block/$*/block.txt \
	    || { echo "no wire length in build/block/$*/flow.log" >&2; exit 1; }
	$(KLAYOUT_PYTHON) block/merge_gds.py $* build/block/$*/6_final.def $(PLATFORM)/lefdef.map \
	    build/block/$*/6_final.gds $(PLATFORM)/galder.tlef $(PLATFORM)/lef $(PLATFORM)/gds
	cat build/block/$*/block.txt build/block/$*/latency.txt

# reads whatever database is there, so that a damaged one is judged and not rebuilt
block-check:
	for block in $(BLOCKS); do \
	    dir=build/block/$$block; \
	    PLATFORM_DIR=$(PLATFORM) DUMP_SOURCE=block/$$block/$$block.v DUMP_TOP=$$block DUMP_OUT=$$dir/hand.dump \
	        openroad -exit -no_init block/dump.tcl > $$dir/hand_dump.log 2>&1 || { tail -n 20 $$dir/hand_dump.log; exit 1; }; \
	    DUMP_SOURCE=$$dir/6_final.odb DUMP_OUT=$$dir/final.dump \
	        openroad -exit -no_init block/dump.tcl > $$dir/final_dump.log 2>&1 || { tail -n 20 $$dir/final_dump.log; exit 1; }; \
	    $(PYTHON) -m galder.block.blockcheck $(PHYSICAL_CELLS:%=--physical=%) $$dir/hand.dump $$dir/final.dump || exit 1; \
	done

# the FO4 point of every cell from its Liberty through OpenSTA, beside its neighbour from the kit's, at each corner
fo4-liberty: $(LIBS) | $(BIN)/galder
	$(BIN)/python -m galder.verify.fo4sta

# the same FO4 chain on both inverters' schematics in ngspice, with the combined models
fo4-schematic:
	$(PYTHON) benches/fo4/inverter_schematic.py

# the FO4 bench of every cell and its hd neighbour, one ngspice process a corner, and its hand checks
HD_NEIGHBOURS := inv_1 inv_4 buf_2 nor2_2 and2_1 and2_2 maj3_1
HD_EXTRACTED := $(HD_NEIGHBOURS:%=build/extracted/sky130_fd_sc_hd__%.spice)

$(HD_EXTRACTED) &: signoff/reference.toml
	signoff extract signoff/reference.toml

FO4_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95

# one page per cell and the summary, from the cells' files, LEF, Liberty and the FO4 bench; no sign-off figures
build/datasheets/index.rst: $(CELLS:%=cells/%.spice) $(CELLS:%=cells/%.toml) $(CELLS:%=build/lef/%.lef) $(LIBS) \
        build/fo4/fo4.csv signoff/galder.limits.toml signoff/galder.toml galder/views/datasheet.py galder/views/fo4.py \
        | $(BIN)/galder
	rm -rf build/datasheets
	$(BIN)/python -m galder.views.datasheet $(CELLS)

build/fo4/fo4.csv: $(CELLS:%=build/extracted/%.spice) $(HD_EXTRACTED) galder/views/fo4.py | $(BIN)/galder
	$(BIN)/python -m galder.views.fo4 $(FO4_CORNERS:%=--corner %) -j $(JOBS) > build/fo4.log 2>&1 \
	    || { tail -n 20 build/fo4.log; exit 1; }
	tail -n 1 build/fo4.log

# reads whatever bench figures are there, as block-check reads its database
fo4-check: | $(BIN)/galder
	$(BIN)/python -m galder.verify.fo4check

# every output pair and every domino data input of the slice must feed the completion tree of done
completion-check:
	$(PYTHON) -m galder.block.completion block/ks4/ks4.v --lef $(CELLS:%=lef/%.lef)

# the slice's testbench, on the library's models, runs on the hand netlist and on the netlist
# written from the final database; it reads whatever database is there, as block-check does
TB_WAVES := 1024

block-tb:
	for netlist in block/ks4/ks4.v build/block/ks4/6_final.v; do \
	    run=build/block/ks4/tb_$$(basename $$netlist .v); \
	    test -f $$netlist || { echo "no netlist $$netlist" >&2; exit 1; }; \
	    iverilog -g2012 -gspecify -s ks4_tb -o $$run.vvp block/ks4/ks4_tb.v $$netlist $(CELLS:%=verilog/%.v) || exit 1; \
	    began=$$(date +%s.%N); vvp -n $$run.vvp > $$run.log 2>&1; status=$$?; \
	    grep -E '^(ks4_tb|FATAL)' $$run.log; \
	    echo "ks4_tb on $$netlist: $$(awk "BEGIN { printf \"%.2f\", $$(date +%s.%N) - $$began }") s"; \
	    [ $$status -eq 0 ] && grep -q "^ks4_tb: $(TB_WAVES) waves checked" $$run.log || exit 1; \
	done

SIZING_NAMES := DAND2X1 DAND2X2 RNCL2W11OF2X1 NCL2W111OF3X1
SIZING_CELLS := $(SIZING_NAMES:%=cells/%.spice)
SIZING_EXTRACTED := $(SIZING_NAMES:%=build/extracted/%.spice)
# the static cells' decks and the DAND2X2 study have collectors of their own
SIZING_STATIC := invx4_ss bufx2_ss incl1w11of2x2_ss tiehilo_ss
SIZING_OWN := $(SIZING_STATIC) dand2x2_study
SIZING_DECKS := $(filter-out $(SIZING_OWN),$(sort $(basename $(notdir $(wildcard benches/sizing/*.spice)))))
SIZING_SHARED := $(filter-out %_study,$(SIZING_DECKS))
# the results files themselves do not make the tree count as changed
SIZING_COMMIT = $$(git rev-parse --short=7 HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- . ':!benches/sizing/results*.txt' 2>/dev/null || echo -dirty)

sizing: $(SIZING_DECKS:%=build/sizing/%/ngspice.log)
	$(PYTHON) benches/sizing/collect.py schematic $(SIZING_COMMIT) benches/sizing/results.txt $^

sizing-extracted: $(SIZING_SHARED:%=build/sizing_extracted/%/ngspice.log)
	$(PYTHON) benches/sizing/collect.py extracted $(SIZING_COMMIT) benches/sizing/results_extracted.txt $^

sizing-study: build/sizing/dand2x2_study/ngspice.log
	$(PYTHON) benches/sizing/dand2x2_study.py $(SIZING_COMMIT) benches/sizing/results_dand2x2_study.txt $<

# the sizing study's tool on two points of DAND2X1, its present sizes and a longer keeper; a point that fails
# fails the target
sizing-two-point: | $(BIN)/galder
	$(BIN)/galder size DAND2X1 --study benches/sizing/DAND2X1.two_point.study.toml --build build/size-ci \
	    --output build/size-ci/study-DAND2X1.csv -j $(JOBS)

# delay against the tightest margin of each cell, from the committed study CSVs of the design runs
sizing-plots: | $(BIN)/galder
	$(BIN)/python -m galder.study.plots $(SIZING_NAMES:%=benches/sizing/study-%.csv) --output build/sizing-plots

sizing-static: $(SIZING_STATIC:%=build/sizing_static/%/ngspice.log)
	$(PYTHON) benches/sizing/static.py $(SIZING_COMMIT) benches/sizing/results_static.txt $^

build/sizing_static/invx4_ss/ngspice.log: cells/INVX4.spice
build/sizing_static/bufx2_ss/ngspice.log: cells/INVX1.spice cells/BUFX2.spice
build/sizing_static/incl1w11of2x2_ss/ngspice.log: cells/INCL1W11OF2X2.spice
build/sizing_static/tiehilo_ss/ngspice.log: cells/INVX1.spice cells/TIEHILO.spice

# the static decks include their netlists from cells/ themselves, so the run folder holds only the .spiceinit
build/sizing_static/%/ngspice.log: benches/sizing/%.spice
	test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	rm -rf $(@D)
	mkdir -p $(@D)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n' > $(@D)/.spiceinit
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/$< > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }

build/sizing/RNCL2W11OF2X1_no_hold_low.spice: cells/RNCL2W11OF2X1.spice
	mkdir -p $(@D)
	sed -e '/^XMN[QH]/d' -e '/hold-low path/d' -e 's/RNCL2W11OF2X1/RNCL2W11OF2X1_NO_HOLD_LOW/g' $< > $@

build/sizing/rncl2w11of2x1_study/ngspice.log: build/sizing/RNCL2W11OF2X1_no_hold_low.spice

# netlist.inc in the run folder picks the netlist and sets the lumped estimate. ngspice
# finds it there because the deck's folder has none, and it reads the .spiceinit of that folder too
# (the kit's models want hsa compatibility). The extracted mode sets the estimate to zero rather
# than dropping it with .if, because any .if makes ngspice evaluate the kit's unused capacitor
# models, which fail on undefined parameters.
define sizing_run
	test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	rm -rf $(@D)
	mkdir -p $(@D)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n' > $(@D)/.spiceinit
	cell=$$(echo $* | sed 's/_.*//' | tr a-z A-Z) && \
	printf '.include ../../../%s/%s.spice\n.param estimate_z=%s estimate_node=%s\n' $(1) $$cell $(2) $(3) > $(@D)/netlist.inc
	cd $(@D) && PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/$< > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
endef

build/sizing/%/ngspice.log: benches/sizing/%.spice $(wildcard benches/sizing/*.inc) $(SIZING_CELLS)
	$(call sizing_run,cells,1.5f,0.3f)

build/sizing_extracted/%/ngspice.log: benches/sizing/%.spice $(wildcard benches/sizing/*.inc) $(SIZING_EXTRACTED)
	$(call sizing_run,build/extracted,0,0)

clean:
	rm -rf build
