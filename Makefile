# ----------------------------------------------------------------------
# Makefile  Builds the cells, runs sign-off and the tests
# ----------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -o pipefail -c

PDK         ?= sky130A
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG      := signoff/gmc_lpf4.toml

SOURCES     := $(wildcard tcl/wimlayoutkit/*.tcl) scripts/build.tcl
PARAMS      := $(wildcard params/*.dict)

# Magic's start-up and LEF chatter, dropped from the logs on screen
CHATTER     := ^(Diagnostic|Generating LEF|Using |Processing|Switching|Sourcing|2 Magic|Input style|The following|    ubm|Scaled tech|Loading|Magic [0-9]|Starting magic|WARNING: RLIMIT)

.PHONY: all cells signoff test views plots clean

# ---- Main job -----------------------------------------------------------------

all: signoff

cells: build/cells.stamp

build/cells.stamp: $(SOURCES) $(PARAMS)
	mkdir -p build
	$(MAGIC) scripts/build.tcl 2>&1 | grep -Ev '$(CHATTER)'
	touch $@

signoff: cells
	signoff run $(CONFIG)

# Copies the built views over the committed ones after a deliberate change.
views: cells
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

# ---- Tests --------------------------------------------------------------------

test:
	mkdir -p build
	$(MAGIC) tests/all.tcl 2>&1 | grep -Ev '$(CHATTER)'

clean:
	rm -rf build

# ---- Layout plots for the datasheet -------------------------------------------

PLOTS := pair_n_ptap_a pair_n_dnw_b

plots: cells
	WLK_CELLS="$(PLOTS)" $(MAGIC) scripts/gds.tcl 2>&1 | grep -Ev '$(CHATTER)'
	for c in $(PLOTS); do $(PYTHON_EXE) scripts/plot_cell.py build/gds/$$c.gds doc/img/$$c.png; done
