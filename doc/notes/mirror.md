# Range mirror

The mirror divides the DAC output by 10. Ten input units and one output unit are separate repeated instances of the same cascoded PMOS pair (main w=4u l=2u, cascode w=4u l=2u). The cascode gates take vb from the converter. The input is a low-voltage cascoded diode: the main gates tie to iin at the cascode drain, so iin sits one Vsg below AVDD (about AVDD - 0.93 V at tt and AVDD - 1.0 V at ss_cold). That is higher than a stacked diode would give, which keeps the DAC steering switches saturated and the ladder legs far above pinch-off at 3.0 V.

| Port | Direction | Description |
|---|---|---|
| iin | in | DAC output current, n/256 of Iref, sunk by the DAC |
| iout | out | iin/10, sourced into the driver's NMOS diode |
| vb | in | PMOS cascode gate from the converter |
| avdd, avss | supply | |

Each unit carries at most 2.35 µA at full code, the same density as the converter's PMOS units, so one vb suits both. At small codes the cascodes leave saturation, and the ratio then depends on the match of the main devices' Vds. The absolute error there is a small fraction of an LSB.

## Results

Figures from benches/blocks/trimpath_range.sp (full code, whole trim path, schematic) and benches/blocks/trimpath_step.sp.

| Corner | Ratio error (%) | iin potential (V) | Settling 0 to 128 (µs) | Settling 127 to 128 (µs) |
|---|---|---|---|---|
| tt | 0.002 | 2.37 | 0.29 | 0.09 |
| ss_hot | 0.002 | 2.11 | 0.33 | 0.11 |
| ss_cold | 0.001 | 1.99 | 0.24 | 0.09 |
| ff_cold | 0.002 | 2.68 | 0.20 | 0.08 |
| ff_hot | 0.004 | 2.19 | 0.34 | 0.10 |

The specification's limit is 1% on the ratio and 1.5 µs on settling to 0.5 LSB. Settling is measured on the driver's output current into the injection loads. The step to 128 starts from code 0, where the mirror carries only leakage.

## Design notes

No failures were met in this cell. The ratio was not yet run under mismatch.
