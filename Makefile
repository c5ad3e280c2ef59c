# ------------------------------------------------------------------
# Makefile  Build, simulate and sign off the Haylet filter
# ------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
IVERILOG ?= iverilog
OPENVAF  ?= openvaf
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORNER   ?= tt
CONFIGS  := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORES    ?= $(shell nproc)

.PHONY: all build netlists layout model picture sim crossings thd-sweep plots seq-sim seq-flow pytest signoff test clean

all: build

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------
build: build/haylet_seq.vvp netlists layout model

build/haylet_seq.vvp: rtl/haylet_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The integrator netlists are generated. signoff compares the committed
# copies in cells/ with these.
netlists:
	mkdir -p build/netlists/cells
	$(PYTHON) scripts/gen_integrators.py build/netlists

# Both integrators, each drawn by its Magic script from the kit's
# generators
LAYOUTS := build/layout/haylet_integ_a.gds build/layout/haylet_integ_b.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# Verilog-A model of the filter
model: build/model/haylet_filter.osdi

build/model/haylet_filter.osdi: model/haylet_filter.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# The layout pictures in doc/, committed
picture: $(LAYOUTS)
	$(KLAYOUT_PYTHON) scripts/render_layout.py build/layout/haylet_integ_a.gds haylet_integ_a doc/layout_integ_a.png 900
	$(KLAYOUT_PYTHON) scripts/render_layout.py build/layout/haylet_integ_b.gds haylet_integ_b doc/layout_integ_b.png 900

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/haylet.toml function --corner $(CORNER)
	$(SIGNOFF) sim signoff/haylet.toml ac --corner $(CORNER)

# Block benches at the crossings of the corner ranges, outside CI. The
# results are committed in crossings/results.md.
CROSSINGS_JOBS ?= 2

crossings: build
	$(PYTHON) scripts/run_crossings.py -j $(CROSSINGS_JOBS) crossings/results.md

# THD of the Verilog-A model against amplitude and frequency at tt and
# ss_cold in both modes, outside CI. The results are committed in
# model/thd_sweep.csv.
thd-sweep: build
	$(PYTHON) scripts/run_thd_sweep.py model/thd_sweep.csv

# ------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------
# The PNGs in doc/ are committed. The THD plot reads the model's sweep
# in model/thd_sweep.csv and fails while that file is missing.
PLOTS ?= magnitude noise wakeup mode_change thd

plots: build
	$(PYTHON) scripts/plot_datasheet.py $(PLOTS)

# ------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------
# seq-sim runs the bench and reset test in Icarus, and seq-flow the
# OpenROAD flow with its timing at the slow and fast corners. Both
# write into build/.
seq-sim:
	$(PYTHON) -m haylet.seqsim

seq-flow:
	$(PYTHON) -m haylet.seqflow

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, and the
# logs are printed in order once all have ended. signoff run takes
# every core of the machine unless told. Each configuration of a drawn
# block takes one core and ends in under a minute, while the
# filter's runs for the rest of CI, so the filter's takes every core
# rather than leave cores idle once the blocks are done.
MAIN_CONFIG  := signoff/haylet.toml
SIGNOFF_LOGS := build/signoff-logs

signoff: build
	@mkdir -p $(SIGNOFF_LOGS)
	@main=$(CORES); \
	pids=; \
	for config in $(CONFIGS); do \
	  cores=1; \
	  [ $$config != $(MAIN_CONFIG) ] || cores=$$main; \
	  $(SIGNOFF) run $$config -j $$cores > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	statuses=; \
	for pid in $$pids; do \
	  wait $$pid; \
	  statuses="$$statuses $$?"; \
	done; \
	failed=0; \
	set -- $$statuses; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config, exit status $$1"; \
	  cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	  [ $$1 -eq 0 ] || failed=1; \
	  shift; \
	done; \
	exit $$failed

test: build pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
