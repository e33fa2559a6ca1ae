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

.PHONY: all lane test pytest signoff layout layout-plot devtables channel plots model-long rate-sweep crossed crossed-runs crossed-table bench-% clean

all: test

# ---- environment ----

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- lane ----

lane: $(VENV)/.done layout
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

bench-%: $(VENV)/.done layout
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# ---- logic ----

.PHONY: logic logic-synth

logic: $(VENV)/.done
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv --top hayline_logic; synth -top hayline_logic; check -assert; stat"

# ---- the logic through the stock OpenROAD flow (build/flow, never committed) ----

.PHONY: flow flow-plot

flow:
	sh flow/run.sh

flow-plot:
	$${PYTHON_EXE:-python3} flow/plot.py build/flow/results/sky130hd/hayline_logic/base/6_final.gds \
	  doc/plots/logic_layout.png --label "$$(cat build/flow/commit)"

# ---- generated views ----

channel: $(VENV)/.done
	$(PYTHON) channel/ladder.py

devtables: $(VENV)/.done
	$(PYTHON) -m hayline.devtables --corner tt --out doc/devtables-tt.txt

plots: $(VENV)/.done layout
	$(PYTHON) channel/ladder.py --plot
	$(PYTHON) -m hayline.plots lane build/signoff/hayline.sim.lane/spec/lane/tt --label "lane at tt"
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) -m hayline.plots model $(MODEL_RUN)/tt --label "bench model at tt, commit $(COMMIT)"

# ---- long model runs, one corner at a time ----

# A corner whose run failed is written down as such in the document, and the target fails
# once the document is written. signoff sim also exits non-zero when a row misses.
model-long: $(VENV)/.done layout
	rm -rf build/model-long
	for corner in $(LONG_CORNERS); do \
	  mkdir -p build/model-long/$$corner; \
	  HAYLINE_MODEL_BITS=$(LONG_BITS) $(SIGNOFF) sim $(CONFIG) model --corner $$corner \
	    > build/model-long/$$corner/out 2>&1; \
	  echo $$? > build/model-long/$$corner/rc; \
	  $(PYTHON) -m hayline.longrun keep $(MODEL_RUN)/$$corner $$corner --commit $(COMMIT) \
	    --status $$(cat build/model-long/$$corner/rc) || exit 1; \
	done
	$(PYTHON) -m hayline.longrun write
	@! grep -qv '^0$$' build/model-long/*/rc || { echo "model-long: a corner's run failed; see build/model-long" >&2; exit 1; }

# ---- the model's rate sweep, outside CI; one corner at a time on at most two cores ----

RATES        := bench/rates.toml
RATE_CORNERS ?= tt ss ff
RATE_COMMIT  := $(shell git describe --always --dirty)

# A corner whose run failed is written down as such in the document, and the target fails
# once the document is written.
rate-sweep: $(VENV)/.done layout
	rm -rf build/rate-sweep
	for corner in $(RATE_CORNERS); do \
	  mkdir -p build/rate-sweep/$$corner; \
	  /usr/bin/time -f "%U %S %e" -o build/rate-sweep/$$corner/time \
	    env $(SIGNOFF) sim $(RATES) rate_sweep --corner $$corner -j 1 --out build/rate-sweep/$$corner/run \
	    > build/rate-sweep/$$corner/out 2>&1; \
	  echo $$? > build/rate-sweep/$$corner/rc; \
	  $(PYTHON) -m hayline.rates keep build/rate-sweep/$$corner/run/spec/rate_sweep/$$corner $$corner \
	    build/rate-sweep/records --status $$(cat build/rate-sweep/$$corner/rc) || exit 1; \
	done
	$(PYTHON) -m hayline.rates write build/rate-sweep/records --commit $(RATE_COMMIT) > build/rate-sweep/rate-sweep.rst
	cp build/rate-sweep/rate-sweep.rst doc/rate-sweep.rst
	@! grep -qv '^0$$' build/rate-sweep/*/rc || { echo "rate-sweep: a corner's run failed; see build/rate-sweep" >&2; exit 1; }

# ---- crossed corners, outside CI; one bench at one corner at a time ----

CROSSED         := bench/crossed.toml
CROSSED_CORNERS ?= ss_cold_hv ss_hot ff_hot_lv ff_cold ss_rc_low ff_rc_high sf fs
CROSSED_BENCHES ?= clkbuf_tb ser4_tb menc_tb txdrv_tb rxfront_tb des4_tb decoder_tb delayline

crossed: crossed-runs
	$(MAKE) crossed-table

# The rows' own temperature lists are replaced by the corner's temperature (--at), and a
# failed run is kept with its exit status for the table.
crossed-runs: $(VENV)/.done layout
	for corner in $(CROSSED_CORNERS); do \
	  temp=$$($(PYTHON) bench/crossed.py temp $$corner) || exit 1; \
	  rm -rf build/crossed/$$corner; mkdir -p build/crossed/$$corner; \
	  git describe --always --dirty > build/crossed/$$corner/commit; \
	  for bench in $(CROSSED_BENCHES); do \
	    /usr/bin/time -f "%U %S %e" -o build/crossed/$$corner/$$bench.time \
	      env $(SIGNOFF) sim $(CROSSED) $$bench --corner $$corner --at temp=$$temp --samples 0 -j 1 \
	      --out build/crossed/$$corner/$$bench > build/crossed/$$corner/$$bench.out 2>&1; \
	    echo $$? > build/crossed/$$corner/$$bench.rc; \
	  done; \
	done

crossed-table: $(VENV)/.done
	$(PYTHON) bench/crossed.py table build/crossed > doc/crossed-table.rst

# ---- tests and sign-off ----

pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/ runs whole; one that fails fails the target after all have run
signoff: $(VENV)/.done layout
	@status=0; for c in signoff/*.toml; do \
	    case $$c in *.limits.toml) continue;; esac; \
	    echo "==== signoff run $$c ===="; \
	    $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

# ---- layout: the drawn decoder (never committed) and its plot ----

layout: $(VENV)/.done
	$(PYTHON) layout/decoder.py build/layout/decoder.gds

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/decoder.gds doc/plots/decoder_layout.png

test: pytest signoff

clean:
	rm -rf build $(VENV)
