# Op-amp

The op-amp is a fully differential two-stage amplifier in sg13_hv MOS. An NMOS input pair (w=80u l=2u each, 50 µA each) folds into PMOS current sources (85 µA each) and PMOS cascodes. Each side of the folded cascode ends in a Monticelli class-AB control pair (one NMOS and one PMOS in parallel between the output gates ap/bp, and an/bn). Below the class-AB pair sit an NMOS cascode and the NMOS sinks, which are split into a fixed part (30 µA) and a part driven by the CMFB amplifier (5 µA). Each output is a common-source PMOS and NMOS pair at about 95 µA quiescent, set by two diode stacks (output device over 5 in series with a replica of the class-AB device, 18 µA each).

Compensation is Miller, with a cap_cmim of about 0.7 pF (22 µm square) and a 1.3 kΩ rppd nulling resistor from each output to each of its two gates.

The output common mode is sensed by two 50 kΩ rppd resistors, each bypassed by a cap_cmim of about 0.22 pF. A PMOS pair compares the sensed level with VOCM, which an rppd divider (two 104 kΩ) makes at AVDD/2. The pair's sense-side drain feeds an NMOS diode whose copies at half its width are the controlled sinks. The CMFB gain is kept low on purpose so that the common-mode loop crosses at about half the frequency of the differential loop at gain 8.

All bias comes from the ibias pin, a PMOS diode (w=20u l=4u) that the converter sinks about 10 µA from. The pin sits 1.00 V (ff_cold) to 1.11 V (ss_cold) below AVDD.

## Ports

The common-mode sense resistors end on their own pins (sensep, sensen) rather than on the output drains. The stage top ties them to outp and outn. The loop testbench and the stage's stability bench leave them on the far side of their Tian probes, so that both the differential and the common-mode loop are broken outside the cell, which is needed once the op-amp is drawn and simulated from its extraction.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | inputs, from vgp and vgn of the network |
| outp, outn | out | outputs, outp - outn = +A (inp - inn) |
| sensep, sensen | in | ends of the common-mode sense resistors, tied to outp and outn in the stage |
| ibias | in | bias diode, about 10 µA sunk by the converter |
| avdd, avss | supply | |

## Results

Every figure below is from the schematic with estimated wire loads, the network in the loop at gain 8 unless stated, the next-stage load (9 kΩ rppd to AVDD/2 and 2 pF per side), 20 Ω source per side and an ideal 10 µA sink on ibias.

Loop testbench (benches/blocks/opamp_loop.sp). Phase margins come from Tian's two-run probe with one differential and one common-mode pair of probes at the output drains. DC gain and GBW come from a separate open-loop copy whose feedback is closed at DC only.

