Loop logic
==========

The logic, notoru_ctrl, has two clock domains. The register block and the
watchdog run on FREF, which exists before the DCO starts. The loop core,
notoru_loop, runs on CKR, which exists only while the DCO runs. The
crossings between the two are described under Register bus.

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
     - s and t captured on the CKR fall, upper counter, TDC level and
       decoder, T_V normaliser, R_r - R_v + epsilon, Middle step filter,
       unwrap
   * - notoru_sequencer
     - CKR
     - Design gains at the FCW, gear and step sequence, T_V, re-acquisition
   * - notoru_filter
     - CKR
     - Large search, Middle and Small words, integrator, drift recentring,
       fine-word dither, DCO words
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
synchroniser on CKR.

Size
----

The flow's synthesis maps the whole logic flattened, so its report gives one
total. ``make cells`` (flow/module_cells.sh) maps each module on its own with
the same slow Liberty and ABC period and prints a table by instance, which
comes out a few per cent under the flow's total because the flow also buffers
high fanout. The table gives its counts for revision 4a6f361 and for revision
5387c75, which holds the cuts below, with each module's submodules added in
(the phase detector holds the TDC level, decoder, period search, upper counter
and reciprocal, the sequencer its multiplier and divider, and the monitor of
4a6f361 its own multiplier and divider).

.. list-table::
   :header-rows: 1

   * - Module
     - Cells before
     - Flip-flops before
     - Cells after
     - Flip-flops after (with asynchronous reset)
   * - notoru_filter
     - 4,307
     - 245
     - 3,520
     - 238 (107)
   * - notoru_phase_detector
     - 3,137
     - 289
     - 2,314
     - 275 (114)
   * - notoru_sequencer
     - 2,551
     - 417
     - 1,616
     - 232 (66)
   * - notoru_monitor
     - 4,192
     - 717
     - 1,132
     - 139 (63)
   * - notoru_regs
     - 851
     - 159
     - 855
     - 159 (159)
   * - Crossings and the preset reciprocal (notoru_sync, notoru_ctrl)
     - 1,490
     - 600
     - 760
     - 179 (136)
   * - notoru_calibration
     - 579
     - 75
     - 620
     - 90 (20)
   * - notoru_loop, with its reset synchroniser
     - 214
     - 54
     - 152
     - 34 (18)
   * - notoru_watchdog
     - 150
     - 30
     - 121
     - 30 (30)
   * - notoru_lock_detector
     - 116
     - 15
     - 89
     - 13 (13)
   * - Total
     - 17,587
     - 2,601
     - 11,179
     - 1,389 (726)

Every flip-flop of revision 4a6f361 carried an asynchronous set and reset.
The cuts were these:

- Registers that are always written before they are read have no reset, and
  the argument stands beside each in the RTL. The DCO words keep theirs on
  rst_n, and so does every register whose value is read before the loop
  writes it.
- Settings are read directly on CKR, because the register block refuses
  their writes while run is high. Only the CONTROL and OPTIONS bits keep
  two-flop chains. The status words cross whole, one at a time, through a
  staging register (Register bus), and the preset reciprocal is divided in
  place in notoru_ctrl.
- The monitor has no multiplier or divider. It counts the MON rises of each
  CKR cycle with a two-bit Gray counter, since a cycle holds at most two,
  and its bank test times a fixed number of rises and judges each medium bit
  against the bank's own lower bits (Bank test).
- The sequencer's divider and multiplier are cut to their operands' reach and
  read their operands in place, with the same latency. The filter holds its
  count errors as sign and magnitude, forms the ratio, the bracket quotient
  and the move product a bit a cycle during the Large decision, and uses a
  radix-4 Booth loop product. The phase detector searches only the third TDC
  edge, since the first two are the nearest rise and fall.

The cuts other than the bank test leave the loop cycle for cycle as it was.
The filter, the phase detector and the sequencer each run beside their module
of revision 4a6f361 in a random lockstep bench, and the monitor with the
calibration beside the rebuilt bank test of revision d6ca439 (``make
lockstep``, tb/run_lockstep.sh). Each bench compares the outputs on the
cycles where the rest of the logic reads them, and each gave no mismatch in
1,000,000 cycles from seed 1 on revision 5387c75. The logic bench printed
the same case lines at tt, ss and ff as on revision 4a6f361, apart from the
bank-test cases, whose test changed on purpose, the recentring and spur
cases, which start from the state that the bank-test cases leave, and the
new FCW case (Logic bench). Run on their own (``+cases=recentre`` and
``+cases=spur`` at each corner, outside CI, on revision d5be681, which first
held the rework), the recentring and spur cases printed the same lines as on
revision 4a6f361.

