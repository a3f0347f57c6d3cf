# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of the Duet LNA
# ----------------------------------------------------------------------------

CONFIG     := signoff/duet.toml
CONFIGS    := signoff/duet.toml signoff/duet_core.toml
BENCHES    := rf stability function startup power iip3
VENV       := build/venv
LAYOUT     := build/gds/duet_core.gds
PYTHON_EXE ?= /opt/eda/bin/python3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout tt test pending signoff check clean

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

tt: $(VENV)/ready
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/$$bench.tt.log 2>&1 \
	    || { cat build/$$bench.tt.log; exit 1; }; \
	done
	@echo "Schematic figures at tt (signoff sim, no mismatch):"
	@head -n 2 build/signoff/duet.sim.rf/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/duet.sim.$$bench/spec/table.md; done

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

signoff: $(VENV)/ready $(LAYOUT)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test pending signoff

clean:
	rm -rf build
