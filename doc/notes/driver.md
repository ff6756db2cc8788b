# Current driver

The driver takes the range mirror's output on an NMOS input diode and makes two copies: a cascoded PMOS source and a cascoded NMOS sink. The input diode is a stack of two NMOS units (w=10u l=2u). The lower one sets the main gates and the upper one sets the NMOS cascode gates, so each copy's main device sees the same Vds as the diode. An NMOS copy feeds a PMOS low-voltage cascoded diode with vb on its cascode, and the PMOS source copy mirrors that. The polarity switches are steering pairs: two PMOS devices route the source current and two NMOS devices route the sink current.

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

## Design notes

No failures were met in this cell.
