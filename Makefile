# livq: tunable fourth-order Butterworth gm-C bandpass filter (SKY130).
#   make           the tuned filter at typical: its figures from the tune, ac, function, noise and supply benches
#   make budget    the Python error budget's design numbers and per-corner table
#   make test      the project's own tests (budget, bench measurements)
#   make check     CI: the tests and the layout, then `signoff run` whole on each configuration in signoff/, then
#                  the pending list
#   make thd-tt    the slowest bench (thd) alone at typical
#   make layout    biquad A's GDS (build/gds/livq_bqa.gds), which signoff/bqa.toml checks
#   make layout-plot  its plot, doc/layout_bqa.png
# signoff is the sign-off command of this machine kind; only its SIGNOFF PASS is signed off.

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tune ac function noise supply

.PHONY: all run budget test check thd-tt layout layout-plot

all: run

run:
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim signoff/livq.toml $$b --corner tt || exit 1; done

budget:
	$(PYTHON) -m budget

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done
	@echo "== signoff/pending: what is not met or not built yet, with its reason"
	@cat signoff/pending

thd-tt:
	$(SIGNOFF) sim signoff/livq.toml thd --corner tt

layout:
	$(PYTHON_EXE) layout/biquad.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
