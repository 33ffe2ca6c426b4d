# OKALO build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test unit layout extract cosim signoff main gmid sim cost plots crossings crossing-runs mc clean

# Unit tests, the drawn core and its extraction, then every sign-off configuration
test: unit extract cosim signoff

unit:
	$(PYTHON) -m pytest -q tests

# The core's GDS, and its plot with PLOT=1
layout:
	$(PYTHON) layout/okalo_core.py $(if $(PLOT),--plot)

# The core's extraction, with its parallel fingers merged for the benches
# and held to the schematic's widths, lengths and finger counts
extract: layout
	signoff extract signoff/okalo_core.toml okalo_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/okalo_core.spice build/extracted/okalo_core_merged.spice \
		--schematic netlist/okalo_core.spice

# The control logic for the mode-toggle bench's d_cosim instance
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/okalo_ctrl_cosim benches/cosim/okalo_ctrl_cosim.sv rtl/okalo_ctrl.sv

# Run every configuration at once, since the small ones would otherwise wait
# for the long one, then print each log in turn and fail if any run failed.
signoff:
	@mkdir -p build/logs && rm -f build/logs/*.status build/logs/*.log
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config, log in build/logs/$$name.log"; \
		{ signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/logs/$$name.log; \
		code=$$(cat build/logs/$$name.status 2>/dev/null || echo missing); \
		echo "signoff run $$config exit status $$code"; \
		[ "$$code" = 0 ] || status=1; \
	done; exit $$status

# The main bench at the typical corner
main:
	signoff sim signoff/okalo.toml main --corner tt

# One bench at one corner while designing, e.g. make sim BENCH=startup CORNER=ss_cold
sim:
	signoff sim signoff/okalo.toml $(BENCH) --corner $(CORNER)

# The control logic through the kit's stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	$(PYTHON) -m okalo.flow --work build/flow

# gm/ID tables from ngspice sweeps of the kit's devices
gmid:
	$(PYTHON) scripts/gmid.py

# The CI cost table from the last sign-off run, e.g. make cost RUN="the CI run of ..."
RUN ?= signoff run on every configuration in signoff/
cost:
	$(PYTHON) scripts/bench_cost.py $(patsubst %.toml,build/signoff/%,$(notdir $(CONFIGS))) --title "$(RUN)" > doc/ci-cost.md

# The datasheet plots in doc/plots from the sign-off runs, e.g. make plots RUN="build/signoff/okalo build/signoff/okalo_toggle"
# RUN above is the cost table's title, so take it here only from the command line.
plots:
	$(PYTHON) scripts/datasheet_plots.py $(if $(filter command line,$(origin RUN)),$(RUN),build/signoff/okalo build/signoff/okalo_toggle)

# Crossing corners, outside CI
# Every short bench at every crossing corner in both modes, one signoff sim
# a run with one core each. Narrow the set while working, e.g.
# make crossings CROSS_CORNERS=ff_1v98_hot_low CROSS_MODES=0 CROSS_BENCHES=main
JOBS ?= 6
CROSS_CONFIG := signoff/crossings/okalo_crossings.toml
CROSS_CORNERS ?= $(shell $(PYTHON) scripts/corner_report.py corners $(CROSS_CONFIG))
CROSS_MODES ?= 0 1
CROSS_BENCHES ?= main swing current pushing startup tuning varactor_cv
# tuning runs four ngspice sessions a run, so it comes in a second pass on
# fewer jobs, to keep the cores from being oversubscribed.
TUNING_JOBS ?= 2
# Extra options for every run, e.g. CROSS_FLAGS="--schematic --samples 2"
CROSS_FLAGS ?=
CROSS_ALL = $(foreach corner,$(CROSS_CORNERS),$(foreach mode,$(CROSS_MODES),\
	$(foreach bench,$(CROSS_BENCHES),build/crossings/$(corner)/mode_$(mode)/$(bench).log)))

# Start the long start-up runs first, to keep them from running alone at the end.
CROSS_RUNS = $(filter %/startup.log,$(CROSS_ALL)) $(filter-out %/startup.log,$(CROSS_ALL))

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings
	$(PYTHON) scripts/corner_report.py plan --target 'make crossings CROSS_FLAGS="$(CROSS_FLAGS)"' --config $(CROSS_CONFIG) \
		--corners "$(CROSS_CORNERS)" --modes "$(CROSS_MODES)" --benches "$(CROSS_BENCHES)" \
		> build/crossings/plan.txt
	$(MAKE) -j $(JOBS) crossing-runs CROSS_CORNERS="$(CROSS_CORNERS)" \
		CROSS_BENCHES="$(filter-out tuning,$(CROSS_BENCHES))"
	$(if $(filter tuning,$(CROSS_BENCHES)),$(MAKE) -j $(TUNING_JOBS) crossing-runs \
		CROSS_CORNERS="$(CROSS_CORNERS)" CROSS_BENCHES=tuning)
	$(PYTHON) scripts/corner_report.py crossings build/crossings --output doc/crossings.md

# List the runs only when they are asked for, since listing them reads the configuration.
ifneq ($(filter crossing-runs,$(MAKECMDGOALS)),)
crossing-runs: $(CROSS_RUNS)
endif

# Go on past a failed bench. The record must show every failure.
build/crossings/%.log:
	@mkdir -p $(@D)
	@set -- $(subst /, ,$*); mode=$${2#mode_}; \
	echo "crossings: starting $$3 at $$1, mode $$mode"; \
	signoff sim $(CROSS_CONFIG) $$3 --corner $$1 --at mode=$$mode $(CROSS_FLAGS) -j 1 --out build/crossings/$* > $@.part 2>&1; \
	status=$$?; echo "signoff sim exit status $$status" >> $@.part; \
	mv $@.part $@; \
	echo "crossings: finished $$3 at $$1, mode $$mode (exit status $$status)"

# Start-up mismatch, outside CI
# The start-up corners in low-power mode on 20 fixed-seed samples each.
# Narrow it while working, e.g. make mc MC_CORNERS=ss_hot MC_SAMPLES=2.
# signoff takes no fewer than 2 samples.
MC_CORNERS ?= ss_hot ss_cold
MC_SAMPLES ?= 20
MC_FLAGS ?=

mc:
	rm -rf build/mc
	mkdir -p build/mc
	$(PYTHON) scripts/corner_report.py plan --target 'make mc MC_FLAGS="$(MC_FLAGS)"' --config signoff/okalo.toml \
		--corners "$(MC_CORNERS)" --modes 0 --benches startup --samples $(MC_SAMPLES) \
		> build/mc/plan.txt
	$(MAKE) -j $(words $(MC_CORNERS)) $(foreach corner,$(MC_CORNERS),build/mc/$(corner).log)
	$(PYTHON) scripts/corner_report.py mc build/mc --output doc/mc.md

# Run each corner into its own folder, since signoff judges a row over every
# corner of one run. The corners share the JOBS cores.
build/mc/%.log:
	@echo "mc: starting startup at $*, $(MC_SAMPLES) samples"
	@signoff sim signoff/okalo.toml startup --corner $* --at mode=0 --samples $(MC_SAMPLES) $(MC_FLAGS) \
		-j $$(( $(JOBS) / $(words $(MC_CORNERS)) > 0 ? $(JOBS) / $(words $(MC_CORNERS)) : 1 )) \
		--out build/mc/$* > $@.part 2>&1; \
	status=$$?; echo "signoff sim exit status $$status" >> $@.part; \
	mv $@.part $@; \
	echo "mc: finished startup at $*, $(MC_SAMPLES) samples (exit status $$status)"

# Impulse sensitivity against injected tones, outside CI
# One run a corner in high-performance mode, each into its own folder, one
# after the other. Every corner runs even when an earlier one fails.
ISF_CORNERS ?= tt ss_hot
.PHONY: isf-check
isf-check:
	@status=0; for corner in $(ISF_CORNERS); do \
		echo "isf-check: starting at $$corner"; \
		signoff sim signoff/checks/okalo_isf_check.toml isf_check --corner $$corner --at mode=1 -j 1 \
			--out build/isf-check/$$corner || status=1; \
		echo "isf-check: finished at $$corner"; \
	done; exit $$status

clean:
	rm -rf build

# Oscillator tables of the logic bench, outside CI
# The tuning bench at every corner of the specification and at every
# crossing of 1.62 and 1.98 V with -20 and 85 C for typical, slow and fast
# devices, in both modes, then the tables. Each tuning run takes four
# cores, so TABLE_JOBS = 2 fills eight.
TABLE_CORNERS ?= tt ss_hot ss_cold ff_cold
TABLE_CROSSINGS ?= tt_1v62_cold tt_1v62_hot tt_1v98_cold tt_1v98_hot ss_1v98_cold_high ss_1v98_hot_high \
	ff_1v62_cold_low ff_1v62_hot_low ff_1v98_hot_low
TABLE_CONFIG := signoff/crossings/okalo_tables.toml
TABLE_JOBS ?= 2
TABLE_RUNS = $(foreach corner,$(TABLE_CORNERS) $(TABLE_CROSSINGS),$(foreach mode,0 1,build/tables/$(corner)_mode_$(mode).log))

.PHONY: oscillator-tables table-runs
oscillator-tables:
	rm -rf build/tables
	$(MAKE) -j $(TABLE_JOBS) table-runs
	$(PYTHON) scripts/oscillator_table.py $(TABLE_RUNS:.log=) --output benches/logic/oscillator_tables.txt \
		--corners $(TABLE_CORNERS) $(TABLE_CROSSINGS)

table-runs: $(TABLE_RUNS)

# Stop at a failed run, since a table with a corner missing must not be written.
build/tables/%.log:
	@mkdir -p $(@D)
	@stem=$*; corner=$${stem%_mode_*}; mode=$${stem##*_mode_}; \
	case " $(TABLE_CROSSINGS) " in *" $$corner "*) config=$(TABLE_CONFIG);; *) config=signoff/okalo.toml;; esac; \
	echo "tables: starting tuning at $$corner, mode $$mode"; \
	signoff sim $$config tuning --corner $$corner --at mode=$$mode -j 1 --out build/tables/$* > $@.part 2>&1; \
	status=$$?; echo "signoff sim exit status $$status" >> $@.part; mv $@.part $@; \
	echo "tables: finished tuning at $$corner, mode $$mode (exit status $$status)"; exit $$status