Loop path
---------

The loop path is kept short so that it closes in one 3.2 ns CKR cycle at the
slow corner.

- s and t are captured on the CKR fall and decoded into the first stage on the
  next rise, together with R_r - R_v. The TDC's polarity and three-tap
  majority (notoru_tdc_level) sit ahead of the fall capture, where t has at
  least the 1.2 ns high phase less its 240 ps arrival, and the edge search
  (notoru_tdc_decode) after it. The search marks every tap pair at or above
  the nearest edge by a prefix OR, and the edge's tap number is read from that
  thermometer directly, instead of from a 47-stage priority chain.
- Edges alternate in sign, so the nearest rise and fall are the first two
  edges of the period sample. The period logic (notoru_tdc_period) takes them
  from the decoder through the stage and searches the staged level history
  only for the third edge, the nearest one above the second, in the next cycle.
- The TDC captures, the stage registers other than stage_valid, the ripple
  samples and the reciprocal unit's remainder and quotient have no reset. Each
  is written in every cycle, and stage_valid or the unit's iteration count
  keeps them from being read before that.
- The Middle step filter tests the signed one-cycle step against 64 to 192 on
  each side, without forming its magnitude.
- epsilon needs Δt_r / T_V. No division lies in the path: notoru_reciprocal
  works out 2^22 / T_V two quotient bits a cycle whenever T_V changes, and the
  path multiplies the edge's position in half taps (7 bits) by it. A fall
  found without a rise adds half a period, 64/128 UI, after the product.
- The phase and the Middle and Small commands pass one pipeline register in
  notoru_loop before the filter's product and the lock detector. A
  re-acquisition cancels the command in flight.
- Middle and Small never track in the same cycle, so the filter forms one
  product of the gain and the phase for both, choosing the fine gain and the
  Small phase while Small tracks and the medium gain and the Middle phase
  otherwise. The product is radix-4 Booth on the phase, and its eight rows
  and a bias row are summed by a carry-save tree of four levels ahead of one
  carry adder. The medium word is formed from it by one sum on the inverted
  product, and the fine word by one carry-save sum of the dither sum, 128
  times and 16 times the product.

The loop latency from the FREF sample to the DCO word is therefore three CKR
cycles, as in the model. The extra cycle adds about 6 degrees of lag at
4.3 MHz, so the Small gear's proportional gain is 9/128 instead of 5/64. With
rho_S = 2^-11 the z-domain loop then gives 4.25 MHz and 0.67 dB at the
calibrated gain, and stays within 3 to 6 MHz for gain errors of -24 % to
+27 %.

The debug output phase_error is selected from the pipeline registers and
saturated after them, so it adds nothing to the loop path. The phase of the
reference sample caught at CKR rise k shows on it after rise k + 2, and the
DCO words that follow from it after rise k + 3.

In the Large decision the period law (the factor and shift picked by the ratio
quotient) is registered. The quotient is final four cycles after the decide
cycle, the register takes it in the fifth, and the gain product arrives with
large_apply in the sixth at the earliest, so only the product's own shift-add
and the coarse step remain on that path. A faster product would need the
register removed.

The count errors are held as a sign and a 15-bit magnitude in quarter counts,
which is all that 32 FCW less a count of at most 2,047 can reach, so no
magnitude is formed after the decide cycle. The ratio search forms the
bracket's divisor again on each step from the held errors, since they hold
still until the apply. In the bracket it runs five steps on 32 times the held
error, without the half-sum adder of a rounded quotient, and rounds the
quotient by halving it plus one. The product of the bracket span and the
rounded quotient is built a bit a step. The first step also tells whether the
held error is the larger of the two, which the end of the search needs. The
fifth step is taken on the edge before the earliest large_apply.

At the apply one adder moves the coarse word for both branches. The rounding
bit of the linear step goes in as its carry, so the step needs no
incrementer. These working registers (remainder, held count, quotient,
move product, the larger-error flag, law, the previous and far windows) and
the integrator have no reset, because each is written before anything reads
it. first_window masks the search's results after a reset or a restart, and
the integrator is loaded by the preset or the handover before the first Small
update.

The sequencer reads the filter's Large outputs on a few cycles only, and the
filter is held to them on those cycles alone:

