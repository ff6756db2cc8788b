Design review
=============

The plan was reviewed before any circuit was designed, by readings that worked concrete cases
through it from the plan and the kit's model data. A second reading of the plan and the
specification added case S1, and a reading of the power-up and layout plan added L1 to L4. No
finding was simulated during the review. Cases P1 to P3 were found in simulation while the
stage was brought up at its corners. Each serious finding
is covered by a bench row or a test, named below. Rows whose covering run belongs to later work
say so.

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
       cannot limit. The trim bench takes its operating point from a supply ramp inside the
       transient operating point, the range bench runs at reltol=1e-4 and the start-up bench
       at a 5 ns step.
     - Pending row nan_stop with the evidence (doc/notes/stage.md, the lone-device deck
       benches/blocks/mos_junction_nan.sp) and benches/blocks/level_shift_burst.sp, which keeps
       a stopping case.
   * - P3
     - The stability bench wired the stage by hand around a private op-amp core, so a drawn
       op-amp would have left the stability rows on the schematic.
     - serious
     - The listed op-amp has its CM sense inputs as ports, and the stability bench instances
       agatrim_open, the same parent whose drains the stage top ties to its outputs, so the
       bench and the stage share one netlist.
     - Rows pm_dm, pm_cm, pm_converter and stability_op, run on the extracted op-amp, network
       and driver once their layout keys are in signoff/agatrim.toml.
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

