Design review
=============

The plan was reviewed before any circuit was designed, by readings that worked concrete cases
through it by hand from the plan and the kit's model data. A second reading of the plan and the
specification added case S1. No finding was simulated during the review. Each serious finding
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
       bench (benches/blocks/idac_dnl.sp) gives DNL and INL at nominal. Mismatch on the idac is
       later work.
   * - R2
     - Rb is an RC line of 0.58 pF along 264 kOhm. With 0.3 pF on T2 the feedback factor lags
       42 to 67 degrees between 3 and 5 MHz, which leaves 17 to 36 degrees of margin.
     - serious
     - cap_cmim lead capacitors across Rb and Ra, unit match relaxed to sigma 0.3%, network
       phase at 5 MHz budgeted at 10 degrees.
     - Row pm_dm at every corner on the schematic, where the rppd model carries its
       capacitance. The network bench (benches/blocks/network_beta.sp) gives the phase of the
       feedback factor. The extracted run is later work.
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
     - Row residual at up_mv of -4 and +4. The model's range_err_pct is later work.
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
