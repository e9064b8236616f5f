Design failures
===============

Each entry is a bench result that showed a block or the logic did not work,
with its cause and the fix that was kept.

Retimer: late and runt CKR from a plain TSPC pair
-------------------------------------------------

The clocking bench swept FREF across the sampling CKV rise at 6 GHz, tt, first
by bisection to below 0.1 fs and then in 0.1 ps steps within 0.5 ps of the
boundary. With two TSPC flops, CKR came up to 70 ps after the CKV fall, against
an 83 ps half period, and runts of 6 to 13 % of vdd appeared over about 10 fs
of FREF timing.

- Cause: the first flop's stage-1 node is left near 0.51 V when the clock edge
  cuts off its pull-up. That level slowly discharges the second stage for the
  whole CKV-high phase, so the first flop's output resolves only as CKV falls
  and the second flop samples a moving input.
- First fix, failed: a keeper on the second stage, gated by the output, held
  a stable middle level of about 0.4 V through its own drain conductance. The
  delay and runts were unchanged.
- Fix kept: the second flop is a static master-slave on the CKV fall. Its
  master is cut off at the fall and regenerates on its own loop, with a time
  constant of about 5 ps. No CKV edge is added, so R_v is unchanged.
- Residual: at 0.1 fs resolution the worst delay is 46 ps at tt, 73 ps at ss
  and 31 ps at ff, and runts of at most 14 % of vdd remain within about 0.1 fs
  of the boundary. The ss margin to the half period is 10 ps. This case stays
  open in ``signoff/pending`` until the master is given a whole CKV cycle.

DCO: frequency creep after a coarse step
----------------------------------------

An open plain-cell node started at vdd, and the PMOS switch clamped it at
every peak of the ring node, so the frequency crept by 0.2 to 0.3 % (11 to
20 MHz) for about 10 ns at tt after each coarse step. A long-channel keeper to
vss only shortened this to about 3 ns. An NMOS keeper across each plain-cell
capacitor, gated by the inverted bit, now holds the open node at the ring
node's mean level, and the frequency settles within about 1.5 ns at tt and ss.

DCO: coarse bank too small at ff
--------------------------------

With a 6.4 fF coarse LSB, f_low at ff was 4.67 GHz. The kit spreads wider than
the plan assumed: against tt the low end runs 0.61 times at ss and 1.67 times
at ff. The coarse LSB is now 16 fF, and f_low at ff is 3.83 GHz.

DCO bench: fine ratio read from unsettled nodes
-----------------------------------------------

fine_ratio first read 14 % off at tt and 28 % off at ss, because the first span
point was taken 0.3 ns after a large code jump. Every run now gives its first
segment 1.5 ns to settle, and the error reads 1 to 4 %.

DCO and clocking benches: operating point
-----------------------------------------

With floating switch nodes and dynamic flop nodes, the DC solution is set by
leakage alone and printed singular-matrix warnings during gmin stepping. The
benches start from a known state (uic), with every bank on and the enable low.

TDC: chain too fast for the fast corner
---------------------------------------

With 20 nm inverters the step was 4.3 ps at tt, so the chain could not cover
275 ps at ff. The chain inverters are now 32 nm long, giving 8.3 ps at tt,
11.2 ps at ss and 6.4 ps at ff. A 44 nm length gave 14.5 ps at ss, too close
to the 15 ps limit.

TDC: rising and falling data sampled at different times
-------------------------------------------------------

With minimum-size TSPC flops a falling tap was sampled 10.9 ps after FREF and a
rising one 5.1 ps before it, more than one step apart, so the code was not
monotonic. The first-stage PMOS pair was widened to 6 fins and the evaluate
stack to 3 and 2 fins.

TDC: a tap held at mid-rail
---------------------------

At ss one tap sampled inside its aperture sat at 0.25 to 0.34 V until FREF
fell, because the TSPC flop does not regenerate. The decoder tolerates one
bubble at the edge position, and the TDC bench reports such taps as
mid_rail_taps.

Logic: medium and fine words moved the wrong way
------------------------------------------------

The filter added the gain times the phase error to the code, but a higher code
is a lower frequency, so Middle swung between rails at FCW 16. The filter now
subtracts.

Logic: preset start step of 0.41 to 0.46 UI
-------------------------------------------

The alignment sample straddled the change of DCO words, so a 0.3 UI start
phase became a larger step. Alignment now happens one sample later, after a
preset and at the Middle-to-Small handover.

Logic: unreachable target not flagged, and a false lock after it
----------------------------------------------------------------

With a DCO that cannot reach FCW 24, the wrapped raw phase left the medium
average at mid-range, and Small's unwrapped phase settled on a whole-cycle
alias (21 times F_ref) and declared lock. A coarse word on its rail during
Large, or a medium word on its rail during the averages, now flags a
calibration failure, the monitor starts on it, and lock is never declared
while calibration has failed.

Logic: Large stopped far off on the ff model
--------------------------------------------

At FCW 16, 20.5 and 24 on the ff scaling of the model, Large stopped on a zero
step up to 1.6 bands off, because the design band is larger than the true one,
and Middle then railed. Large now steps at least one band while the scaled
error is a quarter band or more.

Logic: d_cosim ports wider than 32 bits
---------------------------------------

The d_cosim shim reaches each port bit through a 32-bit shift, so a 64-bit
input port was garbled. The wrapper splits its inputs and outputs into ports
of at most 32 bits, and the cosim check compares every sampled output with an
Icarus run of the same wrapper.

DCO: medium carry of 2 to 3 LSB
-------------------------------

