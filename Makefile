# livq filter

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tune ac function noise supply

.PHONY: all run budget test check thd-tt model layout layout-plot plots crossings mismatch records

all: run

run:
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim signoff/livq.toml $$b --corner tt || exit 1; done

budget:
	$(PYTHON) -m budget

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run --release $$c"; \
	  $(SIGNOFF) run --release $$c; \
	done
	@echo "== signoff/pending: what is not met or not built yet, with its reason"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty)"; fi

thd-tt:
	$(SIGNOFF) sim signoff/livq.toml thd --corner tt

model:
	PYTHON=$(PYTHON) $(SIGNOFF) sim signoff/livq.toml model --corner tt

plots: layout-plot
	$(PYTHON) doc/make_plots.py

CROSSINGS := ss_hot_lorc,ss_cold_lorc,ss_cold_hv,ff_cold_hirc,ff_hot_hirc,sf_hot,fs_cold
CROSS_BENCHES := ac tune noise stab thd blk_int blk_buf blk_biquads

crossings:
	$(SIGNOFF) sim signoff/extra/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings

RECORDS := f0_vtune noise_density mismatch thd_level im3_level model_speed thd_mismatch im3_mechanism

mismatch: record-mismatch

records: $(addprefix record-,$(RECORDS))

record-%:
	$(PYTHON) benches/sweep/records.py $*

layout:
	$(PYTHON_EXE) layout/biquad.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

