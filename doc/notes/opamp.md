# Op-amp

The op-amp is a fully differential two-stage amplifier in sg13_hv MOS. An NMOS input pair (w=80u l=2u each, 50 µA each) folds into PMOS current sources (85 µA each) and PMOS cascodes. Each side of the folded cascode ends in a Monticelli class-AB control pair (one NMOS and one PMOS in parallel between the output gates ap/bp, and an/bn). Below the class-AB pair sit an NMOS cascode and the NMOS sinks, which are split into a fixed part (30 µA) and a part driven by the CMFB amplifier (5 µA). Each output is a common-source PMOS and NMOS pair at about 95 µA quiescent, set by two diode stacks (output device over 5 in series with a replica of the class-AB device, 18 µA each).

Compensation is Miller, with a cap_cmim of about 0.7 pF (22 µm square) and a 1.3 kΩ rppd nulling resistor from each output to each of its two gates.

The output common mode is sensed by two 47 kΩ rppd resistors, each bypassed by a cap_cmim of about 0.22 pF. A PMOS pair compares the sensed level with VOCM, which an rppd divider (two 98 kΩ, each ended by a power-down switch) makes at AVDD/2. These four are bent rppd, and the schematic gives them the bends of the drawing. The pair's sense-side drain feeds an NMOS diode whose copies at half its width are the controlled sinks. The CMFB gain is kept low on purpose so that the common-mode loop crosses at about half the frequency of the differential loop at gain 8.

All bias comes from the ibias pin, a PMOS diode (w=20u l=4u) that the converter sinks about 10 µA from. The pin sits 1.00 V (ff_cold) to 1.11 V (ss_cold) below AVDD.

## Ports

The common-mode sense resistors end on their own pins (sensep, sensen) rather than on the output drains. The stage top ties them to outp and outn. The loop testbench and the stage's stability bench leave them on the far side of their Tian probes, so that both the differential and the common-mode loop are broken outside the cell, which is needed once the op-amp is drawn and simulated from its extraction.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | inputs, from vgp and vgn of the network |
| outp, outn | out | outputs, outp - outn = +A (inp - inn) |
| sensep, sensen | in | ends of the common-mode sense resistors, tied to outp and outn in the stage |
| ibias | in | bias diode, about 10 µA sunk by the converter |
| pdh | in | power-down, AVDD logic from the level shift, high in power-down and 0 V in normal operation |
| pdhb | in | complement of pdh, AVDD in normal operation |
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
| tt | 461 | +6.6 | 79 |
| ss_hot | 461 | +5.1 | 65 |
| ss_cold | 424 | -29.2 | 78 |
| ff_cold | 463 | +15.0 | 91 |

These operating-point figures are from the schematic with the finger counts and the vbnc diode of the current cell (`signoff sim` of benches/blocks/opamp_op.sp through a configuration that includes signoff/opamp.toml, `--schematic`). The loop and closed-loop tables around it were made before those changes, and every schematic table here was made while the schematic still wrote the four bent resistors straight, at 49.4 kΩ and 102.8 kΩ. With the bends, the same operating-point run at tt on the schematic committed in a882f77 gave 462.2 µA against 461.5 µA and the same output common-mode error (6.62 mV). The stage benches simulate the extracted cell, which always had the bends.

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

## Power-down

In power-down the converter stops and no longer sinks ibias, so the op-amp's bias copies lose their reference. The op-amp then opens its VOCM divider and turns both output devices of each side off, and its outputs float to the next stage's common mode through that stage's input resistors. The devices below are switched by pdh and pdhb only.