With medium bits 0 to 2 as divider cells and bits 3 to 6 as plain cells, the
63-to-64 step read 2.2 to 2.5 LSB, and 3.2 to 3.4 LSB with doubled wire loads.
Each plain cell carries a fixed load that does not scale with its weight (its
switch-node wire and its keeper's drain), so bits 3 to 5 together lose two
such loads more than bit 6. Every medium bit is now built from the divider cell
of the fine bank, one to four cells of 6.4 fF for the upper bits, and the carry
reads 0.81 to 1.00 LSB. The attempts are in doc/attempts/medium_carry.rst.

TDC: DNL of 0.57 LSB under mismatch
-----------------------------------

The chain's rising stages took 9.47 ps and its falling stages 7.09 ps, and the
flops needed falling data 2.8 ps earlier than rising data. The two errors
added, so the intervals alternated between 6.8 and 9.9 ps at tt and the worst
of 8 mismatch seeds read 0.57 LSB. The chain inverter is now 2 n-fins and
4 p-fins at 40 nm, and the flop's data and evaluate devices were resized, so
the stages take 8.82 and 8.29 ps and the flops sample within 0.4 ps of each
other. The worst seed at tt reads 0.364 LSB. The attempts are in
doc/attempts/tdc_dnl.rst.

Loop deck: time step too small
------------------------------

With a 5 ps maximum step the whole-transistor deck stopped with 'timestep too
small' at 6.8 ns in one run and at 2.0 to 2.8 ns in variants, with the cause
unrecorded or at ref_in. Damping the trapezoidal rule (xmu) made it fail
earlier. The deck runs at a 3 ps maximum step, which completed the 129 ns run.

Loop deck: preset frequency 2.3 MHz off
---------------------------------------

The DCO bench fits the preset words with a replica load on CKV and its own
time step. In the loop deck the same words ran 2.3 MHz slow, which the
proportional path holds as a standing phase error of about 0.12 UI and the
slow integral path does not remove within 32 cycles. The last eight cycles
read 0.128 UI. The loop bench now measures the preset words once in the loop
deck itself, with the logic replaced by the held words, and loads the
fractional fine word that puts the DCO on target as the integrator.

Cosim: logic outputs 1 ns late
------------------------------

d_cosim delays its outputs by 1 ns unless its model sets a delay, so the DCO
words reached the DCO 1 ns after CKR. The loop deck now sets 100 ps, a flop's
clock-to-output and its wire, and the monitor bench sets 10 ps.

TDC mismatch bench: no flip found at ss
---------------------------------------

At ss the bench's own data drivers lag its FREF driver by about 37 ps, so the
nominal sweep of +-30 ps around the data edge never crossed the flops' flip
point and the bench stopped. The sweep now spans +-60 ps, with a longer cycle
so that the points do not overlap.

Logic: bank test run before the calibrated gain
-----------------------------------------------

The first bank test started before calibration had written the fine gain, so
its nominal step came from a gain of zero and all 13 bits were flagged on a
healthy DCO. Calibration now ends at the handover step, the bank test follows
it, and a resume step hands the words back to Small.

Logic: re-acquisition kept the calibration word
-----------------------------------------------

A retry after a calibration that ended on a rail skipped the handover step,
which is where FCW is restored. At ss the loop then sat 16 MHz off target, at
FCW - 8/128, while it read zero phase. Re-acquisition now restores FCW itself.

Logic: drift still moving during re-acquisition
-----------------------------------------------

In the logic bench's drift case on an early table, Large measured the band
part way through the ramp and stayed on it. Middle railed, calibration failed,
and Small held a false lock at FCW - 1 with the fine word mid-range, so the
loop never recovered. A calibration that ends on a rail, or a fine word that
rails before lock, now sends the loop back to Large.

Logic bench: status read before the synchroniser
------------------------------------------------

The bench read STATUS as soon as locked rose, before the two-flop synchroniser
into FREF had passed it, and saw an unlocked loop. It now waits 10 reference
cycles before reading.

Logic bench: K_M compared with the wrong slope
----------------------------------------------

K_M was first compared with an 8-code average of the table around the final
medium word, which read 7.3 % off at ss, FCW 20.5, because the medium bits are
not exactly binary (bit 0 is about 9 % heavier). The bench now compares with
the table's slope over the calibration's own span.

Model: straight-line period law
-------------------------------

The coarse step per LSB rises from 4.5 to 5.9 ps across the bank at tt, so
T = T0 + k C left large residuals and a quadratic law still left 1.0 ps rms.
The model now uses T = t0 + X (1 - law t0 / T), which describes a bank
capacitor behind its switch loading the ring less when the edges are fast.

Model: bank bits fitted from code 0
-----------------------------------

Each medium bit was first measured from code 0, and the model's 63-to-64 carry
came out at 1.3 to 1.7 LSB against 0.9 LSB on the DCO bench, because the law
does not follow the local curvature. The medium and fine bits are now
measured around mid-code, with bit 6 read from the 64-to-63 carry.

Model bench: preset anchored on the idle word
---------------------------------------------

The bank words leave reset for the idle 64/64 before the preset arrives, and
the model DCO takes new words only at a CKV rise, so a preset start anchored
on the first word change measured from the wrong cycle. The bench now anchors
on the first change to the preset words themselves and waits one CKV rise.

Models: simulator differences
-----------------------------

The models run in Verilator and Icarus, which differ in a few places. Icarus
aborts on a case statement with a string key, does not read "\r" in a string
literal, and reported a known all-ones concatenation as unknown through
$isunknown. Verilator's $sscanf returns -1 when a line has fewer numbers than
the format. The models use if/else chains, numeric byte codes, a reduction
XOR compared with 1'bx, and split each table line into words.

Retimer: replica delay in front of the TSPC flop
------------------------------------------------

Clocking the old TSPC first flop through the replica of the TDC's CKV input
path and two more stages raised the worst CKV-fall-to-CKR delay over the FREF
sweep to 57 ps at tt and 86 ps at ss, past the 83 ps half period at 6 GHz,
because the flop's middle level had less time to resolve before the master
closed at the CKV fall. The first flop is now a static latch that regenerates
from the delayed rise, fed by FREF directly, and the worst delay reads 26, 60
and 20 ps at tt, ss and ff. A weak one-fin input inverter had added about
15 ps of setup and was removed.

Retimer: boundary 7 ps early after the delay alone
--------------------------------------------------

With the replica delay alone the retimer's boundary still lay 7 ps ahead of
the TDC's at tt. It was centred by loading the tap-1 copy the way tap 1 is
loaded, making the latch's clock complement a chain-like stage, and widening
the pass gate.

TDC and clocking benches: start-up and sweep grid
-------------------------------------------------

With doubled wire loads at tt the first boundary sweep read a FREF rise at
t = 0 from the uic start and failed with no CKV rise, so FREF rises before the
settle time are now dropped. Once the retimer's boundary moved, it fell in the
wrap of the clocking bench's six-point grid and no boundary was found, so the
grid now has a seventh point at a whole period. The clocking bench deletes its
data files before each run, so a failed wrdata can never be read stale.

Loop bench: alignment read one cycle early
------------------------------------------

The logic shows the preset phase on two samples, the one across the word
change and then the alignment. Taking the first as cycle 0 put the two-cycle
latency one cycle off. Cycle 0 is now the second sample, and the bench checks
that the first correction reaches the DCO three FREF rises later.

Loop bench: model compared from the transistors' integrator
-----------------------------------------------------------

The fitted DCO model sits 0.5 to 0.7 % off the loop deck at the lock point, so
from the transistors' integrator the model ramped 0.17 UI a cycle and the
trajectory difference read 311 %. The model run now starts from the same
coarse and medium words, T_V, fine gain and 0.3 UI step, with its integrator
solved on the fitted table.

Loop bench: too few judged cycles at ff
---------------------------------------

With 15 simulated cycles only 9 were judged at ff, because the alignment came
one FREF later than at ss. The ten-cycle runs now simulate 17 reference
cycles.

Sign-off run: logic figures and the monitor wrapper after the split
-------------------------------------------------------------------

The first clean-clone sign-off run after the logic split read no figure from
the logic bench, because its script printed them with a bench prefix
(logic.failures) where the sign-off reads bare names, so the planted watchdog
fault could not be judged either. The monitor bench failed to build its
cosim model, because it compiled notoru_monitor.sv alone and the bank test
now shares notoru_divider. The script prints bare names, the monitor bench
compiles both files, and its wrapper ties the bank-test ports.

Retimer: master stuck near its trip point at 6.4 GHz
----------------------------------------------------

With the FREF sweep moved to 6.4 GHz, the worst CKV-fall-to-CKR delay at ss
with doubled wire loads read 92 ps, and 132 ps once FREF reached the latch
through its replica delay, against the 78 ps half period. The master closed
with m near its trip point while q1 was still resolving. Its feedback node mf
still held the old level and pulled m back on the hold, and mb also drove the
slave's node, so the master stayed metastable until the next CKV rise reopened
it. The master now takes q1 and holds through clocked inverters whose data
devices sit next to m, the slave is a clocked inverter on mb, and a local
clock closes the master one stage after ckvd. A master clocked on ck1 (94 ps),
a master driven from both q1 and lb (88 to 94 ps) and larger master devices
(86 to 91 ps) did no better. The worst delay now reads 87 ps at ss with
doubled wire loads, still 9 ps past the half period, because the first latch
takes most of the time from the ck1 rise to resolve.

Counter: sample against the next ripple
---------------------------------------

The bench now takes the slowest and fastest ripple over every CKV cycle and
places the sample edge at the extremes of the swept CKR delay. At ss, 6.4 GHz
with doubled wire loads the hold margin read -3 ps, because the sample clock
trailed CKR through a 1-fin and a 2-fin inverter into twelve 2-fin gates, and
bit 0 moved 26 ps after the CKV rise. The CKR buffer is now 2 and 4 fins and a
delay pair sits in front of the bit 0 clock, and the margins read 25 ps setup
and 15 ps hold in that case.

DCO bench: band edges read before the open nodes settled
--------------------------------------------------------

The dco bench read the least band overlap as 102 % at tt and 99 % at ss, and
the medium range as 2.02 and 1.99 coarse steps, with coarse steps of 23 and
178 MHz around the major carry at tt. Each band window began 0.15 ns after its
code change, but a switch that turns off leaves its node to settle through the
keeper, and the first period after the 31-to-32 carry at tt read 238.2 ps
against 242.8 ps settled. A band code that turns a switch off now waits
0.45 ns (0.15 ns when it only turns switches on), and every band window holds
at least 2.2 periods of the period expected from the scan. At wire_scale 1 the
bench now reads 178 % and 2.78 steps at tt and 154 % and 2.54 steps at ss,
against 178 % and 2.78 and 153 % and 2.53 from runs whose bands all settled
for 1.2 ns, and the steps around the carry read 105 and 96 MHz.

DCO bench: over its time budget at ff
-------------------------------------

At ff the bench took 205 s in the last sign-off run and 253 s here, against
3 minutes. The 2.35 ps step stopped the scan, bands and spans decks within
their first 4 ns ("timestep too small" at xdco.c0b), so each was rerun at
1.5 ps. Raising itl4, gmin, rshunt and abstol, lowering xmu, and KLU did not
remove the stop. The step now scales to 2.03 ps at ff, which ran every deck
there and at the ff crossings, the scan windows shrink with the top of the
range, and the band windows follow the expected period. The bench takes 160
to 178 s at ff, 91 to 125 s at tt and 84 to 117 s at ss here, at a load
average of about 5.

DCO bench: carries at the longer step
-------------------------------------

At tt with capacitors -10 % the spans deck at 2.5 ps read a fine carry of
1.62 LSB, and its two visits of fine code 63 differed by 1.7 LSB. The same
codes at 1.5 ps read 1.08 LSB. The spans deck now runs at 1.5 ps at every
corner.

Monitor bench: 4 ps step stopped at ss and ff
---------------------------------------------

To shorten the monitor bench, its maximum step was raised from 3 to 4 ps once
CKV came from a sine. The bench ran at tt, but ngspice stopped with 'timestep
too small' at ss (33.1 ns, at a CKR corner) and at ff (1.28 ns), and a 6 ps
step stopped at tt during start-up. The bench failed on each, as it should.
The step is back at 3 ps, and the time was cut with the sine source and a
24-cycle window instead (monitor bench time, attempts 2 and 3).

TDC: pulsed latches never written
---------------------------------

The first pulsed-latch TDC at tt (tdc bench, one FREF rise) captured a code that
no instant of the chain explained in 20 taps. Every latch kept its start-up
bit. The pulse from a nand and nor with a two-stage line reached only 0.38 V on
p and 0.35 V on pb before it closed, because the p line was one stage long and
the series devices of the nor could not lift 48 clock gates in that time. The
fix kept is a longer line for each pulse, an inverter driver after each gate,
and drivers of 32 and 48 fins.

TDC: latch input overpowered by its keeper
------------------------------------------

With full pulses the latches still took 35 ps to move t by 0.35 V, and most
resolved back to their old bit. A one-fin keeper at minimum length carries
about as much current as the stacked input, and a keeper at 200 nm left t near
mid-rail for tens of ps after the close. The input stacks are now 5 + 5 fins
(pMOS) and 3 + 3 fins (nMOS) against a one-fin keeper at 40 nm, and t follows
its chain node within about 12 ps at tt.

TDC: bubble from p and pb closing apart
---------------------------------------

With pb closing 8 ps after p at tt, the tdc bench found one captured bit
(sample_mismatch 1) that no single instant explained. While only the pMOS stack
is open it keeps writing, so taps whose chain node falls are sampled later than
taps whose node rises. The pb line was shortened so that both pulses close
within about 1.3 ps of each other at tt, ss and ff.

TDC: rising and falling data apart with doubled wire loads
----------------------------------------------------------

A fine sweep of the nominal latches at tt (16 points, 0.2 to 0.4 ps apart)
put the flips of rising and falling data 0.7 ps apart with single wire loads
and 2.3 ps apart with doubled ones. In the mismatch bench's coarser nominal
sweep, doubling only the routes of p and pb moved the offset by about 2 ps, and
neither stronger p and pb drivers nor equal clock-gate loads on the two removed
the shift. The pb line's devices were lengthened from 60 to 63 nm, which places
the offsets about equally on either side of zero. The nominal sweep of the
mismatch bench at tt then reads the two polarities 0.0 ps apart with doubled
wire loads.

TDC mismatch bench: flips quantised by regeneration
---------------------------------------------------

Read 110 ps after the FREF rise, every latch had already regenerated to a
rail, so the flip point fell in the middle of the two sweep points around it
and carried up to half the 0.9 ps sweep spacing as error. The bench now reads
each output 5 ps after the pulse falls below 10 % of vdd, while it still shows
how far the latch was from its balance, and checks the interpolated flip
against the settled outputs 50 ps later. On a 0.2 ps sweep the early and the
settled flips agree within 0.15 ps.

TDC benches: FREF pulse at start-up
-----------------------------------

With the smaller reference buffer the uic start let fref rise briefly at
t = 0 while the buffer's nodes settled, and a sweep counted 17 FREF rises
where it drove 16. The benches now start the buffer at rest.

TDC bench: CKR still high at the next FREF rise
-----------------------------------------------

At ss with doubled wire loads the retimer sweep failed with CKR still high at
the next FREF rise, because the copy of the pb line delays FREF into the
retimer's latch by 40 to 70 ps. FREF now rises every 5 CKV periods in the sweep.

TDC bench: two taps crossing together at ff
-------------------------------------------

At ff, with the step 6.88 ps, 37 taps span almost exactly one and a half CKV
periods, so taps 1 and 38 saw rising nodes cross within 0.01 ps of each other
just at the sampling instant, and the two latches resolved to opposite bits.
The bench demanded one instant that explains every bit exactly and counted
this as a mismatch (sample_mismatch 1). A tap whose node crosses within a tenth
of a step of the instant may now show either bit, which still catches any bit
a whole step out of place.

Retimer: CKR late at ss with doubled wire loads
-----------------------------------------------

The clocking bench read the worst CKV-fall-to-CKR delay as 90.3 ps at ss with
doubled wire loads, against the 78 ps half period at 6.4 GHz. The latch's input
pass stays on until ck1b falls, close to the CKV fall at that corner, and its
one-fin loop then resolved slowly against the wire loads, after which the
master and four more stages still had to follow. The latch loop and the master
were widened, the master now takes lb and the slave takes m, which removes two
stages from the late path. The bench then read 68.0 ps at ss with doubled wires
(attempts in the notes on the CKR delay at ss with doubled wire loads).

Clocking bench: counter run stopped at ff
-----------------------------------------

With a wider latch loop (q1 inverter at 4 fins) the 6.4 GHz counter run at ff
with single wire loads stopped with 'timestep too small' at 762 ps, with
singular-matrix warnings at N17, a gate-load device whose drain and source
were tied to vdd. Another sizing stopped the 6.0 GHz run the same way at
807 ps. N17 and N18 are now a whole inverter with its own wire load, as the
tap 2 delay stage is in the TDC, and the q1 inverter stays at 4 fins with a
2-fin hold pass. Every clocking run at tt, ss and ff with both wire loads then
completed. The 4-fin sizing with 3-fin hold pass still stopped at 762 ps with
the whole inverter, so it was not kept.

TDC: p and pb skewed by mismatch in their own delay lines
---------------------------------------------------------

The two closing edges came from separate delay lines of one-fin devices, and
the mismatch bench drew no offsets for the pulse generator, so their skew never
reached the DNL. With the bench's own offset rule over 20 seeds at tt, the skew
had a sigma of 1.31 ps, and the worst draw moved the flips of falling data
against rising data by 3.96 ps and put the DNL at 0.887 LSB. p now takes the
pb line at b4, through a 7-fin inverter, a 14-fin nand pull-up and a 72-fin
driver, so only stages after b4 can skew the two edges. x loads b4, so the
nor's series pMOS on b4 was narrowed from 12 to 8 fins, which keeps the pb
closing edge within 0.9 ps of its former time at every corner (pulse timing
deck, tt, ss and ff with single and doubled wire loads). The mismatch bench
now draws an offset for every device of the pulse generator in every seed.
With those offsets, seed 41 moves the skew at tt with doubled wire loads from
0.96 to 1.82 ps.

TDC mismatch bench: delay line not reset between sweep points
-------------------------------------------------------------

With p taken from the pb line, p opens only after b4 has fallen again from the
previous FREF rise. At ss with doubled wire loads, a 360 ps sweep point left
fref low for about 60 ps, so on alternate points p opened 54 ps after the rise
instead of 37 ps, and the nominal flips of falling and rising data came out
10 ps apart. A sweep point now lasts 420 ps, and the two came out 1.6 ps
apart.

TDC mismatch bench: early reads crossing level twice
----------------------------------------------------

At tt, seed 41, one latch read 0.34 V and 0.37 V at two neighbouring sweep
points 5 ps after the pulse closed (level 0.35 V), and the bench stopped with
"output changes side 3 times". The settled reads changed side once. The flip
is now taken at the crossing of the early reads nearest the settled change,
still within one sweep point of it.

TDC bench: boundary judged on the midpoint of a wide bracket
------------------------------------------------------------

The TDC's boundary came from one FREF rise, which places the sampling instant
only between two tap crossings, and boundary_alignment was judged on the
midpoint. At ff with doubled wire loads the bracket was 7.5 ps against a
7.65 ps step. The bench now adds three FREF rises, each two CKV periods after
the last and shifted by a quarter, half and three quarters of the first
bracket, and intersects the brackets. The difference is now taken at whichever
end of the two brackets lies farther from zero. The widest bracket is 2.7 ps
(ss, 11.8 ps step).

TDC mismatch bench: seed 41 with doubled wire loads
---------------------------------------------------

With the pulse generator's offsets, seed 41 moves the skew of pb behind p from
0.96 to 1.82 ps at tt and from 1.79 to 2.98 ps at ss, both with doubled wire
loads. At tt the settled output of tap 44 changed side three times over three
sweep points 1.2 ps apart, and at ss one latch did not flip within the sweep,
so both runs stopped at seed 41. A pulse timing run with each group's offsets
alone puts 1.0 ps of the 1.2 ps at ss in the p branch (x, the nand and the p
driver) and 0.3 ps in the nor and pb driver. The nominal skew is also largest
at ss with doubled wire loads. This is not fixed yet. Wider x and nand
devices, with the nor's pMOS on b4 narrowed again to keep the b4 load, and a
nominal skew centred over the corners are the next steps.

TDC mismatch bench: seed 41 outside the fine sweep at ss
--------------------------------------------------------

At ss with single wire loads one latch of seed 41 did not flip within the
±6 ps fine sweep, and the bench stopped without a figure. A seed whose sweep
fails now gets one sweep of twice the span at the same spacing, and seed 41
then read 0.313 LSB at ss (worst of the 8 seeds 0.390 LSB, mismatch bench run
outside CI). At tt with doubled wire loads the wider sweep does not help,
because tap 44's settled output still changes side three times, and in the
sign-off run the bench gives no value there. The ff case with doubled wire
loads reads 0.541 LSB. Both stay in ``signoff/pending``.

Retimer: FREF replica loaded unlike the TDC's line
--------------------------------------------------

Once p was taken from the pb delay line, the TDC's node b4 drove the nor and
the new stage x (19 nMOS and 10 pMOS fins of gate), but the retimer's copy of
that line still carried the nor's old load on b4 (12 and 12 fins). The copy
then no longer delayed FREF exactly as the TDC's line does. Its gate load now
matches. At ss with doubled wire loads the boundary difference moved from
-0.37 to -0.48 tap, still within one tap (tdc bench runs outside CI, and the
clean-clone sign-off run of revision 71dacfc).

Lock plot: script behind the loop bench
---------------------------------------

``make plots`` stopped on a loop-bench function that had been removed when
the loop measurements moved to their own module, so the lock plot had not
been redrawn since the TSPC samplers. The plot now reads the loop bench's
whole-transistor run record at tt through the same measurement as the bench,
and was redrawn from the clean-clone sign-off run of revision 71dacfc.

ISF: phase steps against an extrapolated edge train
---------------------------------------------------

The first ISF runs at tt took each kick's phase step from the edges after it
against the edge train fitted before it, over kicks two cycles apart. The open
switch nodes still drift for nanoseconds after the code change, and each
crossing train (n1, n2, n3 and CKV, both directions) drifted at its own rate,
35 to 65 fs a cycle in the first nanoseconds. Steps of about 0.26 ps moved by
0.1 to 0.2 ps between trend models, and kicks of one sign at even spacing
added up to a change of period that the fit could not tell from Gamma_dc. The
bench now runs the same deck without the kick sources as a reference and reads
each edge's delay against it, so the drift cancels. The settled delays then
agree within 13 fs at tt (isf runs outside CI at tt).

ISF: kick schedule
------------------

Kicks 2 1/24 cycles apart on n1, n2 and n3 in turn put the three nodes on
the same 8 phases, because the nodes lie about a third of a cycle apart. A
step of 1.625 cycles spreads them over 24 phases. The linearity repeats first
ran after the whole schedule, about 40 cycles after their originals, and the
error of the table's period put them 0.27 rad away, which read as a ratio of
1.16. They now follow their originals by two cycles and read 0.996 to 1.009
at the three corners. A first kick 0.2 ns after the code change read Gamma
about 30 % off its neighbours, so the kicks start 0.6 ns after it. At ff an
edge crossed 0.8 ps before the next kick's centre, inside its pulse, and
carried that kick's delay into the settled window (largest deviation 214 fs,
model bench run at ff outside CI). The window now ends 0.05 cycle before the
next kick, and the largest deviation is 7 to 8 fs at every corner.

