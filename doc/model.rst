Loop model
==========

The real-number models in model/ stand in for the analog blocks when the loop
logic runs for microseconds: cold starts with calibration, settling and the
Small-gear response. Every model reads its parameters from a corner table that
the block benches fit at that corner, and the model bench closes the RTL
(notoru_ctrl) around them in Verilator.

Models
------

.. list-table::
   :header-rows: 1

   * - Model
     - Behaviour
     - Table keys
   * - notoru_dco_model
     - each half period set by the bank word at the CKV rise, one period weight
       for every coarse, medium and fine bit, on the fitted period law
     - t0_ps, coarse_ps, medium_ps, fine_ps, law, duty, start_ps
   * - notoru_tdc_model
     - FREF samples CKV as it was tap0_ps plus i taps earlier, odd taps inverted
     - tap_ps, tap0_ps, taps
   * - notoru_retimer_model
     - FREF caught on the first CKV rise that it leads by retimer_setup_ps,
       CKR at retimer_ps after the next CKV fall
     - retimer_ps, retimer_setup_ps
   * - notoru_counter_model
     - three ripple bits, bit k toggling (k + 1) stages after the CKV rise,
       sampled at the CKR rise
     - counter_stage_ps, counter_sample_ps
   * - notoru_outdiv_model
     - CLKOUT is CKV / 2 and MON is CLKOUT / 8
     - corner

Every model has ``load_table(path)``, which stops the simulation with $fatal
on an unreadable table, a missing key or a word that is not a number. The
models keep their first-cut parameters, so a testbench that loads no table
still runs. They compile in Verilator 5 (--binary --timing) and Icarus 13
(-g2012).

The DCO model has test hooks that a testbench sets hierarchically: ``stopped``
holds CKV low, ``drift`` multiplies the period, and ``dead_coarse`` and
``dead_medium`` remove bits from the load. ``period_ps`` and ``rises`` are
readable. The models check their inputs as they run:

- an unknown bank word at an enabled DCO raises $error and is counted in
  ``unknown_words``;
- a period below 1/6.4 GHz is counted in ``overspeed_cycles`` and printed, and
  it raises $error only when ``overspeed_fatal`` is set;
- a TDC code with more than one wrong tap (an inner run of one or two taps) is
  counted in ``bubble_errors``.

Period law
----------

A bank capacitor sits behind its switch, so it loads the ring less when the
edges are fast. We model the period as

``T = t0 + X (1 - law t0 / T)``

with X the linear load of the bits that are on, in ps. The table gives each
bit's period alone (the period added to t0 by that bit with every other bit
off), so the model takes each bit's load from the inverse of the law and adds
the loads. With law 0 the model is the linear law T = t0 + k C.

On the coarse bank this law fits 16 codes within 0.21 ps rms at tt and
0.09 ps at ff. At ss the rms residual is 1.3 ps, about 0.1 % of the period in
the 4 to 6 GHz bands. A quadratic law left 1.0 ps rms at tt, because the
coarse step per LSB rises from 4.5 ps to 5.9 ps across the bank and then
levels off.

Block fits
----------

benches/blockfit.py measures the blocks through the sign-off header and
netlist in four short transients.

- The coarse run starts with every bank on, as the logic resets it, which gives
  start_ps, and then steps through 16 coarse codes with medium and fine at 0.
  t0, law and the six coarse weights come from a least-squares fit. Each code
  is read 0.2 ns after it is applied. A switch that turns off settles more
  slowly than one that turns on, so ``make coarse-settle`` reads the same codes
  again after 0.8 ns (benches/coarse_settle.py). At tt on revision 71dacfc
  the longer settling moved no coarse weight by more than 0.95 % and no
  period by more than 0.59 % (coarse 3, read after 63), and t0 by 0.17 ps, so
  the short settling is kept.
- The bank run sits on the coarse band nearest 5.4 GHz with medium and fine at
  64. Bits 0 to 5 of each bank are switched on from there, and bit 6 is read
  from the 64-to-63 carry, so the model is exact at mid-code and on both major
  carries. The base code is revisited every four segments and interpolated, so
  a slow drift of the open switch nodes cancels. The duty cycle is the mean
  over the base windows.
