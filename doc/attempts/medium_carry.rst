Medium carry attempts
=====================

The medium bank's 63-to-64 carry should be within 0.25 LSB of 1.0 (0.75 to
1.25 LSB) at every corner, with wire_scale 1 and 2. With bits 0 to 2 as divider
cells and bits 3 to 6 as plain cells it read 2.23 LSB at tt, 2.54 at ss and
2.37 at ff, and 3.2 to 3.4 LSB with wire_scale 2. Each plain cell carries a
fixed load that does not scale with its weight (the 0.15 fF switch-node wire
and the keeper's drain), so bits 3 to 5 together lose about two such loads
more than bit 6 does, and doubling the wire load adds about one LSB.

Every run below is benches/dco.py on a candidate copy of the deck, one run per
row. Attempts 1 and 2 make all seven medium bits divider cells of the kind the
fine bank uses (C1 + C2 = 16 fF, one 24-fin switch), so a wire or drain load
shifts every step by the same fraction.

1. Bits 0 to 3 as single cells of 0.4, 0.8, 1.6 and 3.2 fF, and bits 4, 5 and
   6 as one, two and four cells of 6.4 fF (C1 10.12 fF, C2 5.88 fF). 146
   devices, as before.
2. As attempt 1, but bits 5 and 6 as one and two cells of 12.8 fF (C1 14.31 fF,
   C2 1.69 fF). 137 devices.

The first ss runs of both attempts stopped in the bench, because a band bottom
near 3 GHz held one rising edge in its 0.5 ns window. The first ss run of
attempt 1 at wire_scale 2 stopped the same way in the first run of codes. The
tt rows at wire_scale 1 were run on the unchanged bench. The ss and ff rows at
wire_scale 1 measured the band bottoms over 0.8 ns, and the wire_scale 2 rows
measured every medium-127 window over 0.8 ns, as benches/dco.py now does.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - wire_scale
     - Medium carry (LSB)
     - Fine carry (LSB)
     - f_low (GHz)
     - f_high (GHz)
     - Overlap (%)
     - Fine ratio error (%)
     - Power (mW at GHz)
   * - 1
     - tt
     - 1
     - 0.90
     - 1.04
     - 2.24
     - 16.6
     - 69
     - 1.0
     - 3.89 at 6.02
   * - 2
     - tt
     - 1
     - 0.95
     - 1.28
     - 2.28
     - 18.7
     - 162
     - 0.37
     - 3.90 at 6.07
   * - 1
     - ss
     - 1
     - 0.90
     - 1.05
     - 1.37
     - 11.7
     - 112
     - 0.08
     - 2.37 at 6.01
   * - 2
     - ss
     - 1
     - 0.81
     - 0.76
     - 1.39
     - 13.4
     - 95
     - 0.98
     - 2.38 at 6.12
   * - 1
     - tt
     - 2
     - 0.88
     - 0.80
     - 2.24
     - 16.5
     - 98
     - 0.66
     - 3.89 at 6.00
   * - 1
     - ss
     - 2
     - 0.81
     - 0.93
     - 1.37
     - 11.6
     - 101
     - 0.52
     - 2.37 at 5.98
   * - 1
     - ff
     - 1
     - 1.00
     - 1.13
     - 3.74
     - 23.4
     - 191
     - 0.37
     - 6.52 at 6.01
   * - 1
     - ff
     - 2
     - 0.88
     - 2.19
     - 3.74
     - 23.2
     - 180
     - 0.29
     - 6.51 at 6.01

Notes
-----

- Attempt 2 moved 0.14 LSB between tt and ss and put the fine carry at 0.76
  to 1.28 LSB. A 12.8 fF cell swings its open node by about 0.86 of the ring
  swing. In a separate run at tt the frequency after a 63-to-64 or 64-to-63
  step settled over about 1 ns and read about 2 MHz (0.6 LSB) off in the first
  nanosecond. That run was not repeated on attempt 1. Attempt 1 was kept.
- The least overlap of attempt 1 at tt (69 %) and ss (112 %) falls on the band
  just past a coarse major carry (31 to 32 at tt, 15 to 16 at ss). There the
  coarse step reads 23 MHz and the next one 178 MHz at tt, probably because the
  plain coarse cells that open at the carry settle during the band's short
  window. Every other band spans 2.3 to 3.1 coarse steps at wire_scale 1.
- At ff every run of attempt 1 stalled at the bench's longer step and was rerun
  at 1.5 ps, so the run took 5.6 minutes of simulation.
- The fine bank did not change, yet the ff run at wire_scale 2 read a fine carry
  of 2.19 LSB at the bench's 2.37 ps step. The bench's span codes rerun at
  1.5 ps (coarse 45) read a fine carry of 1.19 and a medium carry of 0.99 for
  attempt 1, and 0.92 and 3.19 for the earlier bank.
