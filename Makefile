# rapsrc

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/rapsrc.toml
CORNER ?= tt
CROSSINGS := sf fs ss_cold_hv ff_hot_lv sb_cold sb_hot fw_cold fw_hot
CROSSING_BENCHES := bias_dc bias_start psr psr_quiet buffer_loop error_amp_ac inner_loops loop regulation
BENCHES := startup regulation psr loop load_step quiescent buffer_loop bias_start range_switch model

.PHONY: all main test unit layout rules snapshot signoff times pending gmid sim crossings

all: main

main: layout
	signoff sim $(CONFIG) startup --corner $(CORNER)
	signoff sim $(CONFIG) psr --corner $(CORNER)

test: unit rules signoff times pending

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

signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

# each bench's time at the typical corner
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