- window_total and large_rail on large_decide,
- large_magnitude from large_decide until large_apply, where the gain product
  may be loaded,
- large_end on large_apply, since it is formed from the gain product.

The DCO words, window_short and ckv_fast are read on every cycle. The
lockstep bench of the filter (tb/lockstep_filter.sv) compares each output on
the same cycles.

The reciprocal unit takes eight cycles, and a preset start aligns its phase
on its second reference cycle. The reciprocal of the preset T_V is therefore
worked out on FREF, eight reference cycles after PRESET_TV is written, and
kept with the settings. A preset start loads it, and the unit in the loop
recomputes it from the T_V in use.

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

The settings cross into CKR in two ways.

- FCW and the preset, gain and monitor registers (0x01 to 0x0C) are read by
  the core without a synchroniser. They can only be written while run is low.
  A write to them while run is set is dropped, and for FCW it sets
  fcw_refused. The core leaves reset at least one FREF cycle and two CKR
  edges after run is set, so these words are still whenever the core takes
  them. The flow bounds their paths into CKR by one FREF period.
- CONTROL and OPTIONS can be written while the loop runs (sleep, for
  example), so each of their bits passes its own two-flop synchroniser on
  CKR. run itself reaches the core as its reset, through the core's reset
  synchroniser.

Status comes back into FREF in two ways as well.

- Each STATUS bit from the core and the loss-of-lock toggle pass their own
  two-flop synchroniser, so a read of STATUS sees a change in the core two to
  three FREF cycles after it. loss_of_lock, fcw_refused, dco_stopped and
  lock_timeout are kept on FREF. The two gear bits cross separately, so a read during a gear
  change can show a mix of the old and new gear.
- FINE_GAIN, TV, WORDS, MONITOR_COUNT, BANK_FAILURES and BANK_UNTESTED cross
  whole, one word at a time in turn, through a request and acknowledge
  handshake. On each request CKR takes the next word into a 16-bit staging
  register and toggles the acknowledge. Once the acknowledge has passed its
  synchroniser, FREF copies the staging register into its copy of that word
  and sends the next request. A round trip takes five to six FREF cycles, so
  each word is renewed every 30 to 36 FREF cycles. A read returns the copy,
  in which every bit of a word comes from one CKR cycle at most 42 FREF
  cycles (168 ns) before the read while CKR runs. Different words can come
  from different CKR cycles. While CKR is stopped the copies keep their last
  values, and after rst_n they read zero until their first turn, which for
  the last word ends 40.5 FREF cycles after the release.

Sequence
--------

After release the sequencer runs the gears in turn. The design gains, scaled by
(20 / FCW)^2 with the shared divider, are worked out during the first Large
window. The sequencer reads FCW, the design gains and the preset phase
straight from the settings rather than keeping copies, because settings hold
while run is high.

- Large counts CKV cycles over 32-cycle windows and steps the coarse word once
  a window. The first window of a search is 8 cycles, with its count scaled
  by 4 (saturated at 2047), and only aims the search. Until the count first
  changes sign, each step is the proportional step on the design gain, scaled
  on the period law by f_target / f_count, floored to one of 1, 5/4, 3/2, 2,
  5/2, 3 and 4. alpha_L is 1/2, and 3/8 for the step from the short window,
  so that a band step up to 2.6 times the design one still lands short of the
  target on that first step.
- Once two windows lie on either side of the target, the next band is
  interpolated between the two bands that bracket it, on their count errors
  in sixteenths, and always at least one band inside the bracket. Large ends
  when the bracketing bands are neighbours, keeping the nearer one, or on a
  zero step or a zero count error. A sign change after a step of many bands
  therefore no longer ends the search.
- The TDC period samples of each window, the short one included, give T_V,
  scaled by the counted frequency over the target. Middle starts without
  waiting for the last T_V quotient, which arrives during its settling.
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

On loss of lock the sequencer returns to Large from the band found by the
last search, with the medium and fine words at 64, and runs a new
calibration. The coarse word is loaded from that band, because after a bank
test it still holds the test's last base. The same happens
when the fine word rails for 16 cycles before lock, and when a calibration
ends with a band or medium word on its rail. A drift that rails both the
medium and the fine word can only be undone by a coarse step, and a drift
that is still moving during the first attempt is caught by the second.

Each loss of lock flips a toggle on CKR that only rst_n clears, so a core
reset by run or by the watchdog is not taken for a loss. The toggle reaches
FREF through the status synchroniser, and a change sets loss_of_lock in the
register block. loss_of_lock stays set until STATUS is read with read high.
Every such read clears it, a status poll included, so software that polls
STATUS must check the bit in every read. A loss in the same cycle as that read
keeps it set.

