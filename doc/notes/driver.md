# Current driver

The driver takes the range mirror's output on an NMOS input diode and makes two copies: a cascoded PMOS source and a cascoded NMOS sink. The input diode is a stack of two NMOS units (w=10u l=6u, long for low flicker noise at full code). The lower one sets the main gates and the upper one sets the NMOS cascode gates, so each copy's main device sees the same Vds as the diode. An NMOS copy feeds a PMOS low-voltage cascoded diode with vb on its cascode, and the PMOS source copy mirrors that. The polarity switches are steering pairs: two PMOS devices route the source current and two NMOS devices route the sink current.

| Port | Direction | Description |
|---|---|---|
| iin | in | current from the range mirror, up to 2.34 µA at tt |
| sgn, sgnb | in | sign at AVDD levels |
| injp, injn | out | injection nodes of the network |
| vb | in | PMOS cascode gate from the converter |
| avdd, avss | supply | |

| sgn | injp | injn |
|---|---|---|
| 0 | sourced | sunk |
| 1 | sunk | sourced |

The switches operate in triode with the full AVDD gate drive, so they add little drop. The range bench moves the injection nodes between 1.27 and 1.73 V, and both copies stay saturated over that swing at every corner run (see the output resistance below).

## Results

Figures from benches/blocks/trimpath_range.sp at full code, with the injection nodes loaded by the resistors they see in the network. Output resistance is taken from a move of the injection nodes between 1.27 and 1.73 V at sign 1.

| Corner | Source (µA) | Sink (µA) | Mismatch (%) | Rout source (MΩ) | Rout sink (MΩ) | Code 0 (nA) |
|---|---|---|---|---|---|---|
| tt | 2.3405 | 2.3400 | 0.020 | 33000 | 1380 | 0.0001 |
| ss_hot | 2.0809 | 2.0806 | 0.015 | 18000 | 2150 | 0.10 |
| ss_cold | 2.1450 | 2.1446 | 0.018 | 37000 | 1190 | 0.00001 |
| ff_cold | 2.6301 | 2.6292 | 0.036 | 90000 | 940 | 0.0001 |
| ff_hot | 2.5362 | 2.5357 | 0.020 | 15000 | 1660 | 0.19 |

The specification's limits are 2% between source and sink, 10 MΩ output resistance and 0.25 LSB (about 2.3 nA) at code 0. Mismatch was not run.

## Trim path range

The same bench runs converter, DAC, mirror and driver together at codes 0, +255 and -255 and reports the input-referred shift. The shift counts the upstream 20 Ω in series with R1A, so the ideal figure is 14.06 mV × 3020/3000 = 14.16 mV rather than 14.06 mV. The supply current includes the sinks from the op-amp and comparator bias pins.

| Corner | range_pos_mv | range_neg_mv | Supply (µA) |
|---|---|---|---|
| tt | 14.13 | 14.13 | 81.5 |
| ss_hot | 14.07 | 14.07 | 72.1 |
| ss_cold | 14.10 | 14.10 | 74.5 |
| ff_cold | 14.19 | 14.19 | 92.0 |
| ff_hot | 14.07 | 14.07 | 88.0 |

## Match bench

benches/blocks/driver_match.sp runs the driver alone. A 2.34 µA source from AVDD feeds iin in place of the range mirror's output at full code, voltage sources hold injp and injn at AVDD/2, and sgn and sgnb are set at AVDD levels for each polarity in turn. vb comes from an ideal source at AVDD - 1.47 V through 100 kΩ. In the stage, vb is the gate of the converter's PMOS diode at one eighth of a unit, which sits 1.4705 V below AVDD at tt in benches/blocks/trimpath_range.sp. The ideal source is acceptable here only because the bench is a block bench of the driver alone. The bench prints the source and sink currents of both polarities and src_sink_mismatch_pct, the larger magnitude of (source - sink)/mean over the two. It serves the row driver_src_sink_match (at most 2%) of the driver's own sign-off configuration.

On the schematic at tt (`signoff sim signoff/driver.toml driver_match --corner tt --schematic --out build/h_driver_tt`) the source carries 2.34088 µA and the sink 2.33999 µA in both polarities, so src_sink_mismatch_pct = 0.0379.

## Layout

layout/driver.py places the kit's PCells (SG13_dev nmosHV, pmosHV, ptap1, ntap1) with klayout.db and wires them with straight segments. Every device is drawn with its schematic w and l as one gate finger, because the schematic has no ng and no dummies. The NMOS devices sit in two rows at a column pitch of 9 µm, the main devices on avss at the bottom and their cascodes directly above. The PMOS devices sit in one n-well above them, main devices at the top next to the avdd tie. The polarity switches sit between the two blocks.

| Row, bottom to top | Left of the axis | On the axis | Right of the axis |
|---|---|---|---|
| NMOS main | XN3 | XN2 | XN5 |
| NMOS cascode | XN4 | XN1 | XN6 |
| NMOS switches | XW4 (injp) | | XW3 (injn) |
| PMOS switches | XW1 (injp) | | XW2 (injn) |
| PMOS cascode | XP2 | | XP4 |
| PMOS main | XP1 | | XP3 |

