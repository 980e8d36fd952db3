# ----------------------------------------------------------------------
# Makefile  Builds the cells, runs sign-off and the tests
# ----------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -o pipefail -c

PDK         ?= sky130A
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG      := signoff/gmc_lpf4.toml
PREAMP      := signoff/ecg_preamp.toml
LIBRARY     := signoff/lib.toml
PYTHON      := $(or $(PYTHON_EXE),python3)

# pytest for the layout checks' tests, kept under build
PYLIB       := build/pylib
PYTEST      := pytest==9.2.0

# every built cell of params/, or the cells named by CHECK_CELLS; the
# filter and the preamp are checked flattened, with their parts found
# by their rings
CHECK_CELLS ?= $(basename $(notdir $(wildcard params/*.dict)))
CHECK_DIR   := build/check
LEF_CELLS   := gmc_lpf4 ecg_preamp
ABSTRACTS   := $(LEF_CELLS:%=build/abstract/%.mag)

SOURCES     := $(wildcard tcl/wimlayoutkit/*.tcl) scripts/build.tcl
PARAMS      := $(wildcard params/*.dict)

# the library's own cells: the drawn fixtures of legal sizes, the
# extreme cells of every primitive and the front end's parts, built
# apart from params/ so that no committed view stands for them
FIXTURES    := tests/fixtures/legal-size-draws
EXTREMES    := tests/cases/extremes
AFE         := params/afe
LIB_DICTS   := $(wildcard $(FIXTURES)/*.dict $(EXTREMES)/*.dict $(AFE)/*.dict)
LIB_BUILD   := build/lib

# Magic's start-up and LEF chatter, dropped from the logs on screen
CHATTER     := ^(Warning: Calma|Reading LEF|This action cannot|LEF read:|Library |Reading "|Extracting |   Generating output|export |Diagnostic|Generating LEF|Using |Processing|Switching|Sourcing|2 Magic|Input style|The following|    ubm|Scaled tech|Loading|Magic [0-9]|Starting magic|WARNING: RLIMIT)

.PHONY: all cells library signoff sizing checks cases test views plots datasheet crossings preamp-crossings half-caps-study clean

# ---- Main job -----------------------------------------------------------------

all: signoff

cells: build/cells.stamp

build/cells.stamp: $(SOURCES) $(PARAMS)
	mkdir -p build
	start=$$(date +%s); $(MAGIC) scripts/build.tcl 2>&1 | grep -Ev '$(CHATTER)' && \
	    echo "make: build took $$(( $$(date +%s) - start )) s"
	touch $@

library: $(LIB_BUILD)/cells.stamp

$(LIB_BUILD)/cells.stamp: $(SOURCES) $(LIB_DICTS)
	mkdir -p $(LIB_BUILD)
	start=$$(date +%s); WLK_DIRS="$(FIXTURES) $(EXTREMES) $(AFE)" WLK_BUILD=$(LIB_BUILD) \
	    $(MAGIC) scripts/build.tcl 2>&1 | grep -Ev '$(CHATTER)' && \
	    echo "make: library build took $$(( $$(date +%s) - start )) s"
	touch $@

# The benches' posts read the exported stages and PMOS mirror for the
# well check, so the exports are named here and not left to an earlier
# make checks.
SIGNOFF_READS := $(foreach c,stage_rise_filter stage_fall_filter mirror_p_filter,$(CHECK_DIR)/$c.gds $(CHECK_DIR)/$c.ext)

SIGNOFF_DEPS := build/cells.stamp build/sizing/gmc_lpf4.dict $(SIGNOFF_READS) $(ABSTRACTS) \
                build/osdi/gmc_lpf4.osdi build/models/gmc_lpf4_table.vams \
                $(CONFIG) signoff/gmc_lpf4.limits.toml signoff/pending \
                $(wildcard benches/*.sp benches/*.py benches/*.spice benches/probes/*.sp tests/faults/*.patch)

# the preamp's sizing writes its dicts and hand figures in one run
PREAMP_SIZED := $(foreach c,ecg_preamp pair_in_preamp pair_load_preamp pair_m6_preamp mirror_p_preamp caparray_preamp,build/sizing/$c.dict) \
                build/sizing/preamp_hand.txt

# the well check of the preamp's wells bench reads its export
PREAMP_READS := $(CHECK_DIR)/ecg_preamp.gds $(CHECK_DIR)/ecg_preamp.ext

PREAMP_DEPS := build/cells.stamp $(PREAMP_SIZED) $(PREAMP_READS) build/abstract/ecg_preamp.mag \
               $(PREAMP) signoff/ecg_preamp.limits.toml signoff/pending \
               $(wildcard benches/preamp/*.sp benches/preamp/*.py benches/preamp/*.toml) \
               benches/noise_post.py benches/postlib.py $(wildcard checks/*.py) \
               build/osdi/ecg_preamp.osdi build/models/ecg_preamp_table.vams models/ecg_preamp_table.vams

RUN        := build/signoff/gmc_lpf4
PREAMP_RUN := build/signoff/ecg_preamp

LIBRARY_DEPS := $(LIB_BUILD)/cells.stamp $(LIBRARY) signoff/pending $(wildcard benches/lib/*.sp) \
                build/sizing/pseudores_table.txt

# Every configuration runs even where another fails, and make fails
# when any does.
signoff: $(SIGNOFF_DEPS) $(PREAMP_DEPS) $(LIBRARY_DEPS)
	status=0; signoff run $(CONFIG) || status=1; signoff run $(PREAMP) || status=1; \
	    signoff run $(LIBRARY) || status=1; exit $$status

# the last runs as files, for the datasheet and the tests
$(RUN)/report.json: $(SIGNOFF_DEPS)
	signoff run $(CONFIG)

$(PREAMP_RUN)/report.json: $(PREAMP_DEPS)
	signoff run $(PREAMP)

# the preamp's schematic at tt, which the sizing's hand figures are held to
PREAMP_SCHEMATIC := $(foreach b,ol noise iq offset,build/signoff/ecg_preamp.sim.$b/spec/values.csv)

build/signoff/ecg_preamp.sim.%/spec/values.csv: $(PREAMP_DEPS)
	mkdir -p build/signoff
	signoff sim $(PREAMP) $* --schematic --corner tt > build/signoff/ecg_preamp.schematic.$*.txt

# the datasheet's two runs and every file that it reads
SHEET_ARGS  := --config $(CONFIG) --pending signoff/pending --preamp-run $(PREAMP_RUN) --preamp-config $(PREAMP) \
               --preamp-crossings doc/preamp_crossings.json
SHEET_READS := scripts/datasheet.py scripts/sheetlib.py scripts/sheet_filter.py scripts/sheet_preamp.py \
               benches/postlib.py signoff/pending $(CONFIG) signoff/gmc_lpf4.limits.toml $(RUN)/report.json \
               $(PREAMP) signoff/ecg_preamp.limits.toml benches/preamp/rows.toml $(PREAMP_RUN)/report.json \
               scripts/study_summary.py doc/preamp_crossings.json

# ---- Verilog-A models ------------------------------------------------------------

# The filter's table takes n from the sizing and each node's wiring from
# sign-off's extraction of the filter. Each table is compiled beside a
# copy of its hand-written model.
build/extracted/gmc_lpf4.spice: build/cells.stamp $(CONFIG)
	signoff extract $(CONFIG) gmc_lpf4

build/models/gmc_lpf4_table.vams: scripts/model_table.py sizing/n_table.txt params/gmc_lpf4.dict \
                                  build/extracted/gmc_lpf4.spice
	$(PYTHON) scripts/model_table.py table sizing/n_table.txt params/gmc_lpf4.dict build/extracted/gmc_lpf4.spice $@

# The preamp's table holds the small-signal elements fitted to ngspice
# runs of sign-off's extraction of the preamp at tt, and its levels.
build/extracted/ecg_preamp.spice: build/cells.stamp $(PREAMP)
	signoff extract $(PREAMP) ecg_preamp

build/models/ecg_preamp_table.vams: scripts/preamp_model.py scripts/model_table.py models/preamp_fit.sp \
                                    params/ecg_preamp.dict build/extracted/ecg_preamp.spice
	$(PYTHON) scripts/preamp_model.py table params/ecg_preamp.dict build/extracted/ecg_preamp.spice $@

build/osdi/%.osdi: models/%.va build/models/%_table.vams
	@command -v openvaf >/dev/null || { echo "make: OpenVAF (openvaf) is not on PATH; it compiles models/$*.va" >&2; exit 1; }
	mkdir -p build/osdi
	cp models/$*.va build/models/$*.va
	cd build/models && openvaf $*.va -o ../osdi/$*.osdi

# ---- Sizing -------------------------------------------------------------------

# n table and the filter's and preamp's dicts from ngspice; make views
# commits them
sizing: build/sizing/gmc_lpf4.dict $(PREAMP_SIZED)

$(PREAMP_SIZED) &: $(wildcard sizing/*.tcl sizing/*.sp tcl/wimlayoutkit/*.tcl) signoff/ecg_preamp.limits.toml
	start=$$(date +%s); tclsh sizing/preamp.tcl build/sizing && \
	    echo "make: preamp sizing took $$(( $$(date +%s) - start )) s"

# The sizing is recentred on sign-off's extraction of the filter as the
# committed dicts draw it, so a changed dict needs make views and a
# second make sizing before the two agree.
build/sizing/node_wiring.txt: scripts/model_table.py build/extracted/gmc_lpf4.spice
	mkdir -p build/sizing
	$(PYTHON) scripts/model_table.py wiring build/extracted/gmc_lpf4.spice $@

build/sizing/gmc_lpf4.dict: $(wildcard sizing/*.tcl sizing/*.sp tcl/wimlayoutkit/*.tcl) signoff/gmc_lpf4.limits.toml \
                            build/extracted/gmc_lpf4.spice build/sizing/node_wiring.txt
	start=$$(date +%s); tclsh sizing/size.tcl build/sizing build/extracted/gmc_lpf4.spice build/sizing/node_wiring.txt && \
	    echo "make: sizing took $$(( $$(date +%s) - start )) s"

# The pseudo-resistor's element pair measured on sign-off's extraction
# at every corner point; the kit files are those the generator names.
KIT_TECH    := $(PDK_ROOT)/$(PDK)/libs.tech
ELEMENT_KIT := $(KIT_TECH)/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice \
               $(foreach c,tt ss ff sf fs,$(addprefix $(KIT_TECH)/combined/,continuous/parameters_fet_$c.spice \
                   corners/$c.spice corners/$c/specialized_cells.spice)) \
               $(addprefix $(KIT_TECH)/combined/,continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice \
                   $(foreach m,global fet bjt diodes resistors capacitors,continuous/models_$m.spice) \
                   rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice)

build/extracted/pseudores_afe.spice build/extracted/pseudores_afe.gds &: $(LIB_BUILD)/cells.stamp $(LIBRARY)
	signoff extract $(LIBRARY) pseudores_afe

build/sizing/pseudores_table.txt: scripts/element_table.py scripts/preamp_model.py scripts/model_table.py \
                                  sizing/element.sp build/extracted/pseudores_afe.spice \
                                  build/extracted/pseudores_afe.gds $(ELEMENT_KIT)
	$(PYTHON) scripts/element_table.py table build/extracted/pseudores_afe.spice build/extracted/pseudores_afe.gds $@

# Copies the built views and the sizing over the committed ones after a
# deliberate change.
views: cells sizing $(ABSTRACTS) build/models/gmc_lpf4_table.vams build/models/ecg_preamp_table.vams \
       build/sizing/pseudores_table.txt
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	mkdir -p views/abstract && cp $(ABSTRACTS) views/abstract/
	cp build/sizing/*.dict params/
	cp build/sizing/n_table.txt build/sizing/preamp_hand.txt build/sizing/pseudores_table.txt sizing/
	cp build/models/gmc_lpf4_table.vams build/models/ecg_preamp_table.vams models/

# ---- Abstract views -----------------------------------------------------------

# Magic's abstract view of a LEF, read back with lef read
build/abstract/%.mag: build/cells.stamp scripts/abstract.tcl
	WLK_CELLS="$*" $(MAGIC) scripts/abstract.tcl 2>&1 | grep -Ev '$(CHATTER)'

# ---- Layout checks --------------------------------------------------------------

# GDS and extraction of one built cell, as the checks and the well
# check of the benches read them
$(CHECK_DIR)/%.gds $(CHECK_DIR)/%.ext: build/cells.stamp scripts/export.tcl
	WLK_EXPORT_FROM=build/mag WLK_EXPORT_TO=$(CHECK_DIR) WLK_CELLS="$*" \
	    $(MAGIC) scripts/export.tcl 2>&1 | grep -Ev '$(CHATTER)'

CHECK_READS := $(foreach c,$(CHECK_CELLS),$(CHECK_DIR)/$c.gds $(CHECK_DIR)/$c.ext)

# the library's own cells, exported and checked from their own folders
LIB_CHECK     := $(LIB_BUILD)/check
FIXTURE_CELLS := $(basename $(notdir $(wildcard $(FIXTURES)/*.dict)))
EXTREME_CELLS := $(basename $(notdir $(wildcard $(EXTREMES)/*.dict)))
AFE_CELLS     := $(basename $(notdir $(wildcard $(AFE)/*.dict)))
LIB_READS     := $(foreach c,$(FIXTURE_CELLS) $(EXTREME_CELLS) $(AFE_CELLS),$(LIB_CHECK)/$c.gds $(LIB_CHECK)/$c.ext)

$(LIB_CHECK)/%.gds $(LIB_CHECK)/%.ext: $(LIB_BUILD)/cells.stamp scripts/export.tcl
	WLK_EXPORT_FROM=$(LIB_BUILD)/mag WLK_EXPORT_TO=$(LIB_CHECK) WLK_CELLS="$*" \
	    $(MAGIC) scripts/export.tcl 2>&1 | grep -Ev '$(CHATTER)'

# the checks on the exported cells, one line each
checks: $(CHECK_READS)
	$(PYTHON) -m checks.run $(CHECK_DIR) params $(CHECK_CELLS) --spice build/spice \
	    $(if $(CHECK_COUNT),--count $(CHECK_COUNT))

# the drawn test cases of the checks, exported the same way
cases:
	$(MAGIC) tests/cases/cases.tcl 2>&1 | grep -Ev '$(CHATTER)|^Moving label'
	WLK_EXPORT_FROM=build/cases/mag WLK_EXPORT_TO=build/cases/check \
	    $(MAGIC) scripts/export.tcl 2>&1 | grep -Ev '$(CHATTER)'

# ---- Tests --------------------------------------------------------------------

$(PYLIB)/.installed:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
	    --target $(PYLIB) $(PYTEST)
	touch $@

# Each part writes its counts under build/test; the summary fails a part
# that wrote none, so a crash never reads as a pass. The pytest cases
# read the exported stages and simulate the compiled model too, and the
# preamp's sizing is held to schematic runs of its benches at tt.
test: build/cells.stamp $(PYLIB)/.installed $(CHECK_READS) $(LIB_READS) $(ABSTRACTS) build/osdi/gmc_lpf4.osdi \
      build/osdi/ecg_preamp.osdi $(SHEET_READS) doc/datasheet.md sizing/preamp_hand.txt $(PREAMP_SCHEMATIC) \
      build/extracted/pseudores_afe.spice
	rm -rf build/test build/datasheet && mkdir -p build/test
	WLK_COUNT=build/test/tcl.count $(MAGIC) tests/all.tcl 2>&1 | grep -Ev '$(CHATTER)' || true
	$(MAKE) --no-print-directory cases || true
	$(MAKE) --no-print-directory checks CHECK_COUNT=build/test/checks.count || true
	$(PYTHON) -m checks.run $(LIB_CHECK) $(FIXTURES) $(FIXTURE_CELLS) --count build/test/fixtures.count || true
	$(PYTHON) -m checks.run $(LIB_CHECK) $(EXTREMES) $(EXTREME_CELLS) --count build/test/extremes.count || true
	$(PYTHON) -m checks.run $(LIB_CHECK) $(AFE) $(AFE_CELLS) --count build/test/afe.count || true
	$(PYTHON) -m checks.lefobs $(LEF_CELLS:%=build/lef/%.lef) --count build/test/lef.count || true
	$(PYTHON) -m checks.abstract $(ABSTRACTS) --lef build/lef --layout build/mag \
	    --count build/test/abstract.count || true
	PYTHONPATH=$(PYLIB):. WLK_COUNT=build/test/pytest.count \
	    $(PYTHON) -m pytest -q -p no:cacheprovider tests/checks || true
	$(PYTHON) scripts/datasheet.py write $(RUN) build/datasheet/datasheet.md $(SHEET_ARGS) && \
	    $(PYTHON) scripts/datasheet.py compare doc/datasheet.md build/datasheet/datasheet.md \
	    --count build/test/datasheet.count || true
	$(PYTHON) tests/summary.py build/test tcl pytest checks fixtures extremes afe lef abstract datasheet

clean:
	rm -rf build

# ---- Fault study --------------------------------------------------------------

# The half_caps fault with each group halved in turn, on copies of the
# project, at ff, 0 C (not part of CI)
half-caps-study: $(SIGNOFF_DEPS) scripts/half_caps_study.sh
	bash scripts/half_caps_study.sh

# ---- Layout plots for the datasheet -------------------------------------------

PLOTS   := pair_n_ptap_a pair_n_dnw_b mirror_p_filter caparray_small caparray_bottom stage_fall_filter gmc_lpf4 ecg_preamp
PLOTLIB := build/plotlib
RUNS    := $(RUN)/spec

$(PLOTLIB)/.installed:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check \
	    --target $(PLOTLIB) matplotlib==3.10.0
	touch $@

# the response plots read the last sign-off run, which make writes
plots: cells $(PLOTLIB)/.installed scripts/plot_va.py
	WLK_CELLS="$(PLOTS)" $(MAGIC) scripts/gds.tcl 2>&1 | grep -Ev '$(CHATTER)'
	for c in $(PLOTS); do $(PYTHON_EXE) scripts/plot_cell.py build/gds/$$c.gds doc/img/$$c.png; done
	PYTHONPATH=$(PLOTLIB) $(PYTHON) scripts/plot_va.py $(RUNS)/va_ac doc/img/va_ac.png

# ---- Datasheet ------------------------------------------------------------------

# the datasheet and its plots from the last sign-off runs of the filter
# and the preamp; make test holds the committed one to those runs
datasheet: $(SHEET_READS) $(PLOTLIB)/.installed
	PYTHONPATH=$(PLOTLIB) $(PYTHON) scripts/datasheet.py write $(RUN) doc/datasheet.md --img doc/img $(SHEET_ARGS)

# ---- Corner crossings -------------------------------------------------------------

STUDY         := gmc_lpf4_crossings
STUDY_DIR     := build/crossings
STUDY_CONFIG  := $(STUDY_DIR)/$(STUDY).toml
STUDY_READS   := scripts/crossings.py scripts/study_summary.py scripts/sheetlib.py benches/postlib.py

# the preamp's study apart, so that its iq log and run name stay its own
PREAMP_STUDY        := ecg_preamp_crossings
PREAMP_STUDY_DIR    := build/preamp_crossings
PREAMP_STUDY_CONFIG := $(PREAMP_STUDY_DIR)/$(PREAMP_STUDY).toml

# Each bench of a study runs over every crossing with signoff sim,
# which exits 1 on a miss or a failed run; the report lists both, so
# only a larger exit code stops the study. Each folder is emptied
# first so that a sim that never starts leaves no earlier values.
# Arguments: sign-off configuration, study folder, study name, report
# and its further options.
define study_runs
	mkdir -p $(2)
	$(PYTHON) scripts/crossings.py config $(2)/$(3).toml --config $(1)
	signoff validate $(2)/$(3).toml
	benches=$$($(PYTHON) scripts/crossings.py benches $(2)/$(3).toml) || exit 1; \
	start=$$(date +%s); \
	for bench in $$benches; do \
	    log=$(2)/$$bench.log; \
	    rm -rf build/signoff/$(3).sim.$$bench; \
	    signoff sim $(2)/$(3).toml $$bench > $$log; code=$$?; \
	    echo "make: signoff sim $$bench exited with $$code ($$(grep -c ', met:' $$log) met," \
	         "$$(grep -c ', missed:' $$log) missed, $$(grep -c ', not measured:' $$log) not measured)"; \
	    [ $$code -le 1 ] || exit 1; \
	done; \
	$(PYTHON) scripts/crossings.py report $(2)/$(3).toml $(4) --runs build/signoff \
	    --logs $(2) --seconds $$(( $$(date +%s) - start )) --cores $$(nproc)$(5)
endef

crossings: $(SIGNOFF_DEPS) $(STUDY_READS)
	$(call study_runs,$(CONFIG),$(STUDY_DIR),$(STUDY),doc/crossings.md)

# the noise bench's post reads the filter's integration
preamp-crossings: $(PREAMP_DEPS) $(STUDY_READS) benches/noise_post.py
	$(call study_runs,$(PREAMP),$(PREAMP_STUDY_DIR),$(PREAMP_STUDY),doc/preamp_crossings.md, --summary doc/preamp_crossings.json)
