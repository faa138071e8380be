# ------------------------------------------------------------------------------
# Makefile  Build, test and sign off the ebpass library
# ------------------------------------------------------------------------------

PYTHON  ?= python3
EBPASS   = PYTHONPATH=src $(PYTHON) -m ebpass.cli
SIGNOFF ?= signoff
CONFIG   = signoff/ebpass.toml
BASE     = dcvspg_xor2 dcvspg_mux2 dcvspg_fa_sum dcvspg_fa_carry
CELLS    = $(BASE) $(BASE:%=%_x2) dpl_lu
OUT      = build/cells

CORNERS  = typ_1p20V_25C slow_1p08V_125C
LIBS     = $(CORNERS:%=lib/ebpass_%.lib)

GDS      = $(CELLS:%=$(OUT)/%.gds)
SOURCES  = $(shell find src -name '*.py' -o -name '*.toml')

# a recipe that fails leaves no target behind, so the next make runs it again
.DELETE_ON_ERROR:

.PHONY: all install cells views char wiring datasheets build/doc/cells hints check synth-speed chain-decks swing-deck drc lvs signoff signoff-macro sim reference sweep second-opinion signoff-reference test pending clean

all: install cells char signoff

# Python packages from PyPI; the EDA tools and the PDK come with the machine
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore gdstk klayout pytest

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

cells: $(GDS) $(OUT)/ebpass_site.lef

# one cell at a time, so a fault build can remake a single GDS; the Verilog delays
# come from the committed Liberty of the typical corner
$(OUT)/%_x2.gds: $(SOURCES) $(LIBS)
	$(EBPASS) cell $* --drive 2 --out $(OUT)

$(OUT)/%.gds: $(SOURCES) $(LIBS)
	$(EBPASS) cell $* --drive 1 --out $(OUT)

$(OUT)/ebpass_site.lef: $(SOURCES)
	$(EBPASS) site --out $(OUT)

# ngspice on the netlists that signoff extract writes, both corners, into build/lib
char: cells
	$(SIGNOFF) extract $(CONFIG)
	$(EBPASS) char --out build/lib

# wiring of F and F_N of the drive-2 cells, on the netlists that signoff extract writes
wiring: char
	PYTHONPATH=src $(PYTHON) -m ebpass.char.wiring $(BASE:%=build/extracted/%_x2.spice)

# committed Liberty, LEF and Verilog, checked against the build by signoff's rebuilt;
# the second make writes the Verilog delays from the Liberty just copied
views: char
	cp $(LIBS:lib/%=build/lib/%) lib/
	$(MAKE) cells
	cp $(CELLS:%=$(OUT)/%.lef) $(OUT)/ebpass_site.lef lef/
	cp $(CELLS:%=$(OUT)/%.v) verilog/

# one-page datasheets from the committed Liberty and the built layouts; the test
# build writes them apart, for signoff's rebuilt
DATASHEET = PYTHONPATH=src $(PYTHON) -m ebpass.views.datasheet --lib-dir lib --gds-dir $(OUT)

datasheets: views
	$(DATASHEET) --out doc/cells

build/doc/cells: cells $(LIBS)
	$(DATASHEET) --out build/doc/cells

# placement search of every cell; each build tries the recorded placement first
hints:
	$(EBPASS) hints

check:
	$(EBPASS) check

# not a test: prints run times, which depend on the machine
synth-speed:
	PYTHONPATH=src $(PYTHON) benches/synth_speed.py

# drive-2 chain decks, each with the same chain on the committed CDL beside it
chain-decks:
	PYTHONPATH=src $(PYTHON) -m ebpass.char.chain --out benches

# swing bench deck, one instance per cell and input vector of [library] cells
swing-deck:
	PYTHONPATH=src $(PYTHON) -m ebpass.char.swing deck --config $(CONFIG) --out benches/swing.sp

# ------------------------------------------------------------------------------
# Per-cell routing
# ------------------------------------------------------------------------------

ROUTE_CELLS = build/route-cells
ROUTE_LEF  ?= $(OUT)
ROUTED      = $(CELLS:%=$(ROUTE_CELLS)/%/routed.def)

.PHONY: route-cells

route-cells: $(ROUTED)
	@cat $(CELLS:%=$(ROUTE_CELLS)/%/count)

# one cell over its flipped copy, routed by OpenROAD in its own folder; route.tcl
# fails on any violation and writes routed.def last
$(ROUTE_CELLS)/%/routed.def: $(OUT)/%.gds flow/cells/route.tcl flow/tracks.tcl
	rm -rf $(ROUTE_CELLS)/$*
	mkdir -p $(ROUTE_CELLS)/$*
	cd $(ROUTE_CELLS)/$* && CELL=$* CELL_LEF=$(CURDIR)/$(ROUTE_LEF)/$*.lef \
	    SITE_LEF=$(CURDIR)/$(OUT)/ebpass_site.lef \
	    openroad -no_init -no_splash -exit $(CURDIR)/flow/cells/route.tcl > route.log 2>&1 \
	    || { grep -h '^route-cells ' $(ROUTE_CELLS)/$*/route.log || tail -n 5 $(ROUTE_CELLS)/$*/route.log; \
	         rm -f $@; exit 1; }
	grep -h '^route-cells ' $(ROUTE_CELLS)/$*/route.log > $(ROUTE_CELLS)/$*/count

