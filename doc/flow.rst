Logic through the stock flow
============================

notoru_ctrl and every module under it go through the kit's stock
OpenROAD-flow-scripts flow on asap7 by one script, ``flow/run_flow.sh WORK``.
The script runs the flow from the RTL to the routed and extracted design under
WORK, then times the result with one corner loaded at a time. The command bench
``benches/flow.py`` calls it, reads its reports and runs the routed netlist at
gate level with ``tb/run_gate.sh``. It also prints the cells and flip-flops
after synthesis (synth_cells and synth_flops, from the synthesis stat report,
whose total must match the synthesis netlist) and the flow's CPU time
(flow_cpu_seconds).

- ``flow/config.mk`` holds the flow settings. The RTL is read by Yosys's
  built-in slang frontend (SYNTH_HDL_FRONTEND = slang).
- Synthesis maps at the slow corner (CORNER = WC), and ABC maps for CKR's
  3.2 ns (ABC_CLOCK_PERIOD_IN_PS = 3200) rather than the first period in the
  SDC. Repair and the flow's own reports see both corners (CORNERS = slow
  fast, with the WC and BC NLDM Liberty lists), with 20 ps of hold and setup
  margin.
- The repair after the clock tree runs from ``flow/post_cts.tcl`` (set as
  POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1), because ckr_high can only be
  created once the tree is built. It reads the whole SDC and calls the flow's
  own repair_timing_helper. The stock repairs after global routing stay on,
  so slew, capacitance and hold are repaired on routed parasitics.
- ``flow/notoru_ctrl.sdc`` is the only constraint file. It is in ps and fF, and
  carries the 5 % derate (0.95 early, 1.05 late).
- ``flow/corner_timing.tcl`` loads one corner's Liberty, the routed database
  and its SPEF, reads the SDC and reports the worst setup and hold slack.

The flow writes only under WORK, so the results sit in fixed places for other
runs that need them.

.. list-table::
   :header-rows: 1

   * - File under WORK
     - Contents
   * - results/asap7/notoru_ctrl/base/6_final.v
     - Routed netlist, physical-only cells removed
   * - results/asap7/notoru_ctrl/base/6_final.spef
     - Parasitics extracted by OpenRCX from the routed design
   * - results/asap7/notoru_ctrl/base/6_final.odb
     - Routed database
   * - libs_slow.txt, libs_fast.txt, libs_typical.txt
     - Liberty files of each corner, one a line
   * - timing_slow.rpt, timing_fast.rpt
     - Sign-off timing, one corner loaded
   * - flow.log
     - The whole flow's output

No LVS is claimed, because the flow's ``make lvs`` fails as installed. No
flow output is committed.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Waveform
   * - fref
     - fref
     - 4.0 ns
     - 50 %
   * - ckr
     - ckr
     - 3.2 ns
     - high 2.0 ns, low 1.2 ns
   * - ckr_high
     - ckr
     - 3.2 ns
     - high 1.2 ns, low 2.0 ns
   * - q2
     - q2
     - 1.25 ns (800 MHz)
     - 50 %
   * - mon
     - mon
     - 2.5 ns (400 MHz, the bank test at 6.4 GHz)
     - 50 %

CKR constraint
--------------

The retimer makes each CKR edge from the first CKV edge after the matching
FREF edge, so every CKR edge lands between 0 and one CKV period after its
nominal place. A cycle is therefore 4 ns minus at most one CKV period, and so
is each phase (2 ns minus at most one period). The slowest CKV is the start-up
frequency at ss with every bank on, 1.37 GHz (dco bench f_low_ghz 1.366 at ss),
a period of 0.73 ns. That gives 3.27 ns cycles and 1.27 ns phases, and the
design review (V3) gives 3.23 ns and 1.23 ns. We time the logic
to 3.2 ns with 1.2 ns phases.

The RTL uses the two CKR edges as follows.

- The rise clocks every register of the loop core, the upper counter's sampled
  copies and the synchronisers on CKR. These paths get one whole cycle, 3.2 ns.