| Device | Drain | Gate | Size | Why |
|---|---|---|---|---|
| XMdvp | divhigh, top of XRdt (source avdd) | pdh | w=24u l=0.5u ng=2 | about 4 mV across it at 17 µA, close to XMdvn's drop at every corner |
| XMdvn | divlow, bottom of XRdb (source avss) | pdhb | w=6u l=0.5u ng=2 | a quarter of XMdvp's width for the same drop |
| XMoffap, XMoffan | ap, an (source avdd) | pdhb | w=1u l=0.5u | output PMOS off, small because ap and an are the Miller nodes |
| XMoffbp, XMoffbn | bp, bn (source avss) | pdh | w=1u l=0.5u | output NMOS off, small because bp and bn are the Miller nodes |
| XMoffnab | vbnab (source avss) | pdh | w=2u l=0.5u ng=2 | class-AB NMOS XMabnp and XMabnn off |
| XMoffpab | vbpab (source avdd) | pdhb | w=2u l=0.5u ng=2 | class-AB PMOS XMabpp and XMabpn off |

A series switch moves VOCM by its on-resistance times the divider current. With a PMOS at the top and an NMOS at the bottom the two shifts oppose each other, and VOCM moves by half the difference of the two drops. The width ratio of 4 balances the drops between ss_cold, where the PMOS is weakest against the NMOS, and ff at 125 C, where it is strongest.

The class-AB bias lines must be pulled as well. Once XMpb4 and XMnb4 stop, vbnab and vbpab sit on diode stacks whose charge leaks away only slowly, and the class-AB pair conducts from the pulled-up ap to the pulled-down bp (see the design notes).

ibias has no pull of its own. The converter's sink (four w=4u l=4u NMOS with their gate at avss) leaks so little that every PMOS copy stays off. At ff, 3.6 V and 125 C the op-amp settles at 21.6 nA after 10 ms with ibias 62 mV below AVDD, and a PMOS pull on pdhb (w=1u l=0.5u) lowered that to 19.3 nA. Both figures are from the schematic, on the opamp_pd deck as signoff wrote it for that corner with the transient lengthened to 10 ms and run by ngspice alone (2026-12-26).

The testbench benches/blocks/opamp_pd.sp closes the op-amp around ideal resistors at gain 8 (33 kΩ to AVDD/2 and 264 kΩ from the opposite output), loads each output with the next stage's three rppd units and 2 pF to an AVDD/2 source, and sinks ibias through a copy of the converter's sink and its diode. pd rises at 10 µs, when the diode's 5 µA stops and the sink's gate is pulled to 0 V. The AVDD current is averaged from 80 to 100 µs of the transient, so it still holds the slow discharge of the floating diode nodes (about twice as much 30 to 40 µs after pd), and it is an upper bound on the settled current. VOCM shift is half the difference of the two switch drops, just before pd rises. Run: `signoff sim benches/blocks/blocks.toml opamp_pd -j 1`, 2026-12-26, extracted op-amp.

| Corner | Power-down current (µA) | VOCM shift (mV) | Output CM error, normal operation (mV) |
|---|---|---|---|
| tt | 0.051 | +0.16 | +6.64 |
| ss_hot | 0.076 | +0.17 | +5.02 |
| ss_cold | 0.038 | -0.45 | -29.88 |
| ff_cold | 0.040 | +0.18 | +15.13 |
| ff, 3.6 V, 125 C | 0.086 | +0.88 | +48.87 |

The outputs float within 0.02 mV of the next stage's common mode in power-down. blocks.toml holds the power-down current to 1 µA at the four corners and at ff, 3.6 V and 125 C (rows opamp_pd_current and opamp_pd_current_hot), and the VOCM shift within ±1 mV at the four corners (opamp_vocm_shift). All three rows were met in the run above.

On the schematic the switches move the output CM error in normal operation by the VOCM shift and by nothing else. The same deck gave +6.67, +5.05, -29.85 and +15.15 mV at tt, ss_hot, ss_cold and ff_cold, and +48.89 mV at ff, 3.6 V and 125 C (`signoff sim` with `--schematic` through a configuration that includes signoff/opamp.toml, 2026-12-26). With the op-amp of 3ce9c28 in its place (pdh and pdhb added to its port list and left unconnected), ngspice gave +6.51, +4.89, -29.40, +14.97 and +48.01 mV on the decks that signoff wrote for those runs.