Ring device noise: contributions and the foot
---------------------------------------------

ngspice keeps each device's own noise contribution only when the noise
command is given its last argument (points per summary). Without it the
wrdata of the contributions failed with "no such vector" while the deck still
reached its closing echo, so the bench now also fails on any error line in the
noise log. The foot was first charged to n1 with its whole drain-current
noise, which made it 60 % of the white part at tt. Its noise now reaches n1
through the share of N1n at each bias point, about 2 % of its noise power at
tt (isf runs outside CI at tt).

TDC pulse generator: delay line not reset with a wide b4 stage
--------------------------------------------------------------

With b4 driven by an 8-fin pMOS and the reset devices left as they were, the
nominal sweep of the mismatch bench at ss with doubled wire loads opened p 41
and 43 ps after FREF on alternate points instead of 37 ps, and the falling and
rising flips came out 4.7 ps apart. The wide stage loads b3, which reset
through a 1-fin pMOS at 63 nm. That pMOS is now 2 fins at 20 nm, and the
devices that reset b4 and x have 3 fins. p then opened 36.6 ps after FREF on
every point (pulse-only runs outside CI).

TDC mismatch bench: early read on a latch that trips away from half supply
--------------------------------------------------------------------------

With attempt 12 of the pulse generator, the bench stopped at seed 11 at tt
and at seed 79 at ss, both with doubled wire loads. The flip is interpolated
on the outputs read 5 ps after the pulse closes, against half supply, and must
lie within one sweep point of the settled change. Tap 4 of seed 11 read 0.349
and 0.345 V at two neighbouring points and settled high from both, and tap 9
of seed 79 read 0.30 V and settled high, so the regenerating loop of those
latches trips below half supply and the early read does not tell their
decision. Taking those three latches from the settled change alone gives
0.257 and 0.335 LSB for the two seeds (recomputed from the stored waveforms,
not a bench run). This is not fixed yet. It needs either a read level for
each latch or the settled change for latches whose early read disagrees, and
both change the check on the flip read.

