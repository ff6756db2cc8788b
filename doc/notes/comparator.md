# Comparator

The comparator senses outp and outn of the stage and stores its own offset at the preamplifier's outputs. An hv NMOS preamplifier (w=32u l=1u ng=8 pair, 20 µA tail, 150 kΩ rppd loads, 0.94 pF of cap_cmim on each output) has a gain of about 22 and a time constant near 50 ns. Two 0.49 pF coupling capacitors carry its outputs pa and pb to the gates of a StrongARM latch (la and lb). Two inverters buffer the latch outputs into a NOR SR latch, which holds the bit until the SAR samples it on the next rising clock edge. q is 1 when inp (outp) is above inn (outn).

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | stage outputs outp and outn |
| clk, clkb | in | level-shifted cmpclk and its complement, at AVDD levels |
| q, qb | out | decision and complement, at AVDD levels |
| ibias | in | bias diode, about 5 µA sunk by the converter |
| pdh | in | power-down from the level shift, high in power-down |
| avdd, avss | supply | |

## Cycle

The SAR changes the code on the rising edge of cmpclk, and the cycle is split so that the stage and the preamplifier settle in separate phases.

| Phase | Time (4 µs period) | What happens |
|---|---|---|
| clk high | 0 to 2 µs | the stage settles on the new code. Both preamplifier inputs (gp and gn) sit on inn, and PMOS switches hold la and lb at vb (about 0.6 AVDD), so the coupling capacitors store the preamplifier's offset times its gain |
| clk falls | 2 µs | clkb opens the latch-side switches at once. The input switches move on ckd and ckdb, which the weak pull-up of an inverter into a 73 fF cap_cmim delays by about 20 ns, so gp leaves inn for inp only after la and lb float. The same inverter's pull-down is strong, so on the rising edge the input switches move at once with the latch-side switches, where their order does not matter |
| amplify | 2 µs to the strobe | the preamplifier amplifies outp - outn onto la and lb |
| strobe | 0.95 to 1.63 µs after the falling edge | an RC of rppd (690 kΩ) and cap_cmim (3 pF), started at the falling edge, crosses an inverter's threshold. The inverter's output carries about 25 fF, and a NOR of that output and clk makes the strobe, which carries about 25 fF too and fires the latch and sets the SR latch within about 1.3 ns |
| clk rises | 4 µs | the strobe falls with clk, the latch resets, and the SR latch keeps the bit for the SAR |

What the storage leaves is the mismatch of the latch-side switches' charge injection and the latch's own offset, both divided by the preamplifier's gain. The always-on pair of switches on inn gives gn the same series resistance that gp has.

The strobe's RC and the preamplifier's load are both rppd into cap_cmim, so the delay follows the preamplifier's time constant over the passive corners. The delay must be longer than four preamplifier time constants plus the time the input switches' kick takes to settle to 0.25 LSB (0.44 mV), and shorter than 1.9 µs so that q is set before the next rising edge.

## Bias

The ibias pin is a PMOS diode that the converter sinks about 5 µA from. A PMOS copy of twice its width feeds an NMOS diode, and the tail is twice that diode. vb comes from an rppd divider of about 1.5 MΩ with a 0.6 pF cap_cmim.

## Power-down

In power-down the converter's sink stops, so the bias diode carries nothing, and XMQ also pulls nbias to AVSS so that the preamplifier's tail is off for certain. The vb divider (about 2 µA) is opened at its top by XMV, a PMOS whose on-resistance of a few kΩ is nothing beside the divider's 600 kΩ. cmpclk rests high while the SAR is idle, so the latch is in reset and the SR latch holds the last decision. At ff, 3.6 V and 125 C the cell draws 6 nA in power-down, in a block deck outside the project with clk held high, and the whole stage's figure is the wake bench's (doc/notes/stage.md, section "Power-down and code load").

The SR latch has no preferred state at power-up. In a nominal deck whose comparator never runs and whose q and qb see identical loads, the simulator can leave it balanced halfway, with about 114 µA through each side. The stage benches do not meet this, because the decision nodes are not balanced there (the power-down current of the whole stage is 0.15 to 0.34 µA), and on silicon mismatch and noise settle it at once.

