# livq: tunable fourth-order Butterworth gm-C bandpass filter (SKY130).
#   make           the tuned filter at typical: its figures from the tune, ac, function, noise and supply benches
#   make budget    the Python error budget's design numbers and per-corner table
#   make test      the project's own tests (budget, bench measurements)
#   make check     CI: the tests and the layout, then `signoff run` whole on each configuration in signoff/, then
#                  the pending list
#   make thd-tt    the slowest bench (thd) alone at typical
#   make layout    biquad A's GDS (build/gds/livq_bqa.gds), which signoff/bqa.toml checks
#   make layout-plot  its plot, doc/layout_bqa.png
#   make crossings the shortest benches at the crossings of signoff/extra/crossings.toml (outside CI)
#   make mismatch  100 mismatch samples of the ac bench at tt and ff_cold (outside CI, doc/records/mismatch.md)
#   make records   every long sweep, each with its record in doc/records/ (outside CI)
# signoff is the sign-off command of this machine kind; only its SIGNOFF PASS is signed off.

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := tune ac function noise supply

.PHONY: all run budget test check thd-tt layout layout-plot crossings mismatch records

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

CROSSINGS := ss_hot_lorc,ss_cold_lorc,ss_cold_hv,ff_cold_hirc,ff_hot_hirc,sf_hot,fs_cold
CROSS_BENCHES := ac tune noise stab thd blk_int blk_buf blk_biquads

crossings:
	$(SIGNOFF) sim signoff/extra/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings

RECORDS := f0_vtune noise_density mismatch thd_level im3_level model_speed

mismatch: record-mismatch

records: $(addprefix record-,$(RECORDS))

record-%:
	$(PYTHON) benches/sweep/records.py $*

layout:
	$(PYTHON_EXE) layout/biquad.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