TDC bench: shorter runs that lost resolution or stopped
-------------------------------------------------------

Shifting the three extra FREF rises by quarters of a step, so that one run
could give both the step and the sampling instant, widened the TDC's bracket
from 2.3 to 4.1 ps at ss with doubled wire loads. With several CKV edges in
the chain, one rise already places the instant to well under a step. Running
the 2.5 ns hold window at a 5 ps step instead stopped at ff with "timestep
too small" 92 ps into the run, and at 3 and 4 ps 2.77 ns into it, after
singular-matrix warnings on gate-load devices of the retimer. Both were
dropped, and the long run is again one run at the 2 ps step (tdc bench runs
outside CI).

Logic: dead coarse bit at ss left the bank test waiting
-------------------------------------------------------

With coarse bit 3 dead, at ss and FCW 20.5, Large ended on band 15, which
then ran as band 7 at 6.18 GHz, 1.05 GHz above the target, and the medium bank
could not close the gap. In Middle the raw phase wrapped every few cycles, so
the medium word swung between its rails and put the DCO at 6.76 GHz.
Calibration failed, the loop re-acquired the same band again and again, and
the bank test, which only followed a good calibration, never started (logic
bench run outside CI, ss table). A requested bank test now runs after the
first calibration whether it failed or not, with the design gain after a
failure, and the loop re-acquires after it. A medium word that reaches a rail
in Middle stays there until the gear ends.

