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
     - bits 0 to 2 divider cells, bits 3 to 6 plain cells with keeper
   * - fine
     - 7
     - 0.05 fF (1/8 of the medium LSB)
     - divider cells

A plain cell is a capacitor from the ring node to a node that a PMOS switch
ties to vdd. The switch has 2.5 fins a fF, so its R*C is about 3 ps. A small
NMOS across the capacitor (the keeper) is on while the bit is 0 and holds the
open node at the ring node's mean level.

A divider cell is C1 from the ring node into a node held by a grounded C2, with
a switch from that node to vdd. Its step is C1^2 / (C1 + C2). Every divider
cell has C1 + C2 = 16 fF and the same 24-fin switch, so the wire and drain load
shift every divider step by the same fraction and the fine-to-medium ratio
holds.

The device count is 146 (42 in the input buffers, 10 in the ring and buffer,
60 switches, 30 keepers).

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
  fine at 64. The overlap is the medium range of band k less the step to band
  k + 1, as a share of that step, and the least over the bands is printed.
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

Schematic, benches/dco.py, one run per row.

.. list-table::
   :header-rows: 1

   * - Corner
     - wire_scale
     - f_low (GHz)
     - f_high (GHz)
     - Overlap (%)
     - Medium range (coarse steps)
     - Fine ratio error (%)
     - Fine LSB (MHz)
     - Medium LSB (MHz)
     - Power near 6 GHz (mW)
   * - tt
     - 1
     - 2.30
     - 20.4
     - 180
     - 2.80
     - 1.2
     - 0.454
     - 3.59
     - 3.90
   * - tt
     - 2
     - 2.30
     - 20.1
     - 158
     - 2.58
     - 2.7
     - 0.447
     - 3.48
     - 3.90
   * - ss
     - 1
     - 1.40
     - 14.8
     - 151
     - 2.51
     - 2.0
     - 0.654
     - 5.33
     - 2.38
   * - ss
     - 2
     - 1.40
     - 14.6
     - 121
     - 2.21
     - 0.02
     - 0.645
     - 5.16
     - 2.39
   * - ff
     - 1
     - 3.83
     - 27.6
     - 188
     - 2.88
     - 1.9
     - 0.268
     - 2.10
     - 6.52
   * - ff
     - 2
     - 3.83
     - 27.3
     - 183
     - 2.83
     - 4.0
     - 0.275
     - 2.11
     - 6.52

The LSB steps are taken near 5.2 GHz. Against the tt ring, the low end runs
0.61 times as fast at ss and 1.67 times at ff, and the high end 0.73 and 1.35
times. The major carries (63 to 64) measured 2.2 to 3.4 medium LSBs and 0.8 to
1.0 fine LSBs. Doubling the wire loads moves the range ends by under 1.5 % and
the fine ratio by under 4 %.

At tt, lock_point placed 5.9316 GHz (FCW 23 + 93/128) at coarse 20, medium 57,
fine 72, measured 186 kHz high, in 4 runs and 98 s. The fine LSB there is
0.615 MHz and the medium LSB 4.90 MHz.

Limitations
-----------

- A plain cell that opens needs about 1.3 ns at ss (under 1 ns at tt) before
  its node settles, so the benches wait 1.5 ns in the first segment of each
  run.
- The ff run takes about 3.5 minutes of simulation, because 28 bands reach into
  4 to 6 GHz there.
- Power rises to 6.5 mW at ff, where the ring draws more current.
