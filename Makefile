# SUTEL build and verification

PYTHON ?= python3
CORNER ?= tt
BENCH ?= ramp
RUNS ?= build/signoff/sutel
SNDR_YIELD_CORNERS ?= tt fs_hot
SAMPLES ?= 30
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
STAMP := build/.deps

.PHONY: deps test ramp sim signoff pending stimulus tables generated clean layout layout-picture crossings reference-impedance late-sweep sine-check sndr-yield datasheet

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# pytest cases of the measurement code
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# main job: the channel ramp and model agreement at the typical corner, without mismatch
ramp: $(STAMP)
	signoff sim signoff/sutel.toml ramp --corner tt --samples 0

# one bench at one corner, e.g. make sim BENCH=meta CORNER=ss_hot
sim: $(STAMP)
	signoff sim signoff/sutel.toml $(BENCH) --corner $(CORNER)

# drawn ROM and output latch, build/gds/sutel_rom.gds and sutel_latch.gds
layout: $(STAMP)
	$(PYTHON) layout/sutel_layout.py build/gds

# picture of the drawn ROM and latches for the README, committed
layout-picture: layout
	$(PYTHON) layout/plot_layout.py build/gds doc/layout.png

# every configuration, whole
signoff: $(STAMP)
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: layout
	$(PYTHON) -m pytest -q crossings
	$(PYTHON) crossings/run.py

# channel with 50 Ohm, 100 Ohm and 1 kOhm reference sources at tt, outside CI
reference-impedance: layout
	signoff sim crossings/crossings.toml common_mode --corner tt --at rref=50,100,1000 --out build/reference_impedance

# all 68 late changes at both push times, tt and ss_hot, outside CI
late-sweep: layout
	mkdir -p build/late_sweep
	signoff sim sweeps/late_sweep.toml late_sweep --corner tt --out build/late_sweep/tt > build/late_sweep/tt.log
	signoff sim sweeps/late_sweep.toml late_sweep --corner ss_hot --out build/late_sweep/ss_hot > build/late_sweep/ss_hot.log
	$(PYTHON) sweeps/late_sweep.py build/late_sweep sweeps/late_sweep.md tt ss_hot

# 64 conversions at 450 kHz on transistors against the model, tt and ss_hot, outside CI
sine-check: layout
	mkdir -p build/sine_check
	signoff sim sweeps/sine_check.toml sine_check --corner tt --out build/sine_check/tt > build/sine_check/tt.log
	signoff sim sweeps/sine_check.toml sine_check --corner ss_hot --out build/sine_check/ss_hot > build/sine_check/ss_hot.log

# sndr over fixed-seed mismatch samples at tt and the worst corner, outside CI
# A missed sample makes signoff sim exit non-zero, so the loop goes on and the script
# fails instead when a sample left no figure.
sndr-yield: layout
	rm -rf build/sndr_yield
	mkdir -p build/sndr_yield
	@for corner in $(SNDR_YIELD_CORNERS); do \
	  echo "sndr at $$corner, $(SAMPLES) samples"; \
	  signoff sim signoff/sutel.toml sndr --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	    --out build/sndr_yield/$$corner > build/sndr_yield/$$corner.log 2>&1 \
	    || echo "signoff sim exited non-zero at $$corner (a missed sample or a failed run)"; \
	done
	$(PYTHON) sweeps/sndr_yield.py build/sndr_yield sweeps/sndr_yield.md $(SAMPLES) $(SNDR_YIELD_CORNERS)

# datasheet curves from the runs of make signoff and make sine-check, committed
datasheet: $(STAMP)
	$(PYTHON) doc/plots.py $(RUNS) build/sine_check doc

pending:
	@echo "signoff/pending:"; cat signoff/pending

# generated bench stimulus, committed
stimulus:
	$(PYTHON) benches/make_ramp.py benches/ramp_stimulus.inc
	$(PYTHON) benches/make_bubble.py benches/bubble_stimulus.inc
	$(PYTHON) benches/make_late.py benches/late_cases.inc

# gm/ID and delay tables, committed
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# rebuild every generated file and fail if one differs from its committed copy
generated: stimulus tables
	git diff --exit-code -- benches/ramp_stimulus.inc benches/bubble_stimulus.inc benches/late_cases.inc sizing/tables

clean:
	rm -rf build
