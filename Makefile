# rapsrc

PYTHON ?= python3
# the interpreter that draws the layout; .ci/run exports one for every build, nested ones too
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/rapsrc.toml
CORNER ?= tt
CROSSINGS := sf fs ss_cold_hv ff_hot_lv sb_cold sb_hot fw_cold fw_hot
CROSSING_BENCHES := bias_dc bias_start psr psr_quiet buffer_loop error_amp_ac inner_loops loop regulation sense_loop isense short
BENCHES := startup regulation psr loop load_step quiescent buffer_loop bias_start range_switch model

.PHONY: all main test unit layout rules snapshot signoff times pending gmid sim crossings datasheet

all: main

main: layout
	signoff sim $(CONFIG) startup --corner $(CORNER)
	signoff sim $(CONFIG) psr --corner $(CORNER)

test: unit rules signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# drawn cells, written to build/layout/
layout:
	$(LAYOUT_PYTHON) layout/core.py

snapshot: layout
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/error_amp.gds,build/layout/bias_gen.gds,build/layout/ripple_amp.gds,build/layout/refbuf.gds -rd png=doc/core.png

# our own LU.b and wide-metal measurement on the drawn cells
rules: layout
	$(PYTHON) -m layout.rules build/layout/*.gds

# The drawn core's run leaves most cores idle (DRC, LVS, extraction, a few benches), so it runs on one
# core beside the whole regulator, and its log follows once both have ended. The crossings run after
# them: beside them as well, with two cores each for the core and the crossings, CI took longer.
signoff: layout
	signoff run signoff/core.toml -j 1 > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); regulator=$$?; \
	wait $$core; drawn=$$?; \
	echo "signoff run signoff/core.toml"; cat build/core_signoff.log; \
	[ $$regulator -eq 0 ] && [ $$drawn -eq 0 ]
	signoff run signoff/crossings.toml

# each bench's time at the typical corner, outside CI
times: layout
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  start=$$(date +%s%N); \
	  signoff sim $(CONFIG) $$bench --corner tt > build/time.$$bench.log 2>&1 || { cat build/time.$$bench.log; exit 1; }; \
	  echo "time $$bench tt: $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=psr CORNER=ss_hot
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings, once, outside CI
crossings:
	@mkdir -p build
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings_all.toml $$bench --corner $$corner --samples 0 2>&1 | grep -E "^($$bench|row) "; \
	done; done | tee build/crossings.txt
	$(PYTHON) -m measure.crossings build/crossings.txt | tee build/crossings.md

# datasheet benches at the five corners, then doc/datasheet.md and its plots from them and build/signoff/
# (make signoff first for the rows, the drawn areas and the crossings); RUN="the CI run of ..." names that run in it
SHEET := build/datasheet
SHEET_SIM := signoff sim $(CONFIG) --samples 0 -j 3
FIVE := --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
# PSR over load, with the adaptive bias (psr_curve) and with the buffer tail's floor alone (psr_floor)
LOADS_HIGH := 5e-5,2e-4,5e-4,1e-3,2e-3,5e-3
LOADS_LOW := 5e-5,2e-4,5e-4,1e-3
# iq_high_range is a row of the typical corner, and signoff sim judges it at every corner it is given, and the
# start-up time rows of a 1 us ramp are judged at 10 and 100 us too, so those two lines go on past their exit
# status. A run that printed nothing reads as missing in the datasheet.
datasheet: layout
	$(SHEET_SIM) $(FIVE) psr_curve --at vdd=1.2 --at range_high=1 --at iload=$(LOADS_HIGH) --out $(SHEET)/psr_high
	$(SHEET_SIM) $(FIVE) psr_curve --at vdd=1.2 --at range_high=0 --at iload=$(LOADS_LOW) --out $(SHEET)/psr_low
	$(SHEET_SIM) $(FIVE) psr_floor --at vdd=1.2 --at range_high=1 --at iload=$(LOADS_HIGH) --out $(SHEET)/psr_floor_high
	$(SHEET_SIM) $(FIVE) psr_floor --at vdd=1.2 --at range_high=0 --at iload=$(LOADS_LOW) --out $(SHEET)/psr_floor_low
	$(SHEET_SIM) psr_quiet_curve --corner tt,ss_hot --at vdd=1.2 --out $(SHEET)/psr_quiet
	$(SHEET_SIM) $(FIVE) load_regulation --at range_high=0,1 --out $(SHEET)/regulation
	$(SHEET_SIM) $(FIVE) line_regulation line_step load_step_edges --out $(SHEET)/transient
	-$(SHEET_SIM) $(FIVE) startup_time --at ramp=1e-6,1e-5,1e-4 --at cload=2e-10 --out $(SHEET)/startup
	$(SHEET_SIM) limit_curve --corner tt,ss_cold,ff_hot --at range_high=0,1 --out $(SHEET)/limit
	-$(SHEET_SIM) $(FIVE) quiescent --at range_high=0,1 --out $(SHEET)/quiescent
	$(SHEET_SIM) loop --corner ff_cold --at cload=2e-10 --at range_high=1 --out $(SHEET)/loop
	$(PYTHON) doc/datasheet.py --run "$(RUN)"