Drift recentring
----------------

While locked, the Small gear hands a slow drift from the fine word to the
medium word, so that the fine word stays near mid-code and the medium bank's
whole range is kept for drift. The decision is taken on the integrator's
integer part (the fine word without its proportional part), and a step is
taken as follows.

- The integer part must lie below 32 or above 96 for 64 Small-gear cycles in
  a row. Any cycle inside 32 to 96, or without lock, clears the count.
- The 64th cycle registers the decision and its direction, and the step takes
  the place of the next Small update. The medium word moves one LSB toward
  the side that brings the fine word back (up when the fine word is high,
  because a higher code is a slower DCO), and the integrator and the fine
  word move by 8 fine LSBs the other way, on the same CKR edge.
- No step is taken past a medium rail, so a drift beyond the medium range
  still rails the fine word and ends in a loss of lock and a re-acquisition.

The move of 8 is the designed fine-to-medium capacitance ratio. Calibration
measures K_M only and sets K_F = K_M / 8, so the ratio of the calibrated gains
is exactly 8 and needs no division. MEDIUM_GAIN is the design gain scaled to
the FCW, not a calibrated one, so its ratio to the fine gain would carry the
gain error rather than the bank ratio. The DCO bench holds the bank's own
ratio within 10 % of the design.

The decision is formed from registers (the integrator, the count, the medium
word and lock) and is itself registered, so the integrator, medium word and
fine word muxes take their select straight from a flop. The integrator and the
fine word move by 8 from their registered values, the fine word saturated at
its rails, and the phase sample of that cycle is not integrated. If the cycle
after the decision has no Small update, the step is dropped and the count
starts again. The loop path from the held phase through the shared loop
product to the fine word is unchanged.

Recentring is enabled by bit 0 of OPTIONS (0x0D), which is set at reset. In
Yosys's generic synthesis of the flattened logic (``read_slang rtl/*.sv --top
notoru_ctrl; synth -flatten -top notoru_ctrl; stat``) notoru_ctrl grows from
16,699 cells on revision ef17590 to 17,119 on revision 7105b28, which holds
recentring and dither. A copy of 7105b28 with the dither bit held at zero,
so that Yosys removes the dither, counts 16,934, and recentring alone
therefore adds 235 cells.

A step changes the frequency by the medium bank's step at that code less 8
fine LSBs. The proportional path answers a frequency step of one fine LSB with
a phase error of about K_F / (0.07 F_ref) UI, 0.034 UI at ss, until the
integrator takes the step over. The model's tables have medium steps of 4.6 to
8.9 fine LSBs, the short ones where bits 2 to 4 carry, so a step at such a
code can move the phase by 0.1 UI or more at ss.

Recentring still runs when the bank test has flagged a medium bit. A step
across a dead bit's carry then moves the frequency by far more than the
integrator's 8 LSBs, and in a scratch run at tt with medium bit 2 dead the
step from 84 to 83 lost lock. The same drift loses lock later with
recentring off, because the fine word rails. Holding recentring while
BANK_FAILURES names a medium bit would avoid it and is not yet built.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Drift (period multiplier) over 24,000 cycles
     - 1.01200
     - 0.98227
     - 0.99310
   * - Medium word, start / end
     - 82 / 70
     - 48 / 60
     - 59 / 71
   * - Recentring steps
     - 12
     - 12
     - 12
   * - Fine word, minimum / maximum
     - 30 / 67
     - 67 / 99
     - 63 / 100
   * - Largest phase error during the ramp (UI)
     - 0.058
     - 0.130 (listed miss)
     - 0.045
   * - Without recentring, fine word reached
     - 0, lock lost
     - 127, lock lost
     - 127, lock lost
   * - Downward drift, medium word start / end
     - 82 / 70
     - 48 / 36
     - 59 / 47
   * - Downward drift, fine word minimum / maximum
     - 30 / 67
     - 30 / 68
     - 29 / 68
   * - Downward drift, largest phase error (UI)
     - 0.058
     - 0.155 (listed miss)
     - 0.034