- The TDC run is the TDC bench's own deck, stopped at 1.25 ns. tap_ps is the
  mean tap step, and tap0_ps is the CKV-to-tap-0 delay less the FREF-to-sample
  delay of the latches, which is where the TDC's boundary lies after a CKV rise
  as the model's FREF sees it. The pulsed latches sample about 30 to 70 ps
  after the FREF rise, so tap0_ps is negative (-24 ps at tt) and the model
  takes its code that long after its FREF edge. Both parts are kept in the
  table as tdc_head_ps and tdc_sample_ps.
- The vernier run drives refbuf, retimer and counter with CKV at 5.5 GHz and
  32 REF_IN rises that slide by 1/32 of a CKV period each. The retimer's setup
  is bracketed by the rises that caught FREF and those that missed it (span
  about 5.7 ps). The run also gives the CKV fall to CKR delay, the ripple stage
  delay and the CKR-to-s delay.

``make tables`` runs the fits at tt, ss and ff and writes tb/tables/.

Model bench
-----------

benches/model.py fits the blocks, builds tb/model_bench.sv in Verilator and
runs nine cold starts: the control words 16, 16 + 12/128, 20.5, 23 + 77/128,
23 + 93/128, 23 + 109/128 and 24, and two words whose band puts the medium
word near 63.5, so that calibration crosses the medium carry. In each run the
logic starts from reset, calibrates and locks. The bench then waits 1024
reference cycles and modulates the reference phase with 16 tones from 0.3 to
30 MHz, three TDC steps in amplitude.

The DCO phase is read at the unmodulated reference edges, from the CKV rises
on either side of each. Each tone is fitted with a sine, an offset and a slope
after a settling time of one tone period (at least 256 cycles), over three
periods (at least 384 cycles).

- settle_us is the time from reset release to the end of the first 128-cycle
  window after which every windowed frequency error stays within 50 ppm, worst
  over the seven control words.
- bw_min_mhz and bw_max_mhz are the least and greatest -3 dB points over all
  nine runs, interpolated on a log frequency axis, and peaking_db is the
  largest gain over the tones.

The bench also prints, for each run, the ratio of the fine step at the locked
words (from the table) to the calibrated one, and a z-domain bandwidth of the
Small gear at that ratio as a check. The bench exits non-zero when a
simulation stops short, a run does not lock or calibrate, a TDC code holds
bubbles, the DCO overspeeds, or a figure cannot be measured.

Preset runs
-----------

The loop bench imports benches/model.py. ``fit_tables`` writes the corner's
table, and ``run_preset`` starts the logic from a preset (coarse, medium and
fine words, integrator, T_V, fine gain and start phase). It returns the phase
error at each FREF rise, taken from the FREF and CKV edge times in the same
way as on transistors, and the fine word at the DCO at each of those rises.

Results
-------

All figures are from the model, fitted to the schematic at each corner by
``python3 benches/model.py`` with CORNER set (9 runs each). The ss and ff runs
used the logic before its split into separate filter, sequencer and
calibration modules, and the tt run used the split logic. The bench time is on
one core each, with two benches sharing the machine for ss and ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle (us)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Fine gain against calibration
     - Bench time (s)
   * - tt
     - 5.33
     - 3.95 to 4.79
     - 0.62
     - 0.965 to 1.066
     - 250
   * - ss
     - 5.19
     - 3.80 to 4.65
     - 0.61
     - 0.956 to 1.076
     - 266
   * - ff
     - 5.62
     - 3.73 to 4.37
     - 0.71
     - 0.942 to 0.960
     - 281

The block fits take 190 to 220 s of the bench time, of which the bank run is
the largest part. The largest deck is the TDC run with 642 devices.

A planted fault (tests/faults/circuit_model_fine_cells.patch) gives every fine
divider cell the capacitors of the next bit up. At tt the fine gain against
calibration reads 1.91 to 2.01 and the bandwidth 10.6 to 11.5 MHz, so the row
bandwidth_max fails.
