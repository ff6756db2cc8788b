# the SAR through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners

NUM_CORES ?= 2

.PHONY: flow

flow:
	SIGNOFF_DIR= NUM_CORES=$(NUM_CORES) sh flow/run.sh
