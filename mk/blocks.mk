# block benches at the crossings of the ranges and under mismatch, outside CI

BLOCKS          := benches/blocks/blocks.toml
CROSSINGS       ?= ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
SHORTEST        := opamp_loop network_beta converter_dc idac_dnl trimpath_range comparator_decide level_shift_delay
MISMATCH        := idac_dnl comparator_offset network_match opamp_offset converter_copy
MISMATCH_CORNER ?= tt,ss_cold
SAMPLES         ?= 16
SEED            ?= 0

empty :=
space := $(empty) $(empty)

.PHONY: crossings block-mismatch

# signoff sim exits 1 both for a run that stopped and for a missed row, so the log is read to
# tell them apart. A bench line that does not open with a figure is a run that stopped, and a
# figure shown as none was lost by some run.
define sim_verdict
log=$(2); benches='$(subst $(space),|,$(3))'; \
lines=$$(grep -E "^($$benches) " $$log | sed 's/^[^:]*: //'); \
runs=$$(printf '%s\n' "$$lines" | grep -c .); \
stopped=$$(printf '%s\n' "$$lines" | grep -vE '^[A-Za-z0-9_]+=' | grep -c .); \
lost=$$(printf '%s\n' "$$lines" | grep -cE '=none'); \
missed=$$(grep -E '^row [a-z0-9_]+, (missed|not measured)' $$log | sed 's/^row \([a-z0-9_]*\),.*/\1/' | paste -sd ' '); \
echo "== $(1): $$runs bench lines, $$stopped stopped, $$lost with lost figures, rows missed: $${missed:-none} (log $$log)"; \
if [ $$status -gt 1 ] || [ $$stopped -gt 0 ] || [ $$lost -gt 0 ] || [ $$runs -eq 0 ]; then \
  echo "== $(1): FAILED, a run crashed or signoff stopped (exit $$status)"; exit 1; \
fi; \
echo "== $(1): every run completed"
endef

crossings:
	@mkdir -p build; set -o pipefail; \
	signoff sim $(BLOCKS) $(SHORTEST) --corner $(CROSSINGS) --samples 0 --schematic -j 2 \
	  --out build/crossings 2>&1 | tee build/crossings.log; status=$$?; \
	$(call sim_verdict,crossings,build/crossings.log,$(SHORTEST))

block-mismatch:
	@mkdir -p build; set -o pipefail; \
	signoff sim $(BLOCKS) $(MISMATCH) --corner $(MISMATCH_CORNER) --samples $(SAMPLES) --seed $(SEED) \
	  --schematic -j 2 --out build/block_mismatch 2>&1 | tee build/block_mismatch.log; status=$$?; \
	$(call sim_verdict,block-mismatch,build/block_mismatch.log,$(MISMATCH))
