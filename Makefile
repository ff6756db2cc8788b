SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup trim test pytest signoff pending clean

all: trim

include mk/logic.mk

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# main job: one trim at the typical corner, under sign-off's own set-up
trim: sar-lib
	signoff sim signoff/agatrim.toml trim --corner tt --out build/trim

test: setup sar-lib pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests/python

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