Logic: bank test above 6.4 GHz with a dead coarse bit at ff
-----------------------------------------------------------

At ff the base for coarse bit 5 (every bank on but bit 5) runs at 6.39 GHz on
a healthy DCO. With bit 3 dead as well it ran at 7.7 GHz for a whole window
(logic bench run outside CI, ff table). A flagged coarse bit now ends the
coarse steps, and the medium bits follow, so BANK_FAILURES names the lowest
dead coarse bit and the ones above it are not stepped.

Logic: dead medium bit at ff flags every medium bit
---------------------------------------------------

At ff the dead medium bit 2 lies inside the span of the two calibration
averages (medium 63 to 66), where it turns the medium characteristic into a
step of five LSBs. The calibrated K_M came out 2.3 times too large (fine gain
6384 against 14448 on the healthy DCO), so every medium bit and coarse bit 0
read under half their nominal steps (logic bench run outside CI, ff table).
This is not fixed. The dead medium case runs on the tt and ss tables only,
and the item stays in ``signoff/pending``.

Logic: Large window above 6.4 GHz with a dead coarse bit at ss
--------------------------------------------------------------

With the period-law step, the search at ss with coarse bit 3 dead stepped
from band 19 to band 12, which runs as band 4 at 7.6 GHz, for one window
before the overspeed guard stepped back. A dead coarse bit makes the bank
non-monotonic, so no step size avoids such a window, and the guard acts only
after a counted window. The dead-bit cases of the logic bench now hold the
bank test itself below 6.4 GHz, as the healthy case does for the whole run.

