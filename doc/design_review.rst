Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases by hand and with small difference-equation models, and
no circuit was simulated. A second review of the plan added cases C1 to C5.
The table keeps each finding with its failing case, severity, fix and the test
or run that covers it. A cover that is not built yet says so, and its row
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - T_V averaged at the start-up frequency (every bank on) and used at the
       locked one gives an epsilon gain of 0.40 at tt and 0.25 at ss for
       FCW 23 + 93/128, so the bandwidth falls to 1.4 to 2.1 MHz and lock is
       never declared. A 32-cycle transistor run cannot normalise at all.
     - high
     - T_V is measured during Large, scaled by f_count / (FCW F_ref), refined
       during the Middle averages and loaded by the preset.
     - Model bench rows settle, bandwidth_min and bandwidth_max at tt, ss
       and ff, over FCW 16 to 24 including 16 + 12/128 and 23 + 93/128. The
       logic bench checks T_V after every cold start on each corner's table.
       The transistor loop presets T_V from the TDC fit at the corner.
   * - R2
     - One cycle's count resolves 250 MHz, more than a coarse step, so Large
       hunts between bands (tt, FCW 23 + 109/128) or stops 214 MHz low
       (ff, FCW 16 + 12/128).
     - high
     - Large counts over a 32-cycle window, one proportional step a window,
       and ends on the first sign change or zero step, keeping the nearer
       band.
     - Logic bench: cold starts at FCW 16, 16 + 12/128, 20.5, 23 + 77/128,
       23 + 93/128, 23 + 109/128 and 24 on each corner's table, each printing
       its Large end time and band. Large ends after 0.87 to 2.03 us, later
       than the 1.0 us of the lock-time budget, which stays listed as
       large-gear-time.
   * - R3
     - The Middle unwrap is valid only below F_ref / 2 of frequency error,
       and Large can hand over 137 MHz at ss, FCW 23 + 77/128, which is read
       with the wrong sign and ends in a false lock at FCW +- 1.
     - high
     - Middle runs on the raw phase error with a filter for a one-cycle
       +-1 UI step. Only Small unwraps.
     - Logic bench cold start at ss, FCW 23 + 77/128, with the monitor count
       within one count, and the model bench's settle at that word.
   * - R4
     - Medium and fine ranges budgeted at 6 GHz are too small at ff, 4 GHz,
       where FCW + 8/128 needs a negative medium code, and FCW + 8/128 lies
       above 6.0 GHz at FCW 24.
     - high
     - Medium range at least 2 coarse steps, fine LSB 1/8 of the medium LSB,
       calibration step signed toward mid-code with K_M from its magnitude,
       design gains scaled by (FCW / 20)^2.
     - DCO bench prints the medium range in coarse steps and the fine range
       in medium LSBs. Logic bench at FCW 16 + 12/128 and 24 on the ff table
       with K_M within 6.5 %, and the model bench's bandwidth rows at ff. The
       cases at FCW 16 + 10/128 and 16 + 36/128 to 16 + 38/128 are not run.
   * - R5
     - The bank test's nominal step ignored that a step goes as f^2, and
       stepping a bit off from mid-code overspeeds the open-loop DCO.
     - high
     - Nominal step scaled by (f_base / f_cal)^2, each bit switched on from
       a base where the other coarse bits are on.
     - Logic bench: a healthy DCO on each corner's table flags no bit with no
       overspeed cycle, and a dead coarse bit and a dead medium bit are each
       flagged and named (Verilator, tt table).
   * - R6
     - A sequencer on CKR has to enable the DCO that makes CKR, so the DCO
       never starts.
     - high
     - DCO enable and bank words reset asynchronously to running with every
       bank on, and the CKR-domain reset is released by a two-flop
       synchroniser on CKR.
     - Row logic_reset, the Icarus reset test with CKR made only by the DCO
       model, in the logic bench of the sign-off run.
   * - R7
     - Small-gear gains chosen without the loop latency give 5.6 MHz and
       cross 6 MHz at a +5 % gain error.
     - high
     - Latency fixed at two CKR cycles, alpha_S = 5/64 and rho_S = 2^-11.
     - Model bench rows bandwidth_min, bandwidth_max and peaking at every
       corner, with the latency in the RTL that the model closes. The cases
       at gain errors of -25 % and +28 % are not run as such. The planted
       fault circuit_model_fine_cells doubles the fine step and is caught by
       bandwidth_max.
   * - R8
     - A fine capacitor behind a switch is swamped by the switch node's wire
       load and drain, so fine_ratio is off by a factor of 7.
     - high
     - Divider cells for the fine bits and the small medium bits.
     - DCO bench rows fine_ratio and fine_ratio_wire2x, and the major-carry
       steps that it prints.
   * - R9
     - Bench CPU time was not budgeted, and the whole run came to about
       470 core-minutes.
     - high
     - A CPU budget for every bench, 8 mismatch seeds in CI, the loop deck
       held to 900 devices.
     - Every bench prints its devices and run time. The loop bench fails
       above 900 devices.
   * - R10
     - The lock-time budget left out the normaliser and Middle's settling,
       about 7.1 us in all.
     - low
     - T_V measured during Large, Small budgeted from its slow pole.
     - Model bench rows settle and lock_fast (stretch) at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At a whole control word (FCW 24.0) Small drives the phase error to 0,
       so FREF rises on the CKV rise that samples it in every cycle. The first
       TSPC flop of the retimer does not regenerate and can hold a middle
       level, so CKR can come late or as a runt.
     - high
     - The first flop is a static latch and the second a static
       master-slave on the CKV fall, both sized to regenerate within half a
       CKV period at 6.4 GHz. The master takes the latch's inner node, so a
       late decision reaches CKR two stages sooner.
     - Rows ckr_delay and ckr_delay_wire2x (clocking bench, at most 78 ps,
       half the 6.4 GHz period). The bench bisects FREF to within 0.1 fs of
       the balance point at 6.4 GHz and fails a CKR rise that does not hold
       90 % of the supply. The delays are in the datasheet. Attempts are
       recorded in CKR delay at ss with doubled wire loads.
   * - C2
     - With an upper counter on each q2 edge, the order in which they step
       after reset depends on the q2 level at release, and the wrong order
       puts 8 UI jumps into R_v.
     - high
     - One counter on the q2 fall, copied into a register on the q2 rise.
       The sampled count chooses the value that has been stable for two CKV
       periods before and three after the caught edge.
     - Unit test of the upper counter from all eight ripple states
       (``make test``), and the logic bench's starts from all eight states
       on the tt table (``make logic-bench``).
   * - C3
     - A stopped DCO stops CKR, which freezes lock, loss of lock and the
       monitor, so lock reads 1 with no clock. A DCO that never starts, or
       never reaches its target, raises no flag in time.
     - high
     - A DCO enable in the FREF domain and a watchdog there that clears lock
       and flags the monitor when CKR stops or lock is late.
     - Logic bench: a DCO stopped while locked raises dco_stopped, clears
       lock and is restarted to lock again, in Verilator and Icarus on each
       corner's table. The unreachable target is flagged by calibration and
       by the monitor. The planted fault logic_watchdog_counts is caught.
   * - C4
     - At ss, 6 GHz, a calibration step of 3.5 medium LSBs that crosses the
       63-to-64 carry with a 1 % weight error reads K_M 22 % high, and with the
       other budgeted errors the bandwidth falls below 3 MHz while the row
       passes on a model with one medium LSB size.
     - high
     - Fit the model with each medium bit's measured weight, include
       calibrations across carries in the bandwidth row, and hold each
       medium carry within 0.25 LSB.
     - The medium bank was rebuilt from divider cells alone, so a fixed wire
       or drain load moves every bit by the same fraction. The DCO bench
       prints the carry, 0.81 to 1.00 LSB at every corner with single and
       doubled wire loads (it read 2.2 to 3.4 LSB before). The model bench
       fits every medium bit's own weight at each corner and includes two
       calibrations whose first average lies on the 63/64 carry in its
       bandwidth rows.
   * - C5
     - The counter launches s at the CKR pin and the logic's clock tree
       delays CKR by about 100 ps, so the logic can capture the new s with
       upper bits from another cycle.
     - medium
     - s and t are captured on the CKR fall, ahead of the rising-edge
       pipeline, and the upper counter is sampled on the CKR rise with three
       CKV periods of margin.
     - Logic built so, and the cosim check and transistor loop run with it.
       Arrival-time constraints for s and t in the flow are not built, since
       the flow is not built.

