SUTEL design review
===================

The plan was reviewed before any circuit was drawn, by readings that had only the
specification, the plan and the locked limits. A second reading of the plan added
four cases (10 to 13). Each finding below was worked as a concrete failing case. The
last column names the bench, row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Three thermometer literals per line: the first-order bubble ``1 1 0 1 1 0 0``
       (zero two places under the top one) selects no line, so the code is 0.
     - serious
     - Line L is ``t(L) /t(L+1) /t(L+2) (t(L-1) + t(L-2))``: three series NMOS and a
       parallel pair. An enumeration of the 40 patterns gives one line within 1 LSB for
       each, and the reference pattern misses 13 of them.
     - bubble bench (rows bubble_lines, bubble_error); planted fault
       ``rom_gating_reference``
   * - 2
     - T from one StrongARM output and TB from the other are equal at metastability, so
       at sf_cold both neighbouring lines fire and at fs_hot neither does.
     - serious
     - TB and T both come from OUTA, through three equal inverters (OUTA, TI, TB, T).
       OUTB drives the same three inverters, loaded by copies of TB's and T's ROM gates
       and rail wire estimates, so the latch sees equal loads.
     - meta bench (rows meta_lines, meta_error) at every corner
   * - 3
     - EVAL 15 to 80 ns after CLK lets a tied comparator leave balance (15 time constants,
       under 5 ns) before the ROM reads it.
     - serious
     - A full-overdrive replica StrongARM and two inverters start EVAL 0.65 ns after CLK
       crosses mid-rail at tt. A tied comparator is then still within a few mV of
       balance.
     - meta bench (row meta_held)
   * - 4
     - A comparator read as 1 resolves toward 0 during EVAL, so lines m and m-1 both fire
       and the code is 15.
     - serious
     - Each line's stack carries interlocks from both neighbouring select nodes (see 10).
     - meta bench late cases (rows meta_late_resolved, meta_late_lines, meta_late_error)
   * - 5
     - Fifteen kicks of 10 to 15 fC on a shared 1 pF VOUT move every threshold by 4 to
       8 LSB.
     - serious
     - Each comparator's IN and REF are fed through their own 50 kOhm res_high_po onto
       1 pF of MIM, and every tap also carries 1 pF, so both gates dip alike and the kick
       is common mode.
     - ramp bench (rows ramp_codes, ramp_kick); model_agreement, once the model exists
   * - 6
     - LE rising with the clock opens the latches onto precharged bit lines, so D reads
       0000 at the start of each conversion.
     - serious
     - LE rises when EVAL ends and falls with CLK. Select lines and bit lines precharge
       only after the EVAL window's delay line has fallen, about 6 ns after CLK falls.
     - ramp and bubble benches read D three times (rows ramp_hold, bubble_hold)
   * - 7
     - Six benches at five corners with mismatch and fault reruns take 27 to 40 minutes on
       8 cores.
     - serious
     - Ten channel conversions were timed first (30 s at tt) and the benches were sized
       from that figure. The sndr bench is still to be written.
     - CI wall time of each run, recorded in the design notes
   * - 8
     - The gain network draws 8 to 9 uA, not the 4 uA budgeted.
     - minor
     - The budget is 9 uA. The OTA's second stage sources 18.8 uA at its weakest corner
       (sf_cold).
     - power bench (row power_tt); ramp at +105 % of full scale
   * - 9
     - A sigma from 30 samples has about 13 % standard error, so a true 3.0 mV rarely
       passes the stretch row at all corners.
     - minor
     - The design target is 2.5 mV, from 5 um2 of gate in each input device.
     - offset bench (rows offset_sigma, offset_sigma_stretch)
   * - 10
     - The one-way interlock lets a comparator read as 0 and then resolving to 1 during
       EVAL select lines m-1 and m together, giving 15 for 7 or 8.
     - serious
     - Fixed: line L is also gated by X(L-1), so whichever neighbour falls first blocks
       the other. In this design a balanced comparator reads as 0 (T near 0.6 V), and T
       passes the ROM's threshold only once the StrongARM has committed, so a reading of 1
       cannot turn into 0.
     - meta bench late case that resolves toward 1 (rows meta_late_*)
   * - 11
     - A 450 kHz full-scale sine needs about 14 uA from the second stage; at 10 uA VOUT
       lags about 70 mV on rising half-cycles and SNDR collapses, but no bench shows it.
     - serious
     - Fixed in the circuit: the second stage sources 18.8 to 37.7 uA over the corners. A
       450 kHz transient of the front end with the quantizer load, run once outside CI
       before REF was isolated, showed 2.5 to 5 mV of residual error after the loop delay
       at tt, ss_hot and sf_cold. No bench in CI repeats it, and the model's slew term is
       not built yet.
     - sndr row, listed in signoff/pending until the model exists
   * - 12
     - Benches that read D just before CLK falls would pass a latch that loses its code
       after the bit lines precharge.
     - serious
     - Fixed in the benches: D is read 30 ns after CLK rise, just before CLK falls and
       5 ns after the next rise. The worst reading sets the error and any difference
       fails.
     - rows ramp_hold, bubble_hold; meta takes the worst of the three readings
   * - 13
     - Thresholds taken from the whole channel make the agreement row compare the
       channel with itself.
     - serious
     - Not built yet. The model's thresholds must come from the quantizer block driven
       through the front end's measured output impedance, and its gain and offset from
       the front-end block; only the compared ramp uses the whole channel.
     - model_agreement row, listed in signoff/pending
