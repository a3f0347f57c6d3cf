# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of the Duet LNA
# ----------------------------------------------------------------------------

CONFIG  := signoff/duet.toml
BENCHES := rf stability function startup power iip3
VENV    := build/venv

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all tt test pending signoff check clean

# ----------------------------------------------------------------------------
# Typical corner, every bench
# ----------------------------------------------------------------------------

all: tt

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

signoff: $(VENV)/ready
	signoff run $(CONFIG)

check: test pending signoff

clean:
	rm -rf build
