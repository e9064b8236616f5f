Flow time
=========

The specification asks for the logic to go through the kit's stock flow,
routed with no violation and no negative slack at the slow and fast corners,
and CI has 120 minutes for the whole sign-off run. The flow bench runs the
whole flow, times both corners on the routed SPEF and runs the routed netlist
at gate level, so its own time sits on top of every other bench and of the
fault reruns that signoff starts once every bench has ended.

1. Revised logic in the sign-off run (clean-clone run of revision e7569d6,
   CORE_UTILIZATION 40, PLACE_DENSITY 0.60, NUM_CORES 2, 19,570 cells after
   synthesis). Global routing ended at -0.288 ns of setup slack with 73
   endpoints failing, and detailed routing had 4,787 violations after its
   first iteration and over 3,000 after the second, at about ten minutes an
   iteration, when the run was read. The flow bench then left the sign-off run.
2. Loop-path rewrite (revision def3c40, NUM_CORES 4, outside CI, two whole
   flows side by side on a busy machine). At CORE_UTILIZATION 40 and
   PLACE_DENSITY 0.60 the flow closed: 0 route violations after five
   iterations, setup +38.0 ps (slow) and +97.7 ps (fast), hold +45.3 ps and
   +19.6 ps. It took 90 minutes, 53 of them in detailed routing (144 CPU
   minutes; the first two iterations 54 CPU minutes each). At
   CORE_UTILIZATION 30 and PLACE_DENSITY 0.50 setup after global routing was
   worse (-26 ps against -13 ps before the post-route checks) and the first
   routing iteration no faster, so that run was stopped there.
3. Cell padding (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT 2,
   CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1) on revision 7265e72, at
   CORE_UTILIZATION 40 and PLACE_DENSITY 0.60, to ease pin access on M1 and
   M2, where most of the first iteration's violations lay (eolKeepOut,
   recheck and shorts on M2). The first routing iteration left 4,430
   violations in 51.7 CPU minutes, against 5,115 in 53.6 without padding, and
   the padded cells spread the loop path, so setup after global routing and
   the stock repair was -61 ps against -13 ps. The run was stopped after that
   iteration, because padding saves too little to matter.

4. One loop product for Middle and Small (revision c388fce, 18,867 cells
   after synthesis), NUM_CORES 4, outside CI, the first 30 minutes beside the
   tail of a sign-off run. The flow closed (0 violations, setup +15.1 ps slow,
   hold +18.8 ps fast) in about 58 minutes, detailed routing in 28.7 minutes
   and 96 CPU minutes (4,606, 480, 250, 5 and 0 violations), and the
   gate-level runs took 3.5 minutes more.

5. Every core for the flow and the benches' own time cut, with the logic of
   attempt 4. Under signoff the flow had run at one thread, because signoff
   sets OMP_NUM_THREADS to 1 and nproc follows it, so ``flow/run_flow.sh`` now
   clears it and gives the flow every core (NUM_CORES 8 here). The model bench
   at tt starts the power's synthesis first and runs the power beside the
   loop and the ISF, and the logic bench runs its Verilator and Icarus runs
   side by side, which shortens the fault reruns that follow the flow bench.
   ``signoff sim signoff/notoru.toml flow --corner tt`` on the tree of
   revision f9abe25, beside a model bench, a logic bench and three Icarus
   runs, closed with the same figures in 50.4 minutes and 157 CPU minutes,
   detailed routing in 17.9 minutes. The model bench at tt took 820 s
   (2,020 s before, in the clean-clone run of d1c0d00) and the logic bench
   about 9 minutes (22 before). With drift recentring and dither added
   (revision 4aca19a, 19,093 cells after synthesis) the flow bench closed in
   50.5 minutes and 178 CPU minutes, detailed routing in 21.1 minutes over six
   iterations. The flow bench is now in the sign-off run. In the clean-clone
   sign-off run of revision f555b7b it met its rows in 74.5 minutes, and the
   whole run took 110 minutes against CI's 120, with other runs on the same
   machine for about its first 50 minutes.

