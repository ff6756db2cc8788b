# Stage benches

Failures met while the stage benches were brought up, with their cause and fix.

## Operating point of the whole stage

**Trim runs stopped before the transient under mismatch.** At tt, mismatch sample 8 of the trim bench ended with "Transient op failed, timestep too small". gmin and source stepping fail in the rppd strings (the OSDI resistor model warns of vmax), and the pseudo-transient operating point then fails too. Cause: the comparator's StrongARM and SR latches have no unique operating point, and the solver wandered between their states. Fix: every stage deck sets a first guess at mid-supply on the outputs, taps and injection nodes, and one stored state for the comparator latches (.nodeset). The eight samples at tt then ran.

**The same failure at ss_cold.** With the latches given a state, the operating point still failed at ss_cold with a singular matrix at the nulling resistor of the op-amp. Fix: 1 TΩ from every node to ground (`rshunt=1e12`, in the decks and in the sign-off options). It carries about 2 pA at mid-supply, three decades below the smallest current the stage relies on (the driver's 2.3 nA limit at code 0).

**Range bench at gain 8 at ss_cold.** The first range bench took eight separate operating points with `alterparam` and `reset`. At ss_cold the two at gain 8 failed, with the level shifter's latch nodes at nan, because a new operating point has to find the state of every latch again. Fix: the range bench is a transient that steps the input, the code and the gain select, so each state grows out of the one before it.

**Many level shifters switching at once.** In that transient, the step from code -255 at gain 32 to code 0 at gain 8 switched ten up shifters in the same 20 ns, and at ss_cold ngspice stopped with "timestep too small, trouble with node avdd". After the stop every device current reads nan, so each retry starts from nan, and the node named is only the first in the list. The stop moved with unrelated changes (the driver or the op-amp removed, a load on iout) and did not follow any circuit quantity. With a 0.5 to 1 ns step limit the same edge runs through at ss_cold with AVDD dipping less than 4 mV and every latch flipping within 2 ns, so the circuit is sound there. At ff_cold the range bench still stopped at its first code edge with 1 ns edges, and it ran through with the trapezoidal method or with gear at reltol=1e-4. The range bench now runs gear at reltol=1e-4, with 1 ns edges on the code and gain inputs as the SAR's bridges give them, and returns the gain, the sign and the magnitude 0.5 µs apart. The nan was later traced to the kit's MOS model (section "The nan stop" below).

**Level shift at power-up.** While AVDD is up and DVDD is still low, both pull-downs of every up shifter are off and the first-cut latch held no defined state. b and bb were then both low, every idac leg drain floated down to about -0.4 V, and AVDD drew up to 4.2 mA at ff_cold (benches/blocks/level_shift_powerup.sp). Fix: each up shifter carries an AVDD-side latch with a defined power-up state (doc/notes/level_shift.md), and the power-up rows of benches/powerup.sp hold it at every corner with DVDD 20 µs late and absent.

**The extracted op-amp in the stage decks.** With the drawn op-amp in the stage, the operating points of the trim and THD benches and of the stability bench's loop-gain runs failed. Plain Newton and gmin stepping failed as before in the rppd strings, and the transient operating point then ran into nan at tt and in three of eight mismatch samples, or finished and left the first transient step to fail at 20 ps. First guesses on the op-amp's internal nodes (benches/harness/stage_nodeset.sp) cleared the nominal trim at tt but not the samples. ngspice's transient operating point with a supply ramp of its own (`optran`) cleared some samples and not others, and a run from all-zero node voltages (`uic`) stopped at 20 ps with "timestep too small" on avdd. Fix: the trim and THD benches ramp AVDD, DVDD and VREF from zero over 1 µs in the transient itself, with the input common mode and the code levels following the supplies, so the operating point is the trivial one at zero supply. All eleven trim runs at tt then finish, with the same residual (0.171 mV), gains and code as on the schematic. In the THD bench the full code first followed DVDD up, so every code shifter flipped during the ramp, and the clean-clone CI run of commit b5f0e85 stopped there at ss_cold and ff_cold ("timestep too small, trouble with node avdd" 0.5 to 0.8 µs into the run), although the run of 29df282 before it had passed. The code now stays at 0 through the ramp and steps one bit every 100 ns from 5 µs, as the range bench steps its codes. The stability bench already starts from a ramp. Its loop-gain runs now take their operating point from ngspice's transient operating point with a supply ramp of its own (10 µs then, 5 µs since the section "CI cost" below), after the sources are set flat at the ramp's final levels, and op_shift_mv holds that point against the ramp (0.004 mV at tt).

## Measurement slips in the decks

**A comparison in the control language wrote a file.** `let code = ... (sign > half)` sent the output to a file named `half))` in the project root, because `>` is a redirection in ngspice's control language. Fix: the comparison is written `gt`.

**Parameters are not expanded in .control.** `{dvdd}` and the stimulus parameters gave empty figures. Fix: the deck measures the logic level, the steps and the tone amplitudes on the circuit's own nodes.

**Noise plots after reset.** After `reset`, the second .noise run's plot is noise2, not noise3, so the full-code noise was missing. Fix: both spectra are read by plot name at the end.

## Run time of the trim bench

The trim bench must run in 90 s on one core. With a 10 ns step limit it took 101 s of CPU time at tt (benches/trim.sp through tools/spice.py, a runner since removed, user time), over the budget. ngspice takes the step limit from the print step when none is given, so the 10 ns print step forced 7,400 steps over 74 µs on its own. With a 20 ns print step it took 64 s, and every printed figure stayed the same to five digits but the 1 MHz gain (27.285 against 27.273). A 40 ns step saved only 7 s more and moved the 1 MHz gain by 0.8%, so 20 ns was kept. Most of the remaining time is spent evaluating devices (61 of 77 s in one profiled run), and the kit buffers and the level shift take a large share of it.

**On the drawn core.** With the op-amp, network and driver extracted, one trim run at tt (`signoff sim signoff/agatrim.toml trim --corner tt --samples 0 --at up_mv=4 -j 1`, alone on the machine, on the benches and cells of commit 29df282) took 136 s of wall time, over the 90 s budget. Its netlist holds 371 MOS (323 in the cells and 48 in the twelve kit buffers), 235 rppd, 16 cap_cmim and 2458 wiring capacitors from the three extractions, against about 376 devices and no wiring capacitors on the schematic. The op-amp went from 54 devices to 126 extracted fingers, and the network's 2062 capacitors are most of the wiring. The same run took 79 s with every cell on its schematic and 108 s with only the network and the driver extracted, so the network's wiring and the op-amp's fingers cost about 29 s and 28 s. The whole CI run then finished in 24 minutes on 8 cores, and the single-run figure was recorded as missed.

**Three attempts on the drawn core.** The runs were copies of the trim decks of the clean-clone CI run of commit c7547a8, one ngspice thread each, with `rusage all` after the transient. At tt alone on the machine the deck took 131 s of wall time: 29,731 Newton iterations over 9,695 timepoints, of which 1,737 were rejected, with 85 s in loading the devices (the 371 PSP103 MOS above), 32 s in factoring and 6 s in solving. ngspice used Sparse 1.3, its default, although it is built with KLU.

| Attempt | Change | Iterations at tt | Result |
|---|---|---|---|
| 1, solver | `.option klu` | 202,780 | stops at 14.0 µs with "timestep too small", so Sparse stays; `.option sparse` gives the same 29,731 iterations as the default |
| 2, step and Newton tolerances | trtol=10, maxord=3, vntol=1e-5, abstol=1e-10 or 1e-11, reltol=1e-3 | 29,731, 29,731, 29,496, 29,196, 29,381 and 26,551 | at most 11% fewer; reltol=1e-3 also loosens the tolerance that the nan stop set, so none was kept |
| 3, charge tolerance | chgtol=1e-13 (default 1e-14) | 20,178 | kept: at tt, ss_cold, ss_hot, ff_cold sample 3 and ff_cold at up_mv=-4 the offset before trim, code, residual, cycles, both gains and the power are those of the CI run to the printed digits, but for the last digit of one residual (1 nV), one cycle count and one power, gain_1mhz moves by at most 0.19% and psrr_db by at most 0.03 dB |
| 3, further | chgtol=3e-13 | 16,863 | codes move by one LSB at ss_cold and at ff_cold sample 3 and the run at ff_cold up_mv=-4 stops at once, so the limit of the truncation error now reaches the comparator's decisions |
| 3, further | chgtol=1e-12 | | stops at 18.0 µs at tt |

chgtol is the floor of the charge error that the step control allows on each capacitor. Which capacitors limited the steps was not looked into. 1e-13 C keeps every figure that the trim bench prints on the five runs, and it takes a third of the iterations away. Run back to back alone on the machine, the deck took 172 s before and 108 s after the change at 13:39 and 13:41 (the machine ran slower than an hour before, when the same deck took 131 s before and 100 s after). The run time stays over the 90 s budget by about 10 to 20%. What is left is about 20,000 Newton iterations, each evaluating 371 PSP103 devices and factoring the matrix of the extracted wiring. Fewer devices would be another circuit, a coarser extraction is sign-off's to choose, and a looser tolerance changes the decisions. The budget is recorded as out of reach with this netlist and simulator. After a restart of the machine, the deck of the clean-clone CI run of commit 573ce76 at tt, with the same options, took 87.6 s and then 93.9 s of wall time, run back to back alone on the machine at 14:59 and 15:01 (one ngspice thread, with sign-off's OSDI set-up in a .spiceinit), and it printed the code, residual and cycles of that CI run. So the same deck runs in 88 to 108 s as the machine's speed varies, and it meets the 90 s budget only on the faster runs, with no margin. The budget stays on the pending list. chgtol later went back to its default, because fresh mismatch draws stopped with 1e-13 (section "The nan stop"), and the trim at tt now takes about 101 s alone on the machine.

