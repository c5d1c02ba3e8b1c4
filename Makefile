# ==========================================================================
# Makefile  build, test and sign-off of sagharvest
# ==========================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sagharvest.toml
JOBS    ?= $(shell nproc)

.PHONY: all tables test signoff check main crossings clean

all: tables

# --------------------------------------------------------------------------
# Generated inputs
# --------------------------------------------------------------------------
tables:
	$(PYTHON) scripts/kit_tables.py --out build/tables

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

check: all test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# --------------------------------------------------------------------------
# Design runs
# --------------------------------------------------------------------------
main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# Shortest bench of each block at the range crossings, outside CI
crossings:
	$(SIGNOFF) sim $(CONFIG) pce_m15 rise_m10 --corner ss --at temp=0,70
	$(SIGNOFF) sim $(CONFIG) pce_m5 --corner ff --at temp=0,70
	$(SIGNOFF) sim $(CONFIG) ref_start pg_dc lim_loop --corner ss,ff

clean:
	rm -rf build
