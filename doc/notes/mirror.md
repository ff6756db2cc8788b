# Range mirror

The mirror divides the DAC output by 10. Ten input units and one output unit are separate repeated instances of the same cascoded PMOS pair (main w=8u l=4u, cascode w=4u l=2u). The cascode gates take vb from the converter. The input is a low-voltage cascoded diode: the main gates tie to iin at the cascode drain, so iin sits one Vsg below AVDD (about AVDD - 0.93 V at tt and AVDD - 1.0 V at ss_cold). That is higher than a stacked diode would give, which keeps the DAC steering switches saturated and the ladder legs far above pinch-off at 3.0 V.

| Port | Direction | Description |
|---|---|---|
| iin | in | DAC output current, n/256 of Iref, sunk by the DAC |
| iout | out | iin/10, sourced into the driver's NMOS diode |
| vb | in | PMOS cascode gate from the converter |
| avdd, avss | supply | |

Each unit carries at most 2.35 µA at full code, the same density as the converter's PMOS units, so one vb suits both. At small codes the cascodes leave saturation, and the ratio then depends on the match of the main devices' Vds. The absolute error there is a small fraction of an LSB.

## Results

Figures from benches/blocks/trimpath_range.sp (full code, whole trim path, schematic) and benches/blocks/trimpath_step.sp, with the main devices at w=8u l=4u (`signoff sim build/tstep.toml trimpath_step trimpath_range --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --schematic -j 2`, where build/tstep.toml includes benches/blocks/blocks.toml and adds trimpath_step, which that configuration lacks).

| Corner | Ratio error (%) | iin potential (V) | Settling 0 to 128 (µs) | Settling 127 to 128 (µs) |
|---|---|---|---|---|
| tt | 0.001 | 2.36 | 0.83 | 0.30 |
| ss_hot | 0.001 | 2.10 | 1.00 | 0.35 |
| ss_cold | 0.000 | 1.98 | 0.88 | 0.29 |
| ff_cold | 0.001 | 2.66 | 0.70 | 0.26 |

The specification's limit is 1% on the ratio and 1.5 µs on settling to 0.5 LSB. Settling is measured on the driver's output current into the injection loads. The step to 128 starts from code 0, where the mirror carries only leakage. With the first main devices (w=4u l=2u) the step from 0 to 128 settled in 0.20 to 0.34 µs.

## Noise

At full code the trim current's noise raises the stage's input noise. At ff_cold the converter, the mirror and the driver gave 38%, 32% and 30% of the trim current's noise at 10 kHz, about 40% of each as flicker (model/decks/trimpath_noise.sp with each device's share printed). The main devices were made four times larger at the same W/L, so vb and the operating point stay as they were, and the noise rise at full code fell from 0.50015 to 0.406 dB at ff_cold (stage noise bench). Larger cascodes (w=8u l=4u) gave the same noise, and w=6u l=3u gave 0.430 dB, so the cascodes stay at w=4u l=2u.

## Design notes

The ratio was not yet run under mismatch.

| Failure | Cause | Fix |
|---|---|---|
| noise rise at full code 0.50015 dB at ff_cold, over the stretch limit | flicker noise of the main devices at w=4u l=2u | main devices at w=8u l=4u, 0.406 dB, and settling from 0 to 128 of up to 1.0 µs against 1.5 µs |
