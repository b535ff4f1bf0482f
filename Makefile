# ------------------------------------------------------------------------------
# Makefile
# Duilex characterisation, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/duilex.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLE   := build/characterisation/table.md

# main characterisation at tt
.PHONY: all setup characterise check test signoff gmid clean

all: characterise

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }

characterise: setup
	@mkdir -p $(dir $(TABLE))
	@rm -f $(TABLE).tmp
	@for bench in gainlaw ac supply; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/characterisation/$$bench.log 2>&1 \
	    || { cat build/characterisation/$$bench.log; echo "$$bench failed" >&2; exit 1; }; \
	  echo "## $$bench, tt, schematic" >> $(TABLE).tmp; \
	  grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+' build/characterisation/$$bench.log >> $(TABLE).tmp; \
	  echo >> $(TABLE).tmp; \
	done
	@mv $(TABLE).tmp $(TABLE)
	@cat $(TABLE)

# tests, then every sign-off configuration
check: test signoff

test: setup
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# gm/ID tables of sg13_lv devices
gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