The figures are from the cases recentre and recentre_off in the Verilator
part of ``tb/run_logic.sh`` on revision 7105b28, outside CI, which runs
``+cases=full`` on each corner's table. The case starts at FCW 20.5 and locks, then ramps the DCO model's
period multiplier linearly over 24,000 reference cycles (96 us) to the value
that puts the locked period 16 medium LSBs away, toward the farther medium
rail, and holds it for 1,000 cycles more. The phase error is taken from CKV
edge times against its mean over the 64 cycles before the ramp. LOCKED stayed
high at every reference cycle of the ramp at every corner. At ss the step
from medium 55 to 56, 5.3 fine LSBs on that table, raised the phase error to
0.130 UI, above the case's 1/8 UI bound, so the case is a listed miss.

The case recentre_down runs the same ramp with the medium word always taken
down by 16 LSBs, so that at every corner it crosses short steps where the
lower medium bits carry. At tt the farther rail already lies below, so there
it repeats the recentre case. At ss the ramp takes the medium word from 48 to
36, and its steps from 48 to 47 and from 40 to 39 are 4.6 and 5.3 fine LSBs
on the table. The phase error reached 0.155 UI with lock held at every cycle,
so the case is a listed miss. At ff it reached 0.034 UI. These rows are from
``tb/run_logic.sh`` on revision 4a29d81, outside CI, where the case runs
after the spur cases.

Recentring is on by default, but no other case of the bench holds the
integrator outside 32 to 96 for even 32 locked cycles, so none of them takes
a step. Their case lines in that run match those of revision ef17590, which
has no recentring, at tt, ss and ff, the cold starts with scaled coarse
weights included.

Fine-word dither
----------------

With dither on, the fine word toggles between neighbouring codes so that its
average follows the fraction below the rounding point that the integrator and
the proportional path already compute. The modulator is a first-order error
feedback on CKR.

- The residue holds the top 8 fraction bits of the last fine sum, in
  1/256 fine LSB.
- Each Small-gear cycle the fine word is the floor of the fine sum plus the
  last residue, and the new residue is the fraction of that sum. The fine
  word's average then equals the fine sum's, and its error is shaped by
  1 - z^-1.
- The residue holds on a recentring step and stays at zero with dither off,
  so that with dither off every word is exactly as before.

The residue, or one half with dither off, is added to the registered
integrator's bits from 14 up, beside the shared loop product and off the loop
path, so it takes the place of the rounding half and the fine sum needs no
rounding adder. No adder is placed in the path from small_phase through the
loop product to fine_code, and the residue register is loaded from the same
sum as fine_code. That sum wraps as a 21-bit signed value less one half, as
it always has, which only an integrator left below zero by a recentring step
can reach.

Dither is enabled by bit 1 of OPTIONS (0x0D), which is clear at reset. Like
the other settings it should be written while run is low. With the
recentring bit held at zero instead, the same synthesis counts 16,959 cells,
so dither alone adds 260 cells to revision ef17590. The two features alone
add more than the 420 cells of both together, because ABC's mapping of the
rest of the logic moves by some tens of cells from one netlist to the next.

The spur case locks the model at a fractional word, waits 1,000 cycles and
records the DCO phase against the reference at 4,096 FREF rises, 32 whole
periods of a word with 7 fraction bits. Each line of the phase (peak A UI) is
given as the DCO sideband 20 log10(pi A) dBc. The fractional offset is folded
below F_ref / 2, so 23 + 93/128 puts it at 68.36 MHz and 20 + 1/128 at
1.953 MHz, inside the loop bandwidth. The lines depend on where within a TDC
step the loop settles, which moves from start to start, so the spur set runs
each word and setting from eight ripple starts and the table gives the
highest line of the eight.

.. list-table::
   :header-rows: 1

   * - Highest of eight starts, dither off / on (dBc)
     - tt
     - ss
     - ff
   * - 23 + 93/128, line at 68.36 MHz
     - -71.8 / -70.7
     - -63.0 / -64.3
     - -72.3 / -72.4
   * - 23 + 93/128, largest line
     - -46.4 / -50.9
     - -37.6 / -44.7
     - -43.6 / -45.6
   * - 20 + 1/128, line at 1.953 MHz
     - -42.5 / -48.8
     - -45.7 / -49.1
     - -50.7 / -55.9
   * - 20 + 1/128, largest line
     - -42.5 / -48.8
     - -43.6 / -45.7
     - -46.9 / -54.3

