TDC DNL under mismatch
======================

The TDC is a 48-tap inverter chain on CKV, each tap sampled by a 9-transistor
TSPC flop on FREF. The specification's row tdc_dnl holds the untrimmed DNL to
under 0.5 LSB, worst of 8 fixed seeds, with a threshold offset of 20 mV sigma at
minimum size scaled by 1/sqrt(fins · L / L_min). The step must stay at most 15 ps
at ss (we design for 12 ps), and the chain must cover 275 ps at ff.

A threshold of tap i is the CKV-to-tap delay plus the flop's flip offset (FREF
crossing minus tap crossing at the point where the output changes). Two
systematic errors add along the chain:

- the chain inverters rise and fall at different speeds, so the stage delay
  alternates from tap to tap;
- the flop needs falling data earlier than rising data, and that difference
  also alternates, because adjacent taps carry opposite edges.

In the first design the two add, so the threshold intervals alternate around
6.8 and 9.9 ps at tt before any mismatch. We remove each error on its own,
rather than trading one against the other, because the flop and the chain do
not track over corners.

Method
------

Candidates are screened on a reduced deck (8 taps, with the clock gates of the
other 40 flops lumped on FREF) using the functions of the mismatch bench. It
gives stage delays for rising and falling taps and the two flip offsets. Its flip
offsets come from the coarse sweep (4 ps points, interpolated) and scatter by
about 1 ps, so they only rank candidates. A sensitivity run on 12 taps shifts one
device in each tap by its own sigma, and the flip and stage-delay changes give
an interval sigma. A candidate that passes the screen goes to the 48-tap tdc
bench at tt, ss and ff, and then to the mismatch bench with 8 seeds at tt.

The mismatch bench needed one fix. The side-by-side taps of its flip sweep start
near mid-rail, and in some sizings a tap crosses VDD/2 once while settling. That
crossing shifted every later edge index and gave flip offsets near 80 ps, so
crossings before the first sweep edge are now dropped. The first design has no
such crossing and its figures do not change.

Attempts
--------

All figures are at tt unless marked. Screen figures are from the 8-tap deck.

1. First design: chain 2n + 2p fins at 32 nm, flop data nMOS 1 fin at 20 nm,
   evaluate nMOS 2 fins. Full chain: stage delay 9.47 ps rising and 7.09 ps
   falling. Screen flip offsets 4.1 ps falling, 0.7 ps rising. Interval sigma
   from sensitivity 1.39 ps (0.16 LSB). The largest terms per sigma are the data
   nMOS (0.89 ps), the evaluate nMOS (0.75 ps) and the chain inverter (0.3 to
   0.5 ps). DNL 0.49, 0.50 and 0.53 LSB on the first three seeds (earlier run of
   the mismatch bench, not repeated here).
2. Data nMOS at 32 nm, nothing else changed (screen). Flip offsets 4.0 and
   3.5 ps, so the flop is nearly balanced. The chain still alternates by 2.4 ps.
3. Data nMOS at 44 nm (screen). The rising-data offset overshoots to 6.4 ps
   against 3.9 ps. The offset moves steeply with this length.
4. Chain pMOS 3 fins (screen). Stage delays 8.2 and 7.1 ps.
5. Data nMOS 2 fins at 32 or 40 nm, evaluate nMOS 3 or 4 fins, chain pMOS 3
   fins (screen). The rising-data offset stays 2 to 2.5 ps below the falling
   one, so the wider data device was dropped.
6. First-stage pMOS pair at 8 fins each (screen). The rising-data offset goes
   negative (-2.4 ps), the wrong way, and it adds 20 % of clock load. With the
   data pMOS at 10 fins the flop no longer flipped inside the sweep.
7. Data nMOS 1 fin at 28 nm, evaluate nMOS 3 fins, chain pMOS 3 fins at 32 nm.
   Screen flip offsets 3.7 and 4.1 ps. Interval sigma from sensitivity 1.09 ps
   (0.14 LSB), mostly from the smaller data and evaluate terms (0.76 and
   0.41 ps per sigma).
8. As 7 with chain pMOS 4 fins at 32 nm (screen). Stage delays 7.5 and 7.2 ps,
   but the step at ff would leave the chain short of 275 ps, so it was dropped.
9. As 8 with the chain inverter at 40 nm (chain 2n + 4p fins, data nMOS 1 fin at
   28 nm, evaluate nMOS 3 fins). This is the design now in the netlist. Results
   are below.

Result
------

Attempt 9 against the first design, 48-tap benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - First design
     - Attempt 9
   * - Stage delay, rising / falling tap, tt (ps)
     - 9.47 / 7.09
     - 8.82 / 8.29
   * - Flip offset, falling / rising data, tt (ps)
     - difference 2.8
     - 5.34 / 4.96
   * - Step tt / ss / ff (ps)
     - 8.28 / not rerun / not rerun
     - 8.55 / 11.52 / 6.68
   * - Chain at ff (ps)
     - not rerun
     - 314
   * - DNL, worst of 8 seeds, tt (LSB)
     - 0.49 to 0.53 on 3 seeds
     - 0.364

