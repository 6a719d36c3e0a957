# SUTEL build and verification

PYTHON ?= python3
CORNER ?= tt
BENCH ?= ramp
CONFIGS := $(wildcard signoff/*.toml)
STAMP := build/.deps

.PHONY: deps test ramp sim signoff pending stimulus tables generated clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

# pytest cases of the measurement code
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# main job: the channel ramp at the typical corner
ramp: $(STAMP)
	signoff sim signoff/sutel.toml ramp --corner tt

# one bench at one corner, e.g. make sim BENCH=meta CORNER=ss_hot
sim: $(STAMP)
	signoff sim signoff/sutel.toml $(BENCH) --corner $(CORNER)

# every configuration, whole
signoff: $(STAMP)
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# generated bench stimulus, committed
stimulus:
	$(PYTHON) benches/make_ramp.py benches/ramp_stimulus.inc
	$(PYTHON) benches/make_bubble.py benches/bubble_stimulus.inc

# gm/ID and delay tables, committed
tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# rebuild every generated file and fail if one differs from its committed copy
generated: stimulus tables
	git diff --exit-code -- benches/ramp_stimulus.inc benches/bubble_stimulus.inc sizing/tables

clean:
	rm -rf build
