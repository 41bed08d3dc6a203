# maastim build

IVERILOG ?= iverilog
IVERILOG_FLAGS = -g2012 -Wall
SYSTEM_PYTHON ?= python3

BUILD = build
RTL_BUILD = $(BUILD)/rtl
VENV = $(BUILD)/venv
PYTHON = $(VENV)/bin/python3
SEQUENCER_SOURCES = rtl/phase_sequencer.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS_JOBS ?= 4

# signoff's post scripts call python3, so the venv goes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl cells layout layout-plot model venv pulse test pytest signoff datasheet crossings flow flow-plot linearity clean

all: rtl

# Icarus image for the d_cosim benches
rtl: $(RTL_BUILD)/phase_sequencer.vvp

$(RTL_BUILD)/phase_sequencer.vvp: $(SEQUENCER_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s phase_sequencer -o $@ $(SEQUENCER_SOURCES)

$(RTL_BUILD):
	mkdir -p $@

# behavioural model for ngspice
# generic CPU so that the library runs on any x86-64 host, not only the one that built it
OPENVAF ?= openvaf
MODEL_BUILD = $(BUILD)/model

model: $(MODEL_BUILD)/stim_channel.osdi

$(MODEL_BUILD)/stim_channel.osdi: models/stim_channel.va | $(MODEL_BUILD)
	$(OPENVAF) --target_cpu generic -o $@ models/stim_channel.va

$(MODEL_BUILD):
	mkdir -p $@

# generated netlists
cells: cells/dac_array.spice

cells/dac_array.spice: scripts/gen_dac_array.py
	$(SYSTEM_PYTHON) scripts/gen_dac_array.py $@

# drawn blocks, one Magic script each, GDS (and the array's placement table) under build/layout
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD = $(BUILD)/layout
LAYOUT_CELLS = $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: layout/%.tcl | $(LAYOUT_BUILD)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_BUILD)/$*.log 2>&1 \
	  || { tail -20 $(LAYOUT_BUILD)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/$*.log; echo "magic wrote no $@"; exit 1; }

$(LAYOUT_BUILD):
	mkdir -p $@

# pictures of the drawn blocks and their area table for the docs (committed), needs the klayout Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT_BUILD)/dac_array.gds $(LAYOUT_BUILD)/dac_array_placement.txt doc/dac_array_layout.png
	$(KLAYOUT_PYTHON) scripts/plot_blocks.py doc/datasheet.md --area-only $(LAYOUT_BUILD)/dac_array.gds \
	  --plot $(filter-out $(LAYOUT_BUILD)/dac_array.gds,$(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds))

# sequencer through the stock OpenROAD flow, two cores
FLOW_BUILD = $(BUILD)/flow
FLOW_GDS = $(FLOW_BUILD)/results/sky130hd/phase_sequencer/base/6_final.gds

flow: venv
	sh flow/run.sh $(FLOW_BUILD)

$(FLOW_GDS): $(SEQUENCER_SOURCES) benches/phase_sequencer_tb.sv $(wildcard flow/*) | venv
	sh flow/run.sh $(FLOW_BUILD)

# picture of the routed sequencer for the docs (committed)
flow-plot: $(FLOW_GDS)
	$(KLAYOUT_PYTHON) scripts/plot_routed.py $(FLOW_GDS) doc/sequencer_layout.png

# Python for the measurements, tests and plots
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	touch $@

# one short pulse of the whole channel with its sequencer at tt: figures printed, plot in build/pulse
# The channel bench's own pulse has the specification's 100 us phases; this one has 10 us
# phases and a 2 us gap, the same job in a tenth of the time.
PULSE_BUILD = $(BUILD)/pulse
PULSE_WIDTH = 10
PULSE_GAP = 2

pulse: rtl cells layout model venv
	signoff sim signoff/maastim.toml channel --corner tt --at pulse_width=$(PULSE_WIDTH) \
	  --at pulse_gap=$(PULSE_GAP) --out $(PULSE_BUILD)
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(PULSE_BUILD) $(PULSE_BUILD) --only pulse \
	  --label "make pulse, $$(git rev-parse --short HEAD 2>/dev/null || echo 'no commit')"
	@echo "plot: $(PULSE_BUILD)/pulse.png"

# the test command: unit tests, then every sign-off configuration whole
test: pytest signoff

pytest: venv model
	$(PYTHON) -m pytest -q tests

signoff: rtl cells layout model venv
	@status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# datasheet tables and curves from one run of signoff/maastim.toml, e.g. the CI run:
#   make datasheet RUN=../ci/build/signoff/maastim LABEL="the CI run of commit abc1234"
RUN ?= $(BUILD)/signoff/maastim
LABEL ?=

datasheet: venv
	@test -n "$(LABEL)" || { echo "name the run: make datasheet LABEL=\"the CI run of commit ...\""; exit 1; }
	PYTHONPATH=. $(PYTHON) scripts/datasheet_tables.py signoff/maastim.toml $(RUN) doc/datasheet.md \
	  --readme README.md --label "$(LABEL)"
	PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py $(RUN) doc --label "$(LABEL)"

# corner crossings, outside CI
# The pipe into tee keeps make going on a failed row, because the failures are the record.
crossings: rtl cells layout venv
	@mkdir -p $(BUILD)
	@start=$$(date +%s); \
	signoff run -j $(CROSSINGS_JOBS) crossings/maastim_crossings.toml 2>&1 | tee $(BUILD)/crossings.log; \
	echo "wall time of crossings/maastim_crossings.toml: $$(( $$(date +%s) - start )) s" | tee -a $(BUILD)/crossings.log

# DAC linearity of every code over mismatch samples at each corner, from the model fitted
# to each sample of the dnl bench (writes doc/linearity.md and doc/linearity.png)
# The pipe into tee keeps make going on a missed row, because the misses are the record.
SAMPLES ?= 100
LINEARITY_CORNERS = tt ss_cold ff_hot
LINEARITY_JOBS ?= 4
LINEARITY_BUILD = $(BUILD)/linearity

linearity: cells layout model venv
	@rm -rf $(LINEARITY_BUILD) && mkdir -p $(LINEARITY_BUILD)
	@head=$$(git rev-parse --short HEAD) && \
	  if git status --porcelain --untracked-files=no | grep -q .; then head="$$head with uncommitted changes"; fi && \
	  echo "$$head" > $(LINEARITY_BUILD)/commit
	@for corner in $(LINEARITY_CORNERS); do \
	  signoff sim -j $(LINEARITY_JOBS) signoff/maastim.toml dnl --samples $(SAMPLES) --corner $$corner \
	    --out $(LINEARITY_BUILD)/$$corner 2>&1 | tee $(LINEARITY_BUILD)/$$corner.log; \
	done
	PYTHONPATH=. $(PYTHON) scripts/linearity.py --runs $(LINEARITY_BUILD) --samples $(SAMPLES) \
	  --corners $(LINEARITY_CORNERS) --doc doc/linearity.md --plot doc/linearity.png

clean:
	rm -rf $(BUILD)