**The trim bench stopped under mismatch.** In the clean-clone CI sign-off run, mismatch sample 8 at ff_cold stopped with "Timestep too small; time = 3.40035e-05", 3.5 ns after the clock edge at 34 µs, while code bits ran through the bridges, the kit buffers and the level shift: the nan stop (below and doc/notes/level_shift.md). Attempts, each first on copies of the failing signoff run decks (one ngspice thread, user time, with up to six other single-thread runs on the machine), then at tt with tools/spice.py (since removed), then on all 44 runs of the trim bench under `signoff sim signoff/agatrim.toml trim --samples 8` (five corners, the up_mv cases and eight samples at each of the four mismatch corners):

| Attempt | sample 8 at ff_cold | sample 7 at ss_cold | trim at tt | all 44 runs |
|---|---|---|---|---|
| gear, default reltol (the deck as it was) | stops at 34.0035 µs | ran in the CI run | 64 s (earlier run) | 43 of 44 |
| gear, reltol=1e-4 | runs, residual 1.459 mV | not run | 103.6 s, over the 90 s budget | not run |
| gear, trtol=1 | stops at 34.0035 µs | not run | not run | not run |
| trap, default reltol | runs, residual 1.459 mV | not run | stops at 16.19 µs | not run |
| gear, reltol=3e-4 | runs, 88 s | operating point fails (nan) | 77.6 s | 43 of 44 |
| gear, reltol=2e-4 | runs, 103 s | operating point fails (nan) | not run | not run |
| gear, reltol=3e-4, itl1=400 | runs, 103 s | operating point fails (nan) | not run | not run |
| gear, reltol=5e-4 | runs, 82 s | runs, residual 0.406 mV | 76.9 s, alone on the machine | 44 of 44 |

Every run that finished gave the same code, residual and gains, and the 1 MHz figures agreed within 0.3 %. The trim bench now runs gear at reltol=5e-4. This only moves the stop away from the runs that sign-off makes. The failing operating point at ss_cold sample 7 showed the same nan in every node. The cause was found later in the kit's MOS model (section "The nan stop").

**Whole CI with the drawn core.** `.ci/run` on a clean clone of commit 573ce76, after a restart of the machine, with an empty HOME took 1479 s of wall time on 8 cores (2026-12-25), with 1156 s of spec runs and 208 s of the three faults. That is within the 30 minutes that the architecture asks of CI. Its verdicts were those of the 6ed5861 run below, and its spec table was the same figure for figure. The benches and cells are the same as in 6ed5861, so the 391 s between the two wall times is the machine's speed, not the design. An earlier start of this run was cut off by a restart and gave no figures.

`.ci/run` on a clean clone of commit 6ed5861, the trim bench at chgtol=1e-13, with an empty HOME took 1870 s of wall time on 8 cores (2026-12-25), with 1486 s of spec runs and 244 s of the three faults. Its verdicts were those of the c7547a8 run below, and its spec table the same but for the supply rejection (61.596 against 61.59 dB) and the corner that the cycles row names (10.988 cycles everywhere). That is 1870 s against 1961 s, over the 30 minutes that the architecture asks of CI by 70 s; the machine ran about a third slower than an hour earlier (paragraph "Three attempts on the drawn core" above), so the two wall times are not a clean comparison. The datasheet's section "Results" carries the table of this run.

`.ci/run` on a clean clone of commit c7547a8 with an empty HOME took 1961 s of wall time on 8 cores (2026-12-25), with 1660 s of spec runs and 196 s of the three faults in `signoff run signoff/agatrim.toml`. Its verdict was SIGNOFF PASS agatrim with 40 of 40 spec items, the model and SAR flow rows included, and signoff/opamp.toml, signoff/network.toml and signoff/driver.toml each ended in SIGNOFF PASS. The THD run at ss_cold gave -93.223 dBc, the figure of the copies above to three decimals. The run before it, on a clean clone of commit 57d32da, took 2973 s and ended in SIGNOFF FAIL agatrim, with 39 of 40 spec items and 3 of 3 faults: the THD run at ss_cold stopped (section "THD at ss_cold after the ladder and mirror resizing"). The machine was slower that afternoon: on the identical tree the range deck at tt took 47 s at 09:05 and 99 to 103 s at 12:05, so that wall time is not a measure of the benches. An earlier start of the c7547a8 run was cut off by a restart of the machine before it ended, and gave no figures.

Earlier, `.ci/run` on a clean clone of commit 22a1302 with an empty HOME took 1503 s of wall time on 8 cores (2026-12-25), with 1343 s of spec runs and 60 s of faults in `signoff run signoff/agatrim.toml`. Its verdict was SIGNOFF OPEN with 34 of 38 spec items met, the other four being the model and SAR flow rows that are not built, and signoff/opamp.toml, signoff/network.toml and signoff/driver.toml each ended in SIGNOFF PASS. The run of commit b5f0e85 between the two failed on the THD row (section "Operating point of the whole stage"). The earlier run: `.ci/run` on a clean clone of commit 29df282 with an empty HOME took 1441 s of wall time on 8 cores (2026-12-25). `signoff run signoff/agatrim.toml` spent 1278 s on its spec runs, with the op-amp, network and driver extracted, and 56 s on its two faults. Its verdict was SIGNOFF OPEN with 34 of 38 spec items met, the four others being the model and SAR flow rows that are not built. signoff/opamp.toml, signoff/network.toml and signoff/driver.toml each ended in SIGNOFF PASS.

**Whole CI on the schematic.** `.ci/run` on a clean clone of commit 8a7ed48 with an empty HOME took 523 s of wall time on 8 cores (2026-12-25): the SAR library build, pytest, and `signoff run signoff/agatrim.toml` with 471 s of spec runs and 44 s of faults. Its verdict was SIGNOFF OPEN with 23 of 27 spec items met and both faults caught. The four that failed are the model and SAR flow rows, which are not built yet. The same run on a clean clone of commit 01e71be, started just after a reboot of the machine, took 735 s (650 s of spec runs, 73 s of faults) with the same verdict and the same spec table.

## Margins taken before drawing

Each margin below had one recorded attempt before the op-amp and the driver were drawn. Figures are from the schematic unless a CI run is named. The last column is from the clean-clone CI runs of commits 29df282 and 22a1302, which gave the same figures, or from the run of c7547a8 where it is named, with the op-amp, network and driver extracted.

