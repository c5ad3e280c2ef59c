# ------------------------------------------------------------------
# Makefile  Build, simulate and sign off the Haylet filter
# ------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
IVERILOG ?= iverilog
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists sim crossings pytest signoff test clean

all: build

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------
build: build/haylet_seq.vvp netlists

build/haylet_seq.vvp: rtl/haylet_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

# The integrator netlists are generated. signoff compares the committed
# copies in cells/ with these.
netlists:
	mkdir -p build/netlists/cells
	$(PYTHON) scripts/gen_integrators.py build/netlists

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/haylet.toml function --corner $(CORNER)
	$(SIGNOFF) sim signoff/haylet.toml ac --corner $(CORNER)

# Block benches at the crossings of the corner ranges, outside CI. The
# results are committed in crossings/results.md.
crossings: build
	$(PYTHON) scripts/run_crossings.py crossings/results.md

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: build pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
