# Block benches outside CI: the crossings of the ranges and block mismatch

CROSSINGS := ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives
SHORTEST  := opamp_loop network_beta converter_dc idac_dnl trimpath_range comparator_decide level_shift_delay
MISMATCH  := idac_dnl comparator_offset network_match opamp_offset

.PHONY: crossings block-mismatch

crossings:
	signoff sim benches/blocks/blocks.toml $(SHORTEST) --corner $(CROSSINGS) --schematic -j 2 --out build/crossings

block-mismatch:
	signoff sim benches/blocks/blocks.toml $(MISMATCH) --corner tt --samples 16 --schematic -j 2 --out build/block_mismatch