| Corner | PM dm (°) | PM cm (°) | fc dm (MHz) | fc cm (MHz) | GM dm (dB) | GM cm (dB) | DC gain (dB) | GBW (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 74.9 | 82.1 | 4.03 | 1.80 | 25.9 | 28.7 | 96.4 | 44.4 |
| ss_hot | 77.5 | 83.0 | 3.17 | 1.32 | 25.0 | 29.5 | 90.4 | 32.9 |
| ss_cold | 80.6 | 82.8 | 3.98 | 1.79 | 25.7 | 30.0 | 96.6 | 43.7 |
| ff_cold | 70.6 | 80.8 | 4.83 | 2.33 | 26.6 | 27.5 | 98.7 | 56.0 |

Operating point testbench (benches/blocks/opamp_op.sp). The output pole is estimated as the sum of the output devices' gm over 2π · 2.4 pF (2 pF load plus sense and lead capacitance).

| Corner | Supply current (µA) | Output CM error (mV) | Output pole (MHz) |
|---|---|---|---|
| tt | 469 | -5.8 | 83 |
| ss_hot | 469 | -8.0 | 66 |
| ss_cold | 437 | -44.0 | 83 |
| ff_cold | 477 | +3.2 | 97 |

The output pole is at least 14 times the higher crossover at every corner (the requirement is 2.5 times at ff_cold).

Closed-loop testbench (benches/blocks/opamp_cl.sp) and others:

| Figure | tt | ss_hot | Testbench |
|---|---|---|---|
| gain32 | 31.91 | 31.90 | opamp_cl |
| gain8 | 7.994 | 7.993 | opamp_cl |
| bw_khz (gain 32) | 1666 | 1165 | opamp_cl |
| vn_nv at 10 kHz, gain 32 | 36.8 | 46.8 | opamp_cl |
| iq_ua | 469 | 463 | opamp_cl |
| thd_dbc at 3.0 V | -97.4 | not run | opamp_thd |
| offset σ (mV, 20 samples) | 0.81 | not run | opamp_offset |

Both closed-loop gains sit about 0.25% low, almost all of it from the 20 Ω source in series with the 9 kΩ input resistance at gain 32 (33 kΩ at gain 8). THD at ss_cold is -96.4 dBc. The THD figure was checked against a run at half the time step (10 ns), which moved it by less than 0.001 dB, so the numerical floor is far below -60 dBc. The testbench caps the supply at 3.0 V at every corner, because the corner script sets 3.3 V at tt.

The rppd model makes thermal noise (a single unit against a noiseless resistor gave the expected 4kTR density at 10 MHz) and also flicker noise, which only matters where DC current flows. The network strings carry no DC current. The 10 kHz noise is dominated by MOS flicker noise, mostly of the input pair and the folded-cascode sources. The resistor floor alone is about 17.6 nV/rtHz.

The offset run uses the kit's mos_tt_mismatch library with a fixed seed and refers the output offset at gain 8 to the op-amp input by the noise gain of 9. The hand estimate (input pair 0.78 mV, sinks 0.26 mV, sources 0.06 mV) agrees.

## Known limitations

- The output common mode sits 44 mV below AVDD/2 at ss_cold. The CMFB gain is low to keep the common-mode crossover below the differential one, so a current imbalance between the PMOS sources and the NMOS sinks at that corner leaves a visible error. A CMFB stage with more gain at low frequency only would remove it.
- Noise at 10 kHz is 46.8 nV/rtHz at ss_hot, above the specification's stretch limit of 40 nV/rtHz. Larger input devices would lower it at the cost of input capacitance at the taps.
- The loop and closed-loop testbenches reach their operating point through ngspice's transient operating point, because gmin and source stepping fail in the network's r3_cmc resistors. The rppd model prints vmax warnings during the failed stepping. The transient operating point converges, and a .nodeset at AVDD/2 on the outputs and taps was needed at ff_cold.
- The mismatch run covers tt only and MOS mismatch only.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| Common-mode loop gain near zero with probes at the op-amp pins | The sense resistors sat on the amplifier side of the probe, so the CMFB loop never passed through it | Core and wrapper subcircuits, sense ends brought out of the core |
| Operating point fell back to the transient method at ff_cold and stalled | gmin stepping fails in the 400 rppd units of two network copies | .nodeset of outputs and taps at AVDD/2 |
| Open-loop gain read 109 dB from the closed-loop injection run | The output node also carries the injected current through the output resistance, so output over input is not the amplifier's gain there | Separate open-loop copy with the feedback closed through 1 kH at DC only |
| Input noise 59 nV/rtHz at 10 kHz, gain 32 | Flicker noise of a 40 µm² input pair and of l=2u sources and sinks | Input pair w=80u l=2u, sources and sinks at l=4u, 36.8 nV/rtHz |
| Common-mode crossover 4.50 MHz against 4.75 MHz differential at ff_cold | CMFB transconductance too high after widening the CMFB pair to cut the CM error | Controlled sinks at half the CMFB diode, crossover 2.33 MHz |
| Output CM 54 mV low at ss_cold | Sinks at 0.28 V drain voltage, close to triode | Weaker vbnc diode (w=1u), sinks at 0.35 V or more, error 44 mV |
| Noise testbench reported a quarter of the density | The input source carries half the differential input, and the referred density was halved instead of doubled | Density multiplied by 2 |
