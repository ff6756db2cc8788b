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

The common gate vg comes from two stacked NMOS diodes (w=1.5u l=6u) fed by an always-on long PMOS. The stack puts vg between 1.45 V (ff_hot) and 1.97 V (ss_cold). The ladder input then sits between 0.55 V (ss_hot) and 0.81 V (ff_cold) at the stage corners, far above what the converter's sink needs. A 0.15 pF cap_cmim holds vg when the leg drains step.

The table gives the margins at full code from benches/blocks/trimpath_range.sp, where the converter's own sink feeds the ladder (`signoff sim benches/blocks/blocks.toml trimpath_range --corner tt,ss_cold,ff_cold,ss_hot --samples 0 --schematic -j 2 --out build/ladder_range`, schematic, on the cells of commit 7d87ba9). The saturation voltages (vdss) were read from a copy of its decks that prints the operating point of one sink unit (XNR1 in the converter) and of the lower unit of the MSB and LSB legs.

| Corner | AVDD (V) | Ladder input (V) | Sink unit vdss (V) | XL7B vds (V) | XL7B vdss (V) | XL0B vds (V) | XL0B vdss (V) |
|---|---|---|---|---|---|---|---|
| tt | 3.3 | 0.716 | 0.217 | 1.420 | 0.224 | 1.306 | 0.104 |
| ss_cold | 3.0 | 0.787 | 0.191 | 1.012 | 0.198 | 0.899 | 0.082 |
| ff_cold | 3.6 | 0.801 | 0.199 | 1.646 | 0.206 | 1.546 | 0.082 |
| ss_hot | 3.0 | 0.565 | 0.251 | 1.279 | 0.258 | 1.144 | 0.137 |

The smallest margin of the sink is at ss_hot (0.31 V). At ss_cold, 3.0 V and full code, where a leg squeeze cost DNL before (section Design notes), the sink keeps 0.60 V and the MSB leg 0.81 V above saturation.

## Why the legs must stay saturated

Because every leg's drain is above pinch-off, all the output ends sit at the same pseudo-potential and the ladder divides exactly in the ideal long-channel picture, whatever the potentials of iout and AVDD. The switches are wide, so their Vgs is low and the leg drains stay high: the MSB leg drain sits between 1.87 V (ss_cold) and 2.52 V (ff_cold) at full code, against vg of 1.45 to 1.97 V. At ss_cold the drain is below vg, but the leg's lower unit still has about five times its saturation voltage across it (table in section Bias).

## Power-down

The bias trickle XB1 takes pdh on its gate, where it had AVSS, so it opens in power-down and the gate bias stack carries nothing. The ladder itself stops with the converter's sink. In normal operation pdh is at AVSS and XB1 works as before.

## Power-up

While DVDD is still low the level shift leaves b and bb both low, so every leg switch is off and the ladder is fed through the termination alone. The converter's sink then pulls the ladder input to about 10 mV, and every leg drain follows it.

The stage start-up bench with a 50 ns step stops with 'timestep too small' at the moment the level shifters leave this state (20.27 µs at tt and 19.02 µs at ff_cold, when DVDD passes about 0.6 V). At ss_cold it completes with the same figures as at 5 ns. With DVDD ramped together with AVDD the deck completes at 50 ns at tt. The stop moves or disappears with changes that have no physical bearing, such as a 45 ns or 20 ns step, the width of the iout steering switches or removing the op-amp, and gmin, rshunt and the Newton iteration limit do not help. Its cause is not yet known, so the bench keeps its 5 ns step.

## Results

Figures from benches/blocks/idac_dnl.sp (all 256 codes by a DC sweep, Iref from an ideal 23.5 µA sink, iout held at AVDD - 1.0 V), units at w=19u l=4u, schematic, no mismatch (`signoff sim benches/blocks/blocks.toml idac_dnl --corner tt,ss_cold,ff_cold,ss_hot --samples 0 --schematic -j 2 --out build/ladder_screen_1`, on the cells of commit 7d87ba9).

| Corner | DNL (LSB) | INL (LSB) | Full code (µA) | Full code against 255/256 Iref (%) | Ladder input (V) |
|---|---|---|---|---|---|
| tt | 0.290 | 0.249 | 23.411 | 0.013 | 0.715 |
| ss_cold | 0.474 | 0.390 | 23.411 | 0.013 | 0.777 |
| ff_cold | 0.470 | 0.353 | 23.413 | 0.022 | 0.815 |
| ss_hot | 0.186 | 0.195 | 23.409 | 0.005 | 0.547 |

The architecture's block targets are 0.5 LSB DNL and 1 LSB INL under mismatch. The figures above are systematic only, and little room is left at ss_cold and ff_cold for mismatch. Under 16 fixed-seed mismatch samples at tt the DNL misses that limit and the INL meets it (Block mismatch, section Misses, and section Mismatch attempts on current density below).

