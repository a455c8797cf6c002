PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test layout layout-png check pending crossings mismatch clean

all: check

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ota_core.mag

build/layout/ota_core.mag: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/build.tcl > magic.log 2>&1 \
	  || { cat magic.log; exit 1; }
	test -s $@

# the layout picture of the datasheet, from the GDS that Magic writes; klayout's module comes from $(PYTHON_EXE)
layout-png: build/layout/ota_core.mag
	cd build/layout && $(MAGIC) ../../layout/gds.tcl > gds.log 2>&1 \
	  || { cat gds.log; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py build/layout/ota_core.gds doc/ota_core_layout.png

sim: $(VENV)/.stamp
	signoff sim signoff/pipvane.toml func --corner tt

test: $(VENV)/.stamp
	$(VENV)/bin/python -m pytest -q tests

check: test layout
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
CROSSING_BENCHES := bias pseudo_r gate ac loop_dm loop_cm slew noise thd rail_high func resettle
JOBS ?= $(shell nproc)
crossings: $(VENV)/.stamp layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/pipvane_crossings.toml $$0 --corner $$1 \
	      --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1: FAILED"'
	@failed=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  grep -h "^$$bench $$corner:\|^row .*missed" build/crossings/$$bench.$$corner.log || failed=1; \
	  grep -q "^row .*missed\|^row .*not measured" build/crossings/$$bench.$$corner.log && failed=1; \
	done; done; exit $$failed

# small-signal benches over 16 fixed mismatch seeds at tt, outside CI; results in doc/crossings.rst
MISMATCH_BENCHES := ac loop_dm loop_cm noise rejection
mismatch: $(VENV)/.stamp layout
	@mkdir -p build/mismatch
	@failed=0; for bench in $(MISMATCH_BENCHES); do \
	  signoff sim crossings/pipvane_crossings.toml $$bench --corner tt --samples 16 \
	    --out build/mismatch/$$bench > build/mismatch/$$bench.log 2>&1 \
	    || { echo "$$bench: FAILED, see build/mismatch/$$bench.log"; failed=1; }; \
	  grep -h "^$$bench tt" build/mismatch/$$bench.log; \
	done; exit $$failed

clean:
	rm -rf build
