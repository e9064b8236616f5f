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

Register bus
------------

The register bus is synchronous to FREF. A write takes effect on the FREF rise
with write high. read_data follows address at all times, and read marks the
cycle in which the host takes it, so that a read of STATUS can clear
loss_of_lock on that FREF rise.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - write
     - 1
     - in
     - write_data goes to the register at address on this FREF rise
   * - read
     - 1
     - in
     - the host reads address in this cycle
   * - address
     - 5
     - in
     - register address
   * - write_data
     - 16
     - in
     - data to write
   * - read_data
     - 16
     - out
     - contents of the register at address

Sequence
--------

After release the sequencer runs the gears in turn. The design gains, scaled by
(20 / FCW)^2 with the shared divider, are worked out during the first Large
window.

- Large counts CKV cycles over 32-cycle windows and steps the coarse word once
  a window, ending on the first sign change (keeping the nearer band) or on a
  zero step. The first window of a search is 8 cycles, with its count scaled
  by 4, and only aims the search. Each step is the proportional step on the
  design gain, scaled on the period law by f_target / f_count, floored to one
  of 1, 5/4, 3/2, 2, 5/2, 3 and 4. The TDC period samples of each long window
  give T_V, scaled by the counted frequency over the target. Middle starts
  without waiting for the last T_V quotient, which arrives during its
  settling.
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

A medium word that reaches a rail in Middle stays there until the gear ends,
which fails the calibration. Past a rail the raw phase wraps within a few
cycles, and following it swings the word to the other rail, which put the DCO
above 6.4 GHz on a band that a dead coarse bit had made too fast. None of the
cold starts in the logic bench reaches a rail in Middle.

Re-acquisition
--------------

On loss of lock the sequencer returns to Large from the current band, with
the medium and fine words at 64, and runs a new calibration. The same happens
when the fine word rails for 16 cycles before lock, and when a calibration
ends with a band or medium word on its rail. A drift that rails both the
medium and the fine word can only be undone by a coarse step, and a drift
that is still moving during the first attempt is caught by the second.

Each loss of lock flips a toggle on CKR that only rst_n clears, so a core
reset by run or by the watchdog is not taken for a loss. The toggle reaches
FREF through the status synchroniser, and a change sets loss_of_lock in the
register block. loss_of_lock stays set until STATUS is read with read high. A
loss in the same cycle as that read keeps it set.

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

With bank_test set at run, the monitor takes the DCO words after the first
calibration, with the loop open. It runs after a failed calibration too, with
the design gain, because a dead bit can leave the target out of reach, and
the loop re-acquires after it. Each coarse and medium bit is switched on from a base
where it is off and every other bit of the banks is on, so the DCO stays below
6.4 GHz. The monitor counts MON over each window and flags a bit whose count
moves the wrong way or by less than half its nominal step.

- The nominal linear step is K_M times the bit's designed weight times
  (f_base / f_cal)^2, with f_base from the monitor's own count and f_cal the
  FCW. The coarse LSB is a 16 fF plain cell and the medium LSB a 0.4 fF
  divider step, so a coarse bit k weighs 40 * 2^k medium LSBs.
- A large coarse step is taken on the period law, d c / (c + d) counts for a
  linear step d at base count c, because the count falls as 1 / period.
- The test counts both edges of MON, with a second Gray counter on the
  falling edge.
- A first count of 256 cycles at every-bank-on gives the need, the window in
  which half the nominal step of one medium LSB is 4 counts. The every-bank-on
  count is taken once over the need rounded up to a multiple of 1024 cycles.
  A bit of 2^k medium LSBs (coarse bit k counted as 2^(k+5)) is counted over
  that window divided by 2^k, never under 256 cycles, and the every-bank-on
  count is scaled to it by the same shift.
- A flagged coarse bit ends the coarse steps, and the medium bits follow.
  With a coarse bit missing, the bases of the bits above it can run the DCO
  above 6.4 GHz (7.7 GHz for bit 5 with bit 3 dead at ff).

