# Feedback network

The network contains both gain strings, R_VI, lead capacitors and tap switches. Every resistor is a series string of one unit, Ru = rppd w=2u l=22.94u (about 3.0 kΩ at tt), repeated as separate instances. The same unit is used for R_VI so that Iref tracks the gain resistors.

| Segment | Units | Nodes (inp string) | Nodes (inn string) |
|---|---|---|---|
| R1A | 1 | inp to injp | inn to injn |
| R1B | 2 | injp to t1p | injn to t1n |
| Ra | 8 | t1p to t2p | t1n to t2n |
| Rb | 88 | t2p to outn | t2n to outp |
| R_VI | 17 | rvi to avss | |
| dummies | 10 | both ends on avss | |

The strings cross, so the inp string ends on outn and the inn string on outp, which makes outp - outn = +G (inp - inn) with the op-amp's inp on vgp.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | stage inputs |
| injp, injn | in | trim current injection nodes |
| vgp, vgn | out | selected taps, to the op-amp inputs |
| outp, outn | in | op-amp outputs |
| rvi | in/out | top of R_VI, to the converter |
| g32h, g32hb | in | tap select at AVDD levels, g32h = 1 selects T1 (gain 32) |
| avdd, avss | supply | avss is also the rppd body |

## Layout order

The units are meant for 5 rows of 43 with a dummy at each row end. Units of the two strings alternate as p n n p along each row so that both strings share one centroid, and the 17 R_VI units take the middle of the third row. The netlist order does not follow the layout.

## Lead capacitors

Each Rb is an RC line, because the rppd model carries about 6.6 fF per unit to the body. A cap_cmim of 9 µm square (about 0.12 pF) across each Rb keeps the gain-8 feedback factor flat past the loop crossover. A 7 µm square cap_cmim across each Ra serves the gain-32 tap, where Ra is on the output side of the tap. At the gain-8 tap it sits on the input side and costs a few degrees, so it is kept at the minimum useful size.

## Tap switches

Each tap is selected by an hv transmission gate (NMOS w=1u l=0.45u, PMOS w=1u l=0.4u). The switches carry only the op-amp's gate current, so their on-resistance adds no gain error. They are kept small because their capacitance adds to the tap.

## Results

benches/blocks/network_beta.sp drives the outputs differentially, holds the inputs at AVDD/2 through 20 Ω, selects the gain-8 tap and loads each tap with 0.3 pF. The feedback factor at DC is 0.11117 (ideal gain 7.995). Phase of the feedback factor relative to DC:

| Corner | 3 MHz (°) | 5 MHz (°) |
|---|---|---|
| tt | -6.2 | +0.5 |
| ss_hot | -3.0 | +8.0 |
| ss_cold | -2.5 | +8.2 |
| ff_cold | -8.8 | -6.8 |

The closed-loop gains with the op-amp are in the op-amp's note (gain32 = 31.91 and gain8 = 7.994 at tt, benches/blocks/opamp_cl.sp). The unit match target (σ ≤ 0.3%) has not been simulated.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| Feedback phase swung from -24° to +11° at 5 MHz as Cb went from 7 µm to 10 µm square | Each lead capacitor is comparable to the 0.58 pF spread along Rb, so the line's response changes quickly with it | Swept in steps of 0.5 µm and set where every corner stays within 10° at 5 MHz |
| With a 9.5 µm Cb the gain-8 loop gain flattened at -4 dB above the crossover | Lead capacitance sized for 0.3 pF on the tap overcompensates the smaller real input capacitance, so the feedback factor rises at high frequency | Cb reduced, and the op-amp input pair enlarged later, which brought the real tap load nearer 0.3 pF |
| Phase at 5 MHz of -12.2° at ff_cold with an 8.5 µm Cb | MIM capacitance and rppd resistance move apart at the fast corner | Cb at 9 µm square, -6.8° at ff_cold |
