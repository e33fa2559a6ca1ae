# ==============================================================================
# Makefile            hayline lane builds, benches and tests
# ==============================================================================

VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff
CONFIG  := signoff/hayline.toml
CORNER  ?= tt

.PHONY: all lane test pytest signoff devtables channel plots bench-% clean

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
	$(PYTHON) -m hayline.plots build/signoff/hayline.sim.lane/spec/lane/tt --label "lane at tt"

# ---- tests and sign-off ----

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build $(VENV)
