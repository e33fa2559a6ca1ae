# ==============================================================================
# Makefile            hayline lane builds, benches and tests
# ==============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CONFIG  := signoff/hayline.toml
CORNER  ?= tt
COMMIT  := $(shell git rev-parse --short HEAD)
MODEL_RUN   = build/signoff/hayline.sim.model/spec/model
LONG_BITS   ?= 1000000
LONG_CORNERS ?= tt ss ff

.PHONY: all lane test pytest signoff devtables channel plots model-long bench-% clean

all: test

# ---- environment ----

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- lane ----

lane: $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

bench-%: $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# ---- logic ----

.PHONY: logic logic-synth

logic: $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv --top hayline_logic; synth -top hayline_logic; check -assert; stat"

# ---- generated views ----

channel: $(VENV)/.done
	$(PYTHON) channel/ladder.py

devtables: $(VENV)/.done
	$(PYTHON) -m hayline.devtables --corner tt --out doc/devtables-tt.txt

plots: $(VENV)/.done
	$(PYTHON) channel/ladder.py --plot
	$(PYTHON) -m hayline.plots lane build/signoff/hayline.sim.lane/spec/lane/tt --label "lane at tt"
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) -m hayline.plots model $(MODEL_RUN)/tt --label "bench model at tt, commit $(COMMIT)"

# ---- long model runs, one corner at a time; a failed corner is recorded as failed ----

model-long: $(VENV)/.done
	rm -rf build/model-long
	for corner in $(LONG_CORNERS); do \
	  HAYLINE_MODEL_BITS=$(LONG_BITS) $(SIGNOFF) sim $(CONFIG) model --corner $$corner; \
	  $(PYTHON) -m hayline.longrun keep $(MODEL_RUN)/$$corner $$corner --commit $(COMMIT); \
	done
	$(PYTHON) -m hayline.longrun write

# ---- tests and sign-off ----

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build $(VENV)