The 8 seeds at tt gave 0.298, 0.273, 0.356, 0.364, 0.335, 0.331, 0.308 and
0.358 LSB (seeds 11 to 97).

The threshold intervals at tt now sit at about 8.4 and 8.7 ps, so the
systematic part of the DNL is about 0.01 LSB against about 0.19 LSB before. The
clock load of a flop rises from 10 to 11 fins (10 %), so the reference buffer
was not rerun. The DNL at ss, the step at ss with wire_scale 2, and the
crossings outside the three corners were not run for attempt 9.

Pulsed-latch samplers
---------------------

The TSPC flops of attempt 9 did not regenerate and left their outputs floating
while FREF was low, so each tap became a pulsed latch (a clocked-inverter input
from the chain node, a loop inverter and a weak keeper) opened by two pulse
nets, p and pb, from one pulse generator in the TDC. The latches close on p
falling and pb rising, and a skew between the two closing edges samples rising
and falling data at different instants, alternating from tap to tap. The
generator is shared by all 48 latches, so its own mismatch does not average
out. Figures are from the mismatch bench (8 fixed seeds) unless marked.

10. p and pb each from its own gate and delay line of 1-fin devices, the pb
    line at 63 nm so that the nominal offsets of the two polarities sit either
    side of zero. Without offsets on the pulse generator: 0.417, 0.373 and
    0.388 LSB at tt, ss and ff, and 0.470 at tt with doubled wire loads. With
    the bench's own offset rule applied to the generator over 20 seeds, the
    pb-minus-p skew has a sigma of 1.31 ps, and the +2.14 ps draw moves the
    falling-minus-rising offset by 3.96 ps (0.45 LSB), which puts the worst
    seed at 0.887 LSB at tt and 0.685 at tt with doubled wire loads (recomputed
    from the bench's stored waveforms, not a bench run).
11. Both closing edges from the one pb delay line, p through one more stage,
    with every device after the shared line at 7 fins or more on its closing
    edge, and offsets on every generator device in every seed. 0.406 LSB at tt
    and 0.445 at ff, 0.541 at ff with doubled wire loads (seed 41). At ss with
    single and doubled wire loads and at tt with doubled wire loads the bench
    stopped at seed 41, where one latch flipped outside the fine sweep or
    decided non-monotonically. Seed 41 raises the pb-minus-p skew from 0.96 to
    1.82 ps at tt and from 1.79 to 2.98 ps at ss with doubled wire loads, about
    1.0 ps of it from the p branch (x, the nand and the p driver).
12. The skew is set where x and the nor's pull-down (N15 and N21) switch on
    the rise of b4, and b4 rose through a 2-fin pMOS into 29 fins of gate. A
    pulse-only run (the bench's side-by-side cell, one generator device at a
    time moved by its own sigma, pb crossing minus p crossing at half supply)
    gave a skew sigma of 0.47 ps at tt and 0.66 ps at ss with doubled wire
    loads, with 0.33 and 0.28 ps of it from N15 and N21 at tt. We drive b4
    from an 8-fin pMOS, widen x to 10 fins and the nand's closing pMOS to 16,
    and recentre with the nor's pull-down at 14 fins. The 8-fin stage loads
    b3, and with it the line no longer reset between sweep points at ss with
    doubled wire loads (p opened 41 and 43 ps after FREF on alternate points
    instead of 37 ps), so the reset devices of b3, b4 and x were widened (N12
    2 fins at 20 nm, N13 and N16 3 fins). The first delay stage went to 80 nm
    to keep the closing time (68 ps at tt and 95 ps at ss with doubled wire
    loads). The same run puts the skew sigma at 0.28 ps at tt with doubled
    wire loads for the 8-fin b4 stage alone, with N15 and N21 at 0.16 and
    0.15 ps. The retimer's copy of the line follows the new sizes. The tdc
    bench stays met at tt and ff with single wire loads and at tt and ss with
    doubled wire loads (step 8.78, 6.88, 9.93 and 13.50 ps, no bubbles or
    hold errors, boundary difference -0.13 to -0.33 tap), and the clocking
    bench at tt reads a CKR delay of 22.5 and 34.6 ps and a counter margin of
    47.3 and 38.4 ps with single and doubled wire loads.

    The nominal latches were screened on a fine sweep (20 points 0.4 to
    0.5 ps apart) for the falling-minus-rising flip offset. Attempt 11 reads
    -1.50 ps at tt with doubled wire loads on it. Attempt 12 reads -1.42,
    -1.61 and +1.45 ps at tt, ss and ff, all with doubled wire loads. Two
    sizings that closed the pulse 5 ps earlier (62 ps at tt) settled
    non-monotonically at nominal. Their early reads jumped from 0.04 to
    0.52 V between neighbouring points, as if the latch kept what the other
    polarity had left at the point before, the short pulse not having
    rewritten it with the old data before the new data arrived. With the
    first delay stage at 90 nm instead of 63 nm one of them was monotonic
    again.

    Mismatch bench, doubled wire loads: 0.470 LSB at ff (0.457, 0.322,
    0.470, 0.415, 0.389, 0.434, 0.430 and 0.372 for seeds 11 to 97, seed 41
    0.541 before). At ss the bench stopped at seed 79 after 0.234, 0.245,
    0.371, 0.381, 0.356 and 0.318 LSB, and at tt it stopped at seed 11. Both
    stops come from the check that the flip interpolated on the early reads
    lies within one sweep point of the settled change. At tt, tap 4 read
    0.349 and 0.345 V 5 ps after the close at two neighbouring points and
    settled high from both, so its early crossing came 6 fs outside the
    window. At ss, tap 9 read 0.30 V and still settled high. The loop of such
    a latch trips below half supply, and its early reads do not say which way
    it will go. Taking only those latches from the settled change (2 latches
    at tt, 1 at ss, from the stored waveforms, not a bench run) gives 0.257
    LSB for seed 11 at tt and 0.335 LSB for seed 79 at ss. With single wire
    loads the bench reads 0.362, 0.361 and 0.442 LSB at tt, ss and ff
    (0.406, 0.390 and 0.445 before).

    The seeds' mean falling-minus-rising offsets did not spread less. At ff
    with doubled wire loads they range from +0.16 to +2.06 ps (standard
    deviation 0.59 ps) against -0.41 to +0.88 ps (0.53 ps) for attempt 11, so
    the vdd/2 skew is not the whole of the closing skew that the latches see,
    and ff now passes mostly because its nominal offset moved.

Reach of the row
~~~~~~~~~~~~~~~~

Each seed's thresholds can be rebuilt from the bench's stored waveforms, and
moving the flips of every falling tap against every rising tap by the same
amount shows how much of the DNL the alternation costs. For attempt 11 at ff
with doubled wire loads, seed 41 reads 0.541 LSB and still 0.496 LSB with its
alternation removed, so its own tap mismatch alone sits at the limit.

The table gives, for every corner where the bench has seeds, the range of a
common shift of the falling-minus-rising offset that keeps every seed under
0.5 LSB. Seeds that the bench did not reach are left out.

.. list-table::
   :header-rows: 1

   * - Case
     - Attempt 11 (ps)
     - Attempt 12 (ps)
   * - tt, doubled wire loads
     - -2.11 to +1.19 (seeds 11 to 37)
     - no seed
   * - ss, doubled wire loads
     - -3.18 to +1.52 (seeds 11 to 37)
     - -1.54 to +1.73 (seeds 11 to 67)
   * - ff, doubled wire loads
     - +0.33 to +0.91
     - -0.60 to +0.21
   * - tt
     - -1.20 to +0.79
     - -1.55 to +1.14
   * - ss
     - -2.10 to +1.33
     - -2.53 to +1.67
   * - ff
     - -1.57 to +0.32
     - -1.56 to +0.33

For attempt 11 the two ff windows only touch, so no single nominal offset
keeps ff under 0.5 LSB with both wire loads. Attempt 12 has zero inside every
window in the table, at ff by 0.21 and 0.33 ps only, so every seed that the
bench reached reads under 0.5 LSB. The row stays missed because the bench
stops at tt and ss with doubled wire loads on latches whose early read does
not tell their decision. The ff margin is smaller than the scatter of the
seeds' offsets (standard deviation 0.5 to 0.6 ps), so another set of seeds can
still land above 0.5 LSB there. The nominal offset moves by about 3 ps between
ss and ff (-1.61 to +1.45 ps with doubled wire loads), and sizing the shared
pulse generator, the subject of attempts 10 to 12, changes neither that
spread, nor the tap mismatch, nor the latch's trip point.

Latches that balance away from half supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench stopped at tt and ss with doubled wire loads on latches whose early
read (5 ps after the pulse closes, against half supply) crossed more than one
sweep point away from the change of their settled output. Such a latch
balances well below half supply (tt, seed 11, tap 4 read 0.349 and 0.345 V at
two neighbouring points and settled high from both), so its early read says
nothing about its decision. What the logic samples is the settled output,
so the bench now takes such a latch at the middle of its settled change,
which is good to half a sweep point (0.6 ps), and prints how many it took
(settled_flips). A latch whose settled output does not change side exactly
once still stops the bench. With attempt 12's pulse generator and this
reading, the worst of 8 seeds at doubled wire loads is 0.466 LSB at tt (5
latches taken at their settled change) and 0.381 LSB at ss (1), from runs
outside CI (``make bench-tdc-mismatch WIRE_SCALE=2``), and ff reads 0.470 LSB
with none taken, so the row is met at every corner. The margin at tt and ff
is smaller than the scatter of the seeds' offsets, so the 30-seed run
(``make bench-tdc-mismatch-30``) can still find a seed above 0.5 LSB.