Logic bench: drift removed under a locked loop
----------------------------------------------

The new loss-of-lock case follows the drift case, which cleared its drift of
8 % at its end while the loop was locked to the drifted DCO. The DCO jumped
above 6.4 GHz for a few cycles before the next case reset the loop (logic
bench run outside CI, tt table). The drift now stays until the next case
resets the loop.

TDC mismatch bench: early reads of latches that balance off half supply
------------------------------------------------------------------------

With the widened pulse generator the tdc_mismatch bench stopped at tt (seed
11, tap 4) and ss (seed 79, tap 9) with doubled wire loads, because the early
read of a latch, taken against half supply, crossed more than one sweep point
away from its settled change. Those latches balance near 0.30 to 0.345 V, so
the early read is the wrong witness for them. The bench now takes such a
latch at the middle of its settled change and counts it (settled_flips). The
worst seed then read 0.466 LSB at tt and 0.381 LSB at ss (runs outside CI).

Power bench: blocks on split supplies left vss floating
-------------------------------------------------------

The first whole-IP power run at tt put each block of notoru_top on its own
supply but kept the instances' vss node, which nothing tied to ground inside
the deck. Every node sat near 0.65 V and neither the ring nor the reference
buffer switched. The bench now ties vss to ground when it splits the supplies,
and its split test fails on an instance that does not take vdd and vss first
(power bench runs outside CI).

Power bench: logic activity propagated from the RTL
---------------------------------------------------

Ports and named registers annotated from a locked RTL run, with OpenSTA
propagating the rest, gave single gates in the adder chains about 10^11
transitions a second, and the logic read 17 mW on the synthesised netlist.
The propagation adds the densities of a gate's inputs, so it grows without
bound through long arithmetic. The activity now comes from a gate-level run of
the netlist itself, every net annotated (power bench runs outside CI).

Power bench: gate-level shadow left the RTL
-------------------------------------------

The power bench runs the flow's netlist beside the RTL on the RTL's inputs,
and the outputs must match in every reference cycle. With the flop models'
outputs 10 ps after the clock, the netlist left the RTL at the first compared
cycle after reset and never locked. The RTL's flops take the other clocks'
model edges in the same instant, so a flop that moved 10 ps late was sampled
on the other side of a nearby edge. The flop models now move 1 fs after the
clock, and the synthesised netlist matched the RTL in all 2407 reference
cycles of the run at FCW 24 (power bench runs outside CI).

Logic: loop arithmetic far beyond one CKR cycle at the slow corner
------------------------------------------------------------------

The first run of the logic through the stock flow (the flow bench's steps,
run outside CI on the RTL of revision 89a447e) found the loop core far from
the 3.2 ns CKR cycle. Timed after synthesis at the slow corner with the 5 %
derate, 2003 endpoints missed setup, the worst by 10.1 ns. After placement and
the clock tree, 302 endpoints still missed, the worst by 9.08 ns, and the
bounded repair after the tree gained about 0.1 ns.

- Cause: the phase detector divides Δt_r by T_V in one combinational block,
  and the phase error then goes through the unwrap and the Small gear's
  product and integrator to the fine word, all within one CKR cycle. That
  path took 13.3 ns at the slow corner before placement. The Large gear's
  count products and the Middle gear's product hang on the same cycle.
- Fix: the division became a 7 by 16 product with a reciprocal of T_V that a
  small divider works out whenever T_V changes, and one pipeline register now
  separates the normaliser from the Middle and Small products, so the loop
  latency is three CKR cycles (doc/logic.rst, Loop path). The wide Large,
  start-up and monitor products moved onto sequential multipliers.

Logic: Large ended many bands from the target on a larger band step
--------------------------------------------------------------------

With every coarse weight of the ss table scaled by 1.25 in the logic bench,
the cold start at FCW 20.5 settled in 10.51 us and ran 1289 cycles above
6.4 GHz on the logic of revision 969fd11 (build/h_fix/old, outside CI).

- Cause: the period law aims at up to four times the linear step with
  alpha_L = 1/2, so a band step 2.3 to 2.5 times the design one overshoots,
  and the first sign change ended Large on one of two bands far apart.
- Fix: once the target is bracketed, the next band is interpolated between
  the bracketing bands, and Large ends only when they are neighbours. The
  step from the short first window aims at 3/8 of the way. Every scaled cold
  start (coarse weights times 0.80 and 1.25 at each corner) now settles within
  4.97 us with no cycle above 6.4 GHz (Large gear time, Bracket
  interpolation).

