Loop logic
==========

The logic, notoru_ctrl, has two clock domains. The register block and the
watchdog run on FREF, which exists before the DCO starts. The loop core,
notoru_loop, runs on CKR, which exists only while the DCO runs. Settings
reach CKR through two-flop synchronisers and change only while run is low.
Status comes back the same way.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - notoru_regs
     - FREF
     - Registers, FCW range check
   * - notoru_watchdog
     - FREF
     - DCO enable, restart of a stopped DCO, lock timer
   * - notoru_loop
     - CKR
     - Core top, wires the modules below
   * - notoru_phase_detector
     - CKR
     - s and t captured on the CKR fall, upper counter, TDC decoder, T_V
       normaliser, R_r - R_v + epsilon, Middle step filter, unwrap
   * - notoru_sequencer
     - CKR
     - Design gains at the FCW, gear and step sequence, T_V, re-acquisition
   * - notoru_filter
     - CKR
     - Large search, Middle and Small words, integrator, DCO words
   * - notoru_calibration
     - CKR
     - Medium averages, K_M and the fine gain, cal_fail, whole-period T_V
       samples
   * - notoru_lock_detector
     - CKR
     - Lock, loss of lock, retry on a railed fine word
   * - notoru_monitor
     - CKR
     - Frequency count after lock, open-loop bank test

The DCO words and the CKR-domain DCO enable reset asynchronously on rst_n to
"running, every bank on". The rest of the core is released by a two-flop
synchroniser on CKR. The loop latency from the FREF sample to the DCO word is
two CKR cycles, as in the model.

Sequence
--------

After release the sequencer scales the design gains by (20 / FCW)^2 with the
shared divider, then runs the gears in turn.

- Large counts CKV cycles over 32-cycle windows and steps the coarse word once
  a window, ending on the first sign change (keeping the nearer band) or on a
  zero step. The TDC period samples of each window give T_V, scaled by the
  counted frequency over the target.
- Middle settles for 128 cycles and averages the medium word over 256 cycles,
  at FCW and then at FCW +- 8/128, the sign chosen to move the medium word
  toward mid-code. K_M comes from the change of the two averages.
- Small starts at FCW with the first average rounded into the medium word,
  the fine word at 64, and the phase aligned to zero.

During the first Middle average T_V is refined only from TDC samples that
hold a whole period (three edges). Below 32 such samples the Large estimate
stands, because a half-period sample carries the DCO's duty-cycle error.

Lock is declared after 32 cycles within 1/8 UI, never after a failed
calibration. Loss of lock is 4 cycles above 1/2 UI, or the fine word on a rail
for 16 cycles.

Re-acquisition
--------------

On loss of lock the sequencer returns to Large from the current band, with
the medium and fine words at 64, and runs a new calibration. The same happens
when the fine word rails for 16 cycles before lock, and when a calibration
ends with a band or medium word on its rail. A drift that rails both the
medium and the fine word can only be undone by a coarse step, and a drift
that is still moving during the first attempt is caught by the second.
loss_of_lock stays set until run is written low.

Watchdog
--------

The watchdog runs on FREF and watches a CKR toggle through a synchroniser.

- Once CKR has been seen, 8 reference cycles without it mean a stopped DCO.
  After an enable, CKR has 64 cycles to appear.
- On a stop it sets dco_stopped, drops the DCO enable and holds the core in
  reset for 4 cycles, which clears lock. The DCO then restarts and the core
  begins a cold start. The restart repeats while CKR stays away.
- The lock timer counts while run is set and the loop is not locked or in the
  bank test. At 4000 cycles (16 us) it sets lock_timeout. Every acquisition
  starts from a cleared timer, because a restart clears it and lock is low
  from the start of a re-acquisition.

The watchdog is idle while run is low or sleep is set.

Bank test
---------

