# stage model records, outside CI: transfer, residual under mismatch, noise against code

MODEL_CORNER ?= tt
MODEL_RUN := build/model/spec/model/$(MODEL_CORNER)

.PHONY: model-records

model-records:
	signoff sim signoff/agatrim.toml model --corner $(MODEL_CORNER) --out build/model
	$(PYTHON) model/records.py $(MODEL_RUN)/blocks.json --draws 1000 --seed 1 \
	  --stage $(MODEL_RUN)/command.log --plot doc/plots/range_code_$(MODEL_CORNER).png \
	  | tee build/model/records.txt