- The fall captures s and the TDC level history (s_capture and level in the
  phase detector), and nothing else. Their D pins come from the ports, s
  directly and t through the polarity and majority gates, so the paths into
  them start at the CKR rise (s, launched by the counter at its CKR pin) or
  after it (t), and get the high phase.
- The captured s and level feed the TDC edge search and the upper counter's
  choice, which end on the next rise. These paths get the low phase.
- No register path runs from a rise to a fall inside the logic.

A single waveform cannot make both phases 1.2 ns long at once, so the SDC puts
two clocks on the ckr port, ckr with a 1.2 ns low phase and ckr_high with a
1.2 ns high phase. Inputs s and t are given against both. Paths between the two
clocks are timed like the others and are never tighter than the worse of the
two waveforms.

Arrival of s and t
------------------

The arrival times are counted from the CKR rise at the port, worst over tt,
ss and ff with single and doubled wire loads, from the clean-clone sign-off
run of revision 71dacfc.

.. list-table::
   :header-rows: 1

   * - Input
     - Edge
     - Source figures
     - Value
     - Margin
     - Constraint
   * - s
     - latest
     - counter_s_valid_6p4g_ps 40.3 ps (clocking bench, ss, doubled wire loads)
     - 40.3 ps
     - 19.7 ps
     - 60 ps
   * - s
     - earliest
     - the counter launches s from the CKR edge
     - 0 ps
     - none
     - 0 ps
   * - t
     - latest
     - outputs at their rails from 0.3 ns after FREF (tdc bench hold window,
       hold_errors = 0), less retimer_fref_to_ckr_min_ps 113.9 ps (clocking
       bench, ff)
     - 186.1 ps
     - 53.9 ps
     - 240 ps
   * - t
     - earliest
     - next FREF rise (fref_to_sample_ps 31.1 ps at ff, taken as 0), less
       retimer_fref_to_ckr_max_ps 319.9 ps (ss, doubled wire loads, at
       6.4 GHz) and the rest of a 1.37 GHz period (575.7 ps)
     - -895.6 ps
     - 54.4 ps
     - -950 ps

Note that the TDC bench checks its outputs only up to 2.5 ns after the FREF
rise, while at ss start-up the CKR fall that captures them can come 2.87 ns
after it.

Crossings
---------

Every synchroniser's first stage has meta in its name (notoru_sync,
notoru_reset_sync, the watchdog's toggle_meta and the monitor's gray_meta).
Each exception ends there or on a named register, or starts on named
registers, and every other crossing is timed as if its clocks were related,
so a crossing without a synchroniser shows up in the reports.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Through
     - Exception
   * - fref
     - ckr, ckr_high
     - settings_sync (CONTROL and OPTIONS bits), request_sync
     - set_max_delay 3.2 ns -ignore_clock_latency, no hold check
   * - FCW, preset, gain and monitor registers, preset reciprocal
     - ckr, ckr_high
     - read by the core directly
     - set_max_delay 4.0 ns -ignore_clock_latency, no hold check
   * - ckr, ckr_high
     - fref
     - status_sync, acknowledge_sync, watchdog toggle
     - set_max_delay 4.0 ns -ignore_clock_latency, no hold check
   * - ckr, ckr_high
     - fref
     - word_staged into the held_ copies
     - set_max_delay 4.0 ns -ignore_clock_latency, no hold check
   * - mon
     - ckr, ckr_high
     - Gray count into gray_meta
     - set_max_delay 2.666 ns -ignore_clock_latency, no hold check
   * - q2
     - ckr, ckr_high
     - upper counter copies into sampled_wrap and sampled_half
     - set_max_delay 180 ps with clock latencies, no hold check
   * - rst_n, run, watchdog restart
     - ckr
     - reset_sync, and the reset of settings_sync, request_sync,
       acknowledge, word_ckr and acknowledge_sync
     - false path
   * - rst_n, run_ready, watchdog restart
     - ckr
     - word_staged, through the DCO word ports
     - false path
   * - loop_rst_n
     - ckr
     - set of the DCO words, the band and the CKR-domain DCO enable
     - false path
   * - CKR-domain reset
     - mon, q2
     - reset of the MON counters and the q2 upper counter
     - false path
   * - rst_n, run_ready, watchdog restart
     - dco_en and the DCO word ports
     - the forcing of the enable and words while the core is held
     - false path

