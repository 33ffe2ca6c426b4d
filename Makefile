# OKALO build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test unit layout signoff main gmid sim cost clean

# Unit tests, the drawn core, then every sign-off configuration
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# The core's GDS, and its plot with PLOT=1
layout:
	$(PYTHON) layout/okalo_core.py $(if $(PLOT),--plot)

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# The main bench at the typical corner
main:
	signoff sim signoff/okalo.toml main --corner tt

# One bench at one corner while designing, e.g. make sim BENCH=startup CORNER=ss_cold
sim:
	signoff sim signoff/okalo.toml $(BENCH) --corner $(CORNER)

# gm/ID tables from ngspice sweeps of the kit's devices
gmid:
	$(PYTHON) scripts/gmid.py

# The CI cost table from the last sign-off run, e.g. make cost RUN="the CI run of ..."
RUN ?= signoff run signoff/okalo.toml
cost:
	$(PYTHON) scripts/bench_cost.py build/signoff/okalo --title "$(RUN)" > doc/ci-cost.md

clean:
	rm -rf build