## Layout

The cell is drawn by layout/opamp.py from the kit's PCells and straight wires, and measures 270.2 µm by 215.9 µm. Devices stand in six rows with vertical fingers, NMOS below and PMOS above, every row centred on the cell's vertical axis. From the bottom up:

| Row | Contents |
|---|---|
| passives | XCsp, XRsp, XRdt, XCdv, XRdb, XRsn, XCsn, mirrored about the axis |
| N1 | XMtail in two ten-finger units with the NMOS bias devices and the class-AB diodes XMnab1, XMnab2 |
| N2 | XMin1 and XMin2 in two-finger units as ABBA, a dummy finger (all terminals on avss) at each end, inside one ptap ring |
| N3 | XMsinkp and XMsinkn in three-finger units as ABBA, XMcmp and XMcmn side by side at the axis, XMcfd1 and XMcfd2 in single-finger units as ABBA across the row, XMoutpn and XMoutnn at the row ends |
| N4 | XMcanp and XMcann in single-finger units as ABBA around the two fingers of XMdvn at the axis, then XMabnp and XMabnn, XMoffbp and XMoffbn, and one finger of XMoffnab at each end |
| P1 | XMcasp and XMcasn in single-finger units as ABBA around XMpb3 with one finger of XMdvp on each side of it, XMabpp and XMabpn, XMoutpp and XMoutnp, XMoffap and XMoffan, XMpab2 and XMpab1, and one finger of XMoffpab at each end |
| P2 | XMtopp and XMtopn in eight-finger units as ABBA at the row ends and their seventeenth fingers side by side at the axis, the PMOS bias mirrors, XMcft in two halves around them and XMcf1 and XMcf2 |
| passives | XCcap, XRzap, XRzbp, XCcbp and their mirror images XCcbn, XRzbn, XRzan, XCcan |

Every p-side device has its n-side twin at the mirrored position. The power-down pulls of ap and an, and of bp and bn, are such twins too. XMoffnab, XMoffpab and XMdvp are split into single fingers at mirrored positions, and XMdvn stands at the axis, so the power-down devices add the same junctions to both halves. XMcmp and XMcmn, like XMcf1 and XMcf2, have a single finger each, so they are mirrored about the axis rather than common-centroid. The width and finger count of XMcf1 and XMcf2 are the constants CF_W and CF_NG at the top of the script, and P2 keeps room for w=24u ng=2 (four single-finger units as ABBA). That variant was drawn once outside the checkout and gave the same cell size and zero in every figure of the project's own rule script. Its kit DRC was not run.

A tie row runs below every device row and above its gate channel, ptap under the NMOS rows and ntap inside one n-well for the PMOS rows, so that every N+ area lies within 20 µm of a tie as the project's own rule script measures it. Source and drain strips are joined by metal2 tracks that run over their own row, one track for each net, and the gates by metal2 tracks in a channel above the row. Nets that leave a row climb metal3 trunks at the two sides. Each p-side net's trunk stands at the same distance from the axis as its n-side twin's. avss and avdd are 2 µm metal1 straps down the left and right edges, and they also feed the ptap and ntap rows. Ports are labelled in the top cell on metal1 (avss, avdd), metal2 (inp, inn, sensep, sensen) and metal3 (outp, outn, ibias, pdh, pdhb), on the pin purpose and again on the text purpose, because the kit's own LVS deck reads names from the text purpose only.