Dither lowers the largest line by 2.0 to 7.4 dB and the in-band line at
1.953 MHz by 3.4 to 6.3 dB. Each figure compares the highest line of the
eight starts with dither off against the same with dither on. Across the
eight starts of one word and setting, the largest line spreads by up to
5.9 dB and the line at the fractional offset by 2.4 to 16.9 dB, so one start
alone does not show what dither does. The spreads are from the spur set on
revision 4a29d81, outside CI, which gave the same highest lines as the table.
Dither leaves the line at 68.36 MHz within 1.3 dB, because first-order
shaping gives no attenuation that far out (1 - z^-1 has a gain of 3.6 dB
there). The fine word's quantisation is not the
only source. The TDC step (8.8 ps at tt, 0.04 UI at 5 GHz) drives the
proportional path with a pattern of the same period, and dither does not
touch that part. With dither off, the largest line of 23 + 93/128 lies at
1.953 or 3.906 MHz, low harmonics of the 128-cycle pattern, in 21 of the 24
records. With dither on at tt it moves to 48.8 MHz, where the shaping raises
the fine word's own error. The phase stayed within 0.013 UI of its mean in
every record, and lock held.

The figures are from the spur set (``+cases=spur``) of the Verilator logic
bench at tt, ss and ff on revision 7105b28, run outside CI as ``make
spur-plot`` runs it (``tb/run_logic.sh --spur RECORDS``). The full set of
``make logic-bench`` runs each word and setting from one start. The plot
below, of the tt records from ripple start 0, was drawn from that run by the
second step of ``make spur-plot`` and needs numpy and matplotlib.

.. image:: dither_spur.png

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
calibration, with the loop open. It runs after a failed calibration too,
because a dead bit can leave the target out of reach, and the loop
re-acquires after it. Each coarse and medium bit is switched off from every
bank on, so each base is every bank on less one bit and the DCO stays below
6.4 GHz.

The test times windows rather than counting them. A window at scale s lasts
2^(15-s) MON rises and is timed in CKR cycles, so a step reads as a change of
period, linear in the capacitance switched, and needs no product or quotient.
A two-bit Gray counter on the MON rise and its two-flop synchroniser give the
rises of each CKR cycle, which are never more than two, and a rise counter on
CKR sums them. The rise counter, one cycle counter and one adder serve the
test and the frequency check, the adder keeping the nominal in the test and
the residue in the check. The words of a base are decoded from the bit under
test rather than stored.

- The reference window, at every bank on and scale 0, is timed from zero.
  Every later window starts from the reference time and takes 2^s off it
  each cycle, so it ends on the step, the reference time less the base time,
  in units of the scale-0 window. The counter only counts up, so it holds
  these values inverted.
- The first base switches the whole medium bank off, at scale 4. Its step
  over 128, 127/128 of a medium LSB, is the nominal of medium bit 0.
- Medium bit k is timed at scale k and judged against the bank's own lower
  bits from the same test: a binary bit k moves the period by the sum of the
  steps of bits 0 to k-1 plus one LSB. The nominal of bit k+1 is the nominal
  of bit k plus the step of bit k, or plus its nominal again when bit k is
  flagged, so a dead bit does not spoil the bits above it.
- Coarse bit k weighs 40 * 2^k medium LSBs by design (a 16 fF plain cell
  against a 0.4 fF divider step). It is timed at scale k + 3, and its nominal
  is 5/16 of the medium sum after bit 6, doubled for every bit. The fitted
  tables' bit weights lie 2 to 30 % above the design ratio at every corner.
- A step is flagged when it is below half its nominal, above twice it, or of
  the wrong sign.
- Each window follows 8 cycles of settling. The step and its judgement take
  one cycle each after the window.

The scale-0 window lasts about 35,000 CKR cycles at ff and 95,000 at ss, and
holds about 10 cycles of step for one medium LSB at every corner, because a
bit's share of the period grows as f while the window's length shrinks as
1 / f. A window's end is known to within one MON period, 1 to 3 cycles.

A flagged or aborted coarse bit ends the test, and the coarse bits above it
are marked untested, because with a coarse bit missing the bases above it can
run the DCO above 6.4 GHz (7.7 GHz for bit 5 with bit 3 dead at ff). The base
of coarse bit 5 lies about 1.7 times above every bank on at every corner,
6.39 GHz at ff with a healthy bank, so a medium bit that switches too little
can take it just above 6.4 GHz, where ckv_fast cannot see it. With a flagged
medium bit, bit 5 is therefore not switched when every bank on runs above
3 GHz, and it reads untested.

- A base is dropped as soon as the CKV count of the phase detector reaches
  53 cycles over two CKR cycles or 104 over four. A base below 6.39 GHz never
  reaches either, and one above 6.56 GHz always does within four cycles. The
  words go back to every bank on for 8 cycles and the bit is marked untested.
  An aborted whole-bank base leaves every bit untested.
