# Stage model

The stage model (model/agatrim.py) computes the offset before trim, the SAR search, the residual, the cancellation range at every code and the input-referred noise from block figures. Each quantity is one function, named as in Agatrim architecture, section "Signal path".

## Equations

A current I injected into the node between R1A and R1B moves the input-referred offset by I (R1A + Rs), where Rs is the upstream source resistance of 20 Ω. The gain tap does not enter. The driver sources I_src into one side and sinks I_snk from the other, so the signed shift at code n is

    shift(n) = ±(I_src + I_snk) (R1A + Rs)
    I_src = g_src · k_mir · f(n) · Iref / 10,  I_snk = g_snk · k_mir · f(n) · Iref / 10
    Iref = k_conv · VREF / R_VI

with the sign + for sign bit 0. f(n) is the ladder's output fraction at magnitude n (n/256 when ideal), k_mir = 10 Iout/Iin of the range mirror, and g_src and g_snk are the driver's current gains for the sign in use. A share rout/(rout + Z) of each driver current reaches the node, where Z = (R1A + Rs) ∥ R1B. With VREF = 1.2 V, R1A = 3 kΩ, R_VI = 51 kΩ, Rs = 0 and ideal blocks, full code gives ±14.06 mV.

The search takes the sign from the decision at code 0 and then tries bits 7 to 0, keeping a bit while the decision stays equal to the sign. The comparator sees G (offset + shift) against its own offset, where G = R2/(R1 + Rs) at the trim tap. The residual is offset + shift(code), and the bench prints it at the output, multiplied by G.

The input-referred noise at gain 32 is the sum in power of the network's own noise (strings, source and tap switches, measured at the op-amp inputs with the outputs held), the op-amp's input noise times (R1 + Rs + R2)/R2, and the trim current's noise times (R1A + Rs). The trim current's noise power is fitted as c + a n + b n² through codes 0, 64 and 255.

## Block figures

The model bench (model/bench.py, bench `model` of signoff/agatrim.toml) runs these decks at the corner, each through signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the op-amp, network and driver are their extracted netlists. Decks that need another block's operating point take it from the deck run before them.

| Deck | Figures for the model |
|---|---|
| model/decks/network.sp | R1A, R1B, Ra, Rb, R_VI, and the gain-32 tap switch's resistance |
| model/decks/converter.sp | ladder sink current with the network's R_VI, so k_conv, and vb |
| model/decks/driver.sp | g_src and g_snk for both signs, rout of source and sink |
| model/decks/mirror.sp | k_mir with the driver's input potential at its output |
| model/decks/idac.sp | f(n) at all 256 codes with the mirror's input potential at iout |
| model/decks/opamp_noise.sp | op-amp input noise at 10 kHz, gain 32 around noiseless resistors |
| model/decks/network_noise.sp | network noise at the op-amp inputs, referred to the stage input |
| model/decks/trimpath_noise.sp | differential trim current noise at codes 0, 64 and 255 |
| benches/blocks/opamp_offset.sp | op-amp offset |
| benches/blocks/comparator_offset.sp | comparator offset, on a 1 mV staircase |
| benches/range.sp | the whole stage's signed shifts at full code, both gains |

The bench prints range_err_pct, the worst of |model - transistors| / |transistors| over the four signed shifts at ±255 and both gains. The signs are compared, so a swapped sign gives 200%. It also prints the model's own range (rows model_range_pos and model_range_neg, held to the limits of range_pos and range_neg), the offset, code and residual of one trim at an upstream offset of +4 mV, and the noise at code 0 and full code.

## Results at tt

From `make model-records` (MODEL_CORNER=tt) on the tree of commit b613e53, drawn core extracted. The bench takes 113 s on one core, of which the whole-stage range deck is about 47 s.

| Figure | Model | Transistors | Source of the transistor figure |
|---|---|---|---|
| shift at +255, gain 32 (mV) | 14.125 | 14.133 | range deck in the model bench |
| shift at -255, gain 8 (mV) | -14.125 | -14.206 | range deck in the model bench |
| range_err_pct | 0.57 | | worst of four |
| noise at code 0 (nV/rtHz) | 36.59 | 36.60 | `signoff sim signoff/agatrim.toml noise --corner tt` |
| noise at full code (nV/rtHz) | 38.35 | 38.36 | same run |
| noise rise (dB) | 0.409 | 0.409 | same run |

