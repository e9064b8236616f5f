TDC bench time
==============

The tdc bench has a budget of 1 minute a corner on one core. It runs the
whole TDC with the retimer and the output loads for the step, the sampling
instant and the 2.5 ns hold window after one FREF rise, then three more FREF
rises that split the sampling bracket into quarters, then the retimer's
boundary sweep on a small deck. In the clean-clone sign-off run of revision
71dacfc it took 53 to 99 s a corner. Every deck ran at a 2 ps maximum step.

The machine was shared with other work throughout (load 8 to 11 on 8 cores),
and the same deck took up to 1.4 times longer from one run to the next. The
bench's own sim_seconds are given for each attempt, and where two versions
are compared, their saved decks were run one after the other and their CPU
seconds are given.

1. Maximum step of the long run, on the sign-off design's deck at tt. At 1,
   2, 3, 4 and 5 ps it took 80, 47, 37, 25 and 25 s, and gave a step of
   8.752, 8.776, 8.812, 8.859 and 8.914 ps and a chain of 411.4, 412.5,
   414.2, 416.4 and 419.0 ps. The sampling bracket moved by up to 3 ps at
   4 and 5 ps, while the hold margin read 0.3498 V at every step size. A
   longer step is therefore only good for the hold window. At 8 ps the
   transient stopped 8 ps after its start.
2. The hold window from a run at 5 ps, and the step and the sampling
   instant from the phase run alone, with four FREF rises shifted by a
   quarter, half and three quarters of a step. Boundary runs of 5 points
   instead of 8. sim_seconds 75 and 80 s at tt, 71 s at tt with doubled
   wire loads, 76 s at ss and 78 s at ff, both with doubled wire loads. On
   the saved decks at tt this is 48 CPU seconds against 93 s for the bench
   as it stood. The TDC bracket widened, though, from 2.4 to 2.8 ps at tt
   and from 2.3 to 4.1 ps at ss with doubled wire loads. With several CKV
   edges in the chain one rise already places the instant to well under a
   step, and shifts of a quarter step then fall on the same part of that
   bracket. This attempt was dropped.
3. As the bench stood, with the long run split in two: a run at 2 ps that
   ends 0.45 ns after the FREF rise gives the step, the bits and the first
   bracket, and a run at 5 ps of the whole length gives the hold window. The
   phase run and its shifts are unchanged, and boundary runs have 5 points.
   The TDC bracket is the same as before (2.4 ps at tt, 2.1 ps at ss with
   doubled wire loads). sim_seconds 71 s at tt, and 77, 70 and 93 s at tt, ss
   and ff with doubled wire loads. On the saved decks at tt this is 65 CPU
   seconds (13 s for the short run, 21 s for the hold run, 20 s for the
   phases and 11 s for the boundary). The bench as it stood took 93 CPU
   seconds in an earlier pass under heavier load, in which the phase deck,
   the same in both, took 23 s instead of 20 s, so about 82 s at this load.
   At ff with single wire loads, though, the hold run stopped with "timestep
   too small" 92 ps into the run, and at 3 and 4 ps 2.77 ns into it, so this
   attempt was dropped too.
4. As the bench stood, with boundary runs of 5 points instead of 8. A first
   run of 5 points over ±12 ps leaves a 6 ps bracket, and 5 points inside it
   bring the second run under the 1.2 ps bracket limit, as 8 did. The sweep
   then costs 10 fref rises instead of 16. sim_seconds 62 s at tt, 67 s at
   ff, and 56 and 60 s at tt and ss with doubled wire loads.

The bench keeps attempt 4. Its long run at the 2 ps step takes more than half
of the bench's time. The hold window it covers is part of the rows, and longer
steps stopped at ff, so the bench stays over its budget.
