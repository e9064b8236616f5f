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
