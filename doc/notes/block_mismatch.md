# Block mismatch

Four block benches are run under mismatch at tt (and the comparator also at ss_cold) to check the block targets in Agatrim architecture, section "Blocks", that depend on matching. Each run is one sample with the kit's mismatch libraries (mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch), and a sample keeps its draw for the whole deck. The targets stand as rows of the block benches' configuration (benches/blocks/blocks.toml), which CI does not run.

| Row | Bench | Figure | Statistic | Limit |
|---|---|---|---|---|
| idac_dnl_mismatch | idac_dnl | dnl_lsb | every sample | ≤ 0.5 LSB |
| idac_inl_mismatch | idac_dnl | inl_lsb | every sample | ≤ 1 LSB |
| comparator_offset_3sigma | comparator_offset | offset_mv | mean ± 3σ, at tt and ss_cold | within ±1.5 mV |
| network_unit_sigma | network_match | unit_match_pct | σ | ≤ 0.3% |
| opamp_offset_sigma | opamp_offset | offset_mv | σ | ≤ 1.5 mV |

## Run

`make block-mismatch` calls

    signoff sim benches/blocks/blocks.toml idac_dnl comparator_offset network_match opamp_offset --corner tt,ss_cold --samples 16 --seed 0 --schematic -j 2 --out build/block_mismatch

Only the comparator's row stands at ss_cold. The other benches' ss_cold samples are printed but judged by no row.

`--seed 0` is signoff's fixed draw, in which sample N runs with ngspice's seed N, so the 16 samples are seeds 1 to 16 and repeat exactly from run to run. All 64 runs completed and none stopped. The figures below come from this run, on the schematics of commit da284b5, and the per-sample values were read from each run's log (build/block_mismatch/spec/BENCH/tt_sample_N/run.log). The corner and the number of samples can be changed with `make block-mismatch MISMATCH_CORNER=NAME SAMPLES=N`. The whole run takes about 5 minutes on two cores.

## Results

| Figure | Mean | σ | Worst sample | Judged value | Limit | Status |
|---|---|---|---|---|---|---|
| DNL (LSB) | 0.590 | 0.249 | 1.124 (sample 1) | 1.124 | ≤ 0.5 in every sample | missed, 10 of 16 over |
| INL (LSB) | 0.464 | 0.143 | 0.723 (sample 6) | 0.723 | ≤ 1 in every sample | met |
| Comparator offset (mV) | -0.31 | 2.90 | -7.5 (sample 4) | -9.02 and +8.40 | within ±9 at mean ± 3σ | missed by 0.02 mV |
| Comparator offset, loads at w=1u l=192u (mV) | | 2.76 | -7.5 | -8.60 and +7.97 | within ±9 at mean ± 3σ | met |
| Comparator offset with offset storage, tt (mV) | -0.031 | 0.212 | +0.496 (sample 12) | -0.67 and +0.61 | within ±1.5 at mean ± 3σ | met |
| Comparator offset with offset storage, ss_cold (mV) | -0.034 | 0.156 | +0.363 (sample 12) | -0.50 and +0.44 | within ±1.5 at mean ± 3σ | met |
| Comparator offset with offset storage and three strobe inverters, tt (mV) | 0.025 | 0.274 | -0.621 (sample 6) | -0.80 and +0.85 | within ±1.5 at mean ± 3σ | met |
| Comparator offset with offset storage and three strobe inverters, ss_cold (mV) | -0.004 | 0.199 | -0.488 (sample 6) | -0.60 and +0.59 | within ±1.5 at mean ± 3σ | met |
| Network unit match (%) | -0.125 | 0.273 | -0.562 (sample 16) | 0.273 | σ ≤ 0.3 | met |
| R1A against R_VI/17 (%) | -0.086 | 0.224 | -0.395 (sample 16) | | reported | |
| Op-amp offset (mV) | -0.320 | 1.006 | -2.589 (sample 3) | 1.006 | σ ≤ 1.5 | met |
| Op-amp offset, op-amp as drawn now (mV) | | 0.996 | -2.527 | 0.996 | σ ≤ 1.5 | met |

The op-amp offset is referred to its input by the noise gain of 9 at the gain-8 tap. The unit match is the difference of R1A and the first unit of R1B divided by √2. The comparator before offset storage was measured with a 1 mV staircase, which added about 0.29 mV rms to its spread. With offset storage its bench searches the threshold to 8 µV. The first two storage lines are the cell as it stands, run on 2026-12-26 with `signoff sim benches/blocks/blocks.toml comparator_offset --corner tt,ss_cold --samples 16 --seed 0 --schematic`; the two lines with three strobe inverters are the same bench on the cell before its strobe chain was shortened (doc/notes/comparator.md, section Design failures).

The second op-amp line is a rerun of opamp_offset alone on the op-amp as drawn now (every mirror family at 10 µm fingers, XMnb2 at l=3u), with the same seeds (`signoff sim benches/blocks/blocks.toml opamp_offset --corner tt --samples 16 --seed 0 --schematic -j 2 --out build/om16b`). The unit match repeats the σ of 0.273% from the network's own record, which was run on the same bench and seeds. The op-amp σ is higher than the 0.81 mV over 20 samples in the op-amp's own record. The difference was not traced.

## Misses

