# stage benches that ramp the supply, under fresh mismatch seeds at the coldest corners, outside CI

ROBUSTNESS              := benches/robustness.toml
ROBUSTNESS_FOLDER       := build/robustness
ROBUSTNESS_BENCHES      ?= trim stability startup powerup wake reload thd cascade_range cascade_trim
ROBUSTNESS_CORNERS      ?= ss_cold,ff_cold
ROBUSTNESS_SEEDS        ?= 71 73
ROBUSTNESS_SAMPLES      ?= 2
ROBUSTNESS_TRIM_SAMPLES ?= 4
ROBUSTNESS_JOBS         ?= 2

# the seeds run side by side, each with ROBUSTNESS_JOBS runs at a time

.PHONY: robustness


# old run folders are removed first, or a signoff that stops early would leave them to be counted
robustness: sar-lib layout
	$(if $(ROBUSTNESS_SEED),$(error ROBUSTNESS_SEED is no longer read, give the seeds as ROBUSTNESS_SEEDS))
	@mkdir -p $(ROBUSTNESS_FOLDER); set -o pipefail; \
	for seed in $(ROBUSTNESS_SEEDS); do \
	  for bench in $(ROBUSTNESS_BENCHES); do \
	    out=$(ROBUSTNESS_FOLDER)/seed$$seed/$$bench; samples=$(ROBUSTNESS_SAMPLES); \
	    if [ $$bench = trim ]; then samples=$(ROBUSTNESS_TRIM_SAMPLES); fi; \
	    rm -rf $$out $$out.log $$out.status; mkdir -p $$out; \
	    echo "== robustness: $$bench, seed $$seed"; \
	    signoff sim $(ROBUSTNESS) $$bench --corner $(ROBUSTNESS_CORNERS) --samples $$samples --seed $$seed \
	      -j $(ROBUSTNESS_JOBS) --out $$out > $$out.log 2>&1; \
	    echo $$? > $$out.status; \
	  done & \
	done; \
	wait; \
	$(PYTHON) tools/robustness_record.py $(ROBUSTNESS) $(ROBUSTNESS_FOLDER) "$(ROBUSTNESS_CORNERS)" "$(ROBUSTNESS_SEEDS)" \
	  "$(ROBUSTNESS_BENCHES)" $(ROBUSTNESS_SAMPLES) $(ROBUSTNESS_TRIM_SAMPLES) | tee $(ROBUSTNESS_FOLDER)/record.txt