XRsp and XRsn are drawn with 9 bends and XRdt and XRdb with 19, all with the PCell's own b parameter, and the nulling resistors are straight. The script sizes the stripes for a centre-line length of 192.02 µm and 400.02 µm, counting 2 w plus the poly space (2.18 µm) for each bend, which gives stripes of 17.24 µm and 17.93 µm. Every rppd body is covered by EXTBlock (111/0). The rppd model counts each bend as 2 w over 1.85 plus the poly space, 0.91 µm less, so the bent resistors simulate about 4.3% below a straight resistor of the centre-line length (a model length of about 184 µm for XRsp and XRsn and 383 µm for XRdt and XRdb, or 47.3 kΩ and 98.4 kΩ at tt). The divider ratio, and so VOCM, is unchanged, and the sense resistors stay light against the 9 kΩ load. The divider's ends (divhigh, divlow) climb metal3 trunks to XMdvp in P1 and XMdvn in N4.

### Layout results

Every mirror of one family has fingers of the same width (10 µm), because the kit's narrow-width effects otherwise move the ratios (see the design notes). XMtopp and XMtopn have 17 fingers each, so they cannot be mirror images finger for finger. Sixteen of each are drawn as ABBA and the seventeenth fingers stand side by side at the axis, which leaves the two centroids 0.06 finger pitches apart.

| Check | Command | Result |
|---|---|---|
| extraction | `signoff extract signoff/opamp.toml opamp` | match, 3.4 s |
| own rules | `python3 layout/rules.py build/gds/opamp.gds build/gds/network.gds build/gds/driver.gds` | 0 in every figure of all three (LU.b leftover 0.000 µm², wide-metal spacing 0) |
| kit LVS | `python3 tools/kit_lvs.py opamp` | Comparison mode: PASS (netlists match) |
| whole run | `signoff run signoff/opamp.toml -j 1` | SIGNOFF PASS, kit DRC no violation, LVS match, area 58336 µm², wiring capacitance 2024 fF |

All four were run on 2026-12-26 with the power-down devices drawn. build/extracted/opamp.spice holds 138 MOS lines (71 sg13_hv_nmos and 67 sg13_hv_pmos, one line per gate finger, two of them the input-pair dummies), 8 rppd lines, 7 cap_cmim lines and 392 wiring capacitors.

GBW and phase margins of benches/blocks/opamp_loop.sp, from the extracted netlist in the whole run above (row opamp_gbw, at least 25 MHz). The last column is the GBW of the drawing before the power-down devices were added (an earlier whole run, and `signoff sim signoff/opamp.toml opamp_loop --corner tt` on 3ce9c28 gave the same 42.81 MHz on 2026-12-26).

| Corner | GBW extracted (MHz) | PM dm (°) | PM cm (°) | GBW without power-down devices (MHz) |
|---|---|---|---|---|
| tt | 42.63 | 82.9 | 78.2 | 42.81 |
| ss_hot | 31.90 | 85.4 | 79.6 | 32.02 |
| ss_cold | 41.94 | 87.0 | 78.8 | 42.08 |
| ff_cold | 53.14 | 78.6 | 76.5 | 53.39 |

signoff noted for the loop testbench that an operating point converged only through ngspice's transient fallback, as it does on the schematic.

The schematic carries the two input-pair dummies (w=20u l=2u, every terminal on avss) and the four bent rppd as drawn, each with the PCell's l of one stripe, its b and ps=0.18u, so it simulates the resistance that the drawing makes. The kit's own KLayout LVS (libs.tech/klayout/tech/lvs/run_lvs.py) measures a bent rppd differently, as its first stripe plus one w, and the PCell lengthens the end stripes by the contacts that it moves into the resistor, so the deck reads 19.195 µm for XRsp and XRsn and 20.005 µm for XRdt and XRdb. That l must not go into the schematic, because the model would then give 52.3 kΩ and 109.1 kΩ instead of 47.3 kΩ and 98.4 kΩ. tools/kit_lvs.py therefore writes the l of each bent rppd as the deck measures it when it types out the reference netlist, and changes nothing else. With it, `make kit-lvs` reported "Comparison mode: PASS (netlists match)" for the op-amp, the network and the driver before the power-down devices, and for the op-amp alone after them, and `signoff extract signoff/opamp.toml opamp` still matches. `signoff run signoff/opamp.toml -j 1` on this schematic ended in SIGNOFF PASS.