Logic: bank test bases above 6.4 GHz with coarse bit 5 dead
-----------------------------------------------------------

On the ff table with coarse bit 5 dead, the bank test of revision 969fd11 ran
129310 cycles above 6.4 GHz, on bases of 6.54 to 9.84 GHz (logic bench,
build/h_fix/old, outside CI).

- Cause: every bank on less one bit stays below 6.4 GHz only while every
  coarse bit switches, and the test now also runs after a failed calibration,
  where a dead bit is likely.
- Fix: a base is dropped for every bank on as soon as the phase detector's
  CKV count shows more than 6.4 GHz over two or four CKR cycles, and the bit
  is marked untested. With every bank on above 6 GHz no base is switched. A
  new register, BANK_UNTESTED, names the bits not measured. The test itself
  now runs 26 cycles above 6.4 GHz in that case, and an aborted base at most
  158 in the bench. The acquisitions around it still run above 6.4 GHz (a
  listed miss).

Logic: healthy base at 6.39 GHz aborted
---------------------------------------

The first cut of the abort used 52 CKV cycles over two CKR cycles. On the ff
table the healthy case then marked coarse bit 5 untested, because its base
runs at 6.39 GHz and a two-cycle count of 51.1 reads 52 on some cycles. The
threshold is now 53 over two cycles or 104 over four, which the 6.39 GHz base
never reaches.

Logic: Large after a bank test started on the test's last word
--------------------------------------------------------------

On the ss table with coarse bit 3 dead, the first Large window after the bank
test ran on band 63 instead of band 19, found before the test (logic of
revision 969fd11, build/h_fix/old, outside CI). Re-acquisition and handover
fire on the same cycle at the resume step, and re-acquisition wins without
loading the coarse word. It now loads the band found by the last search, and
the same case starts its first Large window after the test on that band.

Logic: reciprocal unit too slow at six bits a cycle
---------------------------------------------------

The first reciprocal unit worked out six quotient bits a cycle, so that a
preset T_V had its reciprocal before the first alignment. After placement, at
the slow corner with ideal clocks and the 5 % derate, its remainder path took
4.3 ns of the 3.2 ns cycle (flow steps on the RTL of revision 545f2bf, outside
CI).

- Cause: six compare-and-subtract stages of 12 bits in one cycle.
- Fix: two bits a cycle, and the reciprocal of the preset T_V worked out on
  FREF ahead of the start and loaded by a preset start.

Logic: lock detector in the normaliser's cycle
----------------------------------------------

The same run found the fine and medium words and the calibration's rail flag
missing setup by 0.8 to 1.0 ns, although the products had their own cycle.

- Cause: the lock detector took the phase before the pipeline register, so
  loss of lock, re-acquisition and the commands that follow it hung on the
  normaliser's path.
- Fix: the lock detector takes the pipelined phase and command, one cycle
  later, and a re-acquisition cancels the command in flight.

Logic: stale preset reciprocal
------------------------------

A review of the revision found that a preset start could load the
reciprocal of an earlier PRESET_TV. With CONTROL written two reference
cycles after PRESET_TV at ff, FCW 16, the loop pulled its phase by 0.672 UI
instead of 0.3. With PRESET_TV equal to the reset T_V of 320 after an earlier
580, the reciprocal stayed wrong for the whole run and lock never came.

- Cause: the FREF copy needs eight reference cycles, and the loop's own unit
  recomputed only when T_V moved away from its reset value.
- Fix: run reaches the loop only once the preset reciprocal is ready, and the
  loop's unit works out a loaded value again. The logic bench has two preset
  cases with PRESET_TV written in the bus cycle before CONTROL, one after an
  earlier value of 580.

Logic: DCO enable and words never reset in two-state simulation
----------------------------------------------------------------

After the start was held for the preset reciprocal, the first cold start of
each logic-bench run raised dco_stopped, and the model bench saw one DCO
cycle above 6.4 GHz at 1.5 ns.

- Cause: the core's reset was low from time zero and never had a falling
  edge, so in Verilator the asynchronously reset enable and words kept their
  initial zeros until a CKR edge came, and without the enable none did.
- Fix: the enable is forced on and the words to every bank on while the
  core's reset is low, as the cosimulation wrapper already did for the loop
  deck.


Logic: setup still short after routing
--------------------------------------

The first whole flow run on the revised logic (clean-clone sign-off run of
revision e7569d6) closed hold but left 73 endpoints short of setup at the
slow corner after global routing and the stock repair, the worst by 0.288 ns.

- Cause: the sequencer's debug phase_error register saturates the phase in
  the same cycle as the normaliser, the phase error and the unwrap; the TDC
  decode fills the 1.2 ns CKR low phase; the Middle step filter sits in front
  of the phase pipeline register.
- Fix: the debug phase is selected from the phase pipeline registers and
  saturated after them, the step filter tests the signed step on each side,
  the TDC majority moved ahead of the fall capture with a prefix-OR edge
  search after it, and the Large decision's period law is registered. Each
  leaves the loop cycle-identical (the Verilator logic bench prints the same
  case lines at tt, ss and ff). The flow results with them are in the flow
  notes.

Logic: detailed routing does not converge in the sign-off run
--------------------------------------------------------------

In the same run the stock detailed router left 4,787 violations after its
first iteration and over 3,000 in the second, each iteration taking about ten
minutes at NUM_CORES = 2, and the flow bench would have held the whole CI past
its time.

- Cause: the router converges, but slowly. Run to the end outside CI on
  revision def3c40 it needed five iterations (5,115, 420, 270, 27 and 0
  violations) and 144 CPU minutes, 53 minutes at NUM_CORES = 4 on a busy
  machine, and the first two iterations cost 54 CPU minutes each. A run at
  CORE_UTILIZATION 30 and PLACE_DENSITY 0.50 beside it was no faster through
  its first iteration and was stopped there.
- Fix: Middle and Small now share one loop product, and on revision c388fce
  the whole flow bench closed in about an hour at NUM_CORES = 4, detailed
  routing in 96 CPU minutes. With every core given to the flow it closed in
  50 minutes, so the flow bench is back in the sign-off run (Flow time
  attempts).



Logic: gate-level run stopped on the routed netlist's tie cells
---------------------------------------------------------------

The gate-level runs of the flow bench stopped before simulating anything on
the routed netlist of revision c388fce, with "flop loop.calibration.cal_done
has no Q or QN connection".

