# Comparator

The comparator senses outp and outn of the stage. An hv NMOS preamplifier (w=16u l=1u pair, 40 µA tail, 50 kΩ rppd loads) gives a gain of about 20 and keeps its outputs near AVDD - 1 V. A StrongARM latch evaluates while clkb is high, so the decision is taken on the falling edge of the level-shifted cmpclk. Two inverters buffer the latch outputs into a NOR SR latch, which holds the bit through the reset phase until the SAR samples it on the next rising clock edge. q is 1 when inp (outp) is above inn (outn).

The bias comes from the ibias pin, a PMOS diode that the converter sinks about 5 µA from. A PMOS copy of twice its width feeds an NMOS diode, and the tail is four times that diode.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | stage outputs outp and outn |
| clk, clkb | in | level-shifted cmpclk and its complement, at AVDD levels |
| q, qb | out | decision and complement, at AVDD levels |
| ibias | in | bias diode, about 5 µA sunk by the converter |
| avdd, avss | supply | |

## Results

Figures from benches/blocks/comparator_decide.sp (schematic, no mismatch): ±1 LSB (1.76 mV) at the input through 200 Ω and 2 pF per side, three falling clock edges, the input flipped 100 ns before the second and third. decide_ns is the time from the falling clock edge to q crossing mid-supply. kick_mv is the peak-to-peak disturbance at inp during a decision.

| Corner | decide_ns (rise) | decide_ns (fall) | kick_mv | Supply current (µA) |
|---|---|---|---|---|
| tt | 3.6 | 3.3 | 0.56 | 55 |
| ss_hot | 4.0 | 3.6 | 0.37 | 55 |
| ss_cold | 3.7 | 3.3 | 0.46 | 54 |
| ff_cold | 3.3 | 3.2 | 0.79 | 55 |

The table is from `signoff sim benches/blocks/blocks.toml comparator_decide --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic`, with the preamp loads at w=1u l=192u. Under 16 fixed-seed mismatch samples at tt (benches/blocks/comparator_offset.sp, `signoff sim benches/blocks/blocks.toml comparator_offset --corner tt --samples 16 --seed 0 --schematic`) the offset has σ of 2.76 mV, and mean ± 3σ spans -8.60 to +7.97 mV against the 9 mV target.

## Design failures

**Hysteresis from the SR latch load.** The first cut drove a NAND SR latch straight from the StrongARM outputs. With q = 1 the NMOS on the xb side had its channel formed and loaded xb with more gate capacitance than xa saw, so the latch kept deciding for xa. With +1 LSB and then -1 LSB at the input, q stayed at 1 for both. Cause: the SR latch's state changed the latch's load on one side. Fix: an inverter on each latch output gives both sides the same load whatever the stored bit, followed by a NOR SR latch.

**Offset at its limit under mismatch.** With the preamp loads at w=0.5u l=96u, 16 samples at tt gave σ of 2.90 mV and mean - 3σ of -9.02 mV against 9 mV. Cause: the narrow rppd loads mismatch by about 1% and set much of the offset beside the pair, because the pair's overdrive turns a load mismatch into an input offset. Fix: the loads at w=1u l=192u, the same resistance with four times the area. The offset spans -8.60 to +7.97 mV at 3σ, and the larger load capacitance filters the latch's kick, which fell from 1.01 to 0.79 mV at ff_cold. A pair at w=24u ng=6 as well brought 3σ to -7.91 mV but raised the kick to 1.06 mV at ff_cold, so the pair stays at w=16u.
