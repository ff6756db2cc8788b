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

## Layout

layout/network.py draws the array from the kit's rppd PCell (w=2u l=22.94u) in 5 rows of 43 units with a dummy at each row end, 45 columns in all. Units of the two strings alternate as p n n p along each row, so both strings share one centroid, and the 17 R_VI units take the middle of the third row. Neighbouring units of a string are joined on Metal1 at their heads and the others on Metal2 along the head row. The strings pass from row to row at the array's ends. The tap switches, the compensation capacitors across Rb and Ra and the buses that join them sit above the array. Every pin is labelled on metal in the top cell, on the pin purpose for Magic and on the text purpose for the kit's KLayout deck. The cell is 30565 µm² (signoff's network.area_um2).

![network layout](../../layout/network.png)

`signoff run signoff/network.toml` passes with zero errors in the kit's KLayout DRC, an LVS match and the phase row met on the extracted array (SIGNOFF PASS). layout/rules.py reports zero LU.b and wide-metal violations on build/gds/network.gds.

The kit's own KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) was run once outside CI with `tools/kit_lvs.py network` and reports "Comparison mode: PASS (netlists match)". Its deck reads M, R and C cards and extracts every ptap1 and ntap1 as a device between its rail and the substrate or well. The script therefore hands it a copy of cells/network.sp with the X prefixes dropped, the bodies on separate substrate and well nets, and one ptap1 and one ntap1.

## Lead capacitors

Each Rb is an RC line, because the rppd model carries about 6.6 fF per unit to the body and the drawn unit adds heads, landings and jumpers. Across 264 kΩ that is ωRC of about 6 at 5 MHz, far beyond what one capacitor across the whole string can compensate at every corner. Each Rb is therefore split where it leaves the third row (after 45 of its 88 units) and each half is bridged by its own cap_cmim of 14.3 µm square. A 7 µm square cap_cmim across each Ra serves the gain-32 tap. At the gain-8 tap it sits on the input side and moves the phase at 5 MHz by less than 2 degrees.

The sides are LEAD_B, LEAD_A and LEAD_SPLIT in cells/network_gen.py, which types out cells/network.sp, and layout/network.py draws the same values. They were set on the extracted array.

## Tap switches

Each tap is selected by an hv transmission gate (NMOS w=1u l=0.45u, PMOS w=1u l=0.4u). The switches carry only the op-amp's gate current, so their on-resistance adds no gain error. They are kept small because their capacitance adds to the tap.

## Results

benches/blocks/network_lead.sp drives the outputs differentially, holds the inputs at AVDD/2 through 20 Ω, selects the gain-8 tap and loads each tap with 0.3 pF. It is the row of signoff/network.toml, run on the extracted array by `signoff sim signoff/network.toml network_lead` with the split lead capacitors. The feedback factor at DC is 0.11117 (ideal gain 7.995). Phase of the feedback factor relative to DC, extracted:

| Corner | 3 MHz (°) | 5 MHz (°) |
|---|---|---|
| tt | -5.0 | 0.0 |
| ss_hot | -1.2 | +4.2 |
| ss_cold | -0.7 | +5.1 |
| ff_cold | -8.7 | -5.6 |

With the extracted network in the stage, `signoff sim signoff/agatrim.toml stability --corner ff_cold` gave pm_dm 72.2 degrees (70.8 on the schematic network). Unit match under 16 fixed-seed samples at tt (`signoff sim benches/blocks/blocks.toml network_match --corner tt --schematic --samples 16`) has σ 0.273% against the target of 0.3%, and R1A against R_VI/17 has σ 0.224%.

The closed-loop gains with the op-amp are in the op-amp's note (gain32 = 31.91 and gain8 = 7.994 at tt, benches/blocks/opamp_cl.sp).

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| Feedback phase swung from -24° to +11° at 5 MHz as Cb went from 7 µm to 10 µm square | Each lead capacitor is comparable to the 0.58 pF spread along Rb, so the line's response changes quickly with it | Swept in steps of 0.5 µm and set where every corner stays within 10° at 5 MHz |
| With a 9.5 µm Cb the gain-8 loop gain flattened at -4 dB above the crossover | Lead capacitance sized for 0.3 pF on the tap overcompensates the smaller real input capacitance, so the feedback factor rises at high frequency | Cb reduced, and the op-amp input pair enlarged later, which brought the real tap load nearer 0.3 pF |
| Phase at 5 MHz of -12.2° at ff_cold with an 8.5 µm Cb | MIM capacitance and rppd resistance move apart at the fast corner | Cb at 9 µm square, -6.8° at ff_cold |
| Extracted phase at 5 MHz from -9.5° (ff_cold) to +15.4° (ss_hot) with one 9.2 µm Cb across each Rb | The drawn unit adds about 20% of capacitance along Rb, and the phase curve is steep near 5 MHz, where the Cb·Rb zero sits. Slow and fast corners scale every RC by about 1.5 between them, so the curve moves in frequency and the spread stays near 25° | Attempts on the extracted array, below |
| Attempt 1: Cb swept from 9.0 to 9.5 µm with Ca at 7 µm | Moves the whole curve, not its spread | Best worst case 13.0° (Cb 9.0 µm, ss_hot), not kept |
| Attempt 2: Ca at 5, 9 and 11 µm with Cb from 8.5 to 9.5 µm | Ca moves the phase at 5 MHz by 2° at most | Spread stays 24 to 26°, not kept |
| Attempt 3: unit w=1u l=11.47u, a quarter of the capacitance (schematic) | Phase within 4° at every corner, but the unit match σ doubles to 0.587% under 16 samples at tt, over the 0.3% target | Not kept |
| Attempt 4: each Rb split in two halves, each bridged by its own cap_cmim | The capacitive divider follows the resistive one along the line | Kept with 14.3 µm caps, from -5.6° to +5.1° extracted |