| Figure, limit | Before | Attempt | Result | Kept | CI runs |
|---|---|---|---|---|---|
| Output CM error after the supply ramp, at most 50 mV (aim 25) | 42.5 mV at ss_cold | CMFB pair XMcf1 and XMcf2 at w=24u ng=2 | -31.3 mV at ss_cold (opamp_op) | no | |
| same | +59 mV at ff_cold once the op-amp's fingers were cut | every mirror family at 10 µm fingers and the vbnc diode weaker (XMnb2 l=3u), doc/notes/opamp.md | -29.2 mV at ss_cold, +15.0 mV at ff_cold (opamp_op) | yes | 28.0 mV at ss_cold |
| Input noise at 10 kHz, stretch limit 40 nV/rtHz | 46.8 nV/rtHz at ss_hot | input pair at w=160u ng=8 | pm_dm at ff_cold fell from 70.8 to 58.1 degrees, because the larger pair's gate capacitance loads the gain-8 tap | no | 46.5 nV/rtHz at ss_hot |
| Noise rise at full code, stretch limit 0.5 dB | 0.98 dB at ff_cold | driver diode and copies at l=6u (from l=2u) | 0.50 dB at ff_cold, and 46.45 nV/rtHz at ss_hot | yes | 0.50015 dB at ff_cold, over by 0.00015 dB |
| Input noise, second attempt | 46.5 nV/rtHz at ss_hot (CI) | op-amp bias at 15 and 20 µA (from 10 µA), model/decks/opamp_noise.sp at ss_hot | op-amp input noise 36.46, 36.50 and 36.69 nV/rtHz: no gain, because the input pair's flicker noise (46% of its share) does not fall with current and its thermal share did not either | no | |
| Input noise, third attempt | same | tap switches at w=4u (from 1u) in the schematic network, model/decks/network_noise.sp at ss_hot | network noise 27.32 to 22.99 nV/rtHz, so the stage would give 44.1 nV/rtHz by the model. With noiseless switches it would still give 43.8, because the op-amp gives 37.6 and the strings 22.5 | no | |
| Noise rise, second attempt | 0.50015 dB at ff_cold (CI) | range mirror units at w=8u l=4u (from 4u, 2u), the same W/L and four times the area | 0.406 dB at ff_cold (noise bench on a copy of the tree with this change and the ladder below) | yes | 0.40628 dB at ff_cold (c7547a8) |

The input noise row is out of reach with the op-amp as drawn. At ss_hot the model (doc/notes/model.md) splits the 46.5 nV/rtHz into 37.6 from the op-amp, referred to the input, and 27.3 from the network, of which 22.5 is the strings' and the source's thermal noise and 17.0 the tap switches'. The input pair gives 70% of the op-amp's noise, about half of it flicker. Even with noiseless switches, 40 nV/rtHz needs the op-amp below 32.6 nV/rtHz, which takes a pair of about twice the area and more current. The first attempt showed that twice the width costs 12.7 degrees of pm_dm at ff_cold on the schematic, because the pair's capacitance loads the gain-8 tap. That left 3.1 degrees over the 55-degree limit before extraction, and a larger pair is a new op-amp and a new drawing. The best figure stays 46.5 nV/rtHz at ss_hot.

The finger counts of the op-amp were chosen at the same time: fingers of 10 to 20 µm, 124 in all, one width across each mirror family.

## Stability bench

**The loop-gain operating point missed the ramped state at ss_cold.** The stability bench ramps the supplies in a transient and then takes the operating point that the ac runs linearise about. At ss_cold that operating point came out with every checked node near 0 V, 2029 mV from where the ramp had settled, so no crossover was found. Two things were wrong. The supply sources carried a DC value beside their ramp, and ngspice 45 takes the DC value for the transient's own first point as well, so the ramp began from full supply. And the separate operating point fell back to a pseudo-transient that stopped in a state the ramp never reaches. Fix: the sources ramp from zero with no DC value, the control section sets their DC values to the ramp's final levels by `alter` before the operating point, and the converter's nodes get a first guess near their working levels. In the clean-clone CI run of commit 01e71be the difference was 0.118 mV at ss_cold, 0.177 mV at tt and 0.310 mV at ff_cold, the worst.

## Idle comparator

The THD bench stopped at ff_cold, 3.0 V, in the middle of a sine period. The comparator was the cause: its clock rested low, so its latch sat in evaluation and flipped at each zero crossing of the output. doc/notes/sar.md gives the fix, a comparator clock that rests high. The THD bench at ff_cold, 3.0 V then ran to the end, at -98.4 dBc in the clean-clone CI run of commit 01e71be.

## The nan stop

The stop was traced in the burst deck (benches/blocks/level_shift_burst.sp) at ff_cold on commit 2bd802f. `signoff sim` ran it from a configuration that includes signoff/agatrim.toml and lists the deck, and copies of its run deck were then rerun with `ngspice -b` on one thread. The unchanged copy stops at 10.0007 µs on the rising magnitude edge at 10 µs, after 18 s. Every attempt below is a change to that copy.

| Attempt | Change | Result |
|---|---|---|
| 1 | The eleven kit buffers replaced by PWL sources with 1 ns edges, each code, gain and clock net fed through 200 Ω | Runs to 36 µs in 41 s and prints every figure (range_pos8_mv = 14.19, range_neg8_mv = 14.21) |
| 2 | None. The rppd warnings placed in the log with line-buffered output and `set ngdebug` | All 238 vmax warnings come from one rejected gmin step of the operating point, in the opamp's nulling and sense resistors and the network strings. None is printed in the transient. |
| 3 | The kit's psp103.va rebuilt with OpenVAF, with a `$strobe` on every non-finite current or charge and on terminal voltages beyond 20 V | Same stop at 10.0007 µs. In the trial step to 10.0015 µs the first Newton iterate already leaves the rails, at -32 V on the up shifters' outb nets and the idac switch gates and -243 V in the mirror. The iterates then grow to megavolts, and the first nan is the drain junction current of xu6.xmni (sg13_lv_nmos) at a drain voltage of -6.95 MV. |

The rppd warnings do not mark a resistor out of range. The kit sets no vmax, so the r3_cmc default of 9.9e9 V applies, and a warning means an iterate beyond 10 GV. Under `set ngdebug` the plain Newton of the same operating point also ends in nan (node avdd) before gmin stepping recovers it.

The nan comes from the kit's PSP103 model. Its JUNCAP200 junction current is nan at megavolt bias, which benches/blocks/mos_junction_nan.sp shows on lone devices at ff_cold. The sg13_lv_nmos drain current collapses to 0 A at -3 MV, and at -10 MV (and at +10 MV) the operating point ends in "timestep too small" with every branch current nan. Such biases are reached because psp103.va has no `$limit`, so ngspice cannot limit the Newton step of any kit MOS, and one step that overshoots runs away. The stop follows because ngspice evaluates OSDI devices at the last iterate, so after one nan iterate every shorter retry starts from nan and the step runs down to 1e-20. This is an effect of the model and the simulator, not of the circuit. Attempt 1 does not clear the buffers, since unrelated changes move the stop as well.

**Fresh draws.** The nan stop left the pending list after every run of the clean-clone CI runs of commits c7547a8 and 6ed5861 finished. Held-out trims with seeds that CI does not use then stopped all the same: of 64 trims under mismatch, 32 at the four locked corners and 32 at the four crossing corners, 4 ended with "timestep too small" on a rising clock edge (two at ff_cold, one at ss_cold_high, one at ff_cold_slow_passives), and each finished when rerun with chgtol at its default of 1e-14 or with reltol=1e-4. The chgtol of 1e-13 that commit 6ed5861 gave the trim bench bought its third fewer Newton iterations with that margin, and CI's fixed seeds passed by luck. `make robustness` now runs the check outside CI: 64 trims with seed 7, eight at each of the four locked and the four crossing corners, each judged on its own log (doc/notes/crossings.md, section "Trims under fresh mismatch draws"). The attempts on the trim bench's tolerances, each run through the whole target:

| Attempt | Trim bench options | Runs finished of 64 | Newton iterations at tt | Result |
|---|---|---|---|---|
| 1 | gear, reltol=5e-4, chgtol at its default, trtol 1 as ngspice forces it beside XSPICE devices | 64, worst residual 9.06 mV at ss_hot_fast_passives | 29,731 | kept |
| 2 | as 1 with `set xtrtol=3` | 60: ff_cold_slow_passives samples 3, 4 and 6 stopped 3.6 ns after the clock edges at 22, 30 and 26 µs, and ss_cold_high sample 2 at 0.25 µs in the supply ramp | 24,603 | not kept; the 60 that finished gave the codes of attempt 1 |
| 3 | as 1 with `set xtrtol=2` | 64, worst residual 9.06 mV | 26,777 | not kept: ss_cold sample 5 decided code -74 and left 8.125 mV, against code -75 and 6.407 mV at attempt 1, so the looser step reaches a comparator decision; the 63 others gave the codes of attempt 1 |