Not run: the closed loop, noise and offset block benches at corners on the extracted cell, and mismatch on the extracted cell. With the new port list, opamp_cl and opamp_offset ran at tt on the extracted cell (gain32 31.915, bw_khz 1476, vn_nv 36.6, iq_ua 462) and opamp_op at tt on the schematic (iq_ua 462.2, cm_err_mv 6.62), as a check that the decks still run.

## Known limitations

- The output common mode sits between 29 mV below (ss_cold) and 15 mV above (ff_cold) AVDD/2. The CMFB gain is low to keep the common-mode crossover below the differential one, so a current imbalance between the PMOS sources and the NMOS sinks leaves a visible error. A CMFB stage with more gain at low frequency only would remove it.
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
| Kit DRC NW.e1 at the top ntap row | The n-well ended 0.6 µm beyond the ntap, under the 0.62 µm that thick oxide needs | N-well drawn 1.0 µm beyond the last ntap row |
| Kit DRC CntB and M1.c1 at the input-pair ring | The ring's ptap columns overlapped the tie rows, so their contacts merged into bars | Columns start and end at the tie rows instead of overlapping them |
| Kit DRC M1.b notch at the ring corners | The columns' metal1 is inset from their ends and left a notch against the tie rows | One metal1 strip over each column's full height |
| Nulling resistors with one bend would simulate 18% low (leff 4.09 µm against 5 µm) | The rppd model shortens every bend against the length that LVS compares | Nulling resistors drawn straight |
| Output CM error of +59 mV at ff_cold (startup_cm fails, limit 50 mV) and +50 mV at tt after the finger counts were cut for extraction | The mirrors of one family had fingers of different widths (the 10 µA reference 10 µm, the folded-cascode sources 17 µm, the sinks 15 µm, the tail 20 µm), and the kit's narrow-width effects moved every ratio. The sinks' 5 µA CMFB share cannot absorb the difference | Every mirror of a family has 10 µm fingers: XMtopp and XMtopn ng=17, XMtail ng=20, XMsinkp and XMsinkn ng=6, XMcft ng=4. The error returns to -42 mV at ss_cold and +4 mV at ff_cold |
| Output CM error of -42 mV at ss_cold against an aim of half the 50 mV limit | The sinks sat at 0.34 V of drain voltage, near triode at ss_cold, and lost current against the sources | Weaker vbnc diode (XMnb2 l=2u to l=4u), the sinks at 0.56 V. The error is -21.6 mV at ss_cold and +21.8 mV at ff_cold, and startup_cm gives 20.7 mV at ss_cold |
| DC gain 75.8 dB at the ff_hot_low crossing with XMnb2 at l=4u, against 80 dB | The NMOS cascode lost the headroom that the sinks gained, and its output resistance fell at 125 C and 3.0 V | XMnb2 at l=3u, the sinks at 0.46 V or more. DC gain 81.1 dB at ff_hot_low, output CM error -29.2 mV at ss_cold and +15.0 mV at ff_cold |
| Attempt: CMFB pair XMcf1 and XMcf2 at w=24u ng=2 | More CMFB transconductance for the same crossover | The error at ss_cold only fell from -42.2 to -31.3 mV (opamp_op, schematic), so the pair stays at w=12u |
| AVDD current of 81 µA at tt in power-down with only ap, an, bp and bn pulled (opamp_pd, schematic) | vbnab and vbpab kept their charge on the class-AB diode stacks after the bias stopped, so XMabnp and XMabpp conducted from the pulled-up ap to the pulled-down bp and the pulls fought each other | XMoffnab and XMoffpab pull vbnab to avss and vbpab to avdd, 0.045 µA at tt |