The block figures at tt were k_conv 0.9973, k_mir 1.0001, f(255)·256/255 1.0001, R1A 2999.4 Ω, R_VI 50 990 Ω, op-amp noise 29.4 nV/rtHz and network noise 20.4 nV/rtHz. Of the network's noise, the strings and the source give 17.6 nV/rtHz and the tap switches 10.5 nV/rtHz.

## Results at the four corners in CI

From the model bench in the clean-clone CI run of commit c7547a8 (2026-12-25); the run of 6ed5861 printed the same figures at every corner. Both are on the cells of commit 57d32da with the range mirror at w=8u l=4u and the ladder units at w=19u l=4u, drawn core extracted. The transistor noise is the noise bench of the same run (`.noise` on the whole stage, gain 32, 10 kHz). The model's noise is the quadrature sum of the op-amp, network and trim path figures of its block decks.

| Corner | range_err_pct | Model range at +255 (mV) | Transistors at +255, gain 32 (mV) | Model noise at code 0 / full (nV/rtHz) | Transistors (nV/rtHz) | Model rise (dB) | Transistors (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.578 | 14.1246 | 14.1300 | 36.59 / 38.04 | 36.60 / 38.05 | 0.337 | 0.337 |
| ss_hot | 0.600 | 14.1168 | 14.0593 | 46.48 / 47.81 | 46.53 / 47.85 | 0.245 | 0.244 |
| ff_cold | 0.637 | 14.1542 | 14.1949 | 30.01 / 31.44 | 29.99 / 31.42 | 0.406 | 0.406 |
| ss_cold | 0.709 | 14.0561 | 14.0970 | 33.17 / 34.76 | 33.22 / 34.80 | 0.406 | 0.405 |

The worst range_err_pct is 0.709% at ss_cold, against the 3% limit of row model_range. The model's own range ran from 14.056 to 14.154 mV, inside 13.3 to 14.7 mV. The largest error is at -255 and gain 8 at every corner: the range deck gives 14.16 to 14.24 mV there, against the model's one figure for both gains; the cause of this 0.4 to 0.6% split between the gains was not looked into. The figures of section "Results at tt" are from the tree of b613e53, before the mirror resizing, which moved the full-code noise at tt from 38.35 to 38.04 nV/rtHz.

## Records

These come from the model, fed by the block figures of the tt run above (records.py reads blocks.json of the model bench's run folder). `make model-records` runs the model bench and the records at every corner of MODEL_CORNERS (tt and ss_hot unless given), on the drawn core extracted. With `MODEL_VIEW=--schematic` it runs the schematic instead, which needs no layout, and draws no plot.

**Transfer over all 511 codes.** The shift runs from -14.1249 to +14.1249 mV with an LSB of 55.39 µV. The worst DNL is 0.312 LSB, at the step between magnitudes 192 and 191, and the worst INL is 0.238 LSB at code 159. This is the ladder at tt without mismatch. Under mismatch the block record gives a worst DNL of 1.08 LSB (doc/notes/block_mismatch.md). The plot is doc/plots/range_code_tt.png.

**Residual over 1,000 draws.** The record and its figures are in section "Residual with decision noise".

**Noise against code**, gain 32, 10 kHz.

| Code | 0 | 16 | 32 | 64 | 128 | 192 | 255 |
|---|---|---|---|---|---|---|---|
| nV/rtHz | 36.59 | 36.66 | 36.73 | 36.90 | 37.30 | 37.79 | 38.35 |

## Residual with decision noise

The residual record draws 1,000 trims at gain 32 (seed 1) and prints the residual at the stage output. In each draw the upstream offset is +4 or -4 mV at random, the op-amp offset is the model bench's figure plus a normal draw of σ = 0.996 mV, and the comparator offset is the model bench's comparator_offset figure plus a normal draw of σ = 0.212 mV (COMPARATOR_OFFSET_SIGMA in model/records.py), the comparator with offset storage at the stage output. Both sigmas are from Block mismatch, section "Results", at tt. The search of section "Equations" then runs on the ladder's fractions f(n) from model/decks/idac.sp, and each of its nine decisions adds a fresh normal draw of the decision noise to the stage output. The ladder's mismatch is not drawn: f(n) is the ladder without mismatch, so the record leaves out the worst DNL of 1.08 LSB that 16 mismatch samples gave (Block mismatch), which the transient's mismatch samples in rows residual_mismatch and residual_margin carry. The record prints the mean, σ and worst value, the shares of draws within 5 mV and within 20 mV, and the parts per million beyond ±20 mV from a normal distribution fitted to the draws.

A trim refuses its block figures, and the record stops with the reason, when a figure is missing or not a finite number, when a resistance, the reference, a converter, mirror or driver gain is not positive, when a sigma or the noise is negative, and when the ladder's transfer does not hold 256 finite fractions or falls from one code to the next. The rms can also be given by hand (`model/records.py record BLOCKS --decision-noise-mv RMS`), for a comparator whose deck does not run.

### Decision noise deck

model/decks/decision_noise.sp holds the stage at gain 32 and code 0 with cmpclk low, so the comparator sits in its amplify phase. records.py refuses the run unless the deck's clk is low and clkb high. The deck runs .noise from 1 kHz to 1 GHz at the preamp output (pa - pb inside xcomparator) and at the stage output, and .ac from 10 kHz for the preamp's gain from the stage output and the frequency at which that gain has fallen by 3 dB. The rms at the decision is the preamp's integrated output noise over its gain at 10 kHz. This is the stage's output noise filtered by the preamp's own pole, with the preamp's own noise included.

`records.py noise-deck RUN FOLDER` runs the deck through the model bench's simulate() on the kit set-up and cells of one model bench run (header.spice and cells.spice in RUN), and `make model-records` does so at each corner after the model bench. The deck takes 14 s on one core.

The figure is the steady-state noise, and it is an upper estimate for the amplify window. The latch fires 1.2 to 1.5 µs after clk falls. That is 7.5 or more time constants of the preamp at both corners (0.12 µs at tt, 0.16 µs at ss_hot), and the noise at the preamp output grows towards its steady state as 1 - exp(-2t/τ), so the window falls short of it by far less than a percent. Flicker noise below 1 kHz is not in the figure, and neither are the sampled noise and charge injection of the storage switches, because .noise is linear and continuous in time. Noise below about 30 kHz changes little over the nine decisions of one trim (36 µs), so the model's independent draw on every decision treats it as less correlated than it is.

| Corner | Preamp gain | Preamp pole (MHz) | Stage output (mV rms) | Preamp output (mV rms) | At the decision (mV rms) |
|---|---|---|---|---|---|
| tt | 21.19 | 1.31 | 1.170 | 17.78 | 0.839 |
| ss_hot | 17.76 | 1.00 | 1.286 | 16.85 | 0.949 |

These are from the .noise of `make model-records` (drawn core extracted, the comparator and the ladder on their schematics) on the cells as they stand, with the comparator's strobe fix (doc/notes/comparator.md, section Design failures), run on 2026-12-26; the first run on the cells of 5d2eb4e gave the same figures to the digits shown. The run folders are build/model/tt/decision_noise and build/model/ss_hot/decision_noise. A first run on the schematic of the whole stage (`MODEL_VIEW=--schematic`) gave 0.820 and 0.933 mV.

Agatrim architecture, section "Residual within 5 mV", expected about 0.9 mV at tt and 1.4 mV at ss_hot. It took the stage's 10 kHz density as white over the stage's bandwidth, which gave 1.2 and 1.9 mV at the stage output, and a preamp time constant of 0.3 µs. The stage's output density falls above 10 kHz as its flicker noise gives way (1.17 µV/rtHz at 10 kHz and 0.80 µV/rtHz at 100 kHz in the tt spectrum of the schematic run), so the integrated stage noise is 1.17 and 1.29 mV, and the figures at the decision are lower than expected, most of all at ss_hot.

### Results

The same run printed these records, each on the block figures of the model bench at its own corner and with tt's mismatch sigmas.

| Corner | Decision noise (mV rms) | Mean (mV) | σ (mV) | Worst (mV) | Within 5 mV | Within 20 mV | Beyond 20 mV, normal fit (ppm) |
|---|---|---|---|---|---|---|---|
| tt | 0.839 | -0.06 | 1.32 | 3.98 | 100% | 100% | 7e-46 |
| ss_hot | 0.949 | -0.05 | 1.39 | 4.04 | 100% | 100% | 5e-41 |

Every one of the 1,000 draws lands within 5 mV at both corners. The last step of the search and the decision noise set the spread, and the comparator's 0.212 mV adds little. On the cells of 5d2eb4e, with σ = 0.274 mV, the same record gave σ of 1.36 and 1.39 mV and worst draws of 4.00 and 4.04 mV. An LSB at the output is 1.772 mV at tt, so the noise is 0.47 LSB at tt and 0.54 LSB at ss_hot. With the comparator before offset storage (σ = 2.76 mV) the same record gave 90.1% within 5 mV at tt and 90.0% at ss_hot, with a worst draw of 11.1 mV. The tail beyond 20 mV is that of the normal fit, more than ten standard deviations out, and says only that a draw beyond 20 mV needs a fault that the model does not hold, such as a ladder far outside its mismatch record.

### Spread and tail

The op-amp offset spreads the trims over many codes, so without noise the residual is uniform over one LSB on the side of the offset, with σ² = LSB²/12 for one sign. With noise well under an LSB, only the decision nearest the threshold can go wrong, and the noise moves that threshold, so σ² = LSB²/12 + σ_n². The test suite holds this within 5% at 0.25 LSB. At the stage's half an LSB more than one decision can be near the threshold, and the sum is an approximation.

The tail beyond 20 mV is that of a normal distribution fitted to the draws (scipy.stats.norm). Every random term of a draw is normal (the offsets and the noise) or bounded (the last step of the search and the ladder's DNL), and a bounded term only shortens the tail of the normal sum. A Student t fit to the same draws was tried and dropped, because its degrees of freedom rest on the few draws beyond 3σ. With seeds 1 to 5 at ss_hot it gave from 1.6e-4 to 1.2e4 ppm (degrees of freedom from 2.0 upwards), where the normal fit gave from 3.1e-5 to 1.6e-4 ppm. Over the same seeds the share within 5 mV ran from 88.3% to 90.7% at ss_hot, which is the binomial spread of about 1% that 1,000 draws leave.

The records and the model's tests need scipy. The model bench in CI does not import it.

## Fault

tests/faults/converter_sink_unit_lost.patch drops one of the ten units of the converter's ladder sink. Run on a copy of the tree of commit 92e30bf with the patch applied (`signoff sim signoff/agatrim.toml model --corner tt`), the model bench gave k_conv 0.898 and a model range of 12.71 mV at tt, which fails model_range_pos, while range_err_pct stayed at 0.65% because the range deck saw the same 10% loss (12.73 mV). The entry in signoff/agatrim.toml names model_range_pos.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| model code -255 and an 18 mV residual at the first run | the residual was taken as offset - shift, but a shift of sign 0 adds to outp - outn | residual = offset + shift in the search and in the residual |
| op-amp noise of 1.46 mV/rtHz | the first deck closed the loop with inductors, so the input common mode followed the output down to 28 mV | gain 32 around noiseless resistors to the common-mode source |
| model noise 4% low against the stage at code 0 | the strings' thermal noise alone left out the tap switches (6.4 kΩ each). Taking 4kT·R_on for them gave 4% high | the network's noise is measured at the op-amp inputs with the outputs held, switches included |
| `let` lines failed after a second `op` | vectors of the first plot are not in scope after another analysis | values carried in `set` variables |
| the model bench stopped with "layout of opamp: there is no file build/gds/opamp.gds" | the drawn cells were not built in the checkout | `MODEL_VIEW=--schematic` |
| the residual record at tt stopped with "ladder not monotonic: code 128 gives 0.497688, below 0.498375 at code 127" | the ladder then under edit in the working tree (units at w=12u l=6.4u) fell by 0.18 LSB from code 127 to 128 at tt | none in the model, which refuses such a ladder. The rerun passed on the ladder at w=19u l=4u |
