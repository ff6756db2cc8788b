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
| tt | 3.6 | 3.3 | 0.72 | 55 |
| ss_hot | 4.0 | 3.6 | 0.47 | 55 |
| ss_cold | 3.7 | 3.3 | 0.61 | 54 |
| ff_cold | 3.3 | 3.2 | 1.01 | 55 |

Under 16 fixed-seed mismatch samples at tt (benches/blocks/comparator_offset.sp, doc/notes/block_mismatch.md) the offset has a mean of -0.31 mV and σ of 2.90 mV, so mean - 3σ is -9.02 mV against the 9 mV target. The kickback at ff_cold is at the 1 mV target through the bench's 200 Ω, and the stage's real output impedance at gain 32 is lower.

## Design failures

**Hysteresis from the SR latch load.** The first cut drove a NAND SR latch straight from the StrongARM outputs. With q = 1 the NMOS on the xb side had its channel formed and loaded xb with more gate capacitance than xa saw, so the latch kept deciding for xa. With +1 LSB and then -1 LSB at the input, q stayed at 1 for both. Cause: the SR latch's state changed the latch's load on one side. Fix: an inverter on each latch output gives both sides the same load whatever the stored bit, followed by a NOR SR latch.
