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
.PHONY: all setup characterise blocks check test signoff gmid clean

all: characterise

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }

characterise: setup layout
	@mkdir -p $(dir $(TABLE))
	@echo "| Bench | Figure | Value at tt, attenuator and pre-VGA extracted, other blocks schematic |" > $(TABLE).tmp
	@echo "|-------|--------|------------------------------------------------------------------------|" >> $(TABLE).tmp
	@for bench in gainlaw ac supply; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/characterisation/$$bench \
	    > build/characterisation/$$bench.log 2>&1 \
	    || { cat build/characterisation/$$bench.log; echo "$$bench failed" >&2; exit 1; }; \
	  sed -n "s/^$$bench tt: //p" build/characterisation/$$bench.log | tr ',' '\n' \
	    | sed "s/^ *\(.*\)=\(.*\)$$/| $$bench | \1 | \2 |/" >> $(TABLE).tmp; \
	done
	@mv $(TABLE).tmp $(TABLE)
	@cat $(TABLE)

# block benches at tt
blocks: setup layout
	@for bench in mapper mapper_wake prevga bias; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/blocks/$$bench | head -1 || exit 1; \
	done

# tests, then every sign-off configuration
check: test signoff

test: setup
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

signoff: layout logic
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# drawn attenuator and pre-VGA, and their pictures
.PHONY: layout layout-plot
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: setup
	$(PYTHON) layout/atten.py
	$(PYTHON) layout/prevga.py

layout-plot: layout
	$(PLOT_PYTHON) layout/plot.py

# trim decoder: synthesised on the kit's cells and written as SPICE for the
# whole-circuit decks, its testbench, and its run through the OpenROAD flow
.PHONY: logic logic-bench flow
LOGIC   := build/logic
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

logic: $(LOGIC)/trimreg.spice

$(LOGIC)/trimreg.spice: rtl/trimreg.sv tools/netlist_spice.py
	@mkdir -p $(LOGIC)
	@command -v yosys >/dev/null || { echo "yosys is not on PATH" >&2; exit 1; }
	yosys -q -l $(LOGIC)/synth.log -p "read_verilog -sv rtl/trimreg.sv; \
	  synth -top trimreg -flatten; abc -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  write_json $(LOGIC)/trimreg.json"
	$(PYTHON) tools/netlist_spice.py $(LOGIC)/trimreg.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

logic-bench:
	bash tb/trimreg.sh

flow:
	bash flow/trimreg.sh

# node-by-node response at maximum gain, slow and hot
.PHONY: acnodes
acnodes: setup layout
	$(SIGNOFF) sim $(CONFIG) acnodes --corner ss_hot --samples 0 --out build/acnodes

# settling of each node after EN at the slow corners, three controls
.PHONY: wake-timeline
TIMELINE := build/wake-timeline

wake-timeline: setup layout
	$(SIGNOFF) sim $(CONFIG) wakenodes --corner ss_cold,ss_hot --at vctrl=0,0.5,1.0 --samples 0 -j 2 \
	  --out $(TIMELINE) > $(TIMELINE).log 2>&1 || { cat $(TIMELINE).log; exit 1; }
	@cat $(TIMELINE).log

# enabled supply current by block at tt
.PHONY: supply-parts
supply-parts: setup layout
	$(SIGNOFF) sim $(CONFIG) supplyparts --corner tt --samples 0 -j 1 --out build/supply-parts

# block benches at the crossings of the ranges, outside CI
# Each crossing is a corner with an optional supply move: A slow cold,
# B slow cold at 1.26 V, C fast hot at 1.14 V, D and E passives crossed.
CROSS_DUILEX := A:ss_cold B:ss_cold:1.26 C:ff_hot:1.14 D:ss_hot_bcs E:ff_cold_wcs
CROSS_ATTEN  := A:ss_cold B:ss_cold:1.26 C:ff_hot_lv D:ss_hot_bcs E:ff_cold_wcs

.PHONY: crossings
crossings: setup layout
	@mkdir -p build/crossings
	@run() { config=$$1; bench=$$2; spec=$$3; \
	  label=$${spec%%:*}; rest=$${spec#*:}; corner=$${rest%%:*}; supply=$${rest#$$corner}; \
	  at=$${supply:+--at vdd=$${supply#:}}; \
	  echo "$$label $$bench: $(SIGNOFF) sim $$config $$bench --corner $$corner $$at --samples 0"; \
	  $(SIGNOFF) sim $$config $$bench --corner $$corner $$at --samples 0 -j 1 \
	    --out build/crossings/$$bench-$$label | grep "^$$bench " || exit 1; }; \
	for bench in prevga bias supply mapper; do \
	  for spec in $(CROSS_DUILEX); do run crossings/duilex.toml $$bench $$spec || exit 1; done; \
	done; \
	for spec in $(CROSS_ATTEN); do run crossings/atten.toml atten $$spec || exit 1; done

# datasheet curves, from bench runs into build/plots
.PHONY: plots
PLOTS := build/plots

# signoff sim exits 1 on a missed row. The ac and wake runs go on regardless,
# because their pictures are what show a miss (flat_loss_50 and the wake
# rows are open), and plots.py fails on any raw file that is missing.
plots: setup layout
	$(SIGNOFF) sim $(CONFIG) gainlaw --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out $(PLOTS)/gainlaw
	-$(SIGNOFF) sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out $(PLOTS)/ac
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --at ain=2u,4u,8u,12u,16u --samples 0 -j 2 --out $(PLOTS)/thd
	-$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out $(PLOTS)/wake
	PYTHONPATH=python $(PYTHON) doc/plots.py $(PLOTS)

# input-referred noise by contributor at tt, on the schematic for its device names
.PHONY: noise-parts
noise-parts: setup
	$(SIGNOFF) sim $(CONFIG) noise_parts --corner tt --schematic --samples 0 -j 1 --out build/noise-parts

# model's full control sweep at every corner, from the parameters of one
# model bench run, and THD against input level on the transistors at tt
.PHONY: model-sweeps
SWEEPS  := build/model-sweeps
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma   := ,
space   := $(subst ,, )

model-sweeps: setup layout
	@mkdir -p $(SWEEPS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out $(SWEEPS)/model
	@rm -f $(SWEEPS)/model.txt
	@for corner in $(CORNERS); do \
	  echo "model $$corner:" >> $(SWEEPS)/model.txt; \
	  PYTHONPATH=python $(PYTHON) -m duilex.model $(SWEEPS)/model/spec/model/$$corner/parameters.toml \
	    --corner $$corner >> $(SWEEPS)/model.txt || { cat $(SWEEPS)/model.txt; exit 1; }; \
	done; cat $(SWEEPS)/model.txt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --at ain=2u,4u,8u,12u,16u --samples 0 -j 2 \
	  --out $(SWEEPS)/thd > $(SWEEPS)/thd.txt || { cat $(SWEEPS)/thd.txt; exit 1; }; cat $(SWEEPS)/thd.txt

# gm/ID tables of sg13_lv devices
gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