The stops of attempt 2 are those of this section: 3.6 ns after a clock edge, while the code bits run through the bridges, the kit buffers and the level shift, and in the supply ramp. Looser step control brings them back, as `set xtrtol=7` did on one of the four draws of the held-out run. The kit-model evidence above (the lone-device deck and the rebuilt psp103.va) was not rerun, and nothing in these runs contradicts it. The trim bench's run time at tt rose from about 81 s to 126 s, measured side by side with six other runs on the machine (the deck of 4fac9ee against this one, with the same code -72 and residual 0.18955 mV). The datasheet's section "Simulating the stage" gives the settings.

**THD at ss_cold after the ladder and mirror resizing.** The clean-clone CI run of commit 57d32da stopped the THD run at ss_cold with "Timestep too small" at 0.388 µs, during the supply ramp, with "trouble with node avdd". Every other run of that CI completed. Three changes were tried on copies of that run deck over the first 8 µs: a 10 ns step limit, reltol=5e-4 and an AVDD ramp of 2 µs (from 1 µs). Each ran through. The 2 µs ramp was kept, because it leaves the step and the tolerance of the measured part alone, and the copies with it ran the whole 300 µs at the four corners: -94.829 dBc at tt, -92.129 at ss_hot and -96.388 at ff_cold, the same as that CI run to three decimals, and -93.223 dBc at ss_cold.

## The dip and kick before the strobe

doc/plots/trim_settling.png shows outp - outn at gain 8 dipping to about 0 and kicking to about +95 mV between 3.5 and 4.5 µs, before the strobe at 4.05 µs, where it should sit near 30 mV. Copies of two trim run decks were run to 5 and 9 µs with the output common mode, the converter's nodes and the op-amp's bias and CMFB nodes saved: the run at tt with up_mv=4 (on the cells that were committed as a882f77, the op-amp, network and driver extracted) and mismatch sample 1 of seed 7 at ss_cold from `make robustness`. No logic input moves between the release of reset at 2 µs and the clock edge at 4 µs, and the code stays at 0. The cause is the end of power-up, in the stage's own bias:

- AVDD reaches its level at 1 µs, but the converter holds rvi near 0 V and the op-amp's bias pin near AVDD, so the op-amp runs with no bias current, until about 2.8 µs at tt (3.1 µs at ss_cold) while the converter's vb node slews down.
- rvi then rises to 1.2 V by 3.7 µs at tt (4.1 µs at ss_cold), and the op-amp's bias current arrives. The output common mode first rises from 1.57 V to 1.85 V, then falls to 0.045 V at 3.7 µs while the CMFB control (vcmfb) climbs from 0.22 V to 0.87 V, and it stays near AVSS until about 4.0 µs. With both outputs near the rail the differential path has no gain, so outp - outn drops from 27 mV to 3 mV and overshoots to 96 mV at 4.15 µs.
- The common mode is back at 1.65 V by 4.8 µs, and outp - outn reads 31.97 mV from 5.0 µs at tt. At ss_cold the crash reaches 0.033 V at 4.1 µs and the output has settled by 5.4 µs.

The trim does not see it. The SAR captures the strobe on the first rising clock edge after it, forces gain 32 on the second, and the comparator first decides on the falling edge after that (doc/notes/sar.md), so the first decision is at least 6 µs after the strobe. In the trim bench that is at 14 µs, 9 µs after the output settled. A strobe given as soon as AVDD has settled (1 µs) would have its first decision at 7 µs or later, after the 5.4 µs above. Nothing was mended. Not run: the same copies at ff_cold and ss_hot, and the start-up of the converter with DVDD late. The start-up bench checks only the settled state at 200 µs.

## CI cost

A CI machine may have two cores, and CI has 120 minutes. In the clean-clone CI run of commit 4fac9ee the 76 spec runs added up to 9,595 s of run time (trim 44 runs 4,194 s, start-up 4 runs 1,595 s, stability 4 runs 1,491 s, power-up 8 runs 1,197 s, THD 4 runs 824 s, range 215 s, noise 52 s, ac 27 s), and the same CI pinned to two cores took 5,270 s. The trim bench had to get dearer (section "The nan stop"), so the time came from the step limits of the other benches. ngspice takes the smaller of tstep and a fiftieth of the run as its largest step, so `.tran 5n 200u` makes at least 40,000 points whatever the circuit does.

Each change below was run with `signoff sim signoff/agatrim.toml BENCH --corner C` on the cells and benches that were committed as a882f77 (op-amp, network and driver extracted) at tt and at the corner of each row's worst figure in the CI run of 4fac9ee, and compared with that run. The figures at tt of the old decks come from the same command on a worktree of 4fac9ee. Run times are wall times of single runs with six to ten other ngspice runs on the 8-core machine, as in CI, and are a guide only: the sums that count are those of the CI runs below.

| Bench | Before | After | Figures at tt, old deck and new | Figures at the worst corner, CI of 4fac9ee and new | Run time, a run |
|---|---|---|---|---|---|
| start-up | `.tran 5n 200u` | `.tran 50n 200u` | ref_err 0.485 and 0.485 mV, cm_err 6.7105 and 6.7105 mV | ref_err 1.699 and 1.699 mV at ff_cold, cm_err 28.01 and 28.01 mV at ss_cold | about 400 s before, 42 to 46 s after |
| stability | `.tran 10n 80u`, `optran 0 0 0 10n 40u 10u` | `.tran 50n 80u`, `optran 0 0 0 10n 25u 5u` | pm_dm 75.4581 and 75.4581, pm_cm 78.2693 and 78.2693, pm_vi 86.1073 and 86.1073 deg, op_shift 0.0203 and 0.0235 mV | pm_dm 71.29 and 71.2899, pm_cm 76.491 and 76.4906, pm_vi 85.26 and 85.2605 deg at ff_cold, op_shift 0.0786 and 0.137 mV at ss_hot | about 370 s before, 150 to 180 s after with up to ten runs on the machine |
| power-up | `.tran 10n 70u` | `.tran 10n 70u 0 20n` (tstep stays the grid of linearize, the largest step is 20 ns) | legs 2.241 and 2.241 V, excess 0.33553 and 0.33501 uA, cm 6.711 and 6.711 mV | legs 1.8978 and 1.89783 V at ss_cold, excess 19.662 and 19.676 uA at ss_hot, cm 28.01 and 28.01 mV at ss_cold | 104 to 184 s before, about 45 to 90 s after |
| range | `.tran 10n 36u` | `.tran 250n 36u` | range_pos 14.13 and 14.13, range_neg 14.1301 and 14.1301, range_pos8 14.114 and 14.1145, range_neg8 14.207 and 14.2051 mV | range_pos and range_neg 14.195 and 14.1949 mV at ff_cold, range_neg8 14.245 and 14.2436 mV at ff_cold | about 54 s before, 30 s after |
| THD | `.tran 20n 300u 100u 20n` | `.tran 20n 300u 100u 100n` (tstep stays the 20 ns grid of linearize) | -94.829 and -94.828 dBc | -92.129 and -92.128 dBc at ss_hot, 3.0 V | about 206 s before, about 60 s after |

Every figure moved by less than its own noise, but for two. The power-up excess moves with the largest step, because the 1 µs averages are taken on a 10 ns grid interpolated between the computed points, and the current peak of the bias start-up is narrow. At ss_hot with DVDD 20 µs late it read 19.6615 µA with a 10 ns step, 19.6759 with 20 ns, 17.3076 with 50 ns, 16.6615 with 100 ns, 14.5597 with 200 ns and 12.4085 with 500 ns, so the 20 ns step was kept, and the 0.5 nA at tt is the same effect. The stability bench's op_shift_mv moved at ss_hot from 0.0786 to 0.137 mV (limit 10), because the transient operating point settles for 20 µs instead of 30 µs after its ramp. The phase margins, which the ac runs take at that point, are the same to the printed digits at every corner checked.

Steps that stopped, each a failure and not a saving:

- start-up: with `.tran 1u 200u` the ss_cold run stopped at 15.13 µs and with `.tran 200n 200u` at 11.43 µs, both with "timestep too small, trouble with node avdd" in the supply ramp; 100 ns ran (ref_err 1.187, cm_err 28.01 mV) and 50 ns was kept for margin at the same figures.
- stability: with `.tran 1u 80u` newton lost avdd at 10 µs at tt, and with `.tran 200n 80u` the ff_cold run stopped at 9.48 µs on avdd; 100 ns and 50 ns gave the same figures at ff_cold and the same run time, and 50 ns was kept. With the 200 ns main step op_shift_mv at ss_hot read 0.172 mV, against 0.0786 at 50 ns.
- stability's transient operating point: with steps of 50, 100 and 200 ns it failed at tt ("Transient op failed, timestep too small"), and op_shift_mv read 5349.54 mV. With 20 ns it ran at tt, ss_hot and ss_cold in about 75 s, but at ff_cold it was still in its third operating point after 266 s and was stopped. ngspice takes the operating point again before each of the five ac runs, and optran applies to each, so six transient operating points make most of the run: at tt the ramped transient took 15 s, the first operating point 33 s and the ac runs 166 s. A 20 µs operating point with a 10 µs ramp gave op_shift_mv 2.633 mV at ss_hot, 30 µs with a 10 µs ramp 0.108 mV, and 25 µs with a 5 µs ramp 0.137 mV, which was kept.

**The CI runs.** `.ci/run` on a clean clone of commit a882f77 with an empty HOME took 1102 s of wall time on 8 cores (2026-12-25), with 873 s in the spec check and 130 s in the three faults of `signoff run signoff/agatrim.toml`. Its verdict was SIGNOFF PASS agatrim with 40 of 40 spec items and 3 of 3 faults, and the three cell configurations each ended in SIGNOFF PASS. The run time of each spec run is taken from its folder under build/signoff/agatrim/spec, from the first file written to the last, as for the run of 4fac9ee:

| Bench | Runs | Run time, 4fac9ee (s) | Run time, a882f77 (s) |
|---|---|---|---|
| trim | 44 | 4,194 | 4,969 |
| start-up | 4 | 1,595 | 143 |
| stability | 4 | 1,491 | 573 |
| power-up | 8 | 1,197 | 425 |
| THD | 4 | 824 | 212 |
| range | 4 | 215 | 88 |
| noise | 4 | 52 | 41 |
| ac | 4 | 27 | 22 |
| all 76 | 76 | 9,595 | 6,473 |

The trim runs took 113 s each on average against 95 s, the cost of the default chgtol, and the other 32 runs 1,504 s against 5,401 s. The model bench (250 s over four corners), the SAR flow (53 s) and the logic benches are not in the 76. Its spec table differs from that of 4fac9ee in the figures named in the datasheet's section "Results", each explained above or in section "The nan stop": the trim's supply rejection at tt sample 7 (61.59 against 61.596 dB) is that of the CI run of c7547a8, before chgtol was raised, and the model's range error (0.698 against 0.709% at ss_cold) moved because the model bench runs benches/range.sp itself, with its new 250 ns step; the range bench's own figures moved by at most 2 µV at tt and ff_cold, and the model bench's figures at ss_cold were not compared run by run.

`make` on a fresh clone of commit a882f77 with an empty HOME built the SAR library, drew the op-amp, network and driver, and ran its one trim at tt with up_mv=4 on their extracted netlists (code -72, residual 0.18955 mV, 10.988 cycles) in 118 s of wall time, of which the trim run took 101 s alone on the machine. Before, its trim target drew no cell, and sign-off stopped with "layout of network: there is no file build/gds/network.gds".

The same CI pinned to two cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 851daba, which adds only documents and the `--short` option of tools/results_table.py to a882f77, empty HOME, 2026-12-25) passed in 3684 s, 61 minutes, against 5,270 s for 4fac9ee and CI's 120 minutes. Its spec check took 3263 s and its three faults 270 s, its verdicts were those of the 8-core run, and its spec table was the same figure for figure. Its 76 spec runs added up to 6,129 s of run time (trim 4,589, stability 588, power-up 432, THD 219, start-up 143, range 95, noise 42, ac 21), so a trim run took 104 s on average with one other run beside it. A slow day like that of 6ed5861 (1870 s against 1618 s on 8 cores, about 16% slower) would bring it near 71 minutes.

A last clean-clone CI run of commit 185bda1, which changes only comments in the start-up and THD decks and the summary of `make robustness`, took 1159 s on 8 cores with an empty HOME (920 s in the spec check, 136 s in the faults), with the same verdicts and the same spec table as the run of a882f77.

## Offset storage in the trim

The comparator with output offset storage (doc/notes/comparator.md) replaced the one whose offset dominated the residual. Its first version, with three inverters on the strobe's RC, was committed as 5d2eb4e. The clean-clone CI run of that commit (2026-12-26, empty HOME, 8 cores) took 1651 s and ended in SIGNOFF FAIL agatrim with 40 of 41 spec items and 3 of 3 faults: the trim at ss_cold with up_mv=-4 stopped at 15.45 µs, at the strobe of the first decision (doc/notes/comparator.md, section Design failures, "Trims stopped at the strobe at ss_cold"). The comparator now has one strobe inverter with about 25 fF on its output, a fast pull-down on its input-switch phase and 5 fF wire-load estimates on its latch and strobe nodes.

**Residual.** `signoff sim signoff/agatrim.toml trim --samples 8 -j 8 --out build/trimD` on the cells as they stand (op-amp, network and driver extracted, 2026-12-26) runs CI's 44 trims. All 44 finished. The worst residual under mismatch was 1.836 mV (ff_cold sample 5), against 9.84 mV with the comparator before storage in the clean-clone CI run of a882f77:

| Corner | Worst of 8 mismatch samples (mV) | Nominal, up_mv=+4 and -4 (mV) |
|---|---|---|
| tt | 1.353 (sample 2) | 0.190 |
| ss_hot | 1.694 (sample 1) | 0.858 |
| ss_cold | 1.736 (sample 5) | 0.393 |
| ff_cold | 1.836 (sample 5) | 1.554 |

The nominal codes and residuals are those of the comparator before storage (code -72 and 0.18953 mV at tt against 0.18955 mV, 1.5543 mV at ff_cold in both), because without mismatch neither comparator has an offset and the last step of the search sets the residual. The cycle count (10.988 at every corner), both gains and the supply rejection (61.57 dB at worst, tt sample 7, against 61.59) stayed within their rows, and the power at tt fell from 1.858 to 1.802 mW. residual_margin (at most 5 mV, the same 32 runs as residual_mismatch) is met with 3.16 mV to spare. The transient is noiseless; the model's residual record spreads the decisions with the stage's noise (doc/notes/model.md, section "Residual record").

**Cost of a trim.** Copies of the trim deck at tt, one ngspice thread, alone on the machine, with `rusage all` after the transient (2026-12-26):

| Comparator | Newton iterations | Accepted and rejected time points | Wall time (s) |
|---|---|---|---|
| before offset storage (cell of a882f77) | 29,731 | 7,958 and 1,737 | 104 |
| offset storage, three strobe inverters (5d2eb4e) | 39,519 | 9,735 and 2,539 | 167 |
| offset storage, one strobe inverter, fast pull-down on ckn | 37,352 | 9,343 and 2,371 | 155 |
| as it stands, with the strobe cap and wire loads | 37,240 | 9,390 and 2,397 | 142 |

Binned over one decision cycle of the tt run (20 to 24 µs), the accepted points of the comparator before storage fall at the rising edge (214, where the code bits also move), at the falling edge (177, where the latch fired) and at the 20 ns step limit in between. With storage the rising edge takes about 260, the falling edge about 170 and the strobe, a third event in every cycle, about 100 more. The strobe cannot share the falling edge, since it must come after four preamplifier time constants and the kick. The same copies with reltol=1e-4 took 55,520 iterations (sample 3 at ss_cold), so tightening the tolerance to hold the draws would have cost about half again.

**CI cost.** CI's cost budget, set when the benches were last made cheaper (section "CI cost"), is 7,500 s for the added-up run time of the spec runs, 25 minutes of wall time on 8 cores and 90 minutes pinned to two cores. In the CI run of 5d2eb4e the 76 spec runs added up to 10,822 s of run time (trim 8,691 with one run stopped after 34 s, stability 863, power-up 569, THD 282, start-up 211, range 126, noise 53, ac 27), taken from each run folder as in section "CI cost", against 6,473 s for a882f77 and the 7,500 s of the budget, and its wall time of 1651 s was over the 25 minutes of the budget. The trims took 197 s each on average beside seven other runs, against 113 s. The other 32 runs took 2,131 s against 1,504 s. The copy of the old trim deck took 104 s alone on the machine against 101 s on the a882f77 day, so the machine ran at about that day's speed; the comparator has 50 MOS against 29, and how much of the 42% comes from that and how much from eight runs side by side was not traced. In `signoff sim` of the 44 trims above, with eight at a time and nothing else on the machine, the trims added up to 6,714 s, 153 s each.