# ------------------------------------------------------------------------------
# lu8 testbench and reference
# ------------------------------------------------------------------------------

SIM       = build/sim
BENCH     = tb/lu8_tb.v
RUNS      = adder logic workload
MACRO     = build/lu8

# one run of the bench on a compiled model: MODEL RUN
define bench_run
vvp -n $(SIM)/$(1).vvp +test=$(2) > $(SIM)/$(1).$(2).out || exit 1; \
grep -qx 'BENCH PASS' $(SIM)/$(1).$(2).out && ! grep -q 'BENCH FAIL' $(SIM)/$(1).$(2).out \
    || { tail -n 5 $(SIM)/$(1).$(2).out; exit 1; }; \
echo "$(1) $(2): `grep -m 1 '^checked' $(SIM)/$(1).$(2).out`, BENCH PASS"
endef

# every run on the single-rail RTL and on the dual-rail wrapper, under Icarus; the
# macro's gate-level netlist runs in signoff/lu8.toml
sim:
	mkdir -p $(SIM)
	iverilog -g2005 -o $(SIM)/lu8.vvp $(BENCH) rtl/lu8.v
	iverilog -g2005 -DLU8_DUAL -o $(SIM)/lu8_dual.vvp $(BENCH) rtl/lu8.v rtl/lu8_dual.v
	for run in $(RUNS); do \
	    $(call bench_run,lu8,$$run); \
	    $(call bench_run,lu8_dual,$$run); \
	done

# netlist and tiled placement of the 8-bit slice and its routed block
$(MACRO)/lu8_dual.v $(MACRO)/lu8_block.v &: $(SOURCES) $(GDS)
	$(EBPASS) macro lu8 --bits 8 --lef $(OUT) --out $(MACRO)

# OpenROAD-flow-scripts at the delay-driven and the area-driven setting, each in
# its own run folder; two cores, so that every machine routes alike
REFERENCE = build/reference
RESULTS   = results/ihp-sg13g2/lu8/base
FLOW      = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/reference/config.mk
COMPARE   = PYTHONPATH=src $(PYTHON) -m ebpass.compare

# the flow's database is kept for signoff, although make sees it as intermediate
.PRECIOUS: $(REFERENCE)/%/$(RESULTS)/6_final.odb

reference: $(REFERENCE)/delay/figures.json $(REFERENCE)/area/figures.json $(REFERENCE)/budget.txt

$(REFERENCE)/%/$(RESULTS)/6_final.odb: rtl/lu8.v $(wildcard flow/reference/*)
	rm -rf $(REFERENCE)/$*
	mkdir -p $(REFERENCE)/$*
	cd $(REFERENCE)/$* && $(FLOW) SETTING=$* WORK_HOME=$(CURDIR)/$(REFERENCE)/$* NUM_CORES=2 > flow.out 2>&1 \
	    || { tail -n 30 $(CURDIR)/$(REFERENCE)/$*/flow.out; exit 1; }

$(REFERENCE)/%/figures.json: $(REFERENCE)/%/$(RESULTS)/6_final.odb $(SOURCES)
	$(COMPARE).figures --run $(REFERENCE)/$*/$(RESULTS) --out $@

# not a test: ngspice on the kit's cell netlists, about 7 core-minutes a corner
SECOND = $(CORNERS:%=$(REFERENCE)/delay/second_%.json)

second-opinion: $(SECOND)
	{ echo "# Generated by make second-opinion (src/ebpass/compare/second.py). Do not edit."; \
	  for corner in $(CORNERS); do cat $(REFERENCE)/delay/second_$$corner.txt; done; } > benches/records/reference_second.txt

$(REFERENCE)/delay/second_%.json: $(REFERENCE)/delay/figures.json
	$(COMPARE).second --run $(REFERENCE)/delay/second_$* --path $(REFERENCE)/delay/worst_path_$*.json \
	    --out $@ > $(REFERENCE)/delay/second_$*.txt

$(REFERENCE)/budget.txt: $(REFERENCE)/delay/figures.json $(LIBS)
	$(COMPARE).budget --figures $< --out $@

# not a test: the searches behind flow/reference/delay.mk and area.mk, about 40 core-minutes
sweep:
	$(COMPARE).sweep --setting delay --values 1.90 1.95 2.00 2.05 2.10 2.20 --jobs 3 --cores 1
	$(COMPARE).sweep --setting area --values 60 65 70 72 75 --jobs 3 --cores 1