The healthy test takes 0.30 ms at tt, 0.46 ms at ss and 0.19 ms at ff on the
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
target, and on the ff table a dead coarse bit), because Icarus is about a
hundred times slower. It then runs the Icarus reset test. tb/run_logic_icarus.sh
(``make logic-bench-icarus``) runs every case in Icarus, outside CI.

- Cold starts at FCW 16, 16 + 12/128, 20.5, 23 + 77/128, 23 + 93/128,
  23 + 109/128 and 24 must lock, settle within 50 ppm in 12 us, hold K_M
  within 6.5 % of the table's slope over the calibration's own span, end within
  1/8 UI, and give a monitor count within 1.
- Starts from all eight ripple states (tt), and calibrations whose first
  average lies at medium 62 to 65, with the control word chosen by the bench
  from the table.
- A target above the fastest band (period scaled by 4) and a dead medium bank
  must raise cal_fail and lock_timeout, and the first also monitor_fail.
- The bank test must flag nothing on a healthy DCO and name a dead coarse bit
  3 and a dead medium bit 2, with no cycle above 6.4 GHz during the test, and
  none at all in the healthy case. The dead medium bit runs on the tt and ss
  tables only. At ff it lies inside the span of the two calibration averages
  and makes K_M 2.3 times too large, so every medium bit reads under half its
  nominal step.
- FCW 15 + 127/128 and 24 + 1/128 written while locked must be refused with
  the loop still locked on its word.
- A DCO stopped while locked must raise dco_stopped and clear lock, and lock
  again once it runs.
- A drift that leaves the band 2 % short with the medium and fine words at 0
  must be followed by a band change and lock within 12 us. loss_of_lock must
  then still be set after a read of another register, show in the next read of
  STATUS and be clear in the one after.
- A preset start must take its words within three CKR edges and pull a 0.3 UI
  start phase to lock.

Results of ``make logic-bench`` on the tables of revision 71dacfc: 101 cases
(85 in Verilator, 16 in Icarus), no failure, no unknown output in the reset
test, 157 s in Verilator with its build and 513 s in Icarus on one core each,
243 s of it for the dead coarse bit, on a machine shared with other runs. The
Verilator cases ran again on the tables refit at revision 002a230, all 85
passed, and the table below gives that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Large end, cold starts (us)
     - 0.97 to 1.11
     - 0.39 to 0.68
     - 0.53 to 1.54
   * - Settle, cold starts (us)
     - 4.54 to 4.69
     - 3.97 to 4.26
     - 4.11 to 5.12
   * - K_M error, cold starts (%)
     - -0.25 to 0.22
     - -0.24 to 1.11
     - -0.33 to 0.14
   * - Largest final phase error (UI)
     - 0.025
     - 0.041
     - 0.025
   * - Relock after the drift (us)
     - 3.39
     - 3.39
     - 6.66
   * - Relock after a DCO stop (us)
     - 4.18
     - 3.60
     - 4.61
   * - Bank test, healthy (ms)
     - 0.30
     - 0.46
     - 0.19
   * - Bank test, dead coarse bit 3 (ms)
     - 0.23
     - 0.84
     - 0.12
   * - Bank test, dead medium bit 2 (ms)
     - 0.45
     - 1.17
     -

Large still ends later than the 1.0 us of the lock-time budget at tt for FCW
16 + 12/128 and 20.5, and at ff above FCW 20 (Large gear time). The bank test
takes longer than the planned 0.3 ms at ss (Bank test time).

``make logic-bench-icarus`` ran every case once in Icarus on the same logic and
the tables of revision 71dacfc, outside CI (build/h_logic/icarus_full, one
thread a corner, with tt and ff in one run and ss in a second run at the same
time, on a shared machine). All 85 cases passed: 34 at tt in 2824 s, 26 at ss
in 4778 s and 25 at ff in 1126 s, about 145 minutes of one core in all,
against 157 s for the Verilator part of ``make logic-bench`` with its build.