**The CI run.** `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`) on a clean clone of commit c449edb, empty HOME, 2026-12-26, passed in 4613 s, 77 minutes, against the 90 minutes of the budget and CI's 120. Its spec check took 4185 s and its three faults 256 s. Its verdict was SIGNOFF PASS agatrim with 41 of 41 spec items and 3 of 3 faults, and the three cell configurations each ended in SIGNOFF PASS. For about 20 of its minutes one single-thread block run (the comparator offset under seeds 5 and 9) and, near its end, two single-thread copies of the power-up deck ran on a third core. All 44 trims finished, with the figures of the `signoff sim` run above. Its 76 spec runs added up to 7,990 s of run time, two at a time:

| Bench | Runs | Run time, two-core CI of 851daba (s) | Run time, two-core CI of c449edb (s) |
|---|---|---|---|
| trim | 44 | 4,589 | 6,412 |
| stability | 4 | 588 | 567 |
| power-up | 8 | 432 | 480 |
| THD | 4 | 219 | 213 |
| start-up | 4 | 143 | 151 |
| range | 4 | 95 | 108 |
| noise | 4 | 42 | 42 |
| ac | 4 | 21 | 18 |
| all 76 | 76 | 6,129 | 7,990 |

A trim took 146 s on average against 104 s, and the other 32 runs 1,578 s against 1,540 s. The added-up run time is over the 7,500 s of the budget by 490 s, and it stays in signoff/pending (ci_cost); the wall time pinned to two cores is within its 90 minutes. The wall time on 8 cores of this commit was not measured; the 8-core run of 5d2eb4e (1651 s, with the heavier strobe chain and one trim stopped) was over the 25 minutes.

`make` on a fresh clone of commit 9bac992 with an empty HOME (2026-12-26) built the SAR library, drew the three cells and ran its one trim at tt with up_mv=4: code -72, residual 0.18953 mV, 10.988 cycles, in 214 s of wall time with other runs on the machine.

**The power-up excess rose from 19.676 to 31.536 µA** (ss_hot, dvdd_at_us=30, against 50). The row takes the largest 1 µs average of the AVDD current from 11 µs, 1 µs after the end of the supply ramp, less the settled current. Copies of that CI run deck (one thread), one with the comparator before storage put back, put the largest window at 11 to 12 µs in both, in the tail of the stage's start-up (about 1 mA until 11 µs, below the settled current plus 200 µA from 11.40 µs in both). The window's average is about the same (515 against 518 µA); the settled current it is measured against is 483.7 µA against 498.8 µA, since the comparator with storage idles on less current, which is also why the power at tt fell from 1.858 to 1.802 mW.

## Power-down and code load

The pd pin reaches the analog cells through a twelfth up shifter (XUP in cells/level_shift.sp) as pdh and pdhb. pdh stops the converter's mirror, sinks, error amplifier and start-up, opens the trickles of the converter (XS1) and the ladder (XB1), opens the op-amp's VOCM divider and pulls its class-AB output gates and their bias to the rails, and turns the comparator's preamplifier and vb divider off. Each cell's note gives its devices. The SAR takes pd and the load strobe too (doc/notes/sar.md).

Two stage benches hold the modes. benches/wake.sp ramps the supplies over 1 µs with the SAR side at code 0 and gain 8, as after a reset, sets code +255 (the largest trim current) at 12 µs and gain 32 at 12.5 µs, powers the stage down from 30 to 60 µs, and prints the AVDD current in power-down (pd_current_ua, averaged from 50.5 to 54.5 µs), the largest difference of the output from its value before power-down over 50 to 55 µs after the release (wake_err_mv), and the last time that difference is 0.88 mV or more (wake_us). Its case dvdd_loss=1 takes DVDD away from 40 to 42 µs while pd is high, drops the pin at 50 µs while DVDD is absent, and brings DVDD back from 55 to 60 µs. benches/reload.sp runs a trim at tt, writes the code into nine XSPICE d_dff that stand for the OTP at 52 µs, resets the SAR from 53 to 54 µs, loads the stored code at 56 µs and compares the output 3.9 µs after the load takes effect with the trimmed residual.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff, 3.6 V, 125 C |
|---|---|---|---|---|---|
| pd_current_ua, dvdd_loss 0 and 1 | 0.1967, 0.1964 | 0.2850, 0.2847 | 0.1456, 0.1455 | 0.1516, 0.1517 | 0.3350 |
| wake_err_mv, dvdd_loss 0 and 1 | 8.9e-7, 1.0e-6 | 2.08e-4, 2.07e-4 | 2.5e-5, 2.5e-5 | 1.7e-5, 1.7e-5 | 8.3e-6 |
| wake_us, dvdd_loss 0 and 1 | 4.50, 2.61 | 8.04, 6.44 | 4.75, 3.62 | 3.00, 0.76 | 5.66 |

These are `signoff sim signoff/agatrim.toml wake -j 7` on 2026-12-26 with the op-amp, network and driver extracted. In the dvdd_loss case wake_us counts from 60 µs, when DVDD is back at its level, and the pd shifter releases on the way up. The wake error is tiny because nothing in the stage holds a state that power-down loses: the code stays in the shifters, and the bias, the op-amp and the comparator come back to the operating point they had. The op-amp alone draws at most 0.086 µA in power-down (doc/notes/opamp.md, section "Power-down").

The reload bench at tt (`signoff sim signoff/agatrim.toml reload --corner tt`, 2026-12-26) trimmed to code -72 with a residual of 0.18953 mV, the trim bench's own figures, read 130.33 mV after the reset, loaded -72 back two clock periods after the load strobe (1.99 periods from the strobe to done), and returned to within 1.1e-5 mV of the trimmed residual against the row's 0.44 mV. It took 302 s with seven other runs on the machine, against 146 s for a trim bench run in the two-core CI of c449edb. It keeps the range bench's reltol of 1e-4, which a code step of many bits needs (design review B10), and that makes its trim dearer than the trim bench's at 5e-4.

**Design failures met in the wake bench.** The first deck ramped the supplies over 1 µs and ran with a 1 µs step. At tt and 125 C it stopped 0.53 µs into the ramp ("timestep too small, trouble with node avdd"); a corner in AVDD's ramp every 100 ns, which ngspice takes as breakpoints, let it through, as did a 100 ns step or 10 µs ramps. With that ramp and the 1 µs step both ss_cold cases then stopped at 1.39 µs, just after the ramp, and a 10 µs ramp with a corner every 1 µs stopped six of eight runs inside the ramp. Holding code 0 and gain 8 through the ramp, as a reset SAR does, and setting code +255 at 12 µs and gain 32 at 12.5 µs, still left three of eight stopped. With the start-up bench's 50 ns step every nominal run finished, but the extracted ff_cold dvdd_loss case stopped at 59.1 µs as DVDD returned over 2 µs and the shifters woke. A 5 µs return (55 to 60 µs) or a 20 ns step let it through, and the 5 µs return was kept at the lower cost. On fresh mismatch draws the deck with the cornered ramp then stopped one of two ss_cold draws of seed 31 and two of eight of seed 37, each at 1.44 µs. Those three draws finished with a plain 1 µs ramp, a 2 µs ramp, a ramp with a corner every 20 ns, a 20 ns step or reltol=5e-4, and the plain ramp was kept because it costs nothing. The cause is the solver's and not the circuit's: every variant that finished on a given draw gave the same figures to within 1e-5 mV.

| Wake bench, final deck, fresh draws | Runs | Finished |
|---|---|---|
| seed 37, 8 samples at ss_cold and 8 at ff_cold | 16 | 16 |
| seed 31, 2 samples at ss_cold and 2 at ff_cold | 4 | 4 |
| nominal, four corners, both cases, and ff at 125 C | 9 | 9 |

Seeds 31 and 37 had not been run before. The fresh draws run the bench's default case (dvdd_loss=0).