signoff-reference: reference
	$(SIGNOFF) run signoff/lu8_ref.toml

signoff-macro: block
	$(SIGNOFF) run signoff/lu8.toml

# ------------------------------------------------------------------------------
# lu8 block
# ------------------------------------------------------------------------------

BLOCK     = build/block
BLOCKS    = lu8_dual lu8_block
TECH_LEF  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
GDS_MAP   = $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map

.PHONY: block second-opinion-macro

# lu8_dual is the macro that signoff/lu8.toml judges; lu8_block adds a row of the cells
# that lu8 leaves out, for the routed check of signoff/ebpass.toml
block: $(BLOCKS:%=$(BLOCK)/%/final.gds)

# the tiled netlist, placed and routed by OpenROAD in a fresh run folder, then the
# cell layouts merged into the routed GDS; the run's figures go to figures.txt
$(BLOCK)/%/final.gds: $(MACRO)/%.v flow/block/route.tcl flow/block/merge.py flow/tracks.tcl
	rm -rf $(BLOCK)/$*
	mkdir -p $(BLOCK)/$*
	BLOCK_DESIGN=$* BLOCK_INPUTS=$(MACRO) BLOCK_CELLS=$(OUT) BLOCK_RUN=$(BLOCK)/$* \
	    /usr/bin/time -f "block routing %e s wall, %U s user, %S s system" -o $(BLOCK)/$*/time.txt \
	    openroad -no_init -no_splash -exit flow/block/route.tcl > $(BLOCK)/$*/route.log 2>&1 \
	    || { tail -n 30 $(BLOCK)/$*/route.log; exit 1; }
	{ grep -E '^(violations|access points off track|block) ' $(BLOCK)/$*/route.log; \
	  grep -E '^Total (wire length|number of vias) = ' $(BLOCK)/$*/route.log | tail -n 2; } > $(BLOCK)/$*/figures.txt
	cat $(BLOCK)/$*/time.txt >> $(BLOCK)/$*/figures.txt
	$(PYTHON) flow/block/merge.py --def $(BLOCK)/$*/$*.def --top $* --map $(GDS_MAP) \
	    --lef $(TECH_LEF) $(OUT)/ebpass_site.lef $(CELLS:%=$(OUT)/%.lef) \
	    --gds $(GDS) --out $(BLOCK)/$*/merged.gds
	mv $(BLOCK)/$*/merged.gds $@
	sed 's/^/$*: /' $(BLOCK)/$*/figures.txt

# not a test: ngspice on the extracted cells along the macro's worst path, on the routed
# netlist and parasitics of signoff/lu8.toml and the cell netlists of signoff extract;
# about 4 to 5 core-minutes a corner
MACRO_SIGNOFF ?= build/signoff/lu8
EXTRACTED     ?= build/signoff/ebpass.extract/netlists
MACRO_SECOND   = build/second/lu8

.PRECIOUS: $(MACRO_SECOND)/worst_path_%.json

second-opinion-macro: $(CORNERS:%=$(MACRO_SECOND)/second_%.json)
	{ echo "# Generated by make second-opinion-macro (src/ebpass/compare/second.py). Do not edit."; \
	  echo "# OpenSTA arrivals from src/ebpass/compare/sta.py, without derates or uncertainty"; \
	  for corner in $(CORNERS); do cat $(MACRO_SECOND)/second_$$corner.txt; done; } > benches/records/lu8_second.txt

$(MACRO_SECOND)/worst_path_%.json: $(MACRO_SIGNOFF)/layout/final.v $(MACRO_SIGNOFF)/parasitics/%.spef lib/ebpass_%.lib
	$(COMPARE).sta --netlist $< --spef $(MACRO_SIGNOFF)/parasitics/$*.spef --corner $* \
	    --extra-liberty lib/ebpass_$*.lib --run $(MACRO_SECOND)/sta_$* --out $@

$(MACRO_SECOND)/second_%.json: $(MACRO_SECOND)/worst_path_%.json
	$(COMPARE).second --run $(MACRO_SECOND)/second_$* --path $< --vectors 0 \
	    --cells '$(EXTRACTED)/{cell}.spice' --out $@ > $(MACRO_SECOND)/second_$*.txt

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

drc: cells
	$(SIGNOFF) run $(CONFIG) --only drc,abutment

lvs: cells
	$(SIGNOFF) run $(CONFIG) --only lvs,pex

signoff: cells
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

# the testbench, the routing runs and the two reference flows side by side
test: cells char build/doc/cells pending
	$(MAKE) -j 4 sim reference block route-cells
	$(EBPASS) check
	PYTHONPATH=src $(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lu8.toml
	$(SIGNOFF) run signoff/lu8_ref.toml

clean:
	rm -rf build