Review of the design changes
----------------------------

The design departed from the plan in the TDC length, the retimer's second
flop, the upper counter and its capture, the DCO's banks, and the transistor
loop's phase measurement. A reviewer who had no part in these changes worked
cases through them by hand, in short Python models and in three short ngspice
runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The medium 63-to-64 carry is 2.2 to 3.4 LSB, and calibration moves
       the word toward code 64, so it often crosses the carry. At ss, 6 GHz a
       first average of 63.0 moves 0.87 codes and fails calibration, and one
       of 64.5 reads K_M 88 % high, so the Small gain falls to 0.53 of design.
     - high
     - Hold the carry near 1 LSB, or step away from mid-code when the first
       average lies within the step of 64, and put each medium bit's measured
       weight into the model with a logic-bench case at medium 62 to 65.
     - Carry brought to 0.81 to 1.00 LSB, as for C4 (``make bench-dco``).
       Logic bench: three calibrations a corner whose first average lies at
       medium 62 to 65 on the table's per-bit weights, each checked for K_M.
   * - D2
     - The first phase measurement took its origin at the mean of the last
       eight cycles, so a free-running DCO with a steady 2.3 to 8.9 MHz error
       passed both lock rows.
     - high
     - The phase error is now anchored at the loop's known start phase, so a
       loop that never corrects reads 0.3 UI and a frequency error ramps. The
       bench also prints the settled frequency error, which shows the narrow
       case where a ramp crosses zero in the last cycles.
     - tests/test_phase.py (a free-running DCO at 1, 2.6 and 8.5 MHz, a loop
       that never corrects, sign, factor of 2, bad input).
   * - D3
     - The retimer catches FREF within -2 to +4 ps of the CKV rise at the
       ckv net, but the TDC's boundary lies 16 to 22 ps later, so R_v and
       epsilon disagree by exactly 1 UI whenever FREF falls 4 to 16 ps after
       a rise. Near whole control words this lasts 6 to 12 cycles, and Middle's
       one-cycle filter passes all but the first.
     - medium
     - CKV into the retimer is delayed by a replica of the TDC's CKV input
       path, and the retimer's first flop is a static latch (delaying FREF
       into the retimer moves the boundary the wrong way, as V1 found).
     - Rows boundary_alignment and boundary_alignment_wire2x (tdc bench,
       within one tap at tt, ss and ff). With the pulsed-latch samplers the
       retimer's latch also takes FREF through a copy of the TDC's pb delay
       line. The model tables carry the retimer's boundary.
   * - D4
     - The counter bench's four cycles never hit a three-bit ripple, so its
       setup margin at ss, 6 GHz reads 90 ps where the waveforms give 58 ps.
     - low
     - Take the slowest and fastest ripple over every CKV cycle, and place
       the sample edge at the least and greatest CKR delay of the sweep.
     - Rows counter_margin and counter_margin_wire2x (clocking bench, at
       least 10 ps at 4.0, 6.0 and 6.4 GHz). A counter run with no three-bit
       ripple fails the bench.
   * - D5
     - At 6.4 GHz, which Large and the overspeed guard allow, the half period
       is 78 ps, so the retimer's worst 73 ps at ss leaves 5 ps.
     - low
     - Size the first latch and the master to resolve within the half
       period. A master with a whole CKV cycle would move the count by one
       edge and was not needed.
     - The clocking bench sweeps at 6.4 GHz, so ckr_delay and its wire_scale 2
       twin cover this case.
   * - D6
     - In Middle at a whole control word the phase is stationary, and at ff
       below 4.9 GHz a period spans more than 31 taps, so most T_V samples use
       the half-period fallback. The 51.8 % duty cycle at ff, 3.8 GHz puts
       T_V off by 3.6 %.
     - low
     - Refine T_V only on three-edge samples, or average the high and low
       halves separately.
     - T_V is refined only from samples that hold a whole period, and the
       Large estimate stands below 32 of them. The logic bench checks T_V
       after every cold start on each corner's table.

