# Block benches at the crossings of the ranges

The stage's corners pair the slow process with 3.0 V and the fast process with cold and 3.6 V, and the passives follow the process. The crossings below break those pairings, so that each block is also seen with the supply, the temperature or the passives on the side the stage's corners leave out. They are defined in benches/crossings.toml, which the block benches' configuration (benches/blocks/blocks.toml) and the trims of `make robustness` (benches/robustness.toml) include beside the stage's cells and corners. Neither is run in CI.

| Corner | Process | Temperature (C) | AVDD (V) | dvdd (V) | rppd, cap_cmim |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 | 3.6 | 1.08 | wcs |
| ff_hot_low | ff | 125 | 3.0 | 1.32 | bcs |
| ss_hot_fast_passives | ss | 125 | 3.0 | 1.08 | bcs |
| ff_cold_slow_passives | ff | -40 | 3.6 | 1.32 | wcs |

## Run

Each block's shortest bench was run once at every crossing with `make crossings`, which calls

    signoff sim benches/blocks/blocks.toml opamp_loop network_beta converter_dc idac_dnl trimpath_range comparator_decide level_shift_delay --corner ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic -j 2 --out build/crossings

`--samples 0` leaves out the mismatch rows of the configuration, so idac_dnl runs once without mismatch. All 28 runs completed, none stopped and no figure was lost. Every figure in the tables comes from this run, on the schematics of commit da284b5 without mismatch (the op-amp table excepted, see below). The target column gives the block target in Agatrim architecture, section "Blocks", or the stage row a figure is judged against.

## Op-amp (opamp_loop)

The op-amp figures below are from a rerun of the same bench on the op-amp as drawn now (every mirror family at 10 µm fingers, XMnb2 at l=3u), `signoff sim benches/blocks/blocks.toml opamp_loop --corner ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic -j 2 --out build/ol_cross2`, on its schematic.

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| dc_gain_db | 99.2 | 81.1 | 90.4 | 99.9 | ≥ 80 dB (block) | met |
| gbw_mhz | 44.3 | 41.3 | 39.0 | 47.1 | ≥ 25 MHz at ss_hot (block) | met |
| fc_dm_mhz | 5.23 | 4.38 | 4.18 | 5.49 | reported | |
| fc_cm_mhz | 1.83 | 1.68 | 1.60 | 1.92 | ≤ fc_dm_mhz (block) | met |
| pm_dm_deg | 89.1 | 77.6 | 77.2 | 89.0 | ≥ 55° (row pm_dm) | met |
| pm_cm_deg | 82.4 | 81.3 | 81.7 | 81.9 | ≥ 55° (row pm_cm) | met |
| gm_dm_db | 26.7 | 27.1 | 26.8 | 27.5 | reported | |
| gm_cm_db | 29.5 | 27.7 | 28.0 | 29.3 | reported | |

The lowest DC gain is at ff_hot_low, where the NMOS cascode has the least headroom. With the vbnc diode at l=4u it fell to 75.8 dB there, which is why l=3u was kept (doc/notes/opamp.md). At the two wcs corners the schematic feedback factor at 5 MHz rises above its DC value (see the network below), which moves the differential crossover up to 5.5 MHz and raises its phase margin.

## Network (network_beta)

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| phase_5m_deg | +11.45 | +1.41 | +0.57 | +11.69 | within ±10° at gain 8 (block) | missed at ss_cold_high and ff_cold_slow_passives |
| phase_3m_deg | +6.81 | -1.58 | -2.13 | +6.96 | reported | |
| beta_dc | 0.11116 | 0.11117 | 0.11117 | 0.11116 | reported | |
| gain8_ideal | 7.9957 | 7.9948 | 7.9948 | 7.9957 | reported | |

The phase follows the passives and hardly the MOS corner. The miss is a property of the schematic, not of the crossings. The same schematic bench gives +10.99° at ss_cold, +9.97° at ss_hot, +6.87° at tt and +2.35° at ff_cold (`signoff sim benches/blocks/blocks.toml network_beta idac_dnl --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 2 --out build/h_cross_ref`). The capacitors across the halves of Rb were set on the extracted array, whose drawn units add about 20% of capacitance along Rb that the schematic lacks, so the schematic is overcompensated at the wcs corners.

The drawn array was also run at the crossings, outside the record, by network_lead on the extracted network through a scratch configuration that includes the network's own configuration and adds the four crossing corners (`signoff sim CONFIG network_lead --corner ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives,ss_cold -j 2 --out build/h_cross_net`). It gives +5.56° (ss_cold_high), -6.46° (ff_hot_low), -7.32° (ss_hot_fast_passives) and +5.80° (ff_cold_slow_passives) at 5 MHz, and +5.08° at ss_cold, which agrees with the network's own record. The network row is judged on the drawn array, so it holds at the crossings, and the schematic figures stay in the table above as a listed miss.

