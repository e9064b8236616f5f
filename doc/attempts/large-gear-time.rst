Large gear time
===============

The lock-time budget gives Large, with its T_V measurement, 1.0 us after reset
release. Large counts CKV over 32-cycle windows, 4 gap cycles and 32 counted
cycles a window (144 ns), and steps the coarse word once a window with
alpha_L = 1/2 and the design coarse gain scaled to the FCW. It ends on the
first sign change or on a zero step. Before the attempts below it ended 1.31
to 1.74 us after release at tt, 1.31 to 1.59 us at ss and 0.87 to 2.03 us at
ff on the corner tables.

Every start begins with every bank on, at the lowest frequency of the bank.
The design gain belongs to the target, where a band step in MHz is two to
three times larger than near the bottom of the bank, so the first steps fell
short and Large crept up to the target in steps of 10, 9, 8, 6, 5, 3, 2, 1, 1
and 0 bands (tt, FCW 23 + 77/128). Around that sat a 33-cycle division for the
design gains before the first window and a second one for the last T_V before
Middle could start.

Every figure below is the logic bench's Large end, from reset release to the
first CKR edge in Middle, over the cold starts on each corner's table of
revision 71dacfc in Verilator (build/h_logic, runs outside CI). The attempts
were made in order and each keeps the ones before it.

1. The design gains are worked out during the first window, whose decision
   waits for them, and Middle starts at phase zero without waiting for the
   last T_V quotient, which arrives during the 128 settling cycles of Middle.
   This takes about 70 CKR cycles off every start.
2. The period law on the coarse step. A band step moves the period by a
   fixed amount, so the linear step is scaled by f_target / f_count, floored
   to one of 1, 5/4, 3/2, 2, 5/2, 3 and 4 with a chain of comparisons, so the
   decision stays one cycle. alpha_L stays 1/2. At tt, FCW 23 + 77/128, the
   steps became 25, 10, 5, 2, 2, 1 and 0.
3. A short first window of 8 cycles, its count scaled by 4, which only aims
   the search and never ends it (its count resolves 31 MHz), and a shared
   divider that computes only the 17 quotient bits that can be non-zero, so
   the design gains are ready for that first decision.

.. list-table::
   :header-rows: 1

   * - Logic
     - tt (us)
     - ss (us)
     - ff (us)
     - Settle, tt (us)
     - Settle, ss (us)
     - Settle, ff (us)
   * - Before
     - 1.31 to 1.74
     - 1.31 to 1.59
     - 0.87 to 2.03
     - 4.89 to 5.32
     - 4.88 to 5.17
     - 4.45 to 5.60
   * - Attempt 1
     - 1.03 to 1.46
     - 1.03 to 1.31
     - 0.59 to 1.75
     - 4.61 to 5.04
     - 4.60 to 4.89
     - 4.17 to 5.32
   * - Attempt 2
     - 1.03 to 1.17
     - 0.45 to 0.74
     - 0.59 to 1.60
     - 4.60 to 4.75
     - 4.03 to 4.32
     - 4.17 to 5.18
   * - Attempt 3
     - 0.97 to 1.11
     - 0.39 to 0.68
     - 0.53 to 1.54
     - 4.54 to 4.69
     - 3.97 to 4.26
     - 4.11 to 5.12

The rows before and after attempt 3 are over every cold start of the logic
bench (20 at tt, 12 at ss and ff). The rows for attempts 1 and 2 are over the
seven cold starts at FCW 16 to 24. Every case of the logic bench passed with
the logic of attempt 3 at every corner's table, and again on the tables refit
at revision 002a230, where the Large ends did not change.

The budget is met at ss and in the starts at FCW 23 + 77/128 and above at tt
(0.97 us). It is still missed at tt at FCW 16 + 12/128 and 20.5 (1.11 us) and
at ff above FCW 20 (1.25 to 1.54 us). At ff the design gain overstates the
band step near the target by about 1.7 times (110 MHz against 190 MHz), so
alpha_L acts as about 0.3 and the search ends in five single-band steps. The
next step would take the band step measured between the last two windows in
place of the design one for the tail of the search.

Bracket interpolation
---------------------

The period law of attempt 2 aims at up to four times the linear step with
alpha_L = 1/2, which leaves no margin when the real band step exceeds the
design one. The corner tables put it at 1.84 to 2.01 times the design step at
ss, 1.1 at tt and 0.65 at ff. Ending Large on the first sign change then kept
one of two bands far apart. With every coarse weight of the ss table scaled
by 1.25, the logic of revision 969fd11 settled the cold start at FCW 20.5 in
10.51 us, with 1289 cycles above 6.4 GHz (logic bench, build/h_fix/old, run
outside CI).

4. A sign change after a step of more than one band no longer ends Large.
   The next band is interpolated between the two bands that bracket the
   target, on their count errors in sixteenths, and the search ends when the
   bracketing bands are neighbours. The step from the short first window aims
   at 3/8 of the way rather than 1/2, so a band step up to 2.6 times the
   design one still lands short of the target and below 6.4 GHz.

The rows below are the logic bench's cold starts in Verilator on the tables
of revision 002a230 (build/h_fix, runs outside CI), the scaled tables formed
by the bench from each corner's table. Starts below the slowest band of a
scaled table are left out (FCW 16 and 16 + 12/128 at ff with 0.80). The
corner row is over every cold start of the logic bench (20 at tt, 12 at ss
and ff), the scaled rows over the seven starts at FCW 16 to 24.

.. list-table::
   :header-rows: 1

   * - Table
     - Large end, tt (us)
     - Large end, ss (us)
     - Large end, ff (us)
     - Settle, tt (us)
     - Settle, ss (us)
     - Settle, ff (us)
   * - Corner
     - 0.97 to 1.11
     - 0.53 to 0.68
     - 0.53 to 1.54
     - 4.54 to 4.69
     - 4.11 to 4.26
     - 4.11 to 5.12
   * - Coarse weights times 0.80
     - 1.11 to 1.25
     - 0.82 to 0.97
     - 0.97 to 1.40
     - 4.69 to 4.83
     - 4.40 to 4.55
     - 4.55 to 4.97
   * - Coarse weights times 1.25
     - 0.68 to 0.97
     - 0.53 to 0.68
     - 0.97 to 1.40
     - 4.26 to 4.55
     - 4.11 to 4.26
     - 4.54 to 4.97

No scaled start ran above 6.4 GHz, and every one settled within 12 us. On the
corner tables Large ends as after attempt 3 at tt and ff. At ss it ends up to
0.14 us later (0.53 us against 0.39 us), because of the smaller first step.