Review of the first loop
------------------------

The first transistor loop was read as a designer would at review: the
netlists, the loop deck and its waveforms at tt, the logic, and runs outside
the sign-off of the behavioural loop and of the dco and tdc benches at
crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The TDC sampler does not regenerate and its output floats while FREF
       is low. The tdc bench finds a one-bit bubble at tt with doubled wire
       loads and at the crossing ff, 0.735 V, 125 C.
     - high
     - Each tap is a pulsed latch that regenerates when its pulse closes,
       about 40 ps after the FREF rise at tt, and holds statically until the
       next rise. One pulse generator in the TDC opens all 48 latches.
     - tdc bench at tt, ss and ff with single and doubled wire loads: rows
       tdc_step_wire2x, tdc_bubbles, tdc_hold and their twins. The same bench
       at the five crossings (``make crossings``). The shared pulse
       generator brought its own fault, S1 below.
   * - L2
     - FCW 15 + 127/128 and 24 + 1/128 were taken and locked silently at
       3.998 and 6.001 GHz on the behavioural loop.
     - medium
     - A write outside 16.0 to 24.0 is refused, fcw_refused is set, and the
       loop keeps its word.
     - Logic bench, both words on each corner's table in Verilator and
       24 + 1/128 in Icarus.
   * - L3
     - After loss of lock the loop never re-acquired. A 2 % drift railed the
       fine word and left the DCO 1.6 % off.
     - high
     - Re-acquire from Large at the current band and recalibrate (V5).
     - Logic bench drift case on each corner's table, which rails the medium
       and fine words and relocks in 3.8 to 4.3 us.
   * - L4
     - The sign-off run was about 100 core-minutes, bounded by the tt loop
       bench, and dco, tdc_mismatch and monitor ran 1.5 to 3 times their
       budgets.
     - medium
     - Each bench within its budget, the transistor loop deck under 30
       minutes, and the total printed by CI.
     - Every bench prints its own time, and .ci/run prints each run's time
       and the total through ``make bench-times``. The dco and model benches
       and the tt loop deck are within budget. The tdc, tdc_mismatch and
       monitor benches are still over and stay listed as bench-time, with
       their attempts recorded.