With bank_test set at run, the monitor takes the DCO words after calibration,
with the loop open. Each coarse and medium bit is switched on from a base
where it is off and every other bit of the banks is on, so the DCO stays below
6.4 GHz. The monitor counts MON over each window and flags a bit whose count
moves the wrong way or by less than half its nominal step.

- The nominal linear step is K_M times the bit's designed weight times
  (f_base / f_cal)^2, with f_base from the monitor's own count and f_cal the
  FCW. The coarse LSB is a 16 fF plain cell and the medium LSB a 0.4 fF
  divider step, so a coarse bit k weighs 40 * 2^k medium LSBs.
- A large coarse step is taken on the period law, d c / (c + d) counts for a
  linear step d at base count c, because the count falls as 1 / period.
- Windows are powers of two from 2^8 cycles. A first count at every-bank-on
  sets the window at which half of the nominal step of each bit is at least
  4 counts. The every-bank-on count is then taken once at the longest window
  and scaled to each bit's window.

The test takes about 0.4 ms at ff, 0.8 ms at tt and 1.6 ms at ss on the
model. BANK_FAILURES names every flagged bit.

FCW range
---------

notoru_regs refuses a write to FCW outside 16.0 to 24.0, sets fcw_refused and
keeps the word in use. The next accepted write clears the flag.

Logic bench
-----------

tb/notoru_logic_bench.sv closes notoru_ctrl around the real-number models,
loaded with each corner's table from tb/tables, and checks every case itself.
tb/run_logic.sh (``make logic-bench``) runs every case in Verilator at tt, ss
and ff, and a short set in Icarus at each corner (a cold start, an FCW refused
while locked, a stopped DCO restarted, a preset start and an unreachable
target), because Icarus is about a hundred times slower. It then runs the Icarus
reset test.

- Cold starts at FCW 16, 16 + 12/128, 20.5, 23 + 77/128, 23 + 93/128,
  23 + 109/128 and 24 must lock, settle within 50 ppm in 12 us, hold K_M
  within 6.5 % of the table's slope over the calibration's own span, end within
  1/8 UI, and give a monitor count within 1.
- Starts from all eight ripple states (tt), and calibrations whose first
  average lies at medium 62 to 65, with the control word chosen by the bench
  from the table.
- A target above the fastest band (period scaled by 4) and a dead medium bank
  must raise cal_fail and lock_timeout, and the first also monitor_fail.
- The bank test must flag nothing on a healthy DCO at each corner and name a
  dead coarse bit 3 and a dead medium bit 2 (tt), with no cycle above 6.4 GHz.
- FCW 15 + 127/128 and 24 + 1/128 written while locked must be refused with
  the loop still locked on its word.
- A DCO stopped while locked must raise dco_stopped and clear lock, and lock
  again once it runs.
- A drift that leaves the band 2 % short with the medium and fine words at 0
  must be followed by a band change and lock within 12 us.
- A preset start must take its words within three CKR edges and pull a 0.3 UI
  start phase to lock.

Results of ``make logic-bench`` on the tables at this revision: 94 cases, no
failure, no unknown output in the reset test, 106 s in Verilator and 204 s in
Icarus on one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Large end, cold starts (us)
     - 1.31 to 1.74
     - 1.31 to 1.59
     - 0.87 to 2.03
   * - Settle, cold starts (us)
     - 4.88 to 5.32
     - 4.89 to 5.18
     - 4.45 to 5.60
   * - K_M error, cold starts (%)
     - -0.62 to 1.45
     - -0.76 to 2.97
     - -0.35 to 0.14
   * - Largest final phase error (UI)
     - 0.021
     - 0.046
     - 0.026
   * - Relock after the drift (us)
     - 3.78
     - 4.25
     - 3.78
   * - Relock after a DCO stop (us)
     - 4.95
     - 4.66
     - 5.24
   * - Bank test (ms)
     - 0.8
     - 1.6
     - 0.4

Large still ends later than the 1.0 us of the lock-time budget in most cold starts.
