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

.PHONY: all install cells views char datasheets build/doc/cells hints check synth-speed swing-deck drc lvs signoff test pending clean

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

# swing bench deck, one instance per cell and input vector of [library] cells
swing-deck:
	PYTHONPATH=src $(PYTHON) -m ebpass.char.swing deck --config $(CONFIG) --out benches/swing.sp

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

test: cells char build/doc/cells pending
	$(EBPASS) check
	PYTHONPATH=src $(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