## Unit geometry

The systematic DNL depends strongly on the unit's size, because the MSB legs run nearer strong inversion and the LSB legs in weak inversion, and the kit's MOS model does not divide the two regions in the same proportion. The table gives the DNL in LSB from benches/blocks/idac_dnl.sp, schematic, without mismatch. The rows without a screen number come from one run a corner (`signoff sim benches/blocks/blocks.toml idac_dnl --corner NAME --schematic --samples 0`, on copies of the tree of commit b613e53 with only the units changed). The rows with screen number N come from `signoff sim benches/blocks/blocks.toml idac_dnl --corner tt,ss_cold,ff_cold,ss_hot --samples 0 --schematic -j 2 --out build/ladder_screen_N`, on the cells of commit 7d87ba9 with all 25 units changed alike.

| Unit | Area (µm²) | W/L | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| w=20u l=4u (before) | 80 | 5.0 | 0.312 | | 0.42 | 0.502 |
| w=40u l=8u | 320 | 5.0 | 0.750 | | | |
| w=40u l=4u | 160 | 10 | 0.601 | | 0.490 | 0.999 |
| w=10u l=4u | 40 | 2.5 | 0.555 | | 1.092 | 0.697 |
| w=20u l=2u | 40 | 10 | 2.314 | | 1.820 | 3.271 |
| w=20u l=8u | 160 | 2.5 | 1.165 | | 1.654 | 1.482 |
| w=24u l=4u | 96 | 6.0 | 0.389 | | 0.286 | 0.616 |
| w=16u l=4u | 64 | 4.0 | 0.253 | | 0.644 | 0.390 |
| w=20u l=3.5u | 70 | 5.7 | 0.501 | | 0.347 | 0.761 |
| w=20u l=4.1u | 82 | 4.9 | 0.279 | 0.198 | 0.480 | 0.458 |
| w=19.5u l=4u | 78 | 4.9 | 0.301 | 0.173 | 0.448 | 0.486 |
| w=19u l=4u (now, screen 1) | 76 | 4.75 | 0.290 | 0.186 | 0.474 | 0.470 |
| w=18u l=4.25u (screen 3) | 76.5 | 4.24 | 0.234 | 0.302 | 0.663 | 0.367 |
| w=16.8u l=4.55u (screen 4) | 76.4 | 3.69 | 0.420 | 0.427 | 0.872 | 0.461 |
| w=15u l=5.1u (screen 5) | 76.5 | 2.94 | 0.710 | 0.610 | 1.193 | 0.869 |
| w=12u l=6.4u (screen 2) | 76.8 | 1.88 | 1.176 | 0.888 | 1.743 | 1.553 |
| w=9u l=8.5u (screen 6) | 76.5 | 1.06 | 1.583 | 1.097 | 2.296 | 2.223 |
| w=6.2u l=12.4u (screen 7) | 76.9 | 0.50 | 1.832 | 1.181 | 2.770 | 2.805 |
| w=20u l=4.5u (screen 8) | 90 | 4.44 | 0.262 | 0.333 | 0.684 | 0.345 |
| w=24u l=6u (screen 9) | 144 | 4.0 | 0.655 | 0.604 | 1.067 | 0.753 |
| w=30u l=7u (screen 10) | 210 | 4.29 | 0.743 | 0.675 | 1.133 | 0.859 |
| w=48u l=6u (screen 11) | 288 | 8.0 | 0.176 | 0.316 | 0.467 | 0.336 |
| w=72u l=6u (screen 12) | 432 | 12 | 0.282 | 0.148 | 0.217 | 0.524 |

At w=19u l=4u the four crossings gave 0.369 (ss_cold_high), 0.179 (ff_hot_low), 0.186 (ss_hot_fast_passives) and 0.470 LSB (ff_cold_slow_passives). A larger unit at the same W/L (w=40u l=8u) halves the kit's threshold mismatch, but its systematic DNL rises to 0.75 LSB at tt and the worst of 16 mismatch samples to 1.22 LSB. The worst of the same 16 samples at w=19u l=4u is 1.08 LSB (Block mismatch, section Misses).

Below W/L 4.75 the MSB leg carries too little, and more so the lower the W/L. At tt the step from code 127 to 128 is -0.05 LSB at w=19u l=4u, -0.23 LSB at w=18u l=4.25u and -1.18 LSB at w=12u l=6.4u. A longer channel at the same W/L pushes the MSB leg short as well (-0.55 LSB at w=28u l=6u and -0.78 LSB at w=38u l=8u), and a shorter one pushes it long (+1.38 LSB at w=9.5u l=2u). At the same area a lower W/L means a longer channel, so it loses on both counts, and balance at a longer channel needs a higher W/L, as screens 11 and 12 show at l=6u. These step figures come from copies of the idac_dnl deck run directly in ngspice at tt (build/ladder_work), schematic, without mismatch.

