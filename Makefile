SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# drawn leaf cells, named rather than globbed so a shared module is never drawn as a cell
DRAWN := opamp network driver

.PHONY: all setup trim test pytest layout pictures kit-lvs signoff pending clean

all: trim

include mk/logic.mk
include mk/blocks.mk
include mk/model.mk
include mk/flow.mk
include mk/plots.mk
include mk/robustness.mk

setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest klayout

# main job: one trim at tt with the upstream stage at +4 mV, on the drawn cells, under sign-off's own set-up
trim: sar-lib layout
	signoff sim signoff/agatrim.toml trim --corner tt --samples 0 --at up_mv=4 -j 1 --out build/trim

test: setup sar-lib layout pytest signoff pending

# every drawn cell into build/gds, which sign-off reads
layout:
	@mkdir -p build/gds
	@for cell in $(DRAWN); do klayout -zz -r layout/$$cell.py || exit 1; done

# the committed pictures beside each drawing script
pictures: layout
	@for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r layout/picture.py || exit 1; done

# the kit's own klayout lvs, outside sign-off
kit-lvs: layout
	@status=0; for cell in $(DRAWN); do $(PYTHON) tools/kit_lvs.py $$cell || status=1; done; exit $$status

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
