# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of the Duet LNA
# ----------------------------------------------------------------------------

CONFIG      := signoff/duet.toml
CONFIG_CORE := signoff/duet_core.toml
VENV       := build/venv
LAYOUT     := build/gds/duet_core.gds
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSINGS  := x_ss_cold_typ x_ff_hot_lowv x_ff_hot_highv x_ss_cap_bcs x_ff_cap_wcs
RECORDS    := benches/records.toml
CORNERS    := tt ss_hot ss_cold ff_cold
CORES      := $(shell nproc)
TT_OUT     := build/tt

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout tt crossings crossings-doc sparams linearity records-doc test pending signoff check clean

all: layout tt

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------

layout: $(LAYOUT)

$(LAYOUT): layout/duet_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/duet_core.py $@

# ----------------------------------------------------------------------------
# Typical corner, every bench
# ----------------------------------------------------------------------------

# One signoff sim runs every bench at once, a run to a core. Its exit status
# alone can't stop make, because it is 1 for a pending row too. simtable.py
# reads the lines and fails on a missed row that is not pending, a failed run
# or a missing figure.
tt: $(VENV)/ready $(LAYOUT)
	@mkdir -p build
	@echo "signoff sim $(CONFIG) at tt on $(CORES) cores"
	@start=$$(date +%s); status=0; \
	  signoff sim $(CONFIG) $$(python3 -m duet.simtable --config $(CONFIG) --list-benches) \
	    --corner tt --samples 0 -j $(CORES) --out $(TT_OUT) > $(TT_OUT).log 2>&1 || status=$$?; \
	  echo "$$(( $$(date +%s) - start )) s, figures at tt on the extracted core, no mismatch samples:"; \
	  python3 -m duet.simtable $(TT_OUT).log --status $$status --out $(TT_OUT) \
	    --config $(CONFIG) --pending signoff/pending

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

CROSSING_BENCHES := startup power function stability bias_loop bias_states rf
MODE_BENCHES     := powerdown compression

# A failing bench must not stop the loop, so the exit status comes from the
# summary, which fails when a bench printed no figures. The mode benches run
# in a second signoff sim, so that one not yet merged fails its own figures
# and leaves the other benches' figures in place.
crossings: $(VENV)/ready $(LAYOUT)
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "signoff sim at $$corner"; \
	  { signoff sim benches/crossings.toml $(CROSSING_BENCHES) \
	      --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner; \
	    signoff sim benches/crossings.toml $(MODE_BENCHES) \
	      --corner $$corner --samples 0 -j 2 --out build/crossings/$$corner.modes; \
	  } > build/crossings/$$corner.log 2>&1 || true; \
	done
	python3 benches/crossings.py $(CROSSINGS)

crossings-doc: $(VENV)/ready
	python3 benches/crossings.py $(CROSSINGS) --rst doc/crossings.rst

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------

PLOTS_RUN := signoff sim benches/plots.toml curves --corner tt,ss_hot,ss_cold,ff_cold \
             --samples 0 -j 2 --out build/plots

.PHONY: plots

plots: $(VENV)/ready $(LAYOUT)
	@echo "$(PLOTS_RUN)"
	@$(PLOTS_RUN) > build/plots.log 2>&1 || { cat build/plots.log; exit 1; }
	@grep "^curves " build/plots.log
	$(PYTHON_EXE) doc/plots/render_layout.py $(LAYOUT) build/plots/layout.png
	python3 doc/plots/datasheet_plots.py build/plots --command "$(PLOTS_RUN)" \
	  --layout build/plots/layout.png --gds $(LAYOUT) --out doc/plots

# ----------------------------------------------------------------------------
# Trim map, outside CI
# ----------------------------------------------------------------------------

TRIM_MAP_RUN := signoff sim benches/trim_map.toml trim_map --corner tt,ss_hot,ss_cold,ff_cold \
                --samples 0 -j 2 --out build/trim_map

.PHONY: trim-map

trim-map: $(VENV)/ready $(LAYOUT)
	@echo "$(TRIM_MAP_RUN)"
	@start=$$(date +%s); \
	  $(TRIM_MAP_RUN) > build/trim_map.log 2>&1 || { cat build/trim_map.log; exit 1; }; \
	  echo $$(( $$(date +%s) - start )) > build/trim_map.seconds
	@grep "^trim_map " build/trim_map.log
	python3 doc/plots/trim_map_record.py build/trim_map --command "$(TRIM_MAP_RUN)" \
	  --seconds $$(cat build/trim_map.seconds) --plot doc/plots/trim_map.png \
	  --records doc/records.rst

# ----------------------------------------------------------------------------
# Tuning study, outside CI
# ----------------------------------------------------------------------------

TUNING_RUN := signoff sim benches/tuning.toml tuning --corner tt,ss_hot,ss_cold,ff_cold \
              --samples 0 -j 2 --out build/tuning

.PHONY: tuning

tuning: $(VENV)/ready $(LAYOUT)
	@echo "$(TUNING_RUN)"
	@$(TUNING_RUN) > build/tuning.log 2>&1 || { cat build/tuning.log; exit 1; }
	python3 benches/tuning.py build/tuning --out build/tuning/study.json

# ----------------------------------------------------------------------------
# Records, outside CI
# ----------------------------------------------------------------------------

# Each stamp holds the date, the epoch seconds and the source revision. A
# failing corner must not stop the loop, so the exit status comes from
# records.py, which fails on any failure or missing file.
STAMP = { date -u "+%Y-%m-%d %H:%M UTC"; date +%s; \
  echo "commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- || echo ', with uncommitted changes')"; }

sparams: $(VENV)/ready $(LAYOUT)
	@rm -rf build/records/sparams build/records/touchstone
	@mkdir -p build/records/sparams
	@$(STAMP) > build/records/sparams/started
	@for corner in $(CORNERS); do \
	  command="signoff sim $(RECORDS) sparams --corner $$corner --samples 0 -j 2 --out build/records/sparams/$$corner"; \
	  echo "$$command"; \
	  RECORDS_COMMAND="make sparams, $$command" $$command > build/records/sparams/$$corner.log 2>&1 || true; \
	done
	@$(STAMP) > build/records/sparams/finished
	python3 benches/records.py sparams --corners $(CORNERS)

linearity: $(VENV)/ready $(LAYOUT)
	@rm -rf build/records/linearity
	@mkdir -p build/records/linearity
	@$(STAMP) > build/records/linearity/started
	signoff sim $(RECORDS) linearity_low linearity_high --corner tt --samples 0 -j 2 \
	  --out build/records/linearity/tt > build/records/linearity/tt.log 2>&1 || true
	@$(STAMP) > build/records/linearity/finished
	python3 benches/records.py linearity

records-doc: $(VENV)/ready
	@status=0; \
	python3 benches/records.py sparams --corners $(CORNERS) --rst doc/records.rst || status=1; \
	python3 benches/records.py linearity --rst doc/records.rst || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

test: $(VENV)/ready
	python3 -m pytest -q

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The drawn core's configuration runs beside the main one: its four function
# runs, DRC and LVS keep only a few cores busy for about five minutes, which
# the main run's benches fill. Its log is printed after the main run's, so the
# last line is still its verdict.
signoff: $(VENV)/ready $(LAYOUT)
	@mkdir -p build/logs; status=0; \
	signoff run $(CONFIG_CORE) > build/logs/duet_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/logs/duet_core.log; exit $$status

check: test pending signoff

clean:
	rm -rf build