The flow's cost follows the size of the logic: 2,528 flip-flops, each an
asynchronously set and reset cell whose unused set pin is tied off, and about
17,000 gates, most of them in the filter's two loop products, the monitor and
the register crossings. Detailed routing took 96 CPU minutes in attempt 4
against 144 in attempt 2, but attempt 2 shared the machine with a second flow,
which also inflates CPU time, so only part of that gain is the shared product.

Where the logic can shrink
--------------------------

We synthesised revision d1c0d00 outside the flow (Yosys with read_slang,
dfflibmap and abc at 3.2 ns on the slow Liberty, one tie cell for each
flip-flop as after the flow's tie repair) and then modified copies of it, to
see how far the logic can shrink before the next flow run. The baseline is
20,962 cells with 2,574 flip-flops and 69,764 instance pins. The filter holds
5,244 cells (the Small path 1,726, the Middle path 1,144, the Large decision
about 2,370), the monitor 4,943, the phase detector 3,428, the sequencer 2,974
and the two crossings 1,578.

.. list-table::
   :header-rows: 1

   * - Cut
     - Cells
     - Loop behaviour
     - How the figure was found
   * - One product shared by Middle and Small, whose commands never overlap
     - -1,097
     - unchanged
     - synthesised, and 4 million vectors against the two products
   * - No asynchronous reset on 1,374 datapath bits that are always written
       before they are read (DFFHQNx1, no tie cell)
     - -1,374
     - unchanged, if each register's argument holds
     - counted from the mapped netlist
   * - Settings that change only while run is low read directly under a
       max-delay exception, two-flop chains kept for the 19 bits that change
       while running
     - -900
     - unchanged when settings are written two FREF cycles before run
     - synthesised
   * - The monitor's divider shared with the sequencer's
     - about -650
     - unchanged
     - estimated from the two dividers' sizes
   * - The bank test judged against the bank's own lower bits (review finding
       K4), without its divisions
     - about -1,300
     - bank test results and time change
     - estimated
   * - The preset reciprocal worked out by the loop's unit while the core is
       held
     - about -500
     - the start handshake changes
     - estimated

Narrower arithmetic in the filter saves nothing, because Yosys already trims
the widths, and neither does a prefix-OR rewrite of the TDC period search.
The cuts that leave the loop cycle-identical come to about 17 % of the cells
and 15 % of the pins, and all of them to about 29 % and 27 %. Halving the
logic also needs the Large decision serialised onto the shared multiplier.
Detailed-routing time was not measured for any of these, and it need not
scale with the cell count.

Attempt 6: a smaller logic
--------------------------

The logic was cut from 19,093 to 12,140 cells after synthesis (1,389
flip-flops, 726 of them with an asynchronous reset) with the loop unchanged
cycle for cycle (Logic size). ``benches/flow.py`` on revision 5387c75, outside
CI with NUM_CORES = 8 and a logic bench beside it for the first ten minutes,
closed with 0 route violations, setup +99.3 ps slow and +94.9 ps fast and hold
+48.4 ps slow and +18.8 ps fast. The flow took 15.6 minutes and 62.2 CPU
minutes, against 50.5 minutes and 178 CPU minutes for the same bench on
revision 4aca19a, and detailed routing 5.9 minutes and 36.6 CPU minutes in
five iterations, against 21.1 and 126.2 in six. The whole bench, with its
gate-level runs, took 17.1 minutes.

In the clean-clone sign-off run of revision 6e48e2e (the same logic) the flow
bench met its rows with the same figures. Its flow took 20.8 minutes and 58.8
CPU minutes beside the other benches, the bench 22.3 minutes, and the whole
run 45 minutes against 110 for revision f555b7b.

The plan's aim is 20 minutes and 60 CPU minutes on 8 cores. Each run met one
of the two and missed the other by less than a minute of wall time or 2.2
minutes of CPU time, on machines that were not quiet for the whole run. Detailed routing and global placement take most of it, and
both follow the cell count.