| Reload bench, fresh draws (`signoff sim signoff/agatrim.toml reload --corner ss_cold,ff_cold --samples 2 --seed 31`) | Runs | Finished | Codes | reload_err_mv |
|---|---|---|---|---|
| seed 31, 2 samples at ss_cold and 2 at ff_cold | 4 | 4 | -73 to -75 | 1.5e-6 to 1.3e-5 |
| nominal ss_cold and ff_cold | 2 | 2 | -72, -71 | 1.1e-5, 1.0e-6 |

Each of those runs took 254 to 272 s with four runs on the machine. The residuals were 0.07 to 1.90 mV, the trim bench's own range, and every loaded code equalled the trimmed one.

**The CI runs.** `.ci/run` pinned to two cores (`taskset -c 0,1`) on a clean clone of commit 61929db with an empty HOME took 5927 s, 99 minutes (2026-12-26), against the 90 minutes of the budget and CI's 120. It ended in SIGNOFF FAIL agatrim with 43 of 45 spec items: the trim at ss_cold sample 5 stopped at the strobe, so residual_mismatch and residual_margin had no value there (doc/notes/comparator.md, section Design failures). The 4 faults were caught (334 s) and the three cell configurations ended in SIGNOFF PASS. Its 86 spec runs added up to 10,067 s of run time, taken from each run folder as the time from the first file written to the last:

| Bench | Runs | Run time, c449edb, two cores (s) | Run time, 61929db, two cores (s) |
|---|---|---|---|
| trim | 44 | 6,412 | 7,464 |
| stability | 4 | 567 | 716 |
| power-up | 8 | 480 | 589 |
| wake | 9 | | 434 |
| THD | 4 | 213 | 266 |
| reload | 1 | | 229 |
| start-up | 4 | 151 | 169 |
| range | 4 | 108 | 118 |
| noise | 4 | 42 | 54 |
| ac | 4 | 18 | 28 |
| all | 76 and 86 | 7,990 | 10,067 |

The two modes added 663 s (wake 434, reload 229). The rest grew by 1,414 s, 18%, on a machine on which every bench ran slower by 9 to 56%. One trim at tt on the new netlist took 37,657 Newton iterations against 37,240 before, 1% more, with about 30 more devices in about 600, so most of the growth is the machine's speed, which varies between the machines that CI lands on. The 43 trims that finished took 171 s each on average against 146 s, and a trim at tt took 178 s with five other runs on the 8-core machine.

`.ci/run` on a clean clone of commit 18104a7, which adds the strobe cap to 61929db, took 1788 s on 8 cores with an empty HOME (2026-12-26), with 1510 s in the spec check and 169 s in the four faults. Its verdict was SIGNOFF PASS agatrim with 45 of 45 spec items and 4 of 4 faults, and the three cell configurations each ended in SIGNOFF PASS. Its 86 spec runs added up to 10,088 s (trim 7,393, stability 716, power-up 601, wake 483, THD 286, reload 235, start-up 171, range 115, noise 62, ac 26), and the model bench took 305 s more. The two-core wall time of 18104a7 was not measured; by its added-up run time it would be near that of 61929db, 99 minutes.

The power-up excess at ss_hot fell from 31.536 µA in the CI of c449edb to 13.337 µA in both CI runs above, the settled current in that bench being 483.6 µA. The window that sets it was not run down.

`make` on a fresh clone of commit dc07e10 with an empty HOME built the SAR library, drew the op-amp, network and driver, and ran its one trim at tt with up_mv=4 (code -72, residual 0.18954 mV, 10.988 cycles, power 1.80194 mW) in 193 s with other runs on the machine.

## Shared reference and fresh draws

The converter's shared-reference mode is described in doc/notes/converter.md, section "Shared reference". Two stage benches hold it. benches/cascade_range.sp ramps the supplies over 1 µs, runs a leader on its own reference at code 0 and gain 8, and feeds its outputs and its iref_out to a follower with ext_ref high. The follower goes to gain 32 at 10 µs, a 1 mV step at the leader's input from 14 to 18 µs gives the follower's gain from its own input, and the follower is set to +255 at 18 µs and to -255 at 22 µs. It prints cascade_range_pos_mv and cascade_range_neg_mv, input-referred to the follower, each stage's AVDD current at code 0 and the follower's rvi. benches/cascade_trim.sp gives the leader an input offset of 0.5 mV, 4 mV at the follower's input through the leader's gain, and trims the follower with its SAR in d_cosim at the trim bench's settings, printing cascade_residual_mv, cascade_code and cascade_cycles. The rows cascade_range_pos and cascade_range_neg hold the range rows' limits at every corner, and cascade_residual holds 5 mV at tt.

| Figure (`signoff sim signoff/agatrim.toml cascade_range`, 2026-12-26) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cascade_range_pos_mv | 14.040 | 13.978 | 14.014 | 14.093 |
| cascade_range_neg_mv | 14.040 | 13.987 | 14.014 | 14.093 |
| follower's gain from its input | 31.986 | 31.974 | 31.988 | 31.988 |
| leader's AVDD current (µA) | 543.3 | 482.9 | 466.7 | 611.3 |
| follower's AVDD current (µA) | 539.5 | 479.7 | 460.1 | 607.9 |
| follower's rvi (µV) | 0.74 | 3.6 | 0.44 | 0.44 |

The tt, ss_hot and ss_cold runs had AVDD's ramp as one segment and the ff_cold run its final ramp with a corner every 100 ns. Under two mismatch samples of seed 5 at ss_cold and ff_cold the follower's range spanned 13.16 to 14.35 mV, which adds both stages' ladder, mirror and driver mismatch and the copy's own, against the nominal 14.01 to 14.09. The range rows, like the single stage's, are judged without mismatch. One trim of the follower at tt (plain ramp) ended at code -72 with a residual of 0.918 mV in 10.988 cycles, against the single stage's 0.19 mV at the same code, and one at ff_cold at 0.344 mV. With its own reference left open (iref_out unconnected) the stage's settled AVDD current at tt, code 0, is 544.01 µA in the power-up bench, against 544.09 µA in the CI run of 18104a7.

**Design failures met in the new benches.** The first cascade deck ramped AVDD in one segment over 1 µs, as the trim and wake benches do. The two-stage decks then stopped with "timestep too small" about 0.5 µs into the ramp at ff_cold: cascade_range at the nominal corner (0.497 µs, trouble with node avdd_lead) and cascade_trim on a fresh draw (seed 71, ff_cold sample 2, 0.508 µs). A corner every 100 ns inside the ramp let both through (cascade_range at ff_cold in 72 s, against 70 s with a 2 µs ramp and 87 s with a breakpoint every 10 ns over 1.5 µs, on copies of the run deck; the cascade_trim draw through its first 6 µs), and both decks keep it. The wake bench, run under fresh draws by `make robustness` for the first time with its case dvdd_loss=1 (seed 5, ss_cold sample 2), stopped at 58.9 µs, as DVDD returned and the pd shifter's latch flipped slowly with 0.83 V on its input devices. On copies of that run deck a corner every 0.5 µs in DVDD's return and a DVDD return over 10 µs stopped too, forced points every 20 ns finished in one placement and stopped in another, forced points every 10 ns finished that draw but stopped the nominal ss_cold case, and abstol=1e-11 stopped. reltol=5e-5 finished it, and 18 runs finished at ss_cold and ff_cold with it (nominal, both cases, 125 C, and seed 5 with both cases), but `make robustness` then stopped seed 73's ss_cold sample 2 with dvdd_loss=1 at 58.84 µs, the same place. On copies of that run deck reltol=2e-5 finished it, and so did 5e-5 with DVDD returning over 1 µs instead of 5 µs, while 1e-4 with the 1 µs return stopped; changing reltol between `stop` and `resume` inside the deck did not run. The wake bench keeps reltol=2e-5 and the 5 µs return, which is the case the dvdd_loss row describes. Its runs took 65 to 78 s with seven runs on the machine.