**DAC DNL.** The worst step is the MSB step, from code 127 to 128, in the two worst samples (1.124 LSB in sample 1 and 0.954 LSB in sample 6, read from a copy of their run decks that writes the DNL of every step). At tt without mismatch the same step gives 0.31 LSB, so the mismatch of the MSB leg against the rest of the ladder adds up to 0.8 LSB with units of w=20u l=4u. Every sample would stay under 0.5 LSB only if the spread of that step were cut several times over, which takes an order of magnitude more gate area in the ladder units, or a segmented or calibrated MSB. That is a redesign of the ladder and was not made. At the stage output 1 LSB is about 1.8 mV, so the worst sample's 1.12 LSB is about 2.0 mV against the 0.9 mV that the residual budget gives the DAC, and the budget total rises from 15.0 mV to about 16.1 mV against 20 mV.

Three ladders were run under the same 16 samples (`signoff sim benches/blocks/blocks.toml idac_dnl --corner tt --samples 16 --seed 0 --schematic -j 2`, on copies of the tree with only the units changed):

| Attempt | Units | DNL worst (LSB) | Samples over 0.5 LSB | σ (LSB) | INL worst (LSB) | Systematic DNL at tt |
|---|---|---|---|---|---|---|
| 1 | w=20u l=4u, the first ladder | 1.124 | 10 | 0.249 | 0.723 | 0.312 |
| 2 | w=40u l=8u, four times the area at the same W/L | 1.223 | 11 | 0.281 | 0.650 | 0.750 |
| 3 | w=19u l=4u, the ladder now, sized for the systematic DNL at ff_cold and ss_cold | 1.084 | 9 | 0.257 | 0.737 | 0.290 |
| 4 | w=20u l=4.5u, W/L 4.44 at 90 µm² | 1.111 | 8 | | 0.717 | 0.262 |
| 5 | w=18u l=4.25u, W/L 4.24 at 76.5 µm² | 1.127 | 8 | | 0.746 | 0.234 |
| 6 | w=12u l=6.4u, W/L 1.88 at 76.8 µm² | 1.785 | 16 | | 0.935 | 1.176 |

Attempts 4 to 6 took the other lever, current density: a lower W/L at the same or a larger area raises the units' overdrive, because the converter sinks a fixed Iref, and lowers the weight of their threshold mismatch. The spread of the MSB step fell as the kit's gm/Id predicts, but the MSB leg's systematic shortfall grew faster, so every attempt was worse than attempt 3 (doc/notes/idac.md, section Mismatch attempts on current density, runs in build/ladder_mm_4 to build/ladder_mm_6, on the cells of commit 7d87ba9). The worst sample is sample 6 in every attempt, on the short side, where the systematic shortfall and the mismatch add. The ladder keeps w=19u l=4u.

A larger unit halves the kit's threshold mismatch but moves the ladder off the geometry where its MSB and LSB legs divide alike, so its systematic DNL grows faster than the mismatch falls (doc/notes/idac.md, section Unit geometry). The target is out of reach with this MOS R-2R ladder after six recorded attempts, three on unit area and three on current density. A balanced MSB step at a longer channel needs a higher W/L and four to six times the area, and even then the estimate leaves about 0.8 LSB. It needs a segmented or calibrated MSB, which changes the ladder's topology, the SAR's decoding and the level shift, and was not made. The best figure is 1.084 LSB, attempt 3. At the stage output 1.08 LSB is about 1.9 mV against the 0.9 mV that the 5 mV residual budget gives the ladder, which takes the budget's sum from 4.6 to 5.6 mV.

**Comparator offset with offset storage.** The comparator now stores its preamplifier's offset at the preamplifier's outputs (doc/notes/comparator.md), and the target is 1.5 mV at 3σ at the stage output, the first line of the budget for a 5 mV residual. The last two comparator lines come from `signoff sim benches/blocks/blocks.toml comparator_offset --corner tt,ss_cold --samples 16 --seed 0 --schematic` on the cell of this revision, with the same seeds as the rest of the table. The first three comparator lines are of the comparator before offset storage, against the earlier ±9 mV target.

**Comparator offset (mended, before offset storage).** The second comparator line is a rerun of comparator_offset alone with the same seeds after the preamp loads were widened (doc/notes/comparator.md, `--out build/co16b`), and it meets the target. Before that mend, the lower end of mean - 3σ was -9.02 mV against -9 mV. The spread rests largely on sample 4 (-7.5 mV), and σ from 16 samples is uncertain by about 18%. The preamplifier's pair (w=16u l=1u) and its narrow rppd loads set most of the offset, because its gain of about 20 divides the latch's own.

## Not run

Mismatch was run at tt only, and the comparator also at ss_cold. The range mirror's ratio, the driver's source against sink and the trim path's range under mismatch were not run here.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| The comparator row was reported as not measured, a lone maximum met only by a negative value | the 3σ statistic judges mean - 3σ and mean + 3σ, and the row had only `max = 9`, so the lower end (-9.02 mV) passed by its sign alone | `min = -9` added, so both ends are held to the ±9 mV target |
| DAC DNL 1.12 LSB at the MSB step in the worst sample | mismatch of the MSB leg against the rest of the ladder, units of 80 µm² | five other ladders tried (above), 1.08 LSB at best, listed |
| Comparator offset at mean - 3σ of -9.02 mV | mismatch of the preamplifier pair and of its narrow rppd loads (w=0.5u) | loads at w=1u l=192u, -8.60 mV |
