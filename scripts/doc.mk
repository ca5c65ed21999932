DOC_VENV := build/doc-venv
DOC_PYTHON ?= python3
DOC_MATPLOTLIB := matplotlib==3.11.2
DOC_PLOTS := doc/plots

# RUN FOLDERS
# A signoff run's folders are taken where they exist, otherwise those of
# signoff sim. Any of these can be named on the command line instead.
DOC_SIGNOFF_SPEC := build/signoff/nelif/spec
DATASHEET_RUNS ?= $(patsubst %/spec/values.csv,%,$(wildcard build/signoff/nelif/spec/values.csv \
                    build/signoff/nelif_core/spec/values.csv build/signoff/nelif.sim.*/spec/values.csv \
                    build/signoff/nelif_core.sim.*/spec/values.csv))
doc_corners = $(foreach run,$(1),$(if $(findstring _sample_,$(notdir $(run))),,$(run)))
TUNED_RUNS ?= $(call doc_corners,$(if $(wildcard $(DOC_SIGNOFF_SPEC)/tuned), \
                $(wildcard $(DOC_SIGNOFF_SPEC)/tuned/*), \
                $(wildcard build/signoff/nelif.sim.tuned*/spec/tuned/*)))
MODEL_RUNS ?= $(if $(wildcard $(DOC_SIGNOFF_SPEC)/model), \
                $(wildcard $(DOC_SIGNOFF_SPEC)/model/*), \
                $(wildcard build/signoff/nelif.sim.model*/spec/model/*))
LOOP_RUNS ?= $(if $(wildcard $(DOC_SIGNOFF_SPEC)/loop), \
               $(wildcard $(DOC_SIGNOFF_SPEC)/loop/*/lock), \
               $(wildcard build/signoff/nelif.sim.loop*/spec/loop/*/lock))
LAYOUT_GDS := build/layout/nelif_biquad.gds

.PHONY: doc-test datasheet-table plots plots-response plots-model plots-lock plots-layout plots-test

# RESULTS TABLE
doc-test:
	tclsh tests/doc/all.tcl -file table.test

datasheet-table:
	@test -n "$(DATASHEET_DATE)" || { echo 'datasheet-table: give the date of the runs, DATASHEET_DATE=YYYY-MM-DD' >&2; exit 1; }
	@test -n "$(strip $(DATASHEET_RUNS))" || { echo 'datasheet-table: no run folder with spec/values.csv under build/signoff' >&2; exit 1; }
	tclsh scripts/datasheet_table.tcl doc/datasheet_results.rst $(DATASHEET_DATE) $(DATASHEET_RUNS)

# PLOTS
# matplotlib is in neither python3 nor PYTHON_EXE, so it goes into a venv of
# its own. The version is pinned to keep the PNGs the same from run to run.
$(DOC_VENV)/installed:
	$(DOC_PYTHON) -m venv $(DOC_VENV)
	$(DOC_VENV)/bin/pip install --quiet $(DOC_MATPLOTLIB)
	touch $@

plots: plots-response plots-model plots-lock plots-layout

define doc_plot
	@test -n "$(strip $(2))" || { echo 'plots: no $(1) run folder; name them with $(3)=...' >&2; exit 1; }
	mkdir -p $(DOC_PLOTS)
	$(DOC_VENV)/bin/python scripts/datasheet_plots.py --out $(DOC_PLOTS) --$(1) $(2)
endef

plots-response: $(DOC_VENV)/installed
	$(call doc_plot,tuned,$(TUNED_RUNS),TUNED_RUNS)

plots-model: $(DOC_VENV)/installed
	$(call doc_plot,model,$(MODEL_RUNS),MODEL_RUNS)

plots-lock: $(DOC_VENV)/installed
	$(call doc_plot,loop,$(LOOP_RUNS),LOOP_RUNS)

plots-layout: $(DOC_VENV)/installed
	mkdir -p $(DOC_PLOTS)
	$(DOC_VENV)/bin/python scripts/datasheet_plots.py --out $(DOC_PLOTS) --layout doc/layout.png $(LAYOUT_GDS)

plots-test: $(DOC_VENV)/installed
	DOC_PLOT_PYTHON=$(abspath $(DOC_VENV)/bin/python) tclsh tests/doc/all.tcl -file plots.test