## Mismatch attempts on current density

The converter sinks a fixed Iref, so the units' current density, not vg, sets their overdrive and the weight of their threshold mismatch. A lower W/L at the same or a larger area raises the density, and the spread of the MSB step should fall with the kit's gm/Id at that density and with 1/sqrt(area). Three such units were run under the 16 fixed-seed samples at tt, continuing attempts 1 to 3 of Block mismatch, section Misses:

    signoff sim benches/blocks/blocks.toml idac_dnl --corner tt --samples 16 --seed 0 --schematic -j 2 --out build/ladder_mm_N

The runs are schematic, on the cells of commit 7d87ba9 with all 25 units changed alike. gm/Id is that of XL7A at tt and full code, from an operating point of the same deck without mismatch. The estimate before each run took attempt 3's worst sample, less its systematic MSB step, scaled by gm/Id and 1/sqrt(area), and added the unit's systematic MSB step. The σ of the MSB step (127 to 128) was read from copies of each sample's run deck that print every step.

| Attempt | Unit | Area (µm²) | W/L | gm/Id (1/V) | Estimate (LSB) | Worst DNL (LSB) | Samples over 0.5 LSB | σ of the MSB step (LSB) | Worst INL (LSB) | Systematic DNL at tt (LSB) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3 | w=19u l=4u (now) | 76 | 4.75 | 4.19 | | 1.084 | 9 | | 0.737 | 0.290 | missed |
| 4 | w=20u l=4.5u | 90 | 4.44 | 4.05 | 1.18 | 1.111 (sample 6) | 8 | 0.539 | 0.717 (sample 6) | 0.262 | missed |
| 5 | w=18u l=4.25u | 76.5 | 4.24 | 3.97 | 1.21 | 1.127 (sample 6) | 8 | 0.573 | 0.746 (sample 6) | 0.234 | missed |
| 6 | w=12u l=6.4u | 76.8 | 1.88 | 2.71 | 1.84 | 1.785 (sample 6) | 16 | 0.397 | 0.935 (sample 6) | 1.176 | missed |

Attempt 3 is the line of Block mismatch, repeated for comparison. The spread follows the estimate: σ of the MSB step divided by gm/Id/sqrt(area) is 1.26, 1.26 and 1.28 LSB·V·µm over the three attempts. Attempt 6 cut the spread by about 30% against the other two, and its systematic MSB step grew by about 0.9 LSB. The fixed seeds give every attempt the same draws, and sample 6 is the worst in all three, at the MSB step, on the side where the MSB leg carries too little. There the systematic shortfall and the mismatch add. No unit with a lower W/L beat attempt 3, and the ladder keeps w=19u l=4u.

Screens 11 and 12 keep the MSB step near balance at tt with a higher W/L at l=6u. By the same estimate their worst sample would be about 0.83 and 0.77 LSB, still above 0.5 LSB at four to six times the ladder's area. They were not run under mismatch.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| DNL 0.91 LSB at the 127 to 128 step at tt with units w=8u l=2u | the ladder did not divide exactly even with every leg drain at the same 2.2 V (MSB leg 128.56/256, LSB leg 0.924/256): the MSB legs run in strong inversion and the LSB legs in weak inversion, and the short channel breaks the pseudo-linearity between them | units w=20u l=4u, where the two errors balance (MSB 127.98/256 at tt) |
| DNL 0.57 LSB at the MSB step at ss_cold | at 3.0 V with iout at 2.0 V the legs had less margin above pinch-off, and the MSB leg drain moved between its two states | lower vg (bias diodes from w=1u l=8u to w=1.5u l=6u) and wider switches (w=4u to w=16u), which gave 0.42 LSB at ss_cold |
| cascodes on the legs with their gates at vg | the leg drains sat too close to pinch-off and the division got worse (MSB 122.6/256) | dropped |
| DNL 0.502 LSB at ff_cold and at the ff_cold_slow_passives crossing, without mismatch | at the ff MOS corner and -40 C bit 6 carries about half an LSB too little (steps into codes 64 and 192), while at ss_cold the MSB step is the worst, so the division error changes sign across the corners | units w=19u l=4u, where the ff_cold and ss_cold errors balance at 0.470 and 0.474 LSB (section Unit geometry) |
| ladder input at 0.21 V and -0.07 V at ss_hot in the ideal-sink bench, with units w=9u l=8.5u and w=6.2u l=12.4u | the higher overdrive at the same vg lowers every ladder node, below the 0.25 V that the converter's sink needs at ss_hot | units not taken (section Mismatch attempts on current density), and a unit at that density would need vg raised by the bias stack |