## Converter (converter_dc)

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| iref_ua | 21.63 | 25.63 | 25.61 | 21.64 | reported | |
| iref_err_pct | +0.083 | +0.013 | -0.058 | +0.151 | within ±0.5% (block) | met |
| iref_copy_err_pct | -0.497 | +0.004 | -0.313 | -0.124 | reported | |
| i_total_ua | 68.1 | 80.2 | 79.9 | 68.5 | ≤ 90 µA with copies (block) | met |
| avdd_minus_vb (V) | 1.470 | 1.487 | 1.628 | 1.338 | reported | |

Iref follows the rppd corner (wcs gives 21.6 µA, bcs 25.6 µA). The ladder copy runs at a fixed 0.7 V drain in this bench and is not the regulated current, so its error carries no block target. It is smaller at ss_cold_high than the -0.68% recorded at ss_cold.

## Current DAC (idac_dnl)

The ladder units were resized from w=20u l=4u to w=19u l=4u after this run (doc/notes/idac.md, section Unit geometry). The table gives both, the new ladder from `signoff sim benches/blocks/blocks.toml idac_dnl trimpath_range --corner ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic -j 2 --out build/cross_idac` on the cells of this change.

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| dnl_lsb, w=20u l=4u | 0.387 | 0.189 | 0.160 | 0.502 | ≤ 0.5 LSB under mismatch (block) | missed at ff_cold_slow_passives |
| dnl_lsb, w=19u l=4u | 0.369 | 0.179 | 0.186 | 0.470 | same | met without mismatch |
| inl_lsb, w=19u l=4u | 0.326 | 0.212 | 0.195 | 0.353 | ≤ 1 LSB under mismatch (block) | met |
| i_full_ua, w=19u l=4u | 23.413 | 23.410 | 23.409 | 23.413 | reported | |
| full_err_pct, w=19u l=4u | 0.019 | 0.006 | 0.005 | 0.022 | reported | |
| v_iref (V), w=19u l=4u | 0.879 | 0.493 | 0.547 | 0.815 | reported | |

The bench takes Iref from an ideal sink and has no resistor, so only the MOS corner and the supply bear on it. With w=20u l=4u the DNL at ff_cold_slow_passives was exactly the figure at ff_cold (0.502 LSB), with the worst steps into codes 192 and 64, so bit 6 carried about half an LSB too little, while at ss_cold the MSB step into code 128 was the worst. The ladder's division error thus changes sign across the MOS corners, and w=19u l=4u balances the two ends at 0.470 LSB (ff_cold) and 0.474 LSB (ss_cold). These figures are systematic. Under mismatch the target is still missed at tt (Block mismatch).

## Trim path (trimpath_range, mirror and driver)

The rows range_pos_mv, mirror_ratio_err_pct and v_mirror_in are from a rerun with the ladder at w=19u l=4u and the mirror's main devices at w=8u l=4u (`--out build/cross_tp`). The other rows are from the first run.

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| range_pos_mv | 14.173 | 14.063 | 14.048 | 14.202 | 13.3 to 14.7 mV (row range_pos) | met |
| range_neg_mv | 14.175 | 14.070 | 14.053 | 14.204 | 13.3 to 14.7 mV (row range_neg) | met |
| mirror_ratio_err_pct | 0.0007 | 0.0020 | 0.0009 | 0.0010 | within 1% (mirror) | met |
| v_mirror_in (V) | 2.578 | 2.174 | 2.062 | 2.690 | keeps the legs saturated at 3.0 V (mirror) | met |
| v_leg7_drain (V) | 2.401 | 2.045 | 1.922 | 2.532 | above v_ladder_gate | met |
| v_ladder_gate (V) | 2.096 | 1.450 | 1.636 | 1.895 | reported | |
| src_sink_mismatch_pct | 0.043 | 0.035 | 0.017 | 0.058 | within 2% (driver) | met |
| rout_src_mohm | 2062 | 437 | 481 | 1256 | ≥ 10 MΩ (driver) | met |
| rout_snk_mohm | 8173 | 11336 | 12752 | 8316 | ≥ 10 MΩ (driver) | met |
| i_zero_na | 0.0058 | 0.161 | 0.104 | 0.0062 | ≤ 0.25 LSB, about 2.3 nA (driver) | met |
| i_supply_ua | 75.5 | 88.0 | 87.7 | 75.9 | reported | |

