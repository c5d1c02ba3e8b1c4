# ==========================================================================
# Makefile  build, test and sign-off of sagharvest
# ==========================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sagharvest.toml
CORE    := signoff/rect_core.toml
JOBS    ?= $(shell nproc)

.PHONY: all tables layout extracted plot-layout test signoff check main crossings sweeps plot-sweeps mismatch datasheet clean

all: tables layout extracted

# --------------------------------------------------------------------------
# Generated inputs
# --------------------------------------------------------------------------
tables:
	$(PYTHON) scripts/kit_tables.py --out build/tables

# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------
layout:
	$(PYTHON) layout/rect_core.py --out build/gds/rect_core.gds

# Magic's netlist with rs_int=0 on the photocells, simulated in place of Magic's own
extracted: layout
	$(SIGNOFF) extract $(CORE) -D pex=
	$(PYTHON) layout/pex_diodes.py build/extracted/rect_core.spice --out build/extracted/rect_core_pex.spice

plot-layout: layout
	$(PYTHON) layout/plot_layout.py build/gds/rect_core.gds --out doc/plots/rect_core_layout.png

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run $(CORE) -j $(JOBS)

# The unit tests run beside the sign-off, which leaves cores idle at its end
check: all
	$(MAKE) -j2 test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# --------------------------------------------------------------------------
# Design runs
# --------------------------------------------------------------------------
main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# Shortest bench of each block at the range crossings, outside CI. One corner
# a call, because signoff refuses a set of corners whose rails differ for a
# bench that has no {vdd}.
CROSSINGS := ss_high ff_low ss_passives_low ff_passives_high
BLOCKS    := pv isolator rise_m10 ref_start pg_dc pg_ramp clamp_step lim_loop iq

crossings: extracted
	status=0; for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim benches/crossings.toml $(BLOCKS) --corner $$corner --samples 0 \
			-j $(JOBS) --out build/crossings/$$corner || status=1; \
	done; exit $$status

# Model curves at each corner and transistor points at tt, outside CI. Each
# corner is a make target of its own, so `make -j3 sweeps` runs them side by side.
SWEEP_CORNERS := tt ss ff

sweeps: $(addprefix build/sweeps/,$(addsuffix /done,$(SWEEP_CORNERS)))
	$(MAKE) plot-sweeps

build/sweeps/%/done: extracted
	mkdir -p build/sweeps
	$(SIGNOFF) sim benches/sweeps.toml sweeps --corner $* --out build/sweeps/$* > build/sweeps/$*.log 2>&1; \
		status=$$?; cat build/sweeps/$*.log; exit $$status
	touch $@

plot-sweeps:
	$(PYTHON) scripts/plot_sweeps.py build/sweeps --out doc/plots

# PCE at -15 dBm over mismatch on the extracted core, outside CI: ten
# samples at tt and at ff, the corner of the lowest PCE.
mismatch: extracted
	status=0; for corner in tt ff; do \
		$(SIGNOFF) sim $(CONFIG) pce_m15 --corner $$corner --samples 10 -j $(JOBS) \
			--out build/mismatch/$$corner || status=1; \
	done; exit $$status

# --------------------------------------------------------------------------
# Documents
# --------------------------------------------------------------------------
# RUN names the run in the generated file, for example RUN="local run of 0452649"
datasheet:
	$(PYTHON) scripts/datasheet_table.py build/signoff --out doc/datasheet_rows.rst $(if $(RUN),--run "$(RUN)")

clean:
	rm -rf build
