Bank test time
==============

The plan expects the open-loop bank test to take about 0.3 ms. Its length is
set by the medium bits. Each bit's window must hold half its nominal step in
at least 4 counts, and the step is taken at a base where every other bit is
on, far below the calibration frequency. There (f_base / f_cal)^2 is 0.19 at
tt, so a medium LSB needs a window of about 45000 reference cycles. The every
bank on count is taken once at the longest window and scaled to the others,
so the test lasts about three times its longest window. Before the attempts
below, windows were powers of two from 2^8 cycles, and the healthy test took
about 0.8 ms at tt, 1.6 ms at ss and 0.4 ms at ff. Those figures are the
bench's case time, which also holds about 5 us of start and calibration and
a 4 us polling step.

Every figure below is from the logic bench in Verilator on the corner tables of
revision 71dacfc (build/h_logic, runs outside CI), from the rise of bank_busy
to bank_done.

1. Windows sized from each bit's own need instead of grown in doublings. The
   every-bank-on window is the need of one medium LSB rounded up to a
   multiple of 1024 cycles, and each bit's window is that window over 2^k for
   a bit of 2^k medium LSBs (coarse bit k counted as 2^(k+5)), never under
   256 cycles, so the scaled reference is still a shift.
2. Both edges of MON counted, with a second Gray counter on the falling edge.
   MON comes from a divider flop and has a 50 % duty cycle, so the edge count
   is quantised to one half period and a window half as long holds the same
   count. The 4-count rule and the half-step threshold are unchanged.

.. list-table::
   :header-rows: 1

   * - Logic
     - Case
     - tt (us)
     - ss (us)
     - ff (us)
   * - Before
     - healthy
     - 812 (case)
     - 1596 (case)
     - 416 (case)
   * - Attempt 1
     - healthy
     - 572
     - 920
     - 349
   * - Attempt 1
     - dead coarse bit 3
     - 459
     - 1605
     - 235
   * - Attempt 1
     - dead medium bit 2
     - 882
     - 1605
     - 164
   * - Attempt 2
     - healthy
     - 299
     - 459
     - 190
   * - Attempt 2
     - dead coarse bit 3
     - 324
     - 845
     - 125
   * - Attempt 2
     - dead medium bit 2
     - 446
     - 1169
     - 92

With a dead bit the calibrated K_M moves, and with a failed calibration the
test takes the design gain, so the windows change with the dead bit. The ff
dead-bit rows of both attempts failed for reasons other than time, as the
failure notes describe. With the Large gear of its third attempt, the logic
bench's final run read 299, 459 and 190 us for the healthy test at tt, ss and
ff, 232, 842 and 122 us for the dead coarse bit and 446 and 1169 us for the
dead medium bit at tt and ss.

The test now meets about 0.3 ms at tt and ff and takes 0.46 ms at ss. A third
step was not tried. The medium bits could be stepped from the calibrated band
instead of the every-bank-on code, where (f_base / f_cal)^2 is near 1 and the
medium windows are about four times shorter, but that base is not the one the
architecture gives (every other coarse bit on), and its margin below 6.4 GHz
at ff would need its own check.

3. Timed windows without divisions, with the bank test judged against the
   bank's own lower bits. To take the monitor's multiplier, divider and
   falling-edge counter out of the logic (about 2,800 cells), each base now
   times a fixed number of MON rises, 2^(15-s), in CKR cycles, so that a
   step is a change of period, linear in the switched capacitance, and no
   product or quotient is needed. One CKR cycle is the resolution, so a
   medium LSB needs about 32,000 cycles of window. The healthy test then
   took 767, 1255 and 461 us at tt, ss and ff in the logic bench's
   bank_healthy case (Verilator, the corner tables of the merged revision
   that holds the cut, run outside CI), against 299, 459 and 190 us after
   attempt 2.

The third attempt traded time for size and is longer than the plan at
every corner. The test runs only on request, with the loop open, and the
architecture gives it no row of its own. The same timed windows over a
base where (f_base / f_cal)^2 is near 1, or a count of both MON edges into
the one cycle counter, would shorten it, and neither was tried.
