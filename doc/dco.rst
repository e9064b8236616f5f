DCO
===

The DCO is a three-stage inverter ring (spice/dco.sp). Every stage carries
identical coarse, medium and fine banks, so the duty cycle stays near 50 %.
A bank bit at 1 switches its capacitance in, so the reset word (every bank on)
is the lowest frequency at every corner. The en input stops the ring through a
foot device in stage 1. Each of the 21 digital inputs drives one kit-size
inverter inside the block (en drives two, to keep its polarity).

Design
------

We sized the ring for power and noise rather than speed. The ring devices use
twice the minimum length to lower flicker noise. The drive fixes the product of
node capacitance and frequency, so the 340-fin stages draw about 3.9 mW at tt
in any band.

.. list-table::
   :header-rows: 1

   * - Bank
     - Bits
     - LSB
     - Cell
   * - coarse
     - 6
     - 16 fF
     - plain cell with keeper
   * - medium
     - 7
     - 0.4 fF (range 3.2 coarse LSBs)
     - divider cells, bits 4 to 6 built from one, two and four 6.4 fF cells
   * - fine
     - 7
     - 0.05 fF (1/8 of the medium LSB)
     - divider cells

A coarse bit is a plain cell, a capacitor from the ring node to a node that a
PMOS switch ties to vdd. The switch has 2.5 fins a fF, so its R*C is about
3 ps. A small NMOS across the capacitor (the keeper) is on while the bit is 0 and holds the
open node at the ring node's mean level.

Every medium and fine bit is made of divider cells. A divider cell is C1 from
the ring node into a node held by a grounded C2, with a switch from that node
to vdd. Its step is C1^2 / (C1 + C2). Every divider cell has C1 + C2 = 16 fF
and the same 24-fin switch, so the wire and drain load shift every divider step
by the same fraction. This holds the fine-to-medium ratio and the medium
63-to-64 carry at any wire load. One cell cannot step more than 16 fF, so
medium bits 4, 5 and 6 are one, two and four cells of 6.4 fF (C1 10.12 fF).
With plain cells for bits 3 to 6 the fixed wire and keeper load of each cell
put the medium carry at 2.2 to 3.4 LSB (doc/attempts/medium_carry.rst).

The device count is 146 (44 in the input buffers, 12 in the ring and buffer,
72 switches, 18 keepers).

Testbench
---------

benches/dco.py drives every input through 1 kOhm from a PWL source with 20 ps
edges. It loads ckv with three kit-size inverters (2, 4 and 4 fins) and their
wire loads, which stand in for the TDC chain, counter, retimer and output
divider until those blocks are placed in the testbench. Each run starts with
every bank on, as the logic resets it, and then steps the codes inside one
transient. Frequency is the least-squares slope of the rising ckv crossings of
vdd/2 over each window.

- f_high and f_low are all banks off and all banks on.
- Each band that reaches into 4 to 6 GHz is measured at medium 0 and 127, with
  fine at 64. Each band window holds at least 2.2 periods of the period that
  the scan predicts, with a floor of 0.5 ns. A code that turns a switch off
  waits 0.45 ns before its window (0.15 ns when it only turns switches on),
  because the opened node settles through its keeper. The overlap is the
  medium range of band k less the step to band k + 1, as a share of that step,
  and the least over the bands is printed.
- The fine ratio compares fine 0 to 127 (127 fine LSBs) with medium 48 to 63
  (15 medium LSBs, the four lowest bits, all divider cells). The two spans are
  about the same size at the same frequency, about 55 MHz at tt near 5 GHz,
  and each is measured over 1.6 ns (8 cycles).
- Each major carry (63 to 64) is measured between two visits of code 63, so a
  linear drift cancels.

lock_point(ctx, f_target_hz) in the same file finds coarse, medium and fine
codes within 1 MHz of a target in at most 8 short runs. It returns the codes,
the measured frequency and the fine and medium LSB steps at that point, in Hz.
A code that rises lowers the frequency, and the steps are returned as
magnitudes.

Results
-------

The sign-off run's figures at each corner, with single and doubled wire loads,
are in the datasheet (DCO, and Doubled wire loads), and the crossings in its
Crossings section.

At tt, with the earlier medium bank (bits 3 to 6 plain cells), lock_point
placed 5.9316 GHz (FCW 23 + 93/128) at coarse 20, medium 57, fine 72, measured
186 kHz high, in 4 runs and 98 s. The fine LSB there was 0.615 MHz and the
medium LSB 4.90 MHz. It has not been rerun on the present bank.

Limitations
-----------

- A plain cell that opens needs about 1.3 ns at ss (under 1 ns at tt) before
  its node settles, so the benches wait 1.5 ns in the first segment of each
  run.
- The maximum time step scales as 2.5 ps times min(1, 19 GHz / f_high), which
  is 2.03 ps at ff, because a longer step stops the ff runs with "timestep too
  small" at a coarse switch node. The spans deck runs at 1.5 ps at every
  corner, because at 2.5 ps the fine carry is limited by the step's noise.
- Power rises to 6.5 mW at ff, where the ring draws more current.
