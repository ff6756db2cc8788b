# Comparator

The comparator senses outp and outn of the stage and stores its own offset at the preamplifier's outputs. An hv NMOS preamplifier (w=32u l=1u ng=8 pair, 20 µA tail, 150 kΩ rppd loads, 0.94 pF of cap_cmim on each output) has a gain of about 22 and a time constant near 50 ns. Two 0.49 pF coupling capacitors carry its outputs pa and pb to the gates of a StrongARM latch (la and lb). Two inverters buffer the latch outputs into a NOR SR latch, which holds the bit until the SAR samples it on the next rising clock edge. q is 1 when inp (outp) is above inn (outn).

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | stage outputs outp and outn |
| clk, clkb | in | level-shifted cmpclk and its complement, at AVDD levels |
| q, qb | out | decision and complement, at AVDD levels |
| ibias | in | bias diode, about 5 µA sunk by the converter |
| avdd, avss | supply | |

## Cycle

The SAR changes the code on the rising edge of cmpclk, and the cycle is split so that the stage and the preamplifier settle in separate phases.

| Phase | Time (4 µs period) | What happens |
|---|---|---|
| clk high | 0 to 2 µs | the stage settles on the new code. Both preamplifier inputs (gp and gn) sit on inn, and PMOS switches hold la and lb at vb (about 0.6 AVDD), so the coupling capacitors store the preamplifier's offset times its gain |
| clk falls | 2 µs | clkb opens the latch-side switches at once. The input switches move on ckd and ckdb, which a weak inverter into a 73 fF cap_cmim delays by about 20 ns, so gp leaves inn for inp only after la and lb float |
| amplify | 2 µs to the strobe | the preamplifier amplifies outp - outn onto la and lb |
| strobe | 0.95 to 1.61 µs after the falling edge | an RC of rppd (690 kΩ) and cap_cmim (3 pF), started at the falling edge, crosses an inverter's threshold. Two more inverters sharpen the edge, and a NOR with clk makes the strobe, which fires the latch and sets the SR latch in about 1 ns |
| clk rises | 4 µs | the strobe falls with clk, the latch resets, and the SR latch keeps the bit for the SAR |

What the storage leaves is the mismatch of the latch-side switches' charge injection and the latch's own offset, both divided by the preamplifier's gain. The always-on pair of switches on inn gives gn the same series resistance that gp has.

The strobe's RC and the preamplifier's load are both rppd into cap_cmim, so the delay follows the preamplifier's time constant over the passive corners. The delay must be longer than four preamplifier time constants plus the time the input switches' kick takes to settle to 0.25 LSB (0.44 mV), and shorter than 1.9 µs so that q is set before the next rising edge.

## Bias

The ibias pin is a PMOS diode that the converter sinks about 5 µA from. A PMOS copy of twice its width feeds an NMOS diode, and the tail is twice that diode. vb comes from an rppd divider of about 1.5 MΩ with a 0.6 pF cap_cmim.

## Results

Figures from benches/blocks/comparator_decide.sp, schematic, no mismatch: a 250 kHz clock, +50 mV at the input and then -0.44, +0.44 and -0.44 mV (0.25 LSB), stepped at each rising edge, through 100 kΩ and 2 pF per side. The source stands for the closed-loop stage at gain 32, which returns a charge kick with its loop bandwidth rather than through its low DC resistance. Run as `signoff sim benches/blocks/blocks.toml comparator_decide --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_high,ff_hot_low,ss_hot_fast_passives,ff_cold_slow_passives --samples 0 --schematic` on the cell of this revision.

