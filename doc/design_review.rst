Design review
=============

The plan was reviewed before any circuit was designed, by readings that worked concrete cases
through it from the plan and the kit's model data. A second reading of the plan and the
specification added case S1, and a reading of the power-up and layout plan added L1 to L4. No
finding was simulated during the review. Cases P1 to P3 were found in simulation while the
stage was brought up at its corners, and P4 in copies of the power-up deck with faster ramps. A
reading of the plan beyond the specification (residual within 5 mV, the modes, the rest drawn,
CI cost) added B1 to B12. A reading of the plan for drawing the other five cells and the macro
added C1 to C7, of which C4 changed the modes before they were built and the others belong to
the drawing and the macro. Each serious finding is covered by a bench row or a test, named
below. Rows whose covering run belongs to later work say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt, code +255, an R-2R ladder whose leg sources were the outputs left 190 mV between
       iout and idump, and range_pos fell to about 8.7 mV against 13.3 mV.
     - serious
     - The converter's NMOS copy sinks Iref from the ladder's input node, the leg drains are the
       outputs and stay saturated, idump goes to AVDD, the range mirror is PMOS and the driver
       takes its input on an NMOS diode.
     - Rows range_pos, range_neg, range_pos8 and range_neg8 at every corner. The idac block
       bench (benches/blocks/idac_dnl.sp) gives DNL and INL, and `make block-mismatch` runs it
       under 16 fixed-seed samples at tt, where INL meets its target and DNL misses it (listed
       in signoff/pending).
   * - R2
     - Rb is an RC line of 0.58 pF along 264 kOhm. With 0.3 pF on T2 the feedback factor lags
       42 to 67 degrees between 3 and 5 MHz, which leaves 17 to 36 degrees of margin.
     - serious
     - cap_cmim lead capacitors across Rb and Ra, unit match relaxed to sigma 0.3%, network
       phase at 5 MHz budgeted at 10 degrees.
     - Row pm_dm at every corner on the schematic, where the rppd model carries its
       capacitance. The network bench (benches/blocks/network_beta.sp) gives the phase of the
       feedback factor. Row beta_phase_5m of signoff/network.toml holds the phase at 5 MHz on
       the extracted array at every corner, and every stage bench simulates that array.
   * - R3
     - The resistive CM sense has a feedback factor of 1, so a CMFB path as strong as the input
       stage crossed near 45 MHz, with about 16 degrees of margin at ff_cold.
     - serious
     - The CMFB path gain keeps the CM crossover at or below the differential one, the output
       pole is sized from the higher crossover and the CM sense resistors are bypassed.
     - Row pm_cm at every corner.
   * - R4
     - With the gain pin at 8 when cal arrives and 9 mV of comparator offset, the trim nulls the
       gain-8 output, and back at gain 32 the offset is 36 to 49 mV.
     - serious
     - The gain pin goes through the SAR, which forces g32 while busy and applies the pin only
       when idle.
     - The trim bench holds the pin at 8 through every trim and measures the residual at gain
       32 (rows function_tt, residual, residual_mismatch). The SAR bench has cases with the pin
       at 8 and toggling during a trim (row sar_bench).
   * - R5
     - A 100 ns strobe from faster logic is seen by a 250 kHz synchroniser 2.5% of the time.
     - serious
     - The rising edge of cal sets a capture flop asynchronously, cleared once busy is set.
     - Row sar_bench: 100 ns strobes at several clock phases, a strobe held past done, a strobe
       while busy.
   * - R6
     - Signed figures against a lone maximum pass on their sign (a -25 mV residual would pass).
     - minor
     - residual_mv, offset_before_mv, ref_err_mv, cm_err_mv and range_err_pct are printed as
       magnitudes, and so is rise_db.
     - Row residual at up_mv of -4 and +4. Row model_range, whose range_err_pct compares the
       signed shifts, so a swapped sign gives 200% (tests/python/test_model.py).
   * - R7
     - With a separate clear cycle after the synchroniser, done came at edge 12 and a strobe
       just after an edge counted 12.0x periods.
     - minor
     - The first synchronised edge clears the code, so done comes at edge 11.
     - Row cycles, with cal placed 50 ns after a clock edge. Row sar_bench checks done at
       edge 11.
   * - R8
     - Read as differentially inverting, up_mv = +4 drove the code to 255 and the output to
       -578 mV.
     - minor
     - outp - outn = +G (inp - inn), sign bit 0 sources into injp, dec = 1 when outp > outn,
       and the sign bit is dec at code 0.
     - Row residual at up_mv of -4 and +4.
   * - S1
     - done stayed high from the previous trim when a recalibration started, so logic that waits
       for done read the old 1 at once and restored the signal while the SAR trimmed against it,
       at forced gain 32, to a wrong code of up to full scale.
     - serious
     - done is a level that the capture flop forces low at once, and it stays low through busy
       until edge 11 of the new trim.
     - Row sar_recal: the SAR bench's second calibration with a changed offset checks done
       from the strobe to the new code, and the new code.
   * - P1
     - With AVDD up and DVDD low every up shifter was undefined, b and bb both fell, the idac
       leg drains went to -0.4 V and AVDD drew 4.2 mA at ff_cold.
     - serious
     - An AVDD-side latch in each up shifter with a defined power-up state: code and gain
       shifters low, the comparator clock high, so the trim path is parked and nothing flips
       when DVDD arrives with the SAR at code 0 and gain 8.
     - Rows powerup_swing, powerup_parked, powerup_flips, powerup_legs, powerup_excess and
       powerup_cm at every corner with DVDD 20 us late and absent (benches/powerup.sp), and
       benches/blocks/level_shift_delay.sp for the 50 ns delay at ss_cold.
   * - P2
     - Runs ended in nan at code edges through the kit buffers, in the burst deck at ff_cold
       and in the trim bench under mismatch.
     - serious
     - Traced to the kit's PSP103 junction current at megavolt Newton iterates, which the model
       cannot limit. The stage benches ramp their supplies in the transient, the range bench
       runs gear at reltol=1e-4, and the trim bench gear at reltol=5e-4 with chgtol and trtol
       at ngspice's own values, since chgtol=1e-13, xtrtol=3 and xtrtol=2 each stopped fresh
       draws or moved a code.
     - `make robustness`, 64 trims under fresh mismatch draws at the locked and crossing corners
       (doc/notes/crossings.md), the evidence in doc/notes/stage.md (section "The nan stop"),
       the lone-device deck benches/blocks/mos_junction_nan.sp, and
       benches/blocks/level_shift_burst.sp, which keeps a stopping case.
   * - P3
     - The stability bench wired the stage by hand around a private op-amp core, so a drawn
       op-amp would have left the stability rows on the schematic.
     - serious
     - The listed op-amp has its CM sense inputs as ports, and the stability bench instances
       agatrim_open, the same parent whose drains the stage top ties to its outputs, so the
       bench and the stage share one netlist.
     - Rows pm_dm, pm_cm, pm_converter and stability_op, run on the extracted op-amp, network
       and driver once their layout keys are in signoff/agatrim.toml.
   * - P4
     - The datasheet's 50 uA bound on the AVDD current named no ramp, and after a 1 us ramp the
       current exceeds it until the bias starts.
     - minor
     - The bound names the power-up bench's ramp and windows.
     - Row powerup_excess.
   * - L1
     - One shifter left undefined at power-up (the gain tap) drew about 0.97 mA under a 1 mA
       peak row, and a correct latch that flips as DVDD rises could fail that row.
     - serious
     - Each of the eleven shifters is judged directly, the AVDD excess is averaged over 1 us
       against the settled current, the clock shifter powers up high, and the leg-drain row
       stays.
     - The power-up rows of P1 at every corner.
   * - L2
     - An LU.b script reading nSD reports zero on every drawn cell, and the kit deck passes a
       long strip tied at one end.
     - serious
     - N+ is Activ not pSD not NWell, ties are Activ and pSD outside NWell, and any N+ left
       after the ties grow by 20 um is a violation.
     - tests/python/test_rules.py (an Activ-only violation 25 um from a tie and a strip tied at
       one end), and rows rules_lub and the wide-metal rows of layout/rules.py on every drawn
       cell.
   * - L3
     - One extracted device a gate finger would have taken the trim bench far past 90 s.
     - serious
     - Fingers of 10 to 20 um chosen before drawing, with every mirror family at one finger
       width (10 um), which also keeps the mirror ratios (doc/notes/opamp.md).
     - The trim bench timed on the extracted op-amp (doc/notes/stage.md).
   * - L4
     - Lead capacitors set on the schematic pass the schematic and fail on the drawn array,
       whose units carry about 20% more capacitance along Rb.
     - serious
     - The capacitors across Rb and Ra are parameters of the drawing script, set on the extracted array at
       four corners. One capacitor across Rb left a 25 degree spread, so each Rb is split in two
       halves with a capacitor across each (doc/notes/network.md).
     - Row beta_phase_5m of signoff/network.toml on the extracted array, and the layout fault
       tests/faults/network_row_join.patch caught by LVS.

   * - B1
     - Offset storage that reconnects the preamp's inputs at the edge where the latch resolves
       (3.2 to 4.0 ns after clk falls) leaves the preamp at about 1.3% of its output, so the
       latch pair's 7.4 mV sigma reaches about 30 mV sigma at the stage output.
     - serious
     - The stage settles and the preamp auto-zeros in the high phase, the preamp amplifies from
       the falling edge, and a strobe delayed inside the comparator fires the latch 1.2 to
       1.5 us into the low phase.
     - Row comparator_offset_3sigma of benches/blocks/blocks.toml (benches/blocks/comparator_offset.sp,
       16 fixed-seed samples at tt and ss_cold, `make block-mismatch`), the comparator_decide rows
       on the strobe's early and late margins at the four corners, and the project's own row
       residual_margin (5 mV, 8 samples at the four corners) in CI, met at 1.836 mV (ff_cold
       sample 5) in the two-core clean-clone CI run of c449edb, and `make robustness
       ROBUSTNESS_SEED=13` (64 fresh draws, worst 1.844 mV). Figures in doc/notes/comparator.md.
   * - B2
     - A higher ladder gate voltage lifts every ladder node by about 0.4 V while each unit keeps
       its current and W/L, so DNL stays near 1.08 LSB and the leg drains are squeezed at
       ss_cold, 3.0 V and full code.
     - serious
     - Current density is the lever (a lower W/L at the same or a larger area), balanced against
       the systematic DNL at ff_cold and ss_cold.
     - `make block-mismatch` (idac_dnl under 16 fixed-seed samples at tt) and the idac bench at
       the four corners. Three units of lower W/L at the same or a larger area were run under
       mismatch and all missed (1.111, 1.127 and 1.785 LSB against 1.084 for the unit kept), so
       DNL stays in signoff/pending (block_mismatch) with its best figure and six attempts
       (doc/notes/block_mismatch.md, doc/notes/idac.md).
   * - B3
     - The 5 mV residual budget summed to 4.6 mV before decision noise of 0.8 to 1.3 mV rms,
       and the first step's settling error at 2 us is 0.45 LSB with the second pole at ss_hot.
     - serious
     - The 5 mV target is the transient's noiseless figure, the noise is carried by the model's
       residual record, and the split cycle of B1 settles the stage and the preamp in separate
       phases.
     - Rows residual_mismatch and residual_margin (noiseless transient, 8 samples at the four
       corners) in CI, met at 1.836 mV in the two-core clean-clone CI run of c449edb, the decision
       noise deck and residual record of `make model-records` at tt and ss_hot (0.84 and 0.95 mV
       rms, every one of 1,000 draws within 5 mV), and the residual record's cases in
       tests/python/test_model.py. Figures in doc/notes/model.md.
   * - B4
     - In power-down the converter's start-up lifts su when rvi falls, so the converter restarts
       or fights pd's pull-ups, 8 to 40 uA against a 5 uA row.
     - serious
     - pd also holds su low and opens both trickles, and releases the start-up when it falls.
     - Rows pd_current and pd_wake at every corner and pd_current_hot at ff, 3.6 V and 125 C
       (benches/wake.sp, code +255, gain 32), on the stage with the op-amp, network and driver
       extracted: 0.15 to 0.34 uA in power-down and 2.1e-4 mV or less 50 us after the release in
       `signoff sim signoff/agatrim.toml wake` (2026-12-26, doc/notes/stage.md, section
       "Power-down and code load"), and in the CI run named in the datasheet's Results.
   * - B5
     - CI took 1,479 to 1,870 s on 8 cores and 88 minutes pinned to two cores, near CI's 120,
       and the start-up, stability, power-up, range and THD benches paid for a step limit of a
       fiftieth of their run or less.
     - serious
     - Each of those benches takes the largest step its signals need, checked against the
       figures of the earlier CI at tt and at each row's worst corner, and the trim bench keeps
       tolerances that hold on fresh draws.
     - The clean-clone CI runs on 8 cores (1102 s, spec runs 6,473 s of run time) and pinned to
       two cores (3684 s), with their added-up run time per bench, recorded in
       doc/notes/stage.md (section "CI cost").
   * - B6
     - The SAR does not see pd, so a cal while pd is high ends at +-255 with done high, about
       450 mV at gain 32 on waking.
     - minor
     - pd is a SAR input, cal and load are ignored while it is high, and a pd during a trim ends
       it with the code cleared and done low.
     - SAR bench cases (tests/sar/sar_tb.sv, row sar_bench): cal and load while pd is high, both
       held across the fall of pd, pd rising at each point of a trim, and the code kept through
       pd (doc/notes/sar.md, section "Power-down").
   * - B7
     - After power-up a DVDD loss while pd is high leaves pd held high by the shifter's keepers.
     - minor
     - The datasheet claims the signal path free of a missing DVDD at power-up only, and says
       that a DVDD loss holds the last state.
     - The wake bench's case dvdd_loss=1 at every corner (rows pd_current and pd_wake): DVDD
       falls while pd is high and the pin drops while DVDD is absent, the AVDD current stays at
       the power-down figure, and the stage wakes once DVDD returns.
   * - B8
     - Two ten-unit 4u/4u sinks of a shared converter differ by about 0.8% sigma, so the worst
       of 16 samples is near 1.5% against a 0.5% copy limit.
     - minor
     - The limit is 2%, or the sink area grows tenfold for 0.5%.
     - The limit is 2%. Row iref_out_copy of benches/blocks/blocks.toml (benches/blocks/converter_copy.sp,
       iref_out into a follower's iref_in against the ladder sink, 16 samples at tt), part of
       `make block-mismatch`: worst 1.90% in `signoff sim benches/blocks/blocks.toml
       converter_copy --corner tt --samples 16 --schematic` (doc/notes/converter.md, section
       Results).
   * - B9
     - The power-down current is never run fast and hot, where the level shift alone leaks
       21 nA against 1.7 nA at ss_hot.
     - minor
     - The power-down current row also runs at ff, 3.6 V and 125 C through its own temperature.
     - Row pd_current_hot, the wake bench at ff_cold with its temperature at 125 C: 0.335 uA
       against 5 uA in `signoff sim signoff/agatrim.toml wake` (2026-12-26), and in the CI run
       named in the datasheet's Results.
   * - B10
     - A code load sets nine code bits on one edge, so up to nine shifters flip together, the
       stimulus that met the kit model's nan stop.
     - minor
     - The load bench keeps the range bench's edge and supply settings, and its cost is
       counted.
     - Row reload at tt (benches/reload.sp): a trim, the code stored in nine XSPICE flip-flops,
       a reset and a load of all nine bits on one edge, with the range bench's reltol of 1e-4.
       Its run time and its fresh-draw runs at ss_cold and ff_cold are in doc/notes/stage.md,
       section "Power-down and code load". The trim bench's own stops on fresh draws are
       tracked by `make robustness` (doc/notes/crossings.md).
   * - B11
     - code_in sampled 4 to 8 us after the load strobe loads a stale code from a host that
       holds the data only around its strobe.
     - minor
     - code_in is captured on the rising edge of load, with its setup and hold in the datasheet.
     - SAR bench cases that change code_in 1 ns after the rising edge of load, also with load
       held past the edge that applies it (row sar_bench), and the fault
       tests/faults/sar_load_at_clock.patch, which samples code_in at that clock edge and which
       the SAR bench catches. The setup and hold of code_in against load come from the SAR's
       flow (sar_flow) and stand in the datasheet.
   * - B12
     - pd on the stage that owns a shared converter stops iref_out, so an awake follower loses
       its trim.
     - minor
     - Stages that share a reference power down together.
     - The datasheet's pin table and section "Shared reference", which give the rule and the
       follower's current with its leader down (a copy of benches/blocks/converter_copy.sp with
       the leader's pdh high, doc/notes/converter.md, section "Shared reference").
   * - C1
     - The mirror and converter faults delete a unit from the schematic, so once those cells are
       drawn every stage deck simulates the unpatched drawing and the faults pass.
     - serious
     - Each such fault makes the same slip in the schematic and the drawing script, built by
       `make layout`.
     - Later work, with the drawn mirror and converter: the fault entries.
   * - C2
     - Layout keys written in signoff/agatrim.toml would never reach the robustness runs.
     - serious
     - Layout keys go in benches/stage.toml, which both configurations include.
     - benches/stage.toml holds the three drawn cells' keys, and benches/robustness.toml
       includes it.
   * - C3
     - The stage's wire-load estimates fail LVS of a drawn macro, and without them no stage row
       sees the macro's wiring.
     - serious
     - The estimates leave the LVS reference, and the macro's extracted channel capacitances
       replace them in the stage decks through a generated file.
     - Later work, with the macro: its LVS and its own row.
   * - C4
     - iref_out alone gives a following stage nowhere to take it, since a follower keeps its own
       converter and its ladder input is internal.
     - serious
     - The converter takes iref_in at its PMOS mirror input under ext_ref, with its error
       amplifier and pass device off.
     - Rows cascade_range_pos and cascade_range_neg (benches/cascade_range.sp, the follower's
       range at full code at every corner), row cascade_residual (benches/cascade_trim.sp, one
       trim of the follower at tt), the thirteenth shifter in the power-up rows, and row
       iref_out_copy of the block record.
   * - C5
     - CI's growth from five more extractions and the macro was counted only afterwards.
     - serious
     - Each cell's trim cost is timed on a trial extraction before it is drawn, and each drawing
       step has a core-second allowance.
     - Later work, with each drawn cell: the added-up run time in doc/notes/stage.md.
   * - C6
     - The Makefile's drawn-cell list takes every layout script, so a shared module or the macro
       would be drawn as a cell.
     - minor
     - The list names the drawn cells, and the macro comes after them.
     - The Makefile's DRAWN names opamp, network and driver; `make layout` in the clean-clone CI
       run named in the datasheet's Results. The macro is later work.
   * - C7
     - A LEF that obstructs only the drawn shapes lets the chip's router run wires over the
       macro's sensitive nets.
     - minor
     - The LEF obstructs the whole macro on every layer it uses, with pins cut out.
     - Later work, with the macro: sign-off's lef check.