Review of the revised plan
--------------------------

One reviewer who had no part in the revision read the specification and the
plan, working cases by hand and with small difference equations.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Delaying FREF into the retimer moves its boundary away from the TDC's.
       At tt, 5 GHz, the two disagree by 1 UI over 34 ps of FREF phase, and at
       FCW 20 + 1/128 the medium word swings by 9 codes.
     - medium
     - CKV into the retimer is delayed by a replica of the TDC's CKV input
       path, and the tdc bench prints both boundaries.
     - Rows boundary_alignment and its twin: -0.31 to -0.34 tap at tt, ss and
       ff and -0.31 to -0.48 tap with doubled wire loads in the clean-clone
       sign-off run of revision 71dacfc, and the count errors of the
       transistor loop runs (0 at every corner and wire load).
   * - V2
     - A 20 % limit on the trajectory difference passes loop gains from 0.65
       to 1.47 times the model's, which are 2.5 and 7.3 MHz loops.
     - high
     - Fit the loop gain to each response and compare the gains, with the
       trajectory difference printed beside it.
     - Row model_agreement at every corner (loop bench), from the per-cycle
       phase change against the applied fine word after the two-cycle
       latency, with phases from CKV edge times.
   * - V3
     - CKR's cycle is up to one CKV period short, 3.23 ns with a 1.23 ns low
       phase at ss start-up, so a flow timed to 4 ns passes failing paths.
     - medium
     - Time the logic with CKR at 3.2 ns and 1.2 ns phases.
     - flow_setup and flow_hold (bench flow, slow and fast corners on the
       routed SPEF, ckr and ckr_high in flow/notoru_ctrl.sdc).
   * - V4
     - A wire_scale 2 twin of lock_count would rerun the 38-minute tt loop.
     - medium
     - At doubled wire loads the loop bench runs only its ten-cycle
       transistor run.
     - Rows lock_count_wire2x and lock_sign_wire2x. At wire_scale 2 the loop
       bench fits its preset at that wire load and runs only the ten-cycle
       transistor run, at tt, ss and ff.
   * - V5
     - At ss, FCW 24, after about 47 C of warming the medium and fine words
       both rail, and re-acquisition through Middle alone never leaves the
       band, while the watchdog stays silent.
     - medium
     - Re-acquire from Large at the current band and recalibrate, and arm
       the watchdog's lock timer at every acquisition.
     - Logic bench drift case (relock) and the watchdog's lock timer, which
       restarts at every acquisition.

Review of the sampler revision
------------------------------

The pulsed-latch samplers, their pulse generator and the retimer's new front
end changed the plan's TDC and phase detection, so one reviewer who had no
part in them read the specification, the plan, the netlists, the benches and
their runs, and worked cases by hand and with a few small decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - p and pb closed from two delay lines of one-fin devices, and the
       mismatch bench copied the pulse generator without offsets. With the
       bench's own offset rule the pb-minus-p skew has a sigma of 1.31 ps at
       tt, and a draw of +2.14 ps puts the worst DNL of the 8 seeds at
       0.89 LSB.
     - high
     - Both closing edges come from one delay line, with every device after
       it at 7 fins or more, and the mismatch bench draws offsets for every
       pulse-generator device in every seed.
     - Rows tdc_dnl and tdc_dnl_wire2x. A third sizing of the p branch and a
       reading of latches that balance off half supply at their settled change
       brought the worst seed with doubled wire loads to 0.466, 0.381 and
       0.470 LSB at tt, ss and ff in runs outside CI (TDC DNL under mismatch).
   * - S2
     - boundary_alignment was judged on the midpoint of the TDC's bracket,
       which from one FREF rise can be almost a tap wide (7.5 ps at ff with
       doubled wire loads against a 7.65 ps step).
     - medium
     - The tdc bench takes three more FREF rises at a quarter, a half and
       three quarters of the first bracket and intersects the brackets, and
       prints the difference at the bracket end farther from zero.
     - Rows boundary_alignment and boundary_alignment_wire2x; the bench prints
       boundary_resolution_ps beside them.
   * - S3
     - The crossings file still showed the TDC failing at ff, 0.735 V, 125 C
       on an earlier netlist, and no run repeated it.
     - low
     - Rerun the tdc and clocking benches at the crossings on the final
       netlists.
     - ``make crossings``, whose results are in the datasheet. The mismatch
       bench is not run at the crossings.

