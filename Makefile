PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test check pending crossings clean

all: check

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

sim: $(VENV)/.stamp
	signoff sim signoff/pipvane.toml func --corner tt

test: $(VENV)/.stamp
	$(VENV)/bin/python -m pytest -q tests

check: test
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# crossing runs outside CI; their results are recorded in doc/crossings.rst
CROSSING_CORNERS := tt ss_cold ff_hot ss_hot ff_hot_low ss_cold_lowpass ff_hot_highpass
crossings: $(VENV)/.stamp
	@mkdir -p build/crossings
	@set -e; for bench in pseudo_r gate rail_high func; do for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/pipvane_crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 \
	    || { cat build/crossings/$$bench.$$corner.log; exit 1; }; \
	  head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done

clean:
	rm -rf build