The two-stage decks met the same kind of stop. With AVDD's ramp in corners of 100 ns and reltol=1e-4, cascade_range stopped seed 73's ss_cold sample 1 at 1.43 µs, just after the ramp, and it finished that draw at 5e-5 (118 s on a copy) or with the plain ramp at 1e-4 (92 s). cascade_range keeps the corners and takes 5e-5. cascade_trim at the trim bench's 5e-4 stopped seed 73's ss_cold sample 1 at 0.39 µs with the corners, having finished that draw with the plain ramp, and seed 71's ff_cold sample 2 at 0.51 µs with the plain ramp. At reltol=1e-4, the reload bench's setting, both draws ran through their first 6 µs with either ramp, and cascade_trim keeps the plain ramp and 1e-4. The start-up bench stopped seed 73's ff_cold sample 2 at 4.43 µs into its 20 µs ramp (AVDD near 0.8 V) at reltol=1e-4; 5e-5, a 20 ns step or a corner every 1 µs in the ramp each ran the first 8 µs, and the deck takes 5e-5. On the draws of seeds 17 and 43 (samples 1 and 2) and 53 and 59 (samples 1 to 4) at ss_cold and ff_cold, 23 of 24 ran at 1e-4, and seed 59's ss_cold sample 2 stopped at 12.1 µs as the converter's start-up pulled vb from 1.22 to 0.98 V. Corners every 1 µs in the ramp ran that draw but stopped seed 59's ss_cold sample 3 at 12.12 µs and ff_cold sample 2 at 4.08 µs, while reltol=5e-5 ran all 24, the 23 with the same figures, at 4 to 5% more iterations. The nominal figures are the same at 5e-5 (ref_err 0.493, 0.451, 1.177 and 1.703 mV and cm_err 6.868, 7.103, 28.464 and 15.115 mV at tt, ss_hot, ss_cold and ff_cold). Under those 24 draws cm_err reached 88.0 mV (seed 17, ss_cold sample 1) and ref_err 5.035 mV (seed 59, ff_cold sample 3), against the rows' 50 and 5 mV, which CI judges without mismatch.

The stability and THD benches were mended on the same 24 draws of seeds 17, 43, 53 and 59, run on a frozen copy of the tree whose cells and benches match 717ce0b. At the default reltol the stability bench stopped 4 of 24 (seed 17 sample 2 and seed 53 sample 1 at ff_cold at 3.84 and 3.79 µs, seed 53 sample 1 and seed 59 sample 1 at ss_cold at 6.07 and 4.84 µs), each with newton losing AVDD near 0.7 V. Corners every 1, 0.5 or 0.25 µs in the ramp, and reltol=1e-4 with a 100 ns step, still stopped one to three draws. Its transient now runs at reltol=1e-4 and hands the default back to the operating point and loop-gain runs: 24 of 24 ran, the nominal margins are the same to every printed digit (pm_dm 75.4553, 78.0618, 79.9721 and 71.2941 deg at tt, ss_hot, ss_cold and ff_cold), and a run takes about 10 s more, all in the ramp (4,031 against 5,018 iterations at tt). The THD bench stopped 3 of 12 ff_cold draws at 1.75 µs in its 2 µs AVDD ramp (seed 53 samples 1 and 3, seed 59 sample 2). With a corner every 0.25 µs in the ramp 24 of 24 ran, at the same nominal figures (-94.730, -92.050, -93.128 and -96.281 dBc) and 0.5% more iterations. Note that `signoff sim signoff/agatrim.toml thd --samples` runs the samples at the corner's own supply, since the row's 3.0 V is an `at` of a row without samples, so those draws ran at 3.6 V at ff_cold; benches/robustness.toml gives its row the 3.0 V. The range bench stopped none of 38 draws (26 at ss_cold, 12 at ff_cold, seeds 17, 43, 53 and 59), so the stop recorded on the first code step, from cells before the power-down devices, could not be reproduced and the deck is unchanged.

Seeds 71 and 73 had not been run before. The settings of the wake, start-up and two-stage benches were chosen on their own stopped draws of these seeds, so for those four benches the record below is not an independent test of the settings, while the trim, power-up, reload, stability and THD decks were judged on them without change. `make robustness` (ss_cold and ff_cold, seeds 71 and 73, four trim samples and two of every other bench a corner and seed, on the decks of 717ce0b) finished every run:

| Bench | Runs | Finished | Worst figure | Row's limit |
|---|---|---|---|---|
| trim | 16 | 16 | residual 2.21 mV (seed 73, ff_cold sample 3) | 20 mV |
| stability | 8 | 8 | pm_dm 71.24 deg (seed 71, ff_cold sample 1) | 55 deg |
| start-up | 8 | 8 | ref_err 2.71 mV; cm_err 79.9 mV (seed 73, ff_cold sample 1) | 5 mV; 50 mV, missed |
| power-up, DVDD late and absent | 16 | 16 | excess 0.337 µA | 50 µA |
| wake, both cases | 16 | 16 | wake_err 4.9e-5 mV | 0.88 mV |
| reload | 8 | 8 | reload_err 1.76e-5 mV | 0.44 mV |
| THD at 3.0 V | 8 | 8 | -92.67 dBc | -60 dBc |
| cascade_range | 8 | 8 | range_pos 13.71 to 14.38 mV | 13.3 to 14.7 mV |
| cascade_trim | 8 | 8 | residual 1.89 mV (seed 73, ff_cold sample 2) | 20 mV |
| all | 96 | 96 | | |

These runs used the converter of 717ce0b, before its nd branch went from two units to four (below); the record was not run again on the converter of 8732305. The record was assembled from runs of the target over subsets of the benches (`make robustness ROBUSTNESS_BENCHES=...`), each bench's runs on its final deck, and judged together by `python3 tools/robustness_record.py` over build/robustness. The start-up bench's output common-mode error under mismatch (72.6 and 79.9 mV at worst for the two seeds, against its row's 50 mV, which CI judges without mismatch) is a figure and not a stop, and its cause was not traced. It stays in signoff/pending (startup_mismatch).

**The power-up excess in the CI of 717ce0b.** The clean-clone CI run of 717ce0b (8 cores, empty HOME, 2026-12-26) ended in SIGNOFF FAIL agatrim with 47 of 48 spec items: the power-up excess read 568.6 µA at ss_hot in both DVDD cases, against 50 µA and 13.3 µA in the CI of 18104a7. In a copy of that run deck the AVDD current stayed near 1.05 mA from 9 to 12 µs and fell to the settled 483.6 µA only after 13 µs, while nd rose from 0.46 V at 10 µs to 0.78 V at 14 µs and rvi reached 1.2 V at 14 µs. The stage draws about 1 mA until its bias starts, and at ss_hot the start-up now had to charge the gates of the ten iref_out sink units and of the 160 µm² cascode through the two-unit copy into nd. On copies of the deck a cascode and stack at l=1u left an excess of 315 µA, and deleting the ten sinks as well left 68 µA, while four PMOS units into a four-unit diode with the small cascode gave 0.0009 µA. The converter (8732305) keeps the last, at the same current per sink unit and 4.7 µA more supply current at tt (548.72 against 544.01 µA settled in the power-up bench). The CI run of 717ce0b gave the same excess at dvdd_at_us 30 and 1000 at every corner, to every printed digit, because the largest window lies in the bias start-up before DVDD arrives in either case; a copy of the tt run deck with dvdd_at_us=1000 held DVDD at 4.5 pV at 60 µs, so that case does run without DVDD.

**The CI of 8732305.** The clean-clone CI run of 8732305 (8 cores, empty HOME, 2026-12-26) ended in SIGNOFF FAIL agatrim with 44 of 48 spec items and 4 of 4 faults, and the three cell configurations in SIGNOFF PASS. The power-up excess was 0.087 µA at worst and cascade_trim ended at code -72 with a residual of 1.059 mV, but the stability bench's nominal ff_cold run stopped 4.55 µs into its ramp at reltol=1e-4, so pm_dm, pm_cm, pm_converter and stability_op had no value there. On copies of that run deck reltol=5e-5 in the ramp, 2e-5, and 1e-4 with a 20 ns step each ran it to the same margins (71.2941, 76.4522 and 85.2844 deg), and the bench takes 5e-5. With it the four CI corners ran (`signoff sim signoff/agatrim.toml stability --corner tt,ss_hot,ss_cold,ff_cold`, pm_dm 71.2941 deg at ff_cold, stability_op 0.144 mV at ss_hot), and so did the four draws of seed 71 at ss_cold and ff_cold (`signoff sim benches/robustness.toml stability --samples 2 --seed 71`, pm_dm 71.30 deg at worst). The clean-clone CI was not run again after this change. Its 91 spec runs added up to 12,951 s of run time (trim 8,949, stability 805, wake 685, power-up 593, cascade_trim 552, cascade_range 393, THD 273, reload 265, start-up 226, range 118, noise 61, ac 30), against 10,088 s for the 86 runs of 18104a7. The two cascade benches add 945 s, and a trim took 203 s on average against 168 s.