Review of the logic revision
----------------------------

A read strobe, a faster Large gear, a bank test that runs after a failed
calibration with per-bit windows, and the sampler's widened pulse generator
changed the loop logic and the TDC, so one reviewer who had no part in them
read the plan, the changes and their runs, and ran the logic bench on scaled
tables of its own and the clocking bench at ss with doubled wire loads
(ckr_delay 69.8 ps, counter margin 23.5 ps, both met).

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - R1
     - With coarse bit 5 dead at ff the bank test, which now runs after a failed calibration, switched bases of 6.54 to 9.84 GHz on the model (129310 cycles above 6.4 GHz).
     - high
     - A base is dropped when the CKV count shows more than 6.4 GHz, the words return to every bank on and the bit is marked untested. The test now stays within 26 cycles at ff and 158 for an aborted base. Large and Middle around the test still run above 6.4 GHz with a dead coarse bit 3 or 4 at ss, 4 at tt and 5 at ff.
     - Logic bench cases bank_dead_coarse4, bank_dead_coarse5 and bank_abort on every table. The four acquisitions around the test are listed misses in tests/cases/logic_misses.txt and in ``signoff/pending``.

   * - R2
     - The period-law aim of the faster Large gear left no margin for a band step larger than the design one. With the ss table's coarse weights 10 % larger a cold start at FCW 20.5 failed its first calibration, and 25 % larger it ran above 6.4 GHz.
     - high
     - Large ends on a sign change only between neighbouring bands, interpolates the next band between the two that bracket the target, and aims the first step 3/8 of the way.
     - Logic-bench scaled cases, cold starts with the coarse weights scaled by 0.80 and 1.25 at every corner: settle 4.11 to 4.97 us, no cycle above 6.4 GHz.

   * - R3
     - Listed misses were taken out of the logic bench's failures with no report of a listed case that starts to pass, and the reasons understated the failures.
     - high
     - run_logic.sh prints every listed miss and every listed case that passes (listed_passes), and each reason in tests/cases/logic_misses.txt gives the failure's figures. A listed miss still does not count as a failure, as the project's rule for its own failing cases asks.
     - logic bench, listed_misses and listed_passes printed in the sign-off run.

   * - R4
     - After the bank test a re-acquisition started Large from the test's last word (coarse 63).
     - medium
     - The re-acquisition loads the kept band.
     - run_bank checks that the first Large band after the test equals the band before it.

   * - R5
     - Coarse bits above a flagged bit were never tested but read healthy.
     - medium
     - BANK_UNTESTED (0x16) marks every bit that was not measured.
     - run_bank checks BANK_UNTESTED exactly.

   * - R6
     - A dead medium bit corrupts K_M (2.3 times at ff), which sets the medium nominal step, so every medium bit is flagged.
     - medium
     - Not fixed. A fallback to the design gain would trip on a healthy DCO at ss, whose calibrated K_M is 2.3 times the design value.
     - Listed miss bank_dead_medium at ff.

   * - R7
     - A latch taken at its settled change is good to half a sweep point only, and early flips were accepted up to one sweep point outside their settled bracket.
     - medium
     - Early flips are held to the settled bracket, and the bench prints the sweep step (sweep_step_ps, 1.2 ps) beside settled_flips.
     - tests/test_tdcmeas.py, rows tdc_dnl and tdc_dnl_wire2x.

   * - R8
     - Freezing a railed medium word in Middle turns a brief touch of a rail into a failed calibration.
     - low
     - Not changed. No cold start on the corner or scaled tables reaches a rail after R2.
     - Scaled cases of R2.

   * - R9
     - The short Large window launched no T_V division, so Middle could start on the reset T_V.
     - low
     - The short window launches a division too.
     - Logic-bench T_V error in every cold start.

   * - R10
     - The SDC timed MON at 375 MHz, but the bank test takes it to 400 MHz.
     - low
     - MON is timed at 2.5 ns.
     - flow_setup.

   * - R11
     - The healthy bit-5 base at ff runs at 6.39 GHz, 0.2 % under 6.4 GHz.
     - low
     - Covered by R1's drop of a base above 6.4 GHz.
     - bank_abort case.

   * - R12
     - Any read of STATUS clears loss_of_lock, polls included.
     - low
     - Written in the datasheet and doc/logic.rst.
     - loss_clear case.

   * - R13
     - The short window's count times 4 wrapped above 16 GHz.
     - low
     - Saturated.
     - Reachable only with faults, no case.

   * - R14
     - doc/logic.rst said the dead medium case runs at tt and ss only and that only the test is held below 6.4 GHz.
     - low
     - Corrected.
     - Reading only.


The stock-flow runs on the logic found the following, not yet fixed (doc/flow.rst).

