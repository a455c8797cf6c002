PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all sim test check pending clean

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

clean:
	rm -rf build
