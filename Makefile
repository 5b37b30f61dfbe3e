# livq filter

PYTHON ?= python3
SIGNOFF ?= signoff
GDS := build/gds/livq_bqa.gds build/gds/livq_bqb.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tune ac function noise supply

# Stop here without the kit or the klayout Python, because signoff falls back to a default kit without a word.
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set. Set it to the folder that holds the SKY130 kit sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A),)
  $(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A)
endif
ifeq ($(PYTHON_EXE),)
  $(error PYTHON_EXE is not set. Set it to a Python with the klayout module)
endif
ifneq ($(shell "$(PYTHON_EXE)" -c 'import klayout.db, klayout.lay' >/dev/null 2>&1 && echo yes),yes)
  $(error PYTHON_EXE is $(PYTHON_EXE), which has no klayout module)
endif

.PHONY: all run budget test check thd-tt model layout layout-plot plots crossings mismatch records

all: run

# run the main job at typical
run: $(GDS)
	@n=0; for b in $(TT_BENCHES); do \
	  n=$$((n + 1)); \
	  echo "== bench $$b at tt ($$n of $(words $(TT_BENCHES)))"; \
	  $(SIGNOFF) sim signoff/extra/typical.toml $$b --corner tt || exit 1; \
	done

budget:
	$(PYTHON) -m budget

test:
	$(PYTHON) -m pytest -q tests

# Release bars where nothing is pending, else a plain run, which fails unless every miss is pending.
check: test $(GDS)
	@set -e; for c in $(CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  if grep -q "^$$name:" signoff/pending; then \
	    echo "== signoff run $$c (rows of $$name are pending, so no release bars)"; \
	    $(SIGNOFF) run $$c; \
	  else \
	    echo "== signoff run --release $$c"; \
	    $(SIGNOFF) run --release $$c; \
	  fi; \
	done
	@echo "== signoff/pending: what is not met or not built yet, with its reason"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty)"; fi

thd-tt: $(GDS)
	$(SIGNOFF) sim signoff/livq.toml thd --corner tt

model: $(GDS)
	PYTHON=$(PYTHON) $(SIGNOFF) sim signoff/livq.toml model --corner tt

plots: layout-plot
	$(PYTHON) doc/make_plots.py

CROSSINGS := ss_hot_lorc,ss_cold_lorc,ss_cold_hv,ff_cold_hirc,ff_hot_hirc,sf_hot,fs_cold
CROSS_BENCHES := ac tune noise stab thd blk_int blk_buf blk_biquads

crossings: $(GDS)
	$(SIGNOFF) sim signoff/extra/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings

RECORDS := f0_vtune noise_density mismatch thd_level im3_level model_speed thd_mismatch im3_mechanism

mismatch: record-mismatch

records: $(addprefix record-,$(RECORDS))

record-%: $(GDS)
	$(PYTHON) benches/sweep/records.py $*

# draw both biquads when their script changes
$(GDS) &: layout/biquad.py
	@echo "== layout: drawing $(GDS)"
	$(PYTHON_EXE) layout/biquad.py build/gds

# Redraw on every call, since a planted layout fault patches the script and then calls make layout.
layout:
	$(PYTHON_EXE) layout/biquad.py build/gds

layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/layout.png
