Logic size
==========

The plan holds the loop logic to at most 10,000 cells after the flow's
synthesis, because the flow's time, detailed routing above all, follows the
cell count and pin density, and the flow bench shares CI's 120 minutes with
every other bench. Revision 4a6f361 synthesised to 19,093 cells with 2,564
flip-flops, every one with an asynchronous set and reset. The per-module
figures below are from ``make cells`` and the totals from the flow's own
synthesis report.

1. Cuts that leave the loop cycle for cycle as it was, module by module:
   no reset on registers written before they are read, settings read
   directly on CKR while their writes are refused during a run, status words
   through one staging register, the sequencer's multiplier and divider cut
   to their operands' reach, a radix-4 Booth loop product and serial ratio,
   move and bracket arithmetic in the filter, a third-edge period search in
   the phase detector. The monitor's bank test was rebuilt without a
   multiplier or divider, which changes its own case lines and its time
   (Bank test time). Each cut was checked with the logic bench's case lines
   at tt, ss and ff and, for the filter, the phase detector and the
   sequencer, a lockstep bench of 1,000,000 random cycles against the old
   module. The per-module count fell from 17,587 to 11,702.
2. A second pass on the filter, with each Large output compared only on the
   cycles where the sequencer reads it: the bracket quotient in five steps
   on the held error, the larger-error flag from its first step instead of a
   comparator, and one adder that moves the coarse word for both the
   bracket and the linear step. The filter fell from 3,630 to 3,486 cells.
   Of nine other rewrites of the same parts, eight counted 34 to 266 cells
   more and one saved 3, and none was kept. The flow's synthesis of the merged revision counted
   12,524 cells with 1,483 flip-flops (784 with an asynchronous reset).

3. A further pass on the two blocks with the most control logic left, each
   checked against the revision before it with the logic bench's case lines
   and a lockstep bench of 1,000,000 cycles. The monitor counts the MON rises
   of each CKR cycle with a two-bit Gray counter in place of a 16-bit one,
   shares one adder between the check and the bank test, and decodes its base
   words from the bit under test (1,392 to 1,132 cells). On the register side
   the preset reciprocal is divided in place with the same timing, the
   watchdog's counters wrap, and the read multiplexer is split into settings
   and status (1,907 to about 1,740 cells). Other rewrites, among them an
   LFSR lock timer, synchronisers of the other polarity and several of the
   calibration, saved nothing above the few tens of cells by which ABC's
   mapping moves from one netlist to the next. The
   flow's synthesis of revision 5387c75 counted 12,140 cells with 1,389
   flip-flops (726 with an asynchronous reset).

The flow's ABC area script in place of its speed script gave 12,587 cells on
the revision of attempt 2, so the flow's settings do not close the gap either.

What remains, in the per-module count of 11,179 cells: the filter 3,520 (the
loop product about 1,085, the Large decision about 1,300), the phase
detector with its TDC decoding and reciprocal 2,314 (the 7 by 16 normaliser
product about 410), the sequencer with its multiplier and divider 1,616, the
monitor 1,132, the register block 855 with 159 reset flip-flops whose reset
values are read back, the crossings with the preset reciprocal 760, and
calibration 620. Reaching 10,000 in the flow's count needs about 2,100 more
cells out, which cuts that keep the loop cycle for cycle as it was no longer
give. The candidates
change the loop's timing or its register interface and need the model and
transistor benches rerun: the Large decision serialised onto the sequencer's
multiplier (it is idle between Large decisions), the reciprocal of T_V
worked out on the sequencer's divider instead of a unit of its own, and the
preset reciprocal taken from the loop's unit while the core is held.