The NMOS diode stack XN2/XN1 is on the cell's vertical axis, with the copy into the PMOS diode (XN3/XN4) and the sink copy (XN5/XN6) beside it on either side at equal distance. The PMOS diode XP1/XP2 and the source copy XP3/XP4 are side by side at 4.5 µm either side of the axis. Single-finger devices cannot share a centroid, so each copy and its diode are placed side by side, symmetric about a common line, and all of them in the same orientation. Note that a linear gradient along the NMOS row then moves XN3 and XN5 in opposite directions and appears in the source against sink difference. The switches are mirror images about the axis, with injp on the left and injn on the right, and src and snk join the inner strips of each pair across the axis. Gate lines run horizontally on Metal2 (na, iin, vb and pg), and pg reaches the NMOS copy's drain and the PMOS diode's drain by two Metal3 verticals.

Substrate ties (ptap1) run along the bottom and up both sides of the NMOS block and are joined on Metal1 as avss. An ntap1 along the top of the n-well ties it to avdd. Every port is labelled on its metal in the top cell, with both the pin and the text purpose, because the kit's KLayout LVS reads names from the text purpose only.

| Port | Metal | Place |
|---|---|---|
| iin | Metal2 | cascode gate line, above the NMOS cascode row |
| sgn | Metal1 | gate link of XW4 and XW1 |
| sgnb | Metal1 | gate link of XW3 and XW2 |
| injp | Metal2 | outer strips of XW4 and XW1 |
| injn | Metal2 | outer strips of XW3 and XW2 |
| vb | Metal2 | PMOS cascode gate line, left end |
| avdd | Metal1 | n-well tie at the top |
| avss | Metal1 | substrate tie at the bottom |

The cell is 31.06 µm wide and 53.43 µm high (1659.5 µm², driver.area_um2). build/extracted/driver.spice holds 14 MOS devices, as many as the schematic, and 67 wiring capacitors (72.7 fF, driver.wiring_fF).

| Check | Command | Result |
|---|---|---|
| drawing | `make layout` (klayout -zz -r layout/driver.py) | build/gds/driver.gds, and layout/driver.png by `make pictures` |
| extraction and LVS | `signoff extract signoff/driver.toml driver` | netgen: circuits match uniquely |
| own rules | `$PYTHON_EXE layout/rules.py build/gds/driver.gds` | every figure 0 (lub_violations, lub_leftover_um2 and the four wide-metal spacings) |
| sign-off | `signoff run signoff/driver.toml` | SIGNOFF PASS: kit KLayout DRC with zero errors, LVS match, the row met at every corner, and the planted schematic slip of the sink switches caught by LVS |

The row's figure, src_sink_mismatch_pct from benches/blocks/driver_match.sp, on the extracted layout in that sign-off run:

| Corner | Source (µA) | Sink (µA) | src_sink_mismatch_pct |
|---|---|---|---|
| tt | 2.34088 | 2.33999 | 0.0379 |
| ss_hot | 2.34005 | 2.33998 | 0.0033 |
| ss_cold | 2.34027 | 2.33996 | 0.0134 |
| ff_cold | 2.34075 | 2.34001 | 0.0316 |

Source and sink are the same in both polarities at every corner to the printed digits. The tt figure equals the schematic's, because the extracted netlist adds only capacitance and the bench is DC.

The kit's own KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) was run once outside CI with `tools/kit_lvs.py driver` and reports "Comparison mode: PASS (netlists match)". Its deck reads M, R and C cards and extracts each ptap1 and ntap1 as a device between its rail and the substrate or well, so the script hands it a copy of cells/driver.sp with M cards, the bodies on separate well and substrate nets, and one tap of each kind with the area and perimeter of the kit's own extraction. Run directly on cells/driver.sp, the deck reads an empty reference netlist from the X cards and reports FAIL.

The stage configuration carries the driver's layout key, so every stage bench simulates build/extracted/driver.spice. Not run: mismatch and gradient samples of the row, resistance extraction, the antenna and density rules, and the output resistance and code-0 figures on the extracted cell alone.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| Kit DRC Pin.e and Pin.f_M2 on every port label | Pin boxes of 0.4 µm were wider than the 0.3 µm and 0.36 µm lines under them | Pin boxes of 0.28 µm, inside the line |
| Kit KLayout LVS extracted the cell with no port names | Labels stood on the pin purpose (8/2, 10/2) only, and the deck reads the text purpose (8/25, 10/25) | Each label is written on both purposes |
| Match bench stopped with 'no such variable' after the second operating point | Vectors of the first op belong to its own plot and are gone once the second op runs | The first polarity's figure is carried to the second as a string variable |
| The planted slip of the sink switches (tests/faults/driver_sink_swapped.patch) would no longer move the stage's trim once the driver is drawn | The stage benches simulate the extracted layout, which is drawn from the correct schematic, so a slip in cells/driver.sp alone reaches no stage bench | The fault is held by signoff/driver.toml, where LVS catches it. The stage's own circuit fault is now a lost input unit of the range mirror (tests/faults/mirror_unit_lost.patch), caught by range_pos |
