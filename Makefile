# ------------------------------------------------------------------
# Makefile  Build, simulate and sign off the Haylet filter
# ------------------------------------------------------------------
PYTHON   ?= python3
SIGNOFF  ?= signoff
IVERILOG ?= iverilog
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists check-netlists sim pytest signoff test clean

all: build

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------
build: build/haylet_seq.vvp check-netlists

build/haylet_seq.vvp: rtl/haylet_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

netlists:
	$(PYTHON) scripts/gen_integrators.py .

# The integrator netlists are committed; they must equal a fresh run of
# their generator.
check-netlists:
	rm -rf build/netlists && mkdir -p build/netlists/cells
	$(PYTHON) scripts/gen_integrators.py build/netlists
	diff -u cells/haylet_integ_a.spice build/netlists/cells/haylet_integ_a.spice
	diff -u cells/haylet_integ_b.spice build/netlists/cells/haylet_integ_b.spice

# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
sim: build
	$(SIGNOFF) sim signoff/haylet.toml function --corner $(CORNER)
	$(SIGNOFF) sim signoff/haylet.toml ac --corner $(CORNER)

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
