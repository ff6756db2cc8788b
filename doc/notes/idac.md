# Current DAC

The DAC is an 8-bit MOS R-2R ladder of identical NMOS units (w=19u l=4u) with one common gate. The converter's NMOS copy sinks Iref from the input node. Each leg is two units in series, and the series elements and the termination are one and two units. Every leg drain is an output and stays saturated, so a leg's share does not depend on where its current goes. A pair of NMOS switches (w=16u l=0.5u) steers each leg drain to iout (bit high) or to AVDD (bit low), and the termination leg dumps to AVDD through a matched switch held on.

| Port | Direction | Description |
|---|---|---|
| iref | in | ladder input, sunk by the converter |
| b7 to b0 | in | bit k steers leg k to iout, at AVDD levels |
| bb7 to bb0 | in | complements of b7 to b0 |
| iout | out | n/256 of Iref, into the range mirror's input diode |
| avdd, avss | supply | idump is tied to avdd inside the cell |

## Bias

The common gate vg comes from two stacked NMOS diodes (w=1.5u l=6u) fed by an always-on long PMOS. The stack puts vg between 1.45 V (ff_hot) and 1.97 V (ss_cold). The ladder input then sits between 0.50 and 0.78 V, which leaves the converter's sink in saturation. A 0.15 pF cap_cmim holds vg when the leg drains step.

## Why the legs must stay saturated

Because every leg's drain is above pinch-off, all the output ends sit at the same pseudo-potential and the ladder divides exactly in the ideal long-channel picture, whatever the potentials of iout and AVDD. The switches are wide, so their Vgs is low and the leg drains stay high: the MSB leg drain sits between 1.87 V (ss_cold) and 2.52 V (ff_cold) at full code, against vg of 1.45 to 1.97 V.

## Power-up

While DVDD is still low the level shift leaves b and bb both low, so every leg switch is off and the ladder is fed through the termination alone. The converter's sink then pulls the ladder input to about 10 mV, and every leg drain follows it.

The stage start-up bench with a 50 ns step stops with 'timestep too small' at the moment the level shifters leave this state (20.27 µs at tt and 19.02 µs at ff_cold, when DVDD passes about 0.6 V). At ss_cold it completes with the same figures as at 5 ns. With DVDD ramped together with AVDD the deck completes at 50 ns at tt. The stop moves or disappears with changes that have no physical bearing, such as a 45 ns or 20 ns step, the width of the iout steering switches or removing the op-amp, and gmin, rshunt and the Newton iteration limit do not help. Its cause is not yet known, so the bench keeps its 5 ns step.

## Results

Figures from benches/blocks/idac_dnl.sp (all 256 codes by a DC sweep, Iref from an ideal 23.5 µA sink, iout held at AVDD - 1.0 V, schematic, no mismatch) and benches/blocks/trimpath_range.sp.

| Corner | DNL (LSB) | INL (LSB) | Full code (µA) | Full code against 255/256 Iref (%) | Ladder input (V) |
|---|---|---|---|---|---|
| tt | 0.31 | 0.24 | 23.411 | 0.013 | 0.72 |
| ss_cold | 0.42 | 0.38 | 23.411 | 0.013 | 0.78 |
| ff_hot | 0.19 | 0.21 | 23.410 | 0.006 | 0.50 |

The table is for the first units of w=20u l=4u. The DNL and INL of the units now in use (w=19u l=4u) at every corner are in the section Unit geometry. The architecture's block targets are 0.5 LSB DNL and 1 LSB INL under mismatch. The figures above are systematic only, and little room is left at ss_cold and ff_cold for mismatch. Under 16 fixed-seed mismatch samples at tt the DNL misses that limit and the INL meets it (doc/notes/block_mismatch.md).

## Unit geometry

The systematic DNL depends strongly on the unit's size, because the MSB legs run nearer strong inversion and the LSB legs in weak inversion, and the kit's MOS model does not divide the two regions in the same proportion. One run of benches/blocks/idac_dnl.sp a corner without mismatch (`signoff sim benches/blocks/blocks.toml idac_dnl --corner NAME --schematic --samples 0`, on copies of the tree of commit b613e53 with only the units changed) gave:

| Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| w=20u l=4u (before) | 0.312 | | 0.42 | 0.502 |
| w=40u l=8u | 0.750 | | | |
| w=40u l=4u | 0.601 | | 0.490 | 0.999 |
| w=10u l=4u | 0.555 | | 1.092 | 0.697 |
| w=20u l=2u | 2.314 | | 1.820 | 3.271 |
| w=20u l=8u | 1.165 | | 1.654 | 1.482 |
| w=24u l=4u | 0.389 | | 0.286 | 0.616 |
| w=16u l=4u | 0.253 | | 0.644 | 0.390 |
| w=20u l=3.5u | 0.501 | | 0.347 | 0.761 |
| w=20u l=4.5u | 0.262 | | 0.684 | 0.345 |
| w=20u l=4.1u | 0.279 | 0.198 | 0.480 | 0.458 |
| w=19.5u l=4u | 0.301 | 0.173 | 0.448 | 0.486 |
| w=19u l=4u (now) | 0.290 | 0.186 | 0.474 | 0.470 |

At w=19u l=4u the four crossings gave 0.369 (ss_cold_high), 0.179 (ff_hot_low), 0.186 (ss_hot_fast_passives) and 0.470 LSB (ff_cold_slow_passives). A larger unit at the same W/L (w=40u l=8u) halves the kit's threshold mismatch, but its systematic DNL rises to 0.75 LSB at tt and the worst of 16 mismatch samples to 1.22 LSB. The worst of the same 16 samples at w=19u l=4u is 1.08 LSB (doc/notes/block_mismatch.md).

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| DNL 0.91 LSB at the 127 to 128 step at tt with units w=8u l=2u | the ladder did not divide exactly even with every leg drain at the same 2.2 V (MSB leg 128.56/256, LSB leg 0.924/256): the MSB legs run in strong inversion and the LSB legs in weak inversion, and the short channel breaks the pseudo-linearity between them | units w=20u l=4u, where the two errors balance (MSB 127.98/256 at tt) |
| DNL 0.57 LSB at the MSB step at ss_cold | at 3.0 V with iout at 2.0 V the legs had less margin above pinch-off, and the MSB leg drain moved between its two states | lower vg (bias diodes from w=1u l=8u to w=1.5u l=6u) and wider switches (w=4u to w=16u), which gave 0.42 LSB at ss_cold |
| cascodes on the legs with their gates at vg | the leg drains sat too close to pinch-off and the division got worse (MSB 122.6/256) | dropped |
| DNL 0.502 LSB at ff_cold and at the ff_cold_slow_passives crossing, without mismatch | at the ff MOS corner and -40 C bit 6 carries about half an LSB too little (steps into codes 64 and 192), while at ss_cold the MSB step is the worst, so the division error changes sign across the corners | units w=19u l=4u, where the ff_cold and ss_cold errors balance at 0.470 and 0.474 LSB (section Unit geometry) |
