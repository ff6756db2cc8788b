# stage model records, outside CI: transfer, residual with decision noise, noise against code

MODEL_CORNERS ?= tt ss_hot
MODEL_VIEW    ?=

.PHONY: model-records

# Each corner runs the model bench, the decision noise deck on that run's kit set-up and cells,
# and the records with the deck's rms. A failed corner fails the target after the other corners
# have run. The plot's title names the drawn core, so it is drawn at tt with the default view only.
model-records:
	@mkdir -p build/model; set -o pipefail; status=0; \
	for corner in $(MODEL_CORNERS); do \
	  out=build/model/$$corner; run=$$out/spec/model/$$corner; \
	  plot=""; \
	  if [ -z "$(MODEL_VIEW)" ] && [ $$corner = tt ]; then \
	    plot="--stage $$run/command.log --plot doc/plots/range_code_tt.png"; \
	  fi; \
	  echo "== model records at $$corner"; \
	  signoff sim signoff/agatrim.toml model --corner $$corner $(MODEL_VIEW) --out $$out \
	  && $(PYTHON) model/records.py noise-deck $$run $$out/decision_noise \
	     | tee $$out/decision_noise.txt \
	  && rms=$$(awk '$$1 == "decision_noise_mv" {print $$3}' $$out/decision_noise.txt) \
	  && $(PYTHON) model/records.py record $$run/blocks.json --decision-noise-mv "$$rms" \
	       --draws 1000 --seed 1 $$plot | tee $$out/records.txt \
	  || { echo "== model records at $$corner failed"; status=1; }; \
	done; \
	exit $$status