## Results

Figures from benches/blocks/comparator_decide.sp, schematic, no mismatch: a 250 kHz clock, +50 mV at the input and then -0.44, +0.44 and -0.44 mV (0.25 LSB), stepped at each rising edge, through 100 kΩ and 2 pF per side. The source stands for the closed-loop stage at gain 32, which returns a charge kick with its loop bandwidth rather than through its low DC resistance. Run as `signoff sim benches/blocks/blocks.toml comparator_decide --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic` on the cell as it stands (one strobe inverter with about 25 fF on its output, the asymmetric input-switch phase and 5 fF wire-load estimates on the latch and strobe nodes, section Design failures, "Trims stopped at the strobe at ss_cold"), 2026-12-26.

| Corner | Errors | Strobe (µs) | Preamp gain | 63% point (ns) | Kick peak (mV) | Kick settled (µs) | Kick at strobe (µV) | Early margin (µs) | Late margin (µs) | Idle current (µA) | q after strobe (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.253 | 21.8 | 51 | 0.79 | 0.053 | 3.4 | 1.00 | 0.65 | 37.3 | 0.69 |
| ss_hot | 0 | 1.629 | 19.0 | 75 | 0.65 | 0.013 | 0.6 | 1.31 | 0.27 | 36.7 | 1.28 |
| ss_cold | 0 | 1.463 | 24.7 | 65 | 0.64 | 0.025 | 1.5 | 1.18 | 0.44 | 36.6 | 0.83 |
| ff_cold | 0 | 0.950 | 23.6 | 36 | 0.91 | 0.081 | 13.5 | 0.73 | 0.95 | 37.9 | 0.40 |
| ss_cold_high | 0 | 1.429 | 25.6 | 48 | 0.86 | 0.096 | 2.3 | 1.14 | 0.47 | 37.2 | 0.59 |
| ff_hot_low | 0 | 1.087 | 17.2 | 54 | 0.70 | 0.008 | 4.6 | 0.86 | 0.81 | 37.3 | 0.96 |
| ss_hot_fast_passives | 0 | 1.100 | 16.7 | 59 | 0.62 | 0.009 | 4.1 | 0.86 | 0.80 | 37.1 | 1.34 |
| ff_cold_slow_passives | 0 | 1.408 | 26.3 | 45 | 0.97 | 0.095 | 2.7 | 1.13 | 0.49 | 37.4 | 0.29 |

The 63% point is the time from the input switches' edge to 63% of the preamplifier's output at the strobe, which bounds its time constant from above. The early margin is the strobe delay less four times that figure and less the time after which the kick stays under 0.44 mV. The late margin is 1.9 µs less the strobe delay. q after strobe is the time from the strobe's crossing of mid-supply to q's, 0.3 to 1.3 ns. The idle current is taken with clk high after a decision, as the comparator rests between trims, against the 40 µA of the architecture's budget.

Under mismatch, benches/blocks/comparator_offset.sp finds the input threshold by eleven single decisions of a binary search between -8 and +8 mV (8 µV resolution), each from the operating point with clk high and one falling edge. The source is 200 Ω and 2 pF per side. The threshold is referred to the stage output.

| Seed | Corner | σ (mV) | Least and greatest of 16 (mV) | Mean ± 3σ (mV) |
|---|---|---|---|---|
| 0 | tt | 0.212 | -0.387, +0.496 | -0.67, +0.61 |
| 0 | ss_cold | 0.156 | -0.340, +0.363 | -0.50, +0.44 |
| 5 | tt | 0.193 | -0.543, +0.121 | |
| 5 | ss_cold | 0.139 | -0.410, +0.137 | |
| 5 | ff_cold | 0.195 | -0.551, +0.152 | |
| 9 | tt | 0.175 | -0.355, +0.387 | |
| 9 | ss_cold | 0.137 | -0.340, +0.223 | |
| 9 | ff_cold | 0.173 | -0.332, +0.387 | |
| 17 | ss_cold | 0.228 | -0.402, +0.488 | |
| 17 | ff_cold | 0.272 | -0.535, +0.488 | |
| 0, one strobe inverter, no wire loads on the latch | tt | 0.285 | -0.660, +0.512 | -0.92, +0.79 |
| 0, one strobe inverter, no wire loads on the latch | ss_cold | 0.216 | -0.410, +0.410 | -0.70, +0.60 |
| 0, three strobe inverters | tt | 0.274 | -0.621, +0.387 | -0.80, +0.85 |
| 0, three strobe inverters | ss_cold | 0.199 | -0.488, +0.254 | -0.60, +0.59 |
| 5, three strobe inverters | tt | 0.295 | -0.512, +0.418 | |
| 5, three strobe inverters | ss_cold | 0.201 | -0.363, +0.230 | |
| 5, three strobe inverters | ff_cold | 0.292 | -0.543, +0.434 | |
| 9, three strobe inverters | tt | 0.229 | -0.371, +0.645 | |
| 9, three strobe inverters | ss_cold | 0.177 | -0.355, +0.426 | |
| 9, three strobe inverters | ff_cold | 0.225 | -0.340, +0.621 | |

The first two rows are the block target at tt and ss_cold on the cell as it stands, and the seed 5, 9 and 17 rows below them other draws on the same cell, run the same way with `--seed 5`, `--seed 9` (one thread) and `--seed 17` (2026-12-26). Seeds 5 and 9 had been run on the cell with three strobe inverters; seed 17 had not been used before, and all 32 of its runs finished (`signoff sim benches/blocks/blocks.toml comparator_offset --corner tt,ss_cold --samples 16 --seed 0 --schematic`, also `make block-mismatch`, 2026-12-26), against 1.5 mV at 3σ. The rows marked "three strobe inverters" were run the same way on the cell before the strobe chain lost its two sharpening inverters (section Design failures); seeds 5 and 9 are fresh draws. Before offset storage the same bench (a 1 mV staircase) gave σ of 2.76 mV at tt.

## Design failures

**Trims stopped at the strobe at ss_cold.** The clean-clone CI run of commit 5d2eb4e (2026-12-26, 8 cores) ended in SIGNOFF FAIL agatrim with 40 of 41 spec items: the trim at ss_cold with up_mv=-4 stopped at 15.45 µs with "Timestep too small", in its first decision, as the strobe's RC crossed the first inverter's threshold and the two sharpening inverters switched. A copy of the run deck, one ngspice thread, stopped at the same time. With 10 fF on the four strobe nodes it stopped instead at 16.004 µs, on the next rising clock edge while cmpclk came up through its bridge and kit buffer, so the stop is the runaway Newton iterate of the kit's PSP103 (doc/notes/stage.md, section "The nan stop"), which any change of the netlist moves. The first fix took out the two sharpening inverters and gave the input-switch phase a strong pull-down (XMI5, w=2u l=0.45u), and that copy finished (code 72, residual 0.393 mV). The 44 trims of CI's set (`signoff sim signoff/agatrim.toml trim --samples 8 -j 8`) then stopped once, at ss_cold sample 3, at 47.45 µs, again as the strobe's RC crossed the inverter's threshold. Cause: at ss_cold the inverter on the slow ramp swings its output across the supply within about one 20 ns step, into the NOR and the latch's tail, and those nodes had no capacitance but their devices', so the step's first iterate lands far from its solution and the unlimited model runs away. Fix: about 25 fF of cap_cmim on the inverter's output (XCDB) and 5 fF wire-load estimates on the latch, SR latch and strobe nodes, which a drawn cell has anyway. The copy of sample 3 then finished with code -85 and residual 0.707 mV, as did copies with only the wire loads or only the cap, and one with reltol=1e-4 instead, at 55,520 Newton iterations against 37,683. All 44 trims of CI's set then finished (doc/notes/stage.md, section "Offset storage in the trim"). `make robustness ROBUSTNESS_SEED=13`, 64 trims on fresh draws at the four locked and the four crossing corners, finished all 64 with a worst residual of 1.844 mV (doc/notes/crossings.md). The wire loads on the latch also lowered the offset under mismatch from 0.285 to 0.212 mV σ at tt (section Results); why was not traced.

**A trim stopped at the strobe again after the power-down devices.** The two-core clean-clone CI run of commit 61929db (2026-12-26), which added the power-down devices to the op-amp, converter, comparator and ladder, stopped the trim at ss_cold sample 5 at 31.47 µs with "Timestep too small", as the strobe fired in the eighth decision, and ended in SIGNOFF FAIL agatrim with 43 of 45 spec items. A copy of the run deck stopped at the same time. Copies with reltol=4e-4 or chgtol=1e-15 finished (code -43, residual 0.578 mV), but reltol=4e-4 on the whole bench then stopped ss_cold sample 1 at 23.45 µs, at the strobe of the sixth decision. Cause: the strobe node, a NOR output with a 5 fF wire-load estimate, still swung across the supply in about one step into the latch's tail, and any change of the netlist moves the runaway iterate from one draw to another. Fix: about 25 fF of cap_cmim on the strobe node (XCST), which turns the tail on over a few nanoseconds. Copies of both stopped decks with that cap finished, as did copies with the same cap on xa and xb, on sa and sb, or on q and qb instead. The cap on the strobe was kept because it acts where every stop of this kind has been met. With it, the 10 trims of CI's set at ss_cold and 6 fresh draws of seed 41 at ss_cold finished (`signoff sim signoff/agatrim.toml trim --corner ss_cold --samples 8` and `--samples 6 --seed 41`, 2026-12-26), and the block bench gave the same strobe times (0.950 to 1.630 µs), decision errors (0), kick (13.5 µV at most) and idle current (36.6 to 37.9 µA) at the four corners.

**Preamplifier gain of 10.** The first cut of the storage had a pair of w=8u l=1u ng=2 and 100 kΩ loads. Its gain was 10.1 at tt, and 16 samples at tt gave σ of 0.611 mV, 1.83 mV at 3σ against 1.5. Cause: at 10 µA a side the narrow pair ran in moderate inversion, near 10 of gm/Id, so the latch's offset was divided by too little. Fix: a pair four times as wide (gm/Id near weak inversion) and 150 kΩ loads, a 1.5 V drop. The gain rose to 21.7 and σ fell to 0.274 mV. The larger load stays well inside the amplify window, because the strobe's RC tracks it.

**Timestep too small in the offset search.** 2 of 32 runs at seed 0 and 4 of 48 at seed 5 stopped at 'timestep too small', at a falling clock edge or as the strobe's RC crossed the inverter's threshold. A single inverter on the slow ramp gave a strobe edge of about 7 ns. Two more inverters made the edge clean but 2 of 48 runs still stopped. Fix: trtol=1 in both comparator decks beside method=gear and reltol=1e-4. No run stopped after that in 96 fresh draws (seeds 5 and 9 at tt, ss_cold and ff_cold) and 32 at seed 0. Every run that stops is still reported as failed, because the search would read a stale decision.

**Idle current over budget.** The first divider for vb (rppd w=0.5u, 507 kΩ) drew 6.5 µA and the comparator 41.7 µA idle. Fix: the divider at three times the length, 2.2 µA, and 37.3 µA idle at tt.

**Hysteresis from the SR latch load.** The first comparator drove a NAND SR latch straight from the StrongARM outputs. With q = 1 the NMOS on the xb side had its channel formed and loaded xb with more gate capacitance than xa saw, so the latch kept deciding for xa. Fix: an inverter on each latch output gives both sides the same load whatever the stored bit, followed by a NOR SR latch.

**Offset before storage.** Without storage the offset was set by the preamplifier pair and its rppd loads. Widening the loads from w=0.5u to w=1u brought 3σ from -9.02 to -8.60 mV at tt, and a nine times larger pair would still have left about 3 mV at 3σ, so offset storage replaced sizing.
