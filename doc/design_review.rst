SUTEL design review
===================

The plan was reviewed before any circuit was drawn, by readings that had only the
specification, the plan and the locked limits. A second reading of the plan added
four cases (10 to 13), and a reading of the first cut's netlists and benches, with
short quantizer runs, added seven more (14 to 20). A reading of the built channel, with its
netlists, benches, configurations, model and documents, added seven more (21 to 27), some of
them checked by runs, and a reading of the mended channel with sndr runs at every corner
added eight more (28 to 35). Later readings added 36, and 37 from a KLayout deck that
holds the implant rules. Each finding below was worked as a concrete failing case. The last
column names the bench, row or run that now covers it.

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
     - TB and T both come from one sense stage (S, an inverter of OUTA whose PMOS source
       is OUTB), through two inverters. The mirrored stage on OUTB drives copies of TB's
       and T's ROM loads, so the StrongARM sees equal loads on both outputs.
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
     - Each line's stack carries interlocks from the select nodes of the three lines
       below it (see 10 and 14).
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
     - First fixed by gating line L with X(L-1) as well, so that whichever neighbour
       falls first blocks the other. The first cut also claimed that a reading of 1
       cannot turn into 0. That claim is wrong: finding 14 shows a T that passes mid-rail
       while the StrongARM is still balanced and a comparator that then decides 0. The
       neighbour interlocks were replaced by the three downward ones of 14.
     - meta bench late cases (rows meta_late_*); late bench (see 14)
   * - 11
     - A 450 kHz full-scale sine needs about 14 uA from the second stage; at 10 uA VOUT
       lags about 70 mV on rising half-cycles and SNDR collapses, but no bench shows it.
     - serious
     - Fixed in the circuit: the second stage sources 18.8 to 37.7 uA over the corners. A
       450 kHz transient of the front end with the quantizer load, run once outside CI
       before REF was isolated, showed 2.5 to 5 mV of residual error after the loop delay
       at tt, ss_hot and sf_cold. The model now carries the front end's slew limits and
       its phase delay at 450 kHz, measured in block runs at each corner.
     - sndr row (model); ``make sine-check`` against transistors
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
     - The model's thresholds come from the quantizer block driven through the front
       end's measured output impedance, and its gain and offset from the front-end block.
       Only the compared ramp uses the whole channel.
     - model_agreement and model_agreement_mismatch rows
   * - 14
     - A bubble pattern with comparators 1 to 6 and 7 at one, 9 to 15 at zero, and
       comparator 8 within 10 uV of its threshold (tt and sf_cold). T8, taken from OUTA
       through a mid-rail inverter, passes mid-rail 70 ps into EVAL while both outputs
       fall together, so line 8 fires. Comparator 8 then decides 0, TB8 rises and line 6
       fires too, because its interlocks looked only at lines 5 and 7. D reads 14 where
       6 or 7 is right.
     - serious
     - T is sensed from the split between OUTA and OUTB, so it rises only once the
       comparator has committed to 1 and a balanced comparator reads as a clean 0. Each
       line is interlocked by X(L-1), X(L-2) and X(L-3). A comparator that decides 1
       late can then only add a line 1 to 3 above one that has already fired, and that
       line's fallen select node holds it off.
     - late bench at every corner (rows review_lines and review_error for this pattern
       with comparator 8 at 0, +-10 uV and +-100 uV; late_lines, late_error, late_order);
       rows meta_t_falls and late_t_falls (no T falls through mid-rail inside EVAL);
       ``make late-sweep`` over all 68 changes; planted fault
       ``rom_interlocks_shorted``
   * - 15
     - The meta rows never hold a comparator at its mid level. At sf_cold EVAL starts
       while a tied comparator's split is 0.01 to 0.02 mV and T is at 0 V, so
       meta_error and meta_lines test a late decision. At ss, 1.7 V, -40 C the late case
       toward zero never had T above 0.4 mV and still printed late_resolved = 1.
     - serious
     - The meta bench adds a held case, the tied comparator's OUTA and OUTB joined by a
       bench element through EVAL. A late case counts as resolved only when T crosses
       mid-rail inside EVAL (toward one) or the comparator commits to 0 inside EVAL
       (toward zero).
     - meta bench (rows meta_held_lines, meta_held_error, meta_late_resolved)
   * - 16
     - A low-trip inverter cannot take T from OUTA alone. With a 0.4 V trip its pull-up
       is limited by the NMOS current at VGS = 0.4 V, and T needs 8 ns at tt and 28 ns at
       ff_cold to reach mid-rail, after EVAL has ended.
     - serious
     - The split sense of 14 is used instead. Its delay after the split was put into the
       delay tables first: 35 to 79 ps over the five corners, worst at sf_cold.
     - sizing/delay.py rows split_sense; every bench that converts
   * - 17
     - The full sweep of the 68 late changes at two push times is 136 one-conversion
       runs a corner, too long for CI.
     - serious
     - CI runs one case of each of the four classes of late change at both push times.
       The full sweep is a make target outside CI, and its results are kept in the design
       notes.
     - late bench; ``make late-sweep``
   * - 18
     - A push after the lower line has fired meets a comparator that committed 0.7 ns
       into EVAL, so no run reaches the case that the downward interlocks exist for.
     - serious
     - The late bench joins the changing comparator's OUTA and OUTB until the lower
       select node has crossed the word-line trip, then releases and pushes it, and
       fails the run unless T rose after that node fell.
     - row late_order; planted fault ``rom_interlocks_shorted`` must fail late_lines
   * - 19
     - Bisecting the fifteen thresholds in a channel deck advances one threshold a
       conversion, 60 conversions a sample, and the agreement bench's transistor ramp
       alone took 7 to 12 minutes a corner.
     - serious
     - The thresholds are bisected in the quantizer deck with IN fixed and each REF fed
       from its own tap source, so one conversion advances all fifteen bisections. The
       agreement is read from the ramp bench's own transistor ramp (see 27).
     - sndr and ramp benches
   * - 20
     - About 6.5 uA flows into VREF, so a 1 kOhm reference source gives about 1.6 % gain
       error, 0.26 LSB at full scale.
     - minor
     - The datasheet states the source impedance that VREF and VREFH may have. The
       estimate left out VREFH's current and is corrected by 24.
     - datasheet; ``make reference-impedance``
   * - 21
     - The sndr row holds on its three fixed-seed samples but not over the channels that
       would be built. The OTA's input offset (about 1.7 mV sigma) reaches OUT through a
       noise gain of 5, and the full-scale sine clips at one end. Over 30 samples at fs_hot
       the sndr bench gave 22.998 to 25.591 dB, with one sample under 23 dB and the front
       end's output at zero input at 7.3 mV sigma.
     - serious
     - The input pair is W 60 L 4 (six times the gate area) and the mirror W 2 L 8. Lead
       capacitors of 0.35 pF across R2 keep R1 C_in = R2 C_f, so the feedback ratio stays
       flat with the pair's 0.96 pF of gate, and Cc is 0.40 pF. The output offset is
       3.3 to 3.7 mV sigma and the phase margin at least 64.4 deg. The closed-loop
       bandwidth fell from 3.6 to 1.8 MHz at tt, which the model carries.
     - row frontend_offset_sigma (30 samples at every corner, at most 4.5 mV);
       ``make sndr-yield`` (30 samples at tt and fs_hot)
   * - 22
     - The model's comparator runs and the offset bench loaded T with three ROM gates and
       5 fF and TB with two gates that the ROM no longer has, where the channel puts about
       55 fF and 48 fF of extracted rail on them. T rose about 0.37 ns later in the
       channel than in the model.
     - serious
     - Both fixtures place one subcircuit of the rail loads (spice/sutel_rail_load.spice):
       the extracted rail capacitance with the coupling between T and TB, the five ROM
       gates on the two rails and the wire estimate, with its gates checked against the
       ROM's netlist by pytest. The heavier load showed that the model held late decisions
       off from EVAL start, where the ROM cuts the line below only when TB falls after that
       line's select node has fallen. The model now takes that deadline from block runs.
     - sndr, model_agreement and model_agreement_mismatch rows; offset_sigma
   * - 23
     - The crossings were run before the gain network's units were widened and given lead
       capacitors, so their phase margins describe a front end that no longer exists.
     - serious
     - ``make crossings`` was run again on the front end of 21, with the front end's
       offset bench added to the crossing runs.
     - crossings/RESULTS.md and the design notes
   * - 24
     - Finding 20 counted only the current into VREF. The ladder also draws 10 uA from
       VREFH, so a 1 kOhm source shrinks the span by about 16.5 mV and moves code 15's
       threshold by about 0.62 LSB, and 100 Ohm by about 0.06 LSB, not under 0.03 LSB.
     - minor
     - The channel's common-mode deck was run with 50 Ohm, 100 Ohm and 1 kOhm reference
       sources, and the datasheet gives the measured shift and the largest source
       impedance from that run.
     - ``make reference-impedance``; datasheet
   * - 25
     - The ramp of 141 steps from -0.8 LSB ends at 16.7 LSB, 104.4 % of full scale, short
       of the +105 % that the specification asks for.
     - minor
     - The ramp has 142 steps and ends at 16.825 LSB.
     - ramp bench (rows ramp_codes, ramp_monotonic)
   * - 26
     - model_agreement compares the nominal circuit only, where model and transistors put
       every transition at k + 0.0125 LSB almost by construction, so the per-sample
       threshold map under the sndr row is never tested.
     - serious
     - A row compares the model with the transistor ramp of two mismatch samples at tt.
       Its first run missed by 0.375 and 0.5 LSB because the threshold deck drew the
       comparators' mismatch in another netlist order than the channel. The deck now
       places idle copies of the front end and ladder ahead of the quantizer.
     - row model_agreement_mismatch
   * - 27
     - CI took 76 minutes against 30. The agreement bench ran a second transistor ramp of
       the whole channel at every corner, and the gating fault reran the 56-conversion
       bubble bench at every corner.
     - serious
     - KLU in every transient deck with one operating point (meta and late keep Sparse,
       since KLU lost their repeated operating points, and the noise deck keeps it for
       .noise). The ramp bench gives the model agreement from its own ramp, the agreement
       bench is gone, and the gating fault is aimed at the drawn ROM's own bench.
     - CI wall time of each run, recorded in the design notes
   * - 28
     - The mismatch agreement reads each transition on the ramp's 1/8 LSB grid, so it fails
       only when a transition is three steps (9.4 mV at the ladder) off, against thresholds
       that spread by 2.3 mV (comparators) and 3.5 mV (front end) sigma. It cannot tell a
       sample's thresholds from none. The threshold deck also bisected every comparator
       with IN at mid-scale, where offset bench copies at taps 1, 8 and 15 of one sample
       gave -2.334, -2.568 and -2.803 mV.
     - serious
     - The threshold deck feeds each comparator's isolation branch from its own source at
       its own tap's level, in a copy of the quantizer made from its netlist text with every
       instance in its order, so the draws stay the channel's. The transistor sine check
       runs two mismatch samples at tt and two at ss_hot beside the nominal runs, each
       against the model of that sample, and the documents say that the ramp's agreement
       resolves 1/8 LSB.
     - rows model_agreement and model_agreement_mismatch; ``make sine-check``
   * - 29
     - The SNDR yield ran at tt and fs_hot only. At ss_hot the sndr bench over 30 samples
       gave 23.513 dB at worst (sample 15, comparator 1 at -8.6 mV and comparator 15 at
       +6.7 mV), 0.51 dB over the limit, while the datasheet named sf_cold the worst corner.
     - serious
     - ``make sndr-yield`` runs every corner, and ``make sndr-loss`` breaks a sample's loss
       down by removing each error in turn from its model. With the model mended (30 to 32
       below) every sample of every corner gave at least 24 dB, ss_hot sample 15 lowest at
       24.142 dB, with its comparator offsets worth 1.78 dB of its loss.
     - ``make sndr-yield`` and ``make sndr-loss`` (sweeps/sndr_yield.md, sweeps/sndr_loss.md);
       row sndr
   * - 30
     - The model's front end was one pole at the measured -3 dB frequency, which gave -0.26,
       -0.49 and -0.41 dB at 450 kHz at tt, ss_hot and sf_cold where the AC run measured
       -0.11, -0.29 and -0.19 dB, so the model's sine was 1.7 to 2.5 % smaller.
     - minor
     - The block run reads the amplitude at 450 kHz from the same AC response as the phase,
       and the model's front end is a two-pole loop whose f0 and Q meet both.
     - sndr and ramp benches (the model's figures); ``make sine-check``
   * - 31
     - The channel benches held INN at 25 mV plus the shunt current through 1 Ohm, so the
       input common mode was 55 mV at mid-scale and 85 mV at full scale, over the 0 to 50 mV
       range, while their comments said 25 mV.
     - minor
     - The bench shunt is two halves centred on 25 mV with the current from INN to INP, so
       the common mode is 25 mV at every code. The common-mode deck still converts at 0 and
       50 mV.
     - channel benches; common-mode deck (``make crossings``)
   * - 32
     - The meta and late benches tied the changing comparator through 1 mOhm beside a
       1 TOhm tap resistor, fifteen decades on one node, and KLU lost their operating
       points, so both kept the slower Sparse solver.
     - minor
     - The cause was the benches' behavioural sources, whose currents read nodes that
       voltage sources set directly. The hold is a resistor and the late join a switch,
       both benches run under KLU straight into gmin stepping, and the late tie is 1 Ohm.
       The meta tie stays at 1 mOhm, because at 1 Ohm the free comparator amplified the
       kick current's drop and the split at EVAL start reached 27 mV at ff_cold.
     - rows meta_* and late_* at every corner; fault ``rom_interlocks_shorted``
   * - 33
     - frontend_offset_sigma bounds the spread of the front end's offset, and its mean
       (-2.71 mV at fs_hot) adds to one end of the scale unseen.
     - minor
     - The datasheet gives the mean beside the sigma at every corner, and the SNDR yield
       carries the sum.
     - row frontend_offset_sigma; datasheet
   * - 34
     - The OTA's tail (m=4), its second stage's source (m=28) and the bias mirror (m=8)
       each drew one device's mismatch for all their copies, because the kit scales its
       draw by mult and not by m, which overstates the spread of the currents they set.
       The comment on the lead capacitors gave R1 C_in = R2 C_f, where they are about 48
       and 70 ns.
     - minor
     - Every multiplied device carries mult equal to m, so its one draw has the sigma of
       its whole area. The comment gives both time constants and the lead that their
       difference makes.
     - row frontend_offset_sigma; sndr yield
   * - 35
     - CI ended on the two mismatch ramps, which signoff queued after every run of the
       specification's rows. They started at 1249 s of a 2000 s row phase, and the runs
       cost about 13,000 s of CPU, five minutes inside CI's two hours on two cores.
     - serious
     - The mismatch ramps run in a configuration of their own, in a lane of two cores beside
       the channel's, with the drawn cells after them. Meta and late run under KLU, and the
       gain-five fault reads a short gain row. CI took 1745 s on 8 cores with 11,936 s of
       CPU, so the CPU aim of 9,000 s is still open.
     - CI's wall time and CPU, printed by .ci/run and recorded in the design notes
   * - 36
     - The documents gave the middle tap's offset sigma as every comparator's, though it
       grows with common mode.
     - minor
     - The datasheet and README name the tap, and say the stretch goal fails at the top tap.
     - datasheet and README only
   * - 37
     - The supply rails' taps lay 0.05 um inside their implant at the rails' ends, against
       nsd.5a and psd.5a's 0.125 um, in the comparator, the latch and the ROM. The kit's
       KLayout deck here has no implant enclosure rule, and Magic's rules did not flag it.
     - minor
     - Each rail's implant runs 0.125 um past its tap on every side. The extraction is
       unchanged.
     - pytest case ``test_implant_enclosure`` on all four drawn cells