The lowest leg margin is at ss_hot_fast_passives, where the large Iref of bcs rppd meets the slow process at 3.0 V and the MSB leg drain sits 0.29 V above the ladder gate.

## Comparator (comparator_decide)

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| decide_ns | 3.50 | 3.76 | 4.02 | 3.33 | 1 LSB decided in 200 ns (block) | met |
| decide_neg_ns | 3.27 | 3.44 | 3.58 | 3.17 | 1 LSB decided in 200 ns (block) | met |
| q_pos (V) | 3.6 | 3.0 | 3.0 | 3.6 | AVDD, the right decision | met |
| q_neg (V) | 0.0 | 0.0 | 0.0 | 0.0 | 0 V, the right decision | met |
| kick_mv | 0.81 | 0.59 | 0.54 | 0.94 | ≤ 1 mV (block) | met |
| kick_mv, loads at w=1u l=192u | 0.62 | 0.47 | 0.42 | 0.73 | ≤ 1 mV (block) | met |
| i_ua | 54.9 | 55.0 | 54.6 | 55.3 | reported | |

Kickback is highest with the fast process and cold, as at ff_cold. The last kick line is a rerun at the crossings after the preamp loads were widened for offset (doc/notes/comparator.md), `signoff sim benches/blocks/blocks.toml comparator_decide --corner ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic`, in which the decision times stayed within 0.01 ns of the table. The supply current is the whole cell at idle and stands against the 40 µA that the current budget gives the preamp, as it does at tt.

## Level shift (level_shift_delay)

| Figure | ss_cold_high | ff_hot_low | ss_hot_fast_passives | ff_cold_slow_passives | Target | Status |
|---|---|---|---|---|---|---|
| up_delay_ns | 4.17 | 4.70 | 6.28 | 2.90 | ≤ 50 ns (block) | met |
| down_delay_ns | 0.89 | 0.70 | 0.91 | 0.73 | ≤ 50 ns (block) | met |
| static_avdd_na | 0.89 | 21.6 | 2.47 | 0.98 | no static current (block) | met, leakage only |
| static_dvdd_na | 0.06 | 68.9 | 1.70 | 0.76 | no static current (block) | met, leakage only |

The static currents are leakage of the whole cell and are highest with the fast process at 125 C, close to the 21 nA and 54 nA recorded at ff_hot.

## Trims under fresh mismatch draws

Until the shared reference was added, `make robustness` ran only the stage's trim bench under mismatch with seed 7, which CI does not use, at the four locked corners and the four crossings above (section "Stage benches that ramp the supply" gives the target that replaced it):

    signoff sim benches/robustness.toml trim --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 8 --seed 7 -j 2 --out build/robustness

benches/robustness.toml includes the stage's cells, drawn layouts and simulator options (benches/stage.toml), the locked corners and the crossings, and holds one row on the residual. The op-amp, network and driver are extracted, the other cells are schematics. The target judges each of the 64 runs on its own log, since signoff prints one line a corner with the samples as ranges: a run with no residual is a stopped run, and a stopped run fails the target. Run with ROBUSTNESS_JOBS=4 on the cells and trim bench that were committed as a882f77 (gear, reltol=5e-4, chgtol at its default, trtol 1), all 64 runs finished and the worst residual was 9.06 mV at ss_hot_fast_passives sample 5, against the 20 mV of the row:

| Corner | Residual of samples 1 to 8 (mV) |
|---|---|
| tt | 2.47, 0.895, 0.180, 1.31, 7.15, 2.89, 4.98, 2.75 |
| ss_hot | 1.45, 1.38, 1.38, 1.46, 8.42, 4.27, 3.68, 2.99 |
| ss_cold | 0.718, 1.37, 0.0074, 0.665, 6.41, 3.97, 3.57, 1.46 |
| ff_cold | 2.40, 0.662, 0.535, 2.18, 7.85, 3.22, 5.13, 2.22 |
| ss_cold_high | 1.63, 1.13, 0.267, 0.935, 7.84, 3.14, 4.48, 2.47 |
| ff_hot_low | 1.99, 1.22, 0.274, 1.15, 8.66, 2.37, 4.23, 2.64 |
| ss_hot_fast_passives | 2.15, 1.49, 1.36, 1.25, 9.06, 3.23, 3.86, 2.87 |
| ff_cold_slow_passives | 1.70, 0.885, 0.528, 2.30, 7.43, 4.14, 4.83, 2.22 |

The same target on copies of the tree with `set xtrtol=3` and `set xtrtol=2` in the trim bench stopped 4 of 64 runs and moved one code, and neither was kept (doc/notes/stage.md, section "The nan stop"). The same seed draws the same mismatch at every corner, so sample 5 is the largest residual at each; 64 draws do not bound the rate of stops below about 1 in 20.

