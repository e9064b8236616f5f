Monitor bench time
==================

The monitor bench runs outdiv and mondiv on transistors, fed at 4.0 and 6.0 GHz
by a source behind two kit inverters, with MON counted by the RTL in cosim. Its
budget is 2 minutes of one core a corner for both frequency points. Before the
attempts below it read 183 to 207 s a corner in the clean-clone sign-off run,
with a PULSE source, a 32-cycle window opened two CKR cycles after reset
release, and a 3 ps maximum step.

Almost all of the time is device evaluation. The time per Newton iteration did
not fall when the bench's own enable and CKR buffers (10 of 78 devices, nearly
quiet) were removed, or when the logic and its bridges were removed, so the
time follows the number of iterations. We compare attempts by the iteration
count that ngspice reports (rusage), because the wall time of the same run
moved by a third with the load of the shared machine. The iteration counts
below are for the 6 GHz point at tt with the 32-cycle window.

1. CKV from a sine instead of a PULSE. A PULSE sets four breakpoints a period,
   and the short steps after each of them made up about a third of the time
   points. The sine at exactly FCW x 250 MHz has none, and the two inverters
   still give CKV a real edge. Iterations fell from 210k to 181k, time points
   from 61.5k to 50.3k, and the count stayed exact (48 of 48).

2. A longer maximum step, since the source and not a ring sets the frequency.
   At 4 ps the point took 150k iterations, and the whole bench with the window
   of attempt 3 ran in 113 s at tt, but it stopped with 'timestep too small' at
   ss (33.1 ns, at a CKR corner) and at ff (1.28 ns). At 5 ps the point ran in
   132k iterations, and at 6 ps it stopped during start-up. The step stays at
   3 ps.

3. A 24-cycle window opened one CKR cycle after reset release, which shortens
   the run from 149.4 to 113.4 ns. Both expected counts stay whole (24 and 36),
   and a divider that slips one CKV edge in 16 still moves the 6 GHz count by
   at least 2 (33.9 against 36). With the sine source and a 3 ps step every
   count was exact, and the bench read the times below with a load of 4 to 6
   on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - First run (s)
     - Second run (s)
   * - tt
     - 1x
     - 147.8
     - 110.3
   * - ss
     - 1x
     - 111.9
     -
   * - ff
     - 1x
     - 144.7
     - 121.0
   * - tt
     - 2x
     - 110.6
     -
   * - ss
     - 2x
     - 102.8
     -
   * - ff
     - 2x
     - 139.1
     -

The budget is met at ss. At tt and ff the same bench lands on either side of
it with the load of the machine, and the worst reading is 147.8 s. A 16-cycle
window would bring it to about 100 s, but a one-in-16 slip would then move the
6 GHz count by only 1 or 2, so we have not taken it.