- F1: T_V, the combinational division in the phase detector, the phase error
  and the Small-gear product reach the fine word in one CKR cycle, -8.9 ns at
  the slow corner after global routing.
- F2: loop_rst_n at the DCO-word registers and dco_en, the CKR reset at the q2
  and MON counters, and rst_n at the CKR toggles are released without a
  synchroniser, and a counter comparison feeds an asynchronous reset.
- F3: multi-bit status words cross to FREF bit by bit.
- F4: the logic is about 35,000 cells, and its synthesis and routing take over
  an hour, beyond what one sign-off run can hold.

F1 and F4 are fixed by the logic revision below (K1), and F3 by the status
words' staging handshake (T7 below). F2 is not yet fixed.

Review of the loop at every corner
----------------------------------

The loop as signed off at tt, ss and ff was read at review with its
netlists, decks, logic, flow settings and pending list, and held-out cases
were run outside CI. Every held-out cold start, refusal, phase step, drift,
stopped-reference case and crossing passed. The findings below are not all
built yet. Each one that is not stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The logic was about 35,000 cells of wide combinational products, with
       a division by T_V in the loop path, so the stock flow never finished
       (-8.9 ns of setup slack at ss after global routing).
     - high
     - A reciprocal of T_V from a two-bit-a-cycle divider and a 7 by 16 product
       in the loop path, one pipeline register on the phase ahead of the
       Middle and Small products and the lock detector (alpha_S 9/128 for the
       third cycle of latency), the monitor and the start-up scaling on
       sequential multipliers, ABC mapped at 3.2 ns, the stock repairs kept.
     - flow_violations, flow_setup, flow_hold (bench flow, which prints its
       cell and flip-flop counts after synthesis, its wall time and its CPU
       time); the model rows for the latency. The logic is not yet under the
       10,000 cells of the plan (signoff/pending, logic-cells).
   * - K2
     - The retimer's resolution time constant of 3.0 to 3.5 ps leaves a runt
       CKR every 2 s at ss with doubled wire loads.
     - high
     - One more CKV period of resolution and a mean-time-between-failures
       row. Not yet built.
     - signoff/pending (retimer-resolution).
   * - K3
     - The power deck leaves out_en and mon_en floating.
     - medium
     - Drive both and check CLKOUT and MON. Not yet built.
     - signoff/pending (power-deck-enables).
   * - K4
     - A dead medium bit inside the calibration span spoils the bank test's
       nominal.
     - high
     - Each medium bit is judged against the steps of the bank's own lower
       bits measured in the same test, with a bit already flagged counted at
       its nominal. Calibration fails, and publishes the design gain instead
       of K_M, when a flagged medium bit moved during its averages.
     - Logic bench cases bank_dead_medium (bit 2, inside the calibration
       span) and bank_dead_medium_outside at every corner's table, each
       naming its bit and checking cal_fail.
   * - K5
     - Two swapped medium bits are not flagged.
     - medium
     - A step above twice its nominal is flagged, as is one below half or
       of the wrong sign.
     - Logic bench case bank_swapped_medium (bits 4 and 5) at every corner's
       table, which passes when one or both of the pair are named and no
       other bit is.
   * - K6
     - A dead coarse bit runs the DCO above 6.4 GHz for thousands of cycles.
     - high
     - Overspeed guard in the window that sees it, and target_unreachable.
       Not yet built.
     - signoff/pending (logic-bench-dead-bits).
   * - K7
     - Nothing detects a missing reference.
     - medium
     - A detector on MON. Not yet built.
     - signoff/pending (reference-loss).
   * - K8
     - The DCO phase noise counts only the ring devices.
     - low
     - Add the bank switches, keepers and CKV buffer. Not yet built.
     - signoff/pending (dco-noise-parts).
   * - K9
     - A pending row cited results that the project did not hold.
     - medium
     - Every pending reason describes what the project holds.
     - Reading of signoff/pending.
   * - K10
     - Bench time-outs at about twice the benches' own times, and about 500
       core-minutes a run.
     - medium
     - Time-outs at three times the last clean-clone times. The cut toward
       200 core-minutes is not yet built.
     - CI's printed times; signoff/pending (bench-time).

Review of the logic revision
----------------------------