With the comparator with offset storage, `make robustness ROBUSTNESS_SEED=13 ROBUSTNESS_JOBS=8` (2026-12-26, seed 13, which CI does not use and no earlier run here used for the trim) ran on the cells as they stand, after the strobe fix of doc/notes/comparator.md (section Design failures, "Trims stopped at the strobe at ss_cold"). All 64 runs finished, and the worst residual was 1.844 mV at ss_cold_high, sample 5 of that corner (signoff's sample 130005):

| Corner | Residual of samples 1 to 8 (mV) |
|---|---|
| tt | 1.36, 0.964, 0.418, 1.20, 0.626, 1.24, 0.0993, 1.08 |
| ss_hot | 1.24, 1.07, 1.04, 1.03, 0.831, 1.01, 1.11, 1.22 |
| ss_cold | 0.490, 0.969, 0.778, 1.25, 1.20, 1.32, 0.945, 0.194 |
| ff_cold | 0.978, 0.356, 1.23, 0.123, 1.52, 1.79, 0.230, 1.24 |
| ss_cold_high | 0.622, 1.41, 1.40, 0.401, 1.84, 0.541, 0.562, 1.83 |
| ff_hot_low | 1.48, 0.340, 0.829, 0.828, 0.535, 0.837, 1.05, 0.959 |
| ss_hot_fast_passives | 0.944, 0.289, 1.04, 0.173, 0.522, 1.58, 0.402, 1.15 |
| ff_cold_slow_passives | 1.13, 1.15, 1.34, 0.345, 1.76, 1.38, 1.14, 1.59 |

Every one of the 64 is within the 5 mV of residual_margin, although the row's limit here is the 20 mV of the specification. Seed 7 was not rerun on this comparator. Together with CI's 44 trims, which all finished on the same cells (doc/notes/stage.md, section "Offset storage in the trim"), 108 trims ran without a stop, where each of the two versions of the cell before the fix had stopped 1 of CI's 44.

The other stage benches, whose netlists hold the same comparator, ran on fresh draws too: `signoff sim signoff/agatrim.toml powerup startup stability thd range --corner ss_cold,ff_cold --samples 2 --seed 17 -j 4 --out build/fresh17` (2026-12-26, seed 17, not used before). 16 of the 20 mismatch runs finished, and 4 stopped with "timestep too small, trouble with node avdd":

| Bench | ss_cold | ff_cold | Where the stops fell |
|---|---|---|---|
| power-up (two DVDD cases) | 4 of 4 finished | 4 of 4 finished | |
| start-up | 2 of 2 finished | 2 of 2 finished | |
| stability | 2 of 2 finished | 1 of 2 finished | sample 1 at 3.28 µs, in the 20 µs supply ramp |
| THD | 2 of 2 finished | 0 of 2 finished | both at 1.76 µs, in the 2 µs supply ramp |
| range | 1 of 2 finished | 2 of 2 finished | sample 2 at 10.00006 µs, on the first code step |

The stability stop is the stall that the stability bench already had on fresh draws at ff_cold, 3.3 to 3.8 µs into its ramp, on about half of them. Copies of the four stopped run decks (one thread) with the comparator before offset storage put back finished the range and stability runs and THD sample 2, and stopped THD sample 1 at ff_cold. Those copies are not the same draws, because the kit draws mismatch device by device and the comparator before storage has fewer devices, so this hints at, but does not show, a higher rate of stops with the new comparator. The start-up runs also gave an output common-mode error of 71.7 mV at ss_cold sample 2 and 39.8 mV at sample 1, against the 50 mV of the start-up row, which CI judges without mismatch. Nothing here was mended: the stops stay in signoff/pending (fresh_stops), with the start-up figure.

After the power-down devices and the strobe cap (the cells of 18104a7) the same benches ran on seed 43, not used before: `signoff sim signoff/agatrim.toml stability startup powerup thd range --corner ss_cold,ff_cold --samples 2 --seed 43 -j 3` (2026-12-26). 17 of the 20 mismatch runs finished, and 3 stopped with "timestep too small, trouble with node avdd", at the places met with seed 17:

| Bench | ss_cold | ff_cold | Where the stops fell |
|---|---|---|---|
| power-up (DVDD 20 µs late) | 2 of 2 finished | 2 of 2 finished | |
| start-up | 2 of 2 finished | 2 of 2 finished | |
| stability | 2 of 2 finished | 1 of 2 finished | sample 1 at 13.95 µs, in the 20 µs supply ramp |
| THD | 2 of 2 finished | 0 of 2 finished | both at 1.76 µs, in the 2 µs supply ramp |
| range | 2 of 2 finished | 2 of 2 finished | |

The start-up output common-mode error reached 59.9 mV at ss_cold sample 2 (28.3 mV at sample 1), and the power-up bench's 49.2 mV at ss_cold sample 1, against the 50 mV of those rows, which CI judges without mismatch. `make robustness ROBUSTNESS_SEED=43 ROBUSTNESS_CORNERS=ss_cold,ff_cold ROBUSTNESS_SAMPLES=6 ROBUSTNESS_JOBS=4` on the same cells finished 12 of 12 trims, worst residual 2.26 mV at ss_cold sample 6. The wake and reload benches' fresh draws are in doc/notes/stage.md, section "Power-down and code load".

## Misses

| Bench | Figure | Corner | Value | Target | Cause | Action |
|---|---|---|---|---|---|---|
| network_beta | phase_5m_deg | ss_cold_high | +11.45° | ±10° | schematic lacks the drawn array's capacitance along Rb, and the compensation was set on the extracted array | listed, the drawn array gives +5.56° |
| network_beta | phase_5m_deg | ff_cold_slow_passives | +11.69° | ±10° | as above | listed, the drawn array gives +5.80° |

## Stage benches that ramp the supply

`make robustness` now runs every stage bench that ramps its supply (trim, stability, start-up, power-up, wake, reload, THD and the two-stage cascade_range and cascade_trim) under fresh mismatch seeds at the coldest corners, ss_cold and ff_cold. ROBUSTNESS_SEEDS lists the seeds (71 and 73 by default), ROBUSTNESS_SAMPLES the samples a corner (2, and ROBUSTNESS_TRIM_SAMPLES 4 for the trim), ROBUSTNESS_BENCHES a subset, and ROBUSTNESS_JOBS the runs at a time for each seed, the seeds running side by side. Each bench and seed is one `signoff sim benches/robustness.toml BENCH` into build/robustness/seedN/BENCH, whose old runs are removed first. tools/robustness_record.py then judges every run folder on its own log: a run stopped when its log shows an aborted analysis or lacks a finite figure, because the decks go on after a failed transient and print what their variables held (the wake bench printed wake_err_mv = 0 after a stop). It expects exactly the folders that the corners, samples and `at` values of each row give, and fails on a missing or an extra one, on a signoff exit above 1 and on a missing deck. A missed row is printed but is not a stop. The record goes to build/robustness/record.txt, one line a bench and seed with the stop count and the worst figure of each row, and the target fails if any run stopped. The old trim-only target counted a run as finished when its log printed a residual; the 12 trim logs of seed 43 still in build/robustness were read again with the new rule and none shows an aborted analysis, and the logs of the earlier seeds are gone.

The record of seeds 71 and 73 on the decks of 717ce0b is in doc/notes/stage.md, section "Shared reference and fresh draws": 96 of 96 runs finished, after the wake, start-up and two-stage decks had been mended on stops met with these same seeds.

## Not run

Only each block's shortest bench was run. The op-amp's operating point and output pole (opamp_op), the converter's loop and start-up, the trim path's settling (trimpath_step), the comparator's offset and the level shift's power-up and burst benches were not run at the crossings, and no stage bench was run there. The ladder and the mirror were changed after this run, and the stage benches of CI ran on the changed cells.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| The first cut of the crossings target ran idac_dnl as 16 mismatch samples at each crossing (38 of 64 DNL values over 0.5 LSB) and never without mismatch, and took 12 minutes | `--corner` replaces the corners of every row, so the DAC's mismatch rows, meant for tt, were run at the crossings | `--samples 0` in the target leaves the rows with samples out and runs idac_dnl once a corner |
| The first cut exited 1 for a missed row just as for a run that stopped | `signoff sim` returns 1 in both cases | the target reads the printed log and fails only when a bench line carries no figures, a figure is lost or signoff itself stops |
| network_beta phase at 5 MHz over 10° at the two wcs crossings | schematic against the extracted array, see above | none in the cell, since the drawn array meets |
| The first cut of `make robustness` reported 8 bench lines, no stopped run and a worst residual of "1.3805..8.4166" after 64 runs | signoff prints one line a corner for a mismatch run, with each figure as a range over the samples, so counting lines counts corners and a stopped sample would not show | the target reads each run's own log, counts the runs with a residual against corners times samples, and prints the row's own line |
| idac DNL 0.502 LSB at ff_cold_slow_passives and ff_cold | bit-6 weight at the ff MOS corner | ladder units at w=19u l=4u, 0.470 LSB |