- Cause: the flow's tie repair gives every flip-flop its own TIEHI cell,
  named after the flop, and ``flow/gate_wrapper.py`` took any cell with a
  flop-like name for a flop. The synthesised netlist has one shared tie cell,
  so runs on it passed. The logic bench also named combinational signals
  (large_decide and the Large decision's terms), which no flop holds.
- Fix: the wrapper takes only cells with a clock pin, and its test netlist
  carries a tie cell named after a flop. The logic bench names only
  registers. The routed netlist then passed the reset test and a cold start.

Drift recentring: phase lag of a fast ramp
------------------------------------------

The first recentring case ramped the period by 1.2 % over 7,000 reference
cycles and read 0.141 UI at tt. Most of it was the Small gear's own tracking
lag, because a type-II loop follows a ramp of r hertz a reference cycle with
a constant phase error of 2^11 r / F_ref UI, 0.07 UI there.
The ramp now takes 24,000 cycles, which is still far faster than a thermal
drift, and the lag is about 0.02 UI.

Drift recentring: medium steps that differ from 8 fine LSBs
-----------------------------------------------------------

Each recentring step moves the integrator by the designed 8 fine LSBs, while
the medium bank's step at that code is 4.6 to 8.9 fine LSBs on the model's
tables. At ss the step from medium 55 to 56 (5.3 fine LSBs) leaves a frequency
step that the proportional path answers with 0.130 UI of phase error, above
the case's 1/8 UI bound. Lock holds. No fix is kept, because the logic knows
only the bank's mean step, and the ss case is a listed miss.

Fine-word dither: spur figures from one start
---------------------------------------------

The first spur case ran each word and dither setting from one start, and the
same case gave lines up to 6 dB apart in the spur set and in the full set,
where the cases before it leave the models in another state. The loop settles
at a different point within a TDC step after each start, and the TDC's
quantisation pattern, which sets most of each line, moves with it. The spur
set now runs every word and setting from eight starts and prints the spread,
and the figures quote the highest line of the eight.

Flow: one thread under signoff
-------------------------------

Run by ``signoff sim``, the flow bench started the stock flow with
NUM_CORES = 1, so detailed routing would have taken about 100 minutes alone.

- Cause: signoff sets OMP_NUM_THREADS to 1 for every command, and nproc
  follows that variable. ``flow/run_flow.sh`` took NUM_CORES from nproc.
- Fix: the script clears OMP_NUM_THREADS and OMP_THREAD_LIMIT before it asks
  nproc, so the flow gets every core that the process may use.

Bank test: over 6.4 GHz with a dead medium bit at ff
----------------------------------------------------

With the bank test rebuilt on timed windows, the ff table's base for coarse
bit 5 (every other bit on) runs at 6.39 GHz with a healthy bank. A dead medium
bit raised it just above 6.4 GHz for about 65,000 cycles of the test, too
little for ckv_fast, which looks for 6.44 GHz and more, to see.

- Cause: the base sits within 0.2 % of the bound at ff, and a missing medium
  capacitance moves it by more than that.
- Fix: when a medium bit has been flagged and every bank on runs above 3 GHz,
  coarse bit 5 is not switched and reads untested.

TDC period: third-edge search on the half cycle
-----------------------------------------------

A version of the phase detector that marked the third-edge candidates inside
the decoder, between the CKR fall capture and the next rise, came to -268 ps
of slack on that path at the slow corner in OpenSTA on the mapped netlist.

- Cause: the marks added a level of logic to a path that has only the CKR
  high phase.
- Fix: the third-edge search runs in the following full cycle on the staged
  level history, and the half-cycle path keeps only the edge search.

Sequencer: enumeration in a conditional
---------------------------------------

Two intermediate revisions of the sequencer built in Verilator and Yosys but
not in Icarus, which rejected an enumerated value chosen by a conditional
operator. The logic bench's Icarus part and the reset test would have
failed. The selects were rewritten as if statements before the merge.

Logic size over its budget
--------------------------

The cuts that leave the loop cycle for cycle as it was took the flow's
synthesis from 19,093 to 12,524 cells, against the plan's 10,000. Most of what
is left is arithmetic that the loop needs on the cycle it needs it (Logic
size). The row stands in ``signoff/pending`` (logic-cells).

Gate-level run: a combinational name in the logic bench
-------------------------------------------------------

The flow bench on the merged logic stopped at its gate-level run, because the
wrapper found no flop for ``loop.cal_accumulate``. The new bank-test cases
watched the calibration averages through that command, which is
combinational and has no name in the routed netlist.

- Fix: the bench reads the Middle gear's settle and average steps from the
  sequencer's gear and step registers. The gate-level reset test and cold
  start then passed on the same routed netlist.

Cosimulation: a Verilator warning and an unknown R_v
----------------------------------------------------

After the cuts, ``tb/cosim/build_cosim.sh`` stopped on Verilator's
ALWCOMBORDER warning in the TDC period search, whose OR chain read its own
earlier bits inside one always_comb. With the warning off, the Icarus side
showed R_v unknown in the first sample after reset, since the upper counter's
CKR samples had lost their reset and the wrapper reads R_v in every cycle.

- Fix: the OR chain runs through a variable, and the upper counter's samples
  keep their reset (10 flip-flops). Both sides then agreed in every sample.

Planted watchdog fault on a changed watchdog
--------------------------------------------

The watchdog's counters were rewritten to wrap, and the planted patch that
swaps its idle counts no longer applied, so its fault run would have failed.
The patch now makes the same slip on the new comparison, and the logic bench's
dco_stop case fails with it at tt and ss.

Power bench: the corner of an outer make
----------------------------------------

``make bench-power CORNER=tt`` failed in the flow's synthesis with no Liberty
file, because a variable on make's command line reaches every sub-make through
MAKEFLAGS and overrode the flow's CORNER = WC. ``flow/run_flow.sh`` now
clears MAKEFLAGS before it calls the flow. The sign-off run was not affected,
because it passes the corner in the environment.

Power bench: flops without reset
--------------------------------

The power bench runs the synthesised netlist at gate level beside the model
bench, with its own behavioural model of each flop cell. Once registers lost
their reset they mapped to the kit's plain flops (DFFHQx4, and DFFLQx4 on the
CKR fall), which had no model there, and the bench stopped. Models for both
were added, and ``make bench-power`` then ran through.

CI: no CPU time from a subshell
-------------------------------

The clean-clone run of revision 6e48e2e printed ``ci cpu: 0.0 min`` after 45
minutes of benches. ``.ci/run`` called the times builtin inside a command
substitution, whose subshell has no children of its own. It now writes the
builtin's output to a file from its own shell and reads that, and a missing
figure fails the run.