- When the reference window shows more than 6 GHz, no base is switched and
  every bit is marked untested, because the larger medium bases would then
  reach 6.4 GHz by a margin too small to see in two cycles.

Calibration learns of a wrong step from the test. The calibration averages
follow the medium word over the codes it visits, so a medium bit that moves
during them and steps by the wrong amount makes the change of the averages,
and K_M, wrong by up to that step. The design range of K_M over the corners
(2.2 to 6.2 MHz per LSB at FCW 20.5) is wider than that error (a dead bit 2
made K_M 2.3 times too large at ff), so the averages alone cannot show it.
Calibration therefore records the medium bits that moved during its two
averages, and a flagged medium bit among them raises cal_fail and puts the
design gain in place of the measured one. Lock is not declared while
cal_fail is set, and every later calibration fails the same way while the
test's result stands.

The healthy test takes 0.77 ms at tt, 1.25 ms at ss and 0.46 ms at ff on the
model. BANK_FAILURES names every flagged bit, and BANK_UNTESTED every bit
that was not measured, so that a bit above a flagged or aborted one does not
read as healthy. With medium bits 4 and 5 swapped, bit 4 reads about twice
its nominal, on the bound, and once it is named bit 5 reads about half of its
own, so the test names one of the two, or both.

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Bits
     - Meaning
   * - BANK_FAILURES
     - 0x15
     - 12:0
     - flagged bits, medium 6:0 in 12:6, coarse 5:0 in 5:0
   * - BANK_UNTESTED
     - 0x16
     - 12:0
     - bits not measured, in the same order, set with bank_done

FCW range
---------

notoru_regs refuses a write to FCW while run is set or outside 16.0 to 24.0,
sets fcw_refused and keeps the word in use. The next accepted write clears the
flag. A new word is therefore taken only with run low, and the loop starts
again from Large when run is set. Without the refusal a word written while
running would be read back but not used, and the loop would stay locked on the
old one.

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

A failing case named in tests/cases/logic_misses.txt, with its reason, is
counted as a listed miss and not as a failure. A listed case that passes is
printed and counted as a listed pass, so that the list can be cut.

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
  3, 4 or 5 and a dead medium bit 2, with BANK_UNTESTED as predicted from the
  table. The bench checks the whole case for cycles above 6.4 GHz, the test
  and the acquisitions around it. An aborted base may run above 6.4 GHz for at
  most 300 CKV cycles, and no other cycle may. A further case drifts the DCO
  so that the base of coarse bit 3 runs at 6.6 GHz with bit 4 dead, and that
  base must be aborted. When a re-acquisition follows the test, its first
  Large window must run on the band found before the test.
- The dead medium bit runs at every corner. At ff it lies inside the span of
  the two calibration averages and makes K_M 2.3 times too large, so the
  medium bits read under half their nominal step (a listed miss).
- Cold starts at every FCW above the slowest band, on each corner's table
  with every coarse weight scaled by 0.80 and by 1.25 in the bench, must meet
  the cold-start limits with no cycle above 6.4 GHz.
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
- Locked at FCW 23 + 93/128 and 20 + 1/128, with dither off and on, the
  phase must stay within 1/8 UI of its mean for 4,096 cycles with lock held,
  and with dither on the fine word must change. The case prints the line at
  the fractional offset and the largest line.
- A slow drift while locked at FCW 20.5, which needs 16 medium LSBs, must be
  absorbed by recentring with lock held at every cycle, the fine word within
  16 to 111 and the phase error under 1/8 UI. With recentring off the same
  drift must rail the fine word and lose lock. The same drift with the medium
  word taken down (recentre_down) has the same bounds.
- OPTIONS must read 0x0001 after reset (recentring on, dither off), and read
  back 0x0002 after a write of 0x0002 and 0x0003 after a write of 0xFFFF.

The unit test (tb/run_unit_test.sh, in ``make test``) checks notoru_filter
alone in Icarus, with the phase held at zero.

- Over 256 Small cycles the fine word's mean equals the integrator within
  1/256 LSB with dither on, at six integrator values from 0.35 to 126.996,
  and equals the rounded integrator with dither off.
- One recentring step up from fine 100 and one down from fine 30 each move
  the medium word by one LSB, and the fine word and the integrator by 8 fine
  LSBs the other way, on the same CKR edge. The step comes on the 65th locked
  Small cycle and no other edge moves any of the three.

