# SUTEL build and verification

PYTHON ?= python3
CORNER ?= tt
BENCH ?= ramp
RUNS ?= build/signoff/sutel
SNDR_YIELD_CORNERS ?= tt ss_hot ff_cold sf_cold fs_hot
SNDR_LOSS ?= sweeps/sndr_loss.md
SAMPLES ?= 30
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIGS := signoff/sutel.toml
SIDE_CONFIGS := signoff/sutel_agreement.toml signoff/sutel_drawn.toml
CORES ?= $(shell nproc)
SIDE_CORES := 2
STAMP := build/.deps

.PHONY: deps test ramp sim signoff pending area reduced stimulus tables generated clean layout layout-picture crossings reference-impedance late-sweep sine-check sndr-yield sndr-loss datasheet

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# pytest cases of the measurement code
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# main job: the channel ramp and model agreement at the typical corner, without mismatch
ramp: reduced
	signoff sim signoff/sutel.toml ramp --corner tt --samples 0

# one bench at one corner, e.g. make sim BENCH=meta CORNER=ss_hot
sim: reduced
	signoff sim signoff/sutel.toml $(BENCH) --corner $(CORNER)

# drawn cells, build/gds/*.gds
layout: $(STAMP)
	$(PYTHON) layout/sutel_layout.py build/gds
	$(PYTHON) layout/sutel_comparator_layout.py build/gds
	$(PYTHON) layout/sutel_ladder_layout.py build/gds

# the ROM's and latch's extraction in build/extracted and the channel's copies in
# build/reduced, with their couplings under 1 fF moved to ground
# The extraction runs the LVS match, so it stays out of the layout target, whose build a
# layout fault that only LVS can see must survive.
reduced: layout
	signoff extract signoff/sutel_drawn.toml sutel_rom sutel_latch
	$(PYTHON) layout/reduce_extraction.py build/extracted/sutel_rom.spice build/reduced/sutel_rom.spice --couplings
	$(PYTHON) layout/reduce_extraction.py build/extracted/sutel_latch.spice build/reduced/sutel_latch.spice --couplings

# picture of the drawn cells for the README, committed
layout-picture: layout
	$(PYTHON) layout/plot_layout.py build/gds doc/layout.png

# every configuration, whole
# With six cores or more, the mismatch ramps and then the drawn cells run in a lane of two
# cores beside the channel, so that the longest runs start at once. A configuration in no
# lane stops the sign-off.
signoff: $(STAMP)
	@for config in $(CONFIGS); do \
	  case " $(MAIN_CONFIGS) $(SIDE_CONFIGS) " in *" $$config "*) continue ;; esac; \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "$$config is in no sign-off lane of the Makefile"; exit 1; \
	done
	@mkdir -p build; rm -f build/signoff_side.failed; status=0; \
	if [ $(CORES) -ge 6 ]; then \
	  ( for config in $(SIDE_CONFIGS); do \
	      echo "signoff run $$config -j $(SIDE_CORES)"; \
	      signoff run $$config -j $(SIDE_CORES) || echo $$config >> build/signoff_side.failed; \
	    done ) > build/signoff_side.log 2>&1 & side=$$!; \
	  for config in $(MAIN_CONFIGS); do \
	    echo "signoff run $$config -j $$(( $(CORES) - $(SIDE_CORES) ))"; \
	    signoff run $$config -j $$(( $(CORES) - $(SIDE_CORES) )) || status=1; \
	  done; \
	  wait $$side || status=1; \
	  echo; cat build/signoff_side.log; \
	  [ ! -e build/signoff_side.failed ] || status=1; \
	else \
	  for config in $(MAIN_CONFIGS) $(SIDE_CONFIGS); do \
	    echo "signoff run $$config -j $(CORES)"; \
	    signoff run $$config -j $(CORES) || status=1; \
	  done; \
	fi; exit $$status

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: reduced
	$(PYTHON) -m pytest -q crossings
	$(PYTHON) crossings/run.py

# channel with 50 Ohm, 100 Ohm and 1 kOhm reference sources at tt, outside CI
reference-impedance: reduced
	signoff sim crossings/crossings.toml common_mode --corner tt --at rref=50,100,1000 --out build/reference_impedance

# all 68 late changes at both push times, tt and ss_hot, outside CI
late-sweep: reduced
	mkdir -p build/late_sweep
	signoff sim sweeps/late_sweep.toml late_sweep --corner tt --out build/late_sweep/tt > build/late_sweep/tt.log
	signoff sim sweeps/late_sweep.toml late_sweep --corner ss_hot --out build/late_sweep/ss_hot > build/late_sweep/ss_hot.log
	$(PYTHON) sweeps/late_sweep.py build/late_sweep sweeps/late_sweep.md tt ss_hot

# 64 conversions at 450 kHz on transistors against the model, tt and ss_hot, nominal and
# two mismatch samples each, outside CI
sine-check: reduced
	@out=$(or $(SINE_CHECK_OUT),build/sine_check); status=0; mkdir -p $$out; \
	for corner in tt ss_hot; do \
	  echo "sine check at $$corner: nominal and two mismatch samples"; \
	  signoff sim sweeps/sine_check.toml sine_check --corner $$corner -j 2 \
	    --out $$out/$$corner > $$out/$$corner.log 2>&1 \
	    || { echo "signoff sim exited non-zero at $$corner, see $$out/$$corner.log"; status=1; }; \
	done; \
	$(PYTHON) benches/sine_check.py --summary $$out --corners tt ss_hot --samples 2 || status=1; \
	exit $$status

# sndr over fixed-seed mismatch samples at every corner, outside CI
# A missed sample makes signoff sim exit non-zero, so the loop goes on and the script
# fails instead when a sample left no figure. The commit is read at the start of each
# corner, without taking the index lock, and marked dirty for uncommitted changes.
sndr-yield: reduced
	rm -rf build/sndr_yield
	mkdir -p build/sndr_yield
	@for corner in $(SNDR_YIELD_CORNERS); do \
	  echo "sndr at $$corner, $(SAMPLES) samples"; \
	  git --no-optional-locks describe --always --dirty --exclude '*' \
	    > build/sndr_yield/$$corner.commit || exit 1; \
	  signoff sim signoff/sutel.toml sndr --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	    --out build/sndr_yield/$$corner > build/sndr_yield/$$corner.log 2>&1 \
	    || echo "signoff sim exited non-zero at $$corner (a missed sample or a failed run)"; \
	done
	$(PYTHON) sweeps/sndr_yield.py build/sndr_yield sweeps/sndr_yield.md $(SAMPLES) $(SNDR_YIELD_CORNERS)

# SNDR that each error costs in one sndr run, from the block results that it recorded,
# e.g. make sndr-loss SNDR_RUN=build/sndr_yield/ss_hot/spec/sndr/ss_hot_sample_15
sndr-loss: $(STAMP)
	@test -n "$(SNDR_RUN)" || { echo "SNDR_RUN must name one sample's run folder"; exit 1; }
	$(PYTHON) sweeps/sndr_loss.py $(SNDR_RUN) $(SNDR_LOSS)

# channel area table from the drawn cells' sign-off report, committed
area: $(STAMP)
	$(PYTHON) doc/area.py build/signoff/sutel_drawn/report.json doc/area.md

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
