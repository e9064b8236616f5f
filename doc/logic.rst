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