Results of ``make logic-bench`` on the tables of revision 002a230
(build/h_fix/logic, outside CI): 151 cases (135 in Verilator, 16 in
Icarus), no failure, five listed misses, no listed pass and no unknown output
in the reset test, 155 s in Verilator with its build and 435 s in Icarus on
one core each, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Large end, cold starts (us)
     - 0.97 to 1.11
     - 0.53 to 0.68
     - 0.53 to 1.54
   * - Settle, cold starts (us)
     - 4.54 to 4.69
     - 4.11 to 4.26
     - 4.11 to 5.12
   * - K_M error, cold starts (%)
     - -0.30 to 0.37
     - -0.24 to 0.89
     - -0.21 to 0.17
   * - Largest final phase error (UI)
     - 0.022
     - 0.042
     - 0.029
   * - Relock after the drift (us)
     - 3.68
     - 3.39
     - 3.68
   * - Relock after a DCO stop (us)
     - 4.32
     - 3.75
     - 4.76
   * - Bank test, healthy (ms)
     - 0.30
     - 0.46
     - 0.19
   * - Bank test, dead coarse bit 3 (ms)
     - 0.23
     - 0.83 (listed miss)
     - 0.12
   * - Bank test, dead medium bit 2 (ms)
     - 0.45
     - 1.02
     - 0.08 (listed miss)
   * - Aborted base, cycles above 6.4 GHz
     - 158
     - 158
     - 132

The listed misses are the dead coarse bit 3 and bit 4 at ss, bit 4 at tt,
bit 5 and the dead medium bit at ff. In the coarse ones the bank test itself
stays within its bound, but a coarse word that the dead bit makes much faster
than its neighbours runs one Large window above 6.4 GHz. Where the target lies
in the gap the dead bit leaves, or below the bank as with bit 5 dead at ff,
Large and Middle then repeat without lock.
tests/cases/logic_misses.txt gives each case's figures.

``tb/run_logic.sh``, run as the sign-off run calls it on revision 4a29d81
outside CI, counted 181 cases (165 in Verilator, 16 in Icarus), no failure,
seven listed misses, one listed pass and no unknown output in the reset test,
in 161 s of Verilator with its build and 423 s of Icarus. The listed misses
are the five above and the recentring cases recentre and recentre_down at ss.
The dead medium bit at ss is listed too and passed. Every case line that
revision f555b7b also prints came out the same, in Verilator and in Icarus.

.. list-table::
   :header-rows: 1

   * - Run on revision 4a29d81
     - tt
     - ss
     - ff
   * - Verilator cases (full set and scaled coarse)
     - 61
     - 53
     - 51
   * - Listed misses
     - 1
     - 4
     - 2
   * - recentre_down, largest phase error (UI)
     - 0.058
     - 0.155 (listed miss)
     - 0.034
   * - options, read after reset / after 0x0002 / after 0xFFFF
     - 0x0001 / 0x0002 / 0x0003
     - 0x0001 / 0x0002 / 0x0003
     - 0x0001 / 0x0002 / 0x0003

The smaller logic (Size) adds the cases bank_dead_medium_outside,
bank_swapped_medium and fcw_running at every corner. ``tb/run_logic.sh`` on
revision 5387c75, outside CI, counted 190 cases, no failure, five listed
misses (dead coarse bits 3 and 4 at ss, 4 at tt and 5 at ff, and recentre_down
at ss), one listed pass (recentre at ss, from the state that the bank-test
cases leave) and no unknown output in the reset test, in 195 s of Verilator
and 578 s of Icarus. The dead medium bit inside the calibration span is no
longer a listed miss at ss or ff. Every case line outside the bank-test,
recentring and spur cases was the same as on revision 4a6f361.

Large still ends later than the 1.0 us of the lock-time budget at tt for FCW
16 + 12/128 and 20.5, and at ff above FCW 20 (Large gear time). The bank test
takes longer than the planned 0.3 ms at every corner (Bank test time).

``make logic-bench-icarus`` ran every case once in Icarus on the logic and
the tables of revision 71dacfc, outside CI (build/h_logic/icarus_full, one
thread a corner, with tt and ff in one run and ss in a second run at the same
time, on a shared machine). All 85 cases passed: 34 at tt in 2824 s, 26 at ss
in 4778 s and 25 at ff in 1126 s, about 145 minutes of one core in all,
against 157 s for the Verilator part of ``make logic-bench`` with its build.
