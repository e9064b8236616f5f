CKR delay at ss with doubled wire loads
=======================================

The row ckr_delay takes the worst delay from a CKV fall to the CKR rise over
the clocking bench's FREF sweep at 6.4 GHz and its counter runs, against half
the 6.4 GHz period (78 ps). With the first latch clocked through the replica of
the TDC's CKV input path it was met everywhere except at ss with doubled wire
loads. The balance point sits where the first latch (la, lb, q1) closes, and
the bisection ends within 0.1 fs of it, so the figure is the time the latch
and the master need to resolve from almost nothing, plus the slave and the
output driver. The clean delay at ss with doubled wires is about 40 ps.

The figure moves by a few ps when a single device changes, in either
direction, because near the balance point the delay grows by 4 to 6 ps for
every factor of e closer the bisection lands. We therefore compare attempts
by their trend and keep a margin of about 10 ps. Every figure below is the
sweep alone at ss, doubled wire loads, 6.4 GHz, unless the text says
otherwise.

Attempts made before this work
------------------------------

The netlist as we found it read 87.4 ps in the earlier record and 90.3 ps in
our first run of the whole clocking bench (counter margin 11.8 ps).

1. The master clocked on ck1 and ck1b instead of ckvd and cb read 93.6 ps.
2. The master driven from both q1 and lb read 88 to 94 ps.
3. Larger master devices, or a later feedback clock for the master, read 86
   to 91 ps.

Attempts in this work
---------------------

4. The latch loop, which was built from one-fin devices, was widened. With the
   lb inverter at 2 fins, the q1 inverter at 3 and the hold pass at 2 the
   figure fell to 79.3 ps, and with 3, 4 and 3 fins to 74.2 ps. The balance
   point moved by less than 0.5 ps. Waveforms at the worst point showed that
   the latch now resolved about 590 ps into the run, near the master's close,
   and that m then stalled near mb's threshold because its input stage and
   the mb inverter lagged.

5. On top of attempt 4, the master input stage went from 2 to 3 fins. Alone
   it read 77.8 ps, because lb and q1 carry more load. Together with the mb
   inverter at 4 fins it read 68.0 ps.

6. The master's hold data devices at 3 fins read 65.1 ps, the output driver at
   4 fins 66.9 ps, and both 64.0 ps. The whole clocking bench met every row at
   tt and ss with both wire loads and at ff with doubled ones (counter margin
   23.4 ps at ss with doubled wires, up from 11.8 ps, since the bench places
   the counter's sample edge at the worst swept delay). At ff with single wire
   loads the 6.4 GHz counter run stopped with 'timestep too small' at 762 ps,
   with singular-matrix warnings at the gate-load device N17. The q1 inverter
   at 3 fins cleared that run but read 69.9 ps. The hold pass at 2 fins read
   66.7 ps and cleared it, but then the 6.0 GHz counter run at ff stopped the
   same way at 807 ps.

7. N17 and N18, which stood for the gate load of the TDC's tap 2 delay stage
   with their drains tied to the rails, became a whole inverter with its own
   wire load, as the stage is in the TDC. The 6.0 GHz run at ff then completed
   without warnings. The sweep read 71.0 ps, since ck1 now sees the Miller
   load of that stage. The sizes of attempt 6 with the same change still
   stopped at 762 ps, so they were not kept.

8. The master takes lb instead of q1, and the slave takes m instead of mb. A
   late decision of the latch now reaches ckr through lb, m, s and ckr, two
   stages fewer than before, and the polarity of ckr is unchanged. The sweep
   read 68.0 ps with the balance point 1.0 ps earlier. This is the retimer
   kept. The whole clocking bench reads the worst delay as 22.5, 44.1 and
   17.3 ps at tt, ss and ff, and 35.3, 68.0 and 22.7 ps with doubled wire
   loads, with the least counter margin 23.5 ps (ss, doubled wires). The tdc
   bench puts the two boundaries -0.19 to -0.37 tap apart over the same six
   cases.

9. A faster ck1b (its inverter at 20 nm instead of 40 nm) closes the latch's
   input pass earlier. It read 66.8 ps and moved the balance point 1.9 ps
   earlier, so the latch still regenerated from about the same instant. It was
   not kept, because it gives little and moves the boundary away from the
   TDC's.

The latch's input stays connected until ck1b falls, which at ss with doubled
wire loads is within a few ps of the CKV fall, so nearly all of the
resolution happens after the fall. A larger gain would need the latch to close
earlier within the high phase, with the FREF replica shortened by the same
time so the boundary stays put, or a master with a whole CKV cycle. Neither was
built.
