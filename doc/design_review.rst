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
