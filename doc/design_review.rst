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
     - Behavioural loop (``make loop-model``) locks at FCW 16, 20.5,
       23 + 93/128 and 24 from a cold start. The transistor loop presets T_V
       from the TDC bench at the corner. The model bench's settle and
       bandwidth rows at every corner are not built yet.
   * - R2
     - One cycle's count resolves 250 MHz, more than a coarse step, so Large
       hunts between bands (tt, FCW 23 + 109/128) or stops 214 MHz low
       (ff, FCW 16 + 12/128).
     - high
     - Large counts over a 32-cycle window, one proportional step a window,
       and ends on the first sign change or zero step, keeping the nearer
       band.
     - Behavioural loop at the four control words, typical DCO model only.
       The logic-bench cases on each corner's DCO table are not built yet.
   * - R3
     - The Middle unwrap is valid only below F_ref / 2 of frequency error,
       and Large can hand over 137 MHz at ss, FCW 23 + 77/128, which is read
       with the wrong sign and ends in a false lock at FCW +- 1.
     - high
     - Middle runs on the raw phase error with a filter for a one-cycle
       +-1 UI step. Only Small unwraps.
     - Logic built as described. The model case at ss with the monitor count
       is not built yet.
   * - R4
     - Medium and fine ranges budgeted at 6 GHz are too small at ff, 4 GHz,
       where FCW + 8/128 needs a negative medium code, and FCW + 8/128 lies
       above 6.0 GHz at FCW 24.
     - high
     - Medium range at least 2 coarse steps, fine LSB 1/8 of the medium LSB,
       calibration step signed toward mid-code with K_M from its magnitude,
       design gains scaled by (FCW / 20)^2.
     - DCO bench prints the medium range in coarse steps and the fine range
       in medium LSBs. Behavioural loop at FCW 24 calibrates downward. The
       ff model cases are not built yet.
   * - R5
     - The bank test's nominal step ignored that a step goes as f^2, and
       stepping a bit off from mid-code overspeeds the open-loop DCO.
     - high
     - Nominal step scaled by (f_base / f_cal)^2, each bit switched on from
       a base where the other coarse bits are on.
     - Not built yet. The monitor's bank test is open.
   * - R6
     - A sequencer on CKR has to enable the DCO that makes CKR, so the DCO
       never starts.
     - high
     - DCO enable and bank words reset asynchronously to running with every
       bank on, and the CKR-domain reset is released by a two-flop
       synchroniser on CKR.
     - Icarus reset test (``make logic-reset``) with CKR made only by the
       DCO model. The logic_reset row is not wired into sign-off yet.
   * - R7
     - Small-gear gains chosen without the loop latency give 5.6 MHz and
       cross 6 MHz at a +5 % gain error.
     - high
     - Latency fixed at two CKR cycles, alpha_S = 5/64 and rho_S = 2^-11.
     - Logic and behavioural loop carry the two-cycle latency. The model
       bandwidth and peaking rows are not built yet.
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
     - Behavioural loop prints the settle time at each control word. The
       settle and lock_fast model rows are not built yet.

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
     - The second retimer flop is a static master-slave that regenerates
       after the CKV fall. The clocking bench sweeps FREF across the CKV rise
       in 0.1 ps steps and found the residual: up to 46 ps late at tt and
       73 ps at ss, against the 83 ps half period, within about 0.1 fs of the
       boundary. Giving the master a whole CKV cycle, and offsetting the
       phase target by half a UI at whole words, are not built.
     - ``make bench-clocking`` prints the worst CKR delay and swing over the
       sweep. The case stays open in ``signoff/pending``.
   * - C2
     - With an upper counter on each q2 edge, the order in which they step
       after reset depends on the q2 level at release, and the wrong order
       puts 8 UI jumps into R_v.
     - high
     - One counter on the q2 fall, copied into a register on the q2 rise.
       The sampled count chooses the value that has been stable for two CKV
       periods before and three after the caught edge.
     - Unit test of the upper counter from all eight ripple states, and the
       behavioural loop's preset starts from all eight states
       (``make test``, ``make loop-model``).
   * - C3
     - A stopped DCO stops CKR, which freezes lock, loss of lock and the
       monitor, so lock reads 1 with no clock. A DCO that never starts, or
       never reaches its target, raises no flag in time.
     - high
     - A DCO enable in the FREF domain and a watchdog there that clears lock
       and flags the monitor when CKR stops or lock is late.
     - Not built. The rule is part of the sequencer's description, and the
       case stands in ``signoff/pending``. The behavioural loop covers only
       the unreachable target, which calibration flags.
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
       doubled wire loads (it read 2.2 to 3.4 LSB before). The per-bit model
       fit and the model's carry cases are not built and stand in
       ``signoff/pending``.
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
       The logic-bench case at medium 62 to 65 is not built.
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
     - Delay FREF into the retimer by the TDC's ckv-to-tap-0 time, or add the
       offset in the decoder, and put it into the models at each corner.
     - Not built. Open in ``signoff/pending``.
   * - D4
     - The counter bench's four cycles never hit a three-bit ripple, so its
       setup margin at ss, 6 GHz reads 90 ps where the waveforms give 58 ps.
     - low
     - Force the counts 3 and 7 at the caught edge, or take the worst ripple
       over every CKV cycle.
     - Not built. Open in ``signoff/pending``.
   * - D5
     - At 6.4 GHz, which Large and the overspeed guard allow, the half period
       is 78 ps, so the retimer's worst 73 ps at ss leaves 5 ps.
     - low
     - Give the retimer's master a whole CKV cycle.
     - Open with C1.
   * - D6
     - In Middle at a whole control word the phase is stationary, and at ff
       below 4.9 GHz a period spans more than 31 taps, so most T_V samples use
       the half-period fallback. The 51.8 % duty cycle at ff, 3.8 GHz puts
       T_V off by 3.6 %.
     - low
     - Refine T_V only on three-edge samples, or average the high and low
       halves separately.
     - Not built. Open in ``signoff/pending``.
