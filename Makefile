PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test docs layout layout-png cosim check pending crossings crossing-tables mismatch chip-deck datasheet clean

all: check

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PDK_CHECK := test -f $(MAGICRC) || { echo "no Magic rc file at $(MAGICRC): set PDK_ROOT to the folder that holds sky130A"; exit 1; }

layout: build/layout/ota_core.mag

build/layout/ota_core.mag: $(wildcard layout/*.tcl)
	@$(PDK_CHECK)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/build.tcl > magic.log 2> magic.err \
	  || { cat magic.err; exit 1; }
	test -s $@

# the layout picture of the datasheet, from the GDS that Magic writes; klayout's module comes from $(PYTHON_EXE)
layout-png: build/layout/ota_core.mag
	@$(PDK_CHECK)
	cd build/layout && $(MAGIC) ../../layout/gds.tcl > gds.log 2> gds.err \
	  || { cat gds.err; exit 1; }
	$(PYTHON_EXE) doc/plot_layout.py build/layout/ota_core.gds doc/ota_core_layout.png

# the Icarus image that the benches run through d_cosim; the wrapper comes first,
# because the rtl takes its timescale
COSIM_RTL := rtl/settle_ctrl.sv rtl/chop_div.sv rtl/enable_seq.sv rtl/pipvane_ctrl.sv
cosim: build/cosim/pipvane_ctrl_cosim.vvp

build/cosim/pipvane_ctrl_cosim.vvp: benches/pipvane_ctrl_cosim.sv $(COSIM_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# the datasheet's plots and table of rows, from the runs that make check leaves in build/signoff;
# matplotlib is installed only here, because CI draws nothing
datasheet: $(VENV)/.stamp
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r doc/requirements.txt
	$(VENV)/bin/python doc/plot_datasheet.py build/signoff/pipvane doc
	$(VENV)/bin/python doc/datasheet_table.py signoff/pipvane.toml build/signoff/pipvane \
	  signoff/ota_core.toml build/signoff/ota_core doc/datasheet_rows.rst

sim: $(VENV)/.stamp layout cosim
	signoff sim signoff/pipvane.toml func --corner tt

test: $(VENV)/.stamp
	$(VENV)/bin/python -m pytest -q tests

# every document under doc/ must parse without a warning
docs: $(VENV)/.stamp
	@for page in doc/*.rst; do \
	  $(VENV)/bin/python -m docutils --halt=2 --report=2 $$page /dev/null \
	    || { echo "$$page: docutils reports a warning or an error"; exit 1; }; \
	done
	@echo "docs: every page under doc/ parses"

check: test docs layout cosim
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
CROSSING_BENCHES := bias pseudo_r gate ac loop_dm loop_cm slew noise thd swing release rail_high func resettle model chop_gain chop_sine chop_offset iq_off wake bias_ready
JOBS ?= $(shell nproc)
crossings: $(VENV)/.stamp layout cosim
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/pipvane_crossings.toml $$0 --corner $$1 \
	      --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1: FAILED"'
	@failed=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  grep -h "^$$bench $$corner:\|^row .*missed" build/crossings/$$bench.$$corner.log || failed=1; \
	  grep -q "^row .*missed\|^row .*not measured" build/crossings/$$bench.$$corner.log && failed=1; \
	done; done; exit $$failed

# the tables of doc/crossings.rst, from the logs that make crossings and make mismatch leave
crossing-tables: $(VENV)/.stamp
	$(VENV)/bin/python doc/crossing_tables.py crossings build/crossings doc
	$(VENV)/bin/python doc/crossing_tables.py mismatch build/mismatch doc

# small-signal benches over 16 fixed mismatch seeds at three corners, outside CI; results in doc/crossings.rst
MISMATCH_BENCHES := ac loop_dm loop_cm noise rejection
MISMATCH_CORNERS := tt,ss_cold,ff_hot
mismatch: $(VENV)/.stamp layout
	@mkdir -p build/mismatch
	@failed=0; for bench in $(MISMATCH_BENCHES); do \
	  signoff sim crossings/pipvane_crossings.toml $$bench --corner $(MISMATCH_CORNERS) --samples 16 -j $(JOBS) \
	    --out build/mismatch/$$bench > build/mismatch/$$bench.log 2>&1 \
	    || { echo "$$bench: FAILED, see build/mismatch/$$bench.log"; failed=1; }; \
	  grep -h "^$$bench " build/mismatch/$$bench.log; \
	done; exit $$failed

# the macro in a plain chip-level deck over 16 fixed mismatch seeds, on the schematic and the extracted
# core, outside CI; results in doc/datasheet.rst. CHIP_DECK_BENCHES=chip_deck_plain runs the deck with gmin alone
CHIP_DECK_BENCHES ?= chip_deck
CHIP_DECK_CORNERS := tt,ss_cold,ff_hot
CHIP_DECK_SAMPLES := 16
chip-deck: layout
	@mkdir -p build/chip_deck
	@failed=0; for bench in $(CHIP_DECK_BENCHES); do for view in schematic extracted; do \
	  out=build/chip_deck/$$bench.$$view; \
	  signoff sim crossings/chip_deck.toml $$bench --corner $(CHIP_DECK_CORNERS) --samples $(CHIP_DECK_SAMPLES) \
	    -j $(JOBS) $$(test $$view = schematic && echo --schematic) --out $$out > $$out.log 2>&1; \
	  echo "== $$bench, $$view"; \
	  python3 benches/chip_deck_tally.py $$out $$bench $(CHIP_DECK_CORNERS) $(CHIP_DECK_SAMPLES) || failed=1; \
	done; done; exit $$failed

clean:
	rm -rf build
