# trims under fresh mismatch draws at the locked corners and the crossings, outside CI

ROBUSTNESS         := benches/robustness.toml
ROBUSTNESS_CORNERS ?= tt,ss_hot,ss_cold,ff_cold,ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
ROBUSTNESS_SAMPLES ?= 8
ROBUSTNESS_SEED    ?= 7
ROBUSTNESS_JOBS    ?= 2
ROBUSTNESS_RUNS    := build/robustness/spec/trim

.PHONY: robustness

# signoff prints one line a corner with the samples as ranges, so each run is judged on its own
# log: a run with no residual_mv stopped, and a stopped run fails the target, never a skipped sample
robustness: sar-lib layout
	@mkdir -p build; set -o pipefail; \
	signoff sim $(ROBUSTNESS) trim --corner $(ROBUSTNESS_CORNERS) --samples $(ROBUSTNESS_SAMPLES) \
	  --seed $(ROBUSTNESS_SEED) -j $(ROBUSTNESS_JOBS) --out build/robustness 2>&1 | tee build/robustness.log; \
	status=$$?; \
	expected=$$(( $$(echo $(ROBUSTNESS_CORNERS) | tr ',' '\n' | grep -c .) * $(ROBUSTNESS_SAMPLES) )); \
	runs=0; finished=0; stopped=""; worst=none; \
	for log in $(ROBUSTNESS_RUNS)/*/run.log; do \
	  [ -f "$$log" ] || continue; runs=$$((runs + 1)); \
	  value=$$(grep -E '^residual_mv = ' "$$log" | tail -1 | awk '{print $$3}'); \
	  if [ -z "$$value" ]; then stopped="$$stopped $$(basename $$(dirname $$log))"; continue; fi; \
	  finished=$$((finished + 1)); \
	  worst=$$(printf '%s\n%s\n' "$$worst" "$$value" | grep -v none | sort -g | tail -1); \
	done; \
	echo "== robustness: $$finished of $$expected runs finished, worst residual $$worst mV, stopped:$${stopped:- none} (signoff exit $$status, log build/robustness.log)"; \
	grep -E '^row robust_residual' build/robustness.log | sed 's/^/== /'; \
	if [ $$status -gt 1 ] || [ $$finished -ne $$expected ] || [ $$runs -ne $$expected ]; then \
	  echo "== robustness: FAILED"; exit 1; \
	fi; \
	echo "== robustness: every run finished"