OpenSTA has no -datapath_only, and -ignore_clock_latency is its equivalent.

The registers from FCW to MONITOR_BOUND and the preset reciprocal are read on
CKR without a synchroniser. The register block drops a write to them while run
is set, and the core leaves reset at least one FREF cycle and two CKR edges
after run is set, so their paths need only settle within one FREF period.
The preset reciprocal is the quotient register of the FREF division, which
shifts only during reset and in the eight FREF cycles after a reset or a
write of PRESET_TV, and run reaches the core only after them. Their exception starts on those registers
and ends on any CKR register.

The status words cross one at a time through a staging register and a
request and acknowledge handshake. A held_ copy takes word_staged at least two
FREF cycles after it was written, and word_staged does not move again until
the next request has passed request_sync, so the one FREF period of its bound
leaves a period to spare. The reset release at request_sync, the acknowledge,
word_ckr and acknowledge_sync is not timed, because their inputs hold the
reset value for at least two edges after it. The sources of the core's reset
(rst_n, run_ready and the watchdog's restart count) also reach word_staged
through the DCO word ports, which the reset forces to every bank on. Those
paths are not timed either. After a release of rst_n, word_staged takes a word
only once the request has passed request_sync, and an assertion of rst_n
resets the handshake before a staged word can be copied. A core reset while
rst_n is high (run written low, or a watchdog restart) can stage WORDS as a
mix of the old words and every bank on, and the next turn of WORDS replaces
it.

The upper counter's copies cross from q2 to CKR with no synchroniser. This is
by design: the sampled ripple bits choose the copy that was stable for two
CKV periods around the caught edge (312 ps at 6.4 GHz), and q2 moves up to
113.5 ps after its CKV edge (clocking bench counter_ripple_max_4g_ps, ss,
doubled wire loads). The copy must reach its sampling flop within 180 ps of q2.

The following releases have no synchroniser and are not timed:

- the release of loop_rst_n (rst_n, run_ready and the watchdog's restart, all
  on FREF) at the DCO-word registers, the band and the CKR-domain DCO enable,
  which reset on it directly because the DCO must run with every bank on
  before any CKR edge exists. On the release the enable stays on, and the
  words keep their reset value or take the idle or preset words on the next
  CKR edge, so a release in any CKR phase gives the same words within one
  edge.
- the release of the CKR-domain reset at the q2 upper counter and at the
  monitor's MON counters, whose counts are read only as differences over
  windows that start tens of cycles later.

While the core is held the DCO enable is forced on and the words to every
bank on, asynchronously, and the DCO takes them whenever they arrive, so those
paths to the ports are not timed either. The release of rst_n at the
loss-of-lock toggle and the watchdog's CKR toggle, both on CKR, stays timed.
Synchronisers in each domain, in place of these exceptions, are still to
come.

Note also that status_sync carries the two gear bits one at a time, so a read
of STATUS during a gear change can mix two values.

Gate-level runs
---------------

``tb/run_gate.sh NETLIST BUILD`` runs the routed netlist in Icarus with the
kit's cell models under ``$FLOW_HOME/platforms/asap7/verilog/stdcell``.

- The reset test (``tb/reset_test.sv``) must end with no unknown output.
- The logic bench (``tb/notoru_logic_bench.sv``, around the models of the
  typical table) runs its short set, whose first case is a cold start at FCW
  23 + 93/128. The run stops once that case has printed its result.

The cell models have no delays here, so a run-time copy gives every flop
10 ps from clock to output, to avoid a race between a flop's new output and
the next flop's clock through the zero-delay clock tree.
``flow/gate_wrapper.py`` renames the netlist's module and puts a notoru_ctrl
with the TAPS parameter around it. It takes the ports from the netlist, and
every internal signal that the testbenches name (``dut.loop.gear``, for
example) is rebuilt from the flops that hold it. A name that matches no flop,
or more than one, stops the run.

Results
-------

The flow bench is part of the sign-off run, and its rows are flow_violations,
flow_setup and flow_hold, with gate_reset_unknowns and gate_cold_start for the
gate-level runs. The bench also prints the cells and flip-flops after the
flow's synthesis and the flow's CPU time. Both corners are timed with the
routed SPEF by ``flow/corner_timing.tcl``, one corner loaded at a time.

The runs below are ``benches/flow.py`` outside CI. The first is on revision
5387c75, which holds the logic's cuts (Loop logic, Size), with NUM_CORES = 8
on a machine that also ran a logic bench for its first ten minutes. The
second, for comparison, is ``signoff sim signoff/notoru.toml flow --corner
tt`` on revision 4aca19a (the logic with drift recentring and dither, before
the cuts), beside two scratch benches and three Icarus runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - 5387c75
     - 4aca19a
   * - Cells after synthesis
     - 12,140
     - 19,093
   * - Flip-flops after synthesis (with asynchronous reset)
     - 1,389 (726)
     - 2,564 (2,564)
   * - Cells in the routed netlist (physical-only cells removed)
     - 12,954
     - 22,111
   * - Design area
     - 1,655 um^2
     - 2,763 um^2
   * - Route violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow / fast corner
     - +99.3 ps / +94.9 ps
     - +79.8 ps / +99.9 ps
   * - Worst hold slack, slow / fast corner
     - +48.4 ps / +18.8 ps
     - +45.9 ps / +19.1 ps
   * - Slew and capacitance violators
     - none at either corner
     - none at either corner
   * - Gate-level reset test, unknown outputs
     - 0
     - 0
   * - Gate-level cold start at FCW 23 + 93/128
     - locked, the same result line as the RTL
     - locked, the same result line as the RTL

.. list-table::
   :header-rows: 1

   * - Stage
     - Minutes, 5387c75
     - CPU minutes, 5387c75
     - Minutes, 4aca19a
     - CPU minutes, 4aca19a
   * - Synthesis
     - 0.7
     - 0.7
     - 5.8
     - 5.9
   * - Floorplan and placement
     - 3.8
     - 10.4
     - 7.5
     - 14.2
   * - Clock tree and its repair
     - 0.9
     - 1.8
     - 1.8
     - 3.3
   * - Global routing with pin access and the stock repair
     - 2.7
     - 10.5
     - 7.2
     - 25.6
   * - Detailed routing
     - 5.9
     - 36.6
     - 21.1
     - 126.2
   * - Fill, final report, extraction and corner timing
     - 1.7
     - 1.4 (without the corner timing, which logs no time)
     - 3.5
     - 3.3
   * - Gate-level runs
     - 1.5
     - 1.5
     - 3.6
     - 3.6

Detailed routing took five iterations on revision 5387c75 (2,796, 344, 200, 3
and 0 violations) and six on 4aca19a (4,740, 470, 309, 10, 4 and 0). The flow
itself took 15.6 minutes and 62.2 CPU minutes on 5387c75, against the plan's
aim of 20 minutes and 60 CPU minutes on 8 cores, and the whole bench 17.1
minutes. On 4aca19a the bench took 50.5 minutes and 178 CPU minutes, and in
the clean-clone sign-off run of revision f555b7b (the same logic) it started
21 minutes into the run and took 74.5 minutes. The CPU figures of the flow's
own stages come from its logs, and the corner timing logs none.

In the clean-clone sign-off run of revision 6e48e2e, which holds the same
logic, the flow bench gave the same figures as the first column. Its flow took
20.8 minutes and 58.8 CPU minutes beside the other benches, and the whole run
45 minutes.