The revision for K1 (the reciprocal of T_V, the phase pipeline register,
alpha_S of 9/128 and the monitor's sequential arithmetic) was read by one
reviewer who had no part in it, with scratch benches in Verilator and Icarus
and the whole logic bench, and no flow or transistor run. The reviewer
reproduced 4.245 MHz and 0.670 dB for the z-domain Small gear, 3 MHz at a gain
error of -24.3 % and 6 MHz at +27.1 %, and found the reciprocal exact for every
T_V, the normaliser within 1/128 UI of the division for T_V of 102 or more, the
multiplier and the monitor's new arithmetic equal to the old, and the Middle
gear stable up to a gain ratio of 3.56.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With CONTROL written two reference cycles after PRESET_TV, a preset
       start loaded the old reciprocal and pulled the phase by 0.672 UI at ff,
       FCW 16. PRESET_TV equal to the reset T_V of 320 after an earlier 580
       left the reciprocal wrong for the whole run, and lock never came.
     - high
     - run reaches the loop only once the preset reciprocal is ready, and the
       loop's unit works out a loaded value again.
     - logic bench cases preset_late_tv (PRESET_TV in the bus cycle before
       CONTROL, one after an earlier 580) at every corner's table; the unit
       test's load case.
   * - Q2
     - The ratio was cut to 10 bits before its saturation, so a T_V of 65 to
       101 (a register value, not a DCO) wrapped a late edge to 0.
     - low
     - The ratio is kept to 12 bits before it saturates at 255.
     - Reading of the RTL; no case reaches it from a DCO.
   * - Q3
     - The loop-cycle test still built a two-cycle pipeline, which the new
       alignment rejects, and judged signs at the default latency.
     - low
     - The test builds the three-cycle pipeline and judges at it.
     - tests/test_loop_cycles.py and tests/test_loop_model.py.

The loop-path rewrite for the flow (the debug phase from the pipeline
registers, the signed step filter, the TDC majority ahead of the fall capture
with a prefix-OR edge search, the registered period law, and the logic bench
naming only registers) was read by one reviewer who had no part in it. The
reviewer proved the old decoder equal to the new level and edge search, and
the old step filter equal to the new one, with Yosys SAT, ran the unit test,
the Icarus reset test and the Verilator logic bench at tt before and after
(identical case lines), and instrumented a copy over about 487,000 CKR cycles
at tt: the registered law always equalled the live decode, the earliest apply
came six cycles after its decide, and the coarse word never moved in the
ratio_first cycle. No flow, transistor or ss and ff run was made for the
review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The debug phase_error came out one CKR cycle later than before, and the
       transistor loop bench reads it at the old cycle, so its alignment would
       have landed one sample late and skewed the start phase.
     - high
     - The port selects the phase from the pipeline registers in the cycle
       after a sample and holds it otherwise, which restores the old timing.
     - tb/cosim/check_cosim.py prints the same lines as on the revision
       before the rewrite; doc/logic.rst gives the port's timing.
   * - L2
     - The period law register leaves no spare cycle before the earliest
       large_apply, and the comments still promised four or more cycles.
     - medium
     - Comments in the filter and the sequencer give six cycles and say that a
       faster product needs the register removed. No assertion was added.
     - Reading of the RTL; the reviewer's instrumented run.
   * - L3
     - The cosimulation header, the loop index named like the decoder's
       input, a copied gear encoding and the notes on the changes were out of
       step with the RTL.
     - low
     - Header text fixed, the index renamed, small_gear exported by the
       sequencer, and the logic, flow, failure and datasheet notes updated.
     - Reading.

Drift recentring and fine-word dither were read by one reviewer who had no
part in them, against the revision before them. The reviewer ran the
recentring cases at tt, ss and ff in Verilator and at tt in Icarus, the
whole Verilator set at tt before and after (identical lines for every case
that both hold), the spur set at tt and ss (every figure of the logic notes
reproduced), a random lockstep bench of the old filter against the new one
over 3 million cycles with dither off (no mismatch, with recentring off and
with it on but lock low), a directed filter bench in Verilator and Icarus,
and the flow's synthesis with OpenROAD timing on the slow Liberty before
repair. No transistor run, no whole flow and no ff spur run was made for the
review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - After synthesis and before any repair, the path into fine_code is
       about 110 ps slower with the dither logic in the netlist (-88 ps of
       setup slack at the slow corner against +23 ps before), although
       dither is off by default.
     - high
     - The stock repairs close it. The flow on revision 4aca19a routed with
       +79.8 ps of setup slack at the slow corner and +19.1 ps of hold
       slack at the fast one.
     - flow_setup and flow_hold (bench flow); doc/flow.rst, Results.
   * - T2
     - The recentring case crosses no short medium step at ss. The shortest
       steps sit where three or more bits carry (codes 15, 47, 79 and 111 to
       the next code, 4.6 fine LSBs at ss, 5.4 at tt, 6.5 at ff), and a
       reversed drift at ss reads about 0.180 UI. A gain ratio from the
       calibration would not help, since the calibration makes it exactly 8.
     - medium
     - The step stays at the bank's mean of 8 fine LSBs. A reversed-drift
       case runs at every corner, and each miss is listed with its figure.
     - Logic bench cases recentre and recentre_down (0.130 and 0.155 UI at
       ss, listed misses); tests/cases/logic_misses.txt.
   * - T3
     - With a dead medium bit, a recentring step across that bit's carry
       loses lock (tt, bit 2 dead, 1,841 unlocked cycles). The same drift
       loses lock later without recentring.
     - low
     - Hold recentring while the bank test flags a medium bit. Not yet
       built; the logic notes give the limitation.
     - signoff/pending (logic-bench-recentre).
   * - T4
     - The spur case passes on any change of the fine word, so a
       disconnected dither would pass.
     - low
     - The unit test checks the fine word's mean against the integrator over
       256 cycles with dither on and off, and one recentring step each way.
     - tb/unit_test.sv (make test).
   * - T5
     - The dither's 2.0 to 7.4 dB gain is of the size of the lines' spread
       over eight starts, and at ss the ranges overlap (at 20 + 1/128 the
       largest line is -45.7 to -43.6 dBc with dither off and -45.9 to
       -45.7 dBc with it on).
     - low
     - The logic notes say that the figure compares the highest line of
       eight starts with dither off against the same with it on, and give the
       spread of the lines over the eight starts.
     - Reading of the logic notes.
   * - T6
     - The logic notes still gave the case count of an older revision, and no
       case read OPTIONS back.
     - low
     - Counts brought to the run that made them, and a register case reads
       OPTIONS after reset and after two writes.
     - Logic bench case options at every corner; reading.
   * - T7
     - Each bit of WORDS crosses into FREF on its own, so a read during a
       recentring step can mix old and new medium bits, far from both across
       a carry such as 79 to 80.
     - low
     - The status words (FINE_GAIN, TV, WORDS, MONITOR_COUNT,
       BANK_FAILURES, BANK_UNTESTED) cross whole, one at a time, through a
       staging register with a request and acknowledge handshake.
     - Datasheet, Reading the status words; flow/notoru_ctrl.sdc.

Review of the signed-off loop with recentring and dither
--------------------------------------------------------

The loop as signed off on revision 4a6f361 was run and read at review: a
clean-clone run of ``.ci/run`` on a quiet 8-core machine (106 minutes,
SIGNOFF PASS), its bench times and the flow's logs, the new logic by one
reviewer who had no part in it, held-out cases of the logic bench on the
fitted corner tables, and a supply-pushing run of the DCO bench's decks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The sign-off run took 106 of CI's 120 minutes, the flow bench 70 of
       them on every core with 19,093 cells after synthesis.
     - high
     - The logic cut from 19,093 to 12,140 cells after the flow's synthesis
       with the loop unchanged cycle for cycle (Loop logic, Size). The
       clean-clone run of revision 6e48e2e took 45 minutes on 8 cores, its
       flow bench 22 minutes. The 10,000 cells of the plan, the cut of the
       other benches toward 200 core-minutes and the run on four cores are
       not yet done.
     - Bench flow's synth_cells and flow_cpu_seconds; .ci/run's printed wall
       and CPU minutes; signoff/pending (logic-cells, bench-time).
   * - M2
     - T_V is not tracked in Small, so a drift that recentring holds leaves
       epsilon normalised by a stale period.
     - medium
     - Not yet built.
     - signoff/pending (tv-tracking).
   * - M3
     - The spur records are too short and unwindowed to support the
       dither's gain, and the spur cases assert no bound.
     - medium
     - Not yet built.
     - signoff/pending (spur-bounds).
   * - M4
     - A write of FCW while running was read back but not used, so the loop
       stayed locked on the old word with LOCKED high.
     - high
     - The register block refuses a write of FCW while run is high, sets
       fcw_refused and keeps the word. The frequency-change mode is not yet
       built.
     - Logic bench case fcw_running at every corner's table;
       signoff/pending (frequency-change).
   * - M5
     - A listed miss waives every failure of its case.
     - low
     - Not yet built.
     - signoff/pending (listed-miss-matching).
   * - M6
     - The ring runs straight off the supply at about 12 MHz a mV, and no
       bench puts noise on the supply.
     - high
     - Not yet built.
     - signoff/pending (dco-supply).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Bandwidth rows omitted the tones' amplitude; integer-word step reads
       below 3 MHz. Ports omitted out_en, mon_en.
     - low
     - Datasheet names both.
     - Datasheet, Loop model and Ports.

Planted faults
--------------

Three faults are planted as patches on copies in the sign-off run: a logic
slip in the watchdog (logic_watchdog_counts, caught by logic_bench), a
circuit slip in the fine bank (circuit_model_fine_cells, caught by
bandwidth_max) and a circuit slip in the retimer, whose slave takes its two
clock phases the wrong way round (circuit_retimer_slave_phase, caught by
ckr_delay on the clocking bench). Nothing is drawn, so there is no layout
fault, and none is planned while the analog blocks stay schematic.