| Corner | Errors | Strobe (µs) | Preamp gain | 63% point (ns) | Kick peak (mV) | Kick settled (µs) | Kick at strobe (µV) | Early margin (µs) | Late margin (µs) | Idle current (µA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.245 | 21.7 | 52 | 0.86 | 0.040 | 3.3 | 1.00 | 0.65 | 37.3 |
| ss_hot | 0 | 1.615 | 19.0 | 77 | 0.68 | 0.010 | 0.6 | 1.30 | 0.29 | 36.7 |
| ss_cold | 0 | 1.452 | 24.7 | 66 | 0.69 | 0.014 | 1.5 | 1.17 | 0.45 | 36.6 |
| ff_cold | 0 | 0.946 | 23.6 | 37 | 1.01 | 0.067 | 12.9 | 0.73 | 0.95 | 37.9 |
| ss_cold_high | 0 | 1.421 | 25.5 | 49 | 0.94 | 0.085 | 2.3 | 1.14 | 0.48 | 37.2 |
| ff_hot_low | 0 | 1.080 | 17.2 | 56 | 0.74 | 0.007 | 4.4 | 0.85 | 0.82 | 37.3 |
| ss_hot_fast_passives | 0 | 1.089 | 16.7 | 60 | 0.66 | 0.008 | 4.0 | 0.84 | 0.81 | 37.1 |
| ff_cold_slow_passives | 0 | 1.403 | 26.3 | 46 | 1.05 | 0.082 | 2.6 | 1.14 | 0.50 | 37.4 |

The 63% point is the time from the input switches' edge to 63% of the preamplifier's output at the strobe, which bounds its time constant from above. The early margin is the strobe delay less four times that figure and less the time after which the kick stays under 0.44 mV. The late margin is 1.9 µs less the strobe delay. The latch sets q within 0.5 to 1.2 ns of the strobe. The idle current is taken with clk high after a decision, as the comparator rests between trims, against the 40 µA of the architecture's budget.

Under mismatch, benches/blocks/comparator_offset.sp finds the input threshold by eleven single decisions of a binary search between -8 and +8 mV (8 µV resolution), each from the operating point with clk high and one falling edge. The source is 200 Ω and 2 pF per side. The threshold is referred to the stage output.

| Seed | Corner | σ (mV) | Least and greatest of 16 (mV) | Mean ± 3σ (mV) |
|---|---|---|---|---|
| 0 | tt | 0.274 | -0.621, +0.387 | -0.80, +0.85 |
| 0 | ss_cold | 0.199 | -0.488, +0.254 | -0.60, +0.59 |
| 5 | tt | 0.295 | -0.512, +0.418 | |
| 5 | ss_cold | 0.201 | -0.363, +0.230 | |
| 5 | ff_cold | 0.292 | -0.543, +0.434 | |
| 9 | tt | 0.229 | -0.371, +0.645 | |
| 9 | ss_cold | 0.177 | -0.355, +0.426 | |
| 9 | ff_cold | 0.225 | -0.340, +0.621 | |

The seed 0 rows are the block target at tt and ss_cold (`signoff sim benches/blocks/blocks.toml comparator_offset --corner tt,ss_cold --samples 16 --seed 0 --schematic`, also `make block-mismatch`), against 1.5 mV at 3σ. Seeds 5 and 9 are fresh draws run the same way. Before offset storage the same bench (a 1 mV staircase) gave σ of 2.76 mV at tt.

## Design failures

**Preamplifier gain of 10.** The first cut of the storage had a pair of w=8u l=1u ng=2 and 100 kΩ loads. Its gain was 10.1 at tt, and 16 samples at tt gave σ of 0.611 mV, 1.83 mV at 3σ against 1.5. Cause: at 10 µA a side the narrow pair ran in moderate inversion, near 10 of gm/Id, so the latch's offset was divided by too little. Fix: a pair four times as wide (gm/Id near weak inversion) and 150 kΩ loads, a 1.5 V drop. The gain rose to 21.7 and σ fell to 0.274 mV. The larger load stays well inside the amplify window, because the strobe's RC tracks it.

**Timestep too small in the offset search.** 2 of 32 runs at seed 0 and 4 of 48 at seed 5 stopped at 'timestep too small', at a falling clock edge or as the strobe's RC crossed the inverter's threshold. A single inverter on the slow ramp gave a strobe edge of about 7 ns. Two more inverters made the edge clean but 2 of 48 runs still stopped. Fix: trtol=1 in both comparator decks beside method=gear and reltol=1e-4. No run stopped after that in 96 fresh draws (seeds 5 and 9 at tt, ss_cold and ff_cold) and 32 at seed 0. Every run that stops is still reported as failed, because the search would read a stale decision.

**Idle current over budget.** The first divider for vb (rppd w=0.5u, 507 kΩ) drew 6.5 µA and the comparator 41.7 µA idle. Fix: the divider at three times the length, 2.2 µA, and 37.3 µA idle at tt.

**Hysteresis from the SR latch load.** The first comparator drove a NAND SR latch straight from the StrongARM outputs. With q = 1 the NMOS on the xb side had its channel formed and loaded xb with more gate capacitance than xa saw, so the latch kept deciding for xa. Fix: an inverter on each latch output gives both sides the same load whatever the stored bit, followed by a NOR SR latch.

**Offset before storage.** Without storage the offset was set by the preamplifier pair and its rppd loads. Widening the loads from w=0.5u to w=1u brought 3σ from -9.02 to -8.60 mV at tt, and a nine times larger pair would still have left about 3 mV at 3σ, so offset storage replaced sizing.
