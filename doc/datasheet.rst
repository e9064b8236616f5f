Notoru datasheet
================

Notoru is a fractional-N all-digital PLL on the ASAP7 low-threshold FinFETs. A
three-stage ring DCO runs from 4.0 to 6.0 GHz, locked to a 250 MHz reference
by a TSPC ripple counter and a 48-tap flash TDC, and a TSPC divide-by-2 gives
a 2.0 to 3.0 GHz output. Every figure below is from the schematic (hand-written
SPICE with estimated wire loads, no layout) or from the behavioural model, as
its table says, and names the run that made it. Each section names its
clean-clone sign-off run (``make check``): revision 71dacfc for the DCO, whose
netlist and bench are unchanged since, and revision afc7231 for the rest. A
make target named beside a figure reruns that bench alone.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - +10 %
   * - ff
     - fast
     - 0.735 V
     - -40 C
     - -10 %

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF_IN
     - in
     - 250 MHz reference
   * - CLKOUT
     - out
     - FCW x F_ref / 2, into 50 fF
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0]
     - in/out
     - register bus, clocked by FREF
   * - locked
     - out
     - phase error within 1/8 UI for 32 reference cycles
   * - phase_error[11:0]
     - out
     - debug phase error in UI, SQ4.7, saturated at -16 and +16 - 2^-7, on CKR;
       a reference sample caught at CKR rise k shows after rise k + 2
   * - out_en
     - in
     - enables the output divider, active high; the loop logic does not drive it
   * - mon_en
     - in
     - enables the monitor divider, active high, and must be high for the
       monitor's count; the loop logic does not drive it

Registers
---------

The register block runs on FREF, which exists before the DCO starts. The loop
core reads FCW and the registers from 0x02 to 0x0C on CKR without a
synchroniser, so they can only be written while run is low. A write to them
while run is set is dropped. A write to FCW while run is set, or outside 16.0
to 24.0, is refused. It sets fcw_refused and leaves the word in use, and the
next accepted write clears the flag. A new FCW therefore takes effect by
writing run low, then FCW, then run high, which starts the loop again from
Large. CONTROL and OPTIONS can be written at any time, and their bits reach
CKR through two-flop synchronisers. The watchdog flags
dco_stopped and lock_timeout are held until run is written low. With bank_test
set when run is written, the bank test runs once after calibration, with the
loop open, and the loop then enters Small.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CONTROL
     - 0 run, 1 preset_start, 2 monitor_enable, 3 sleep, 4 bank_test
     - 0x0004
   * - 0x01
     - FCW
     - 14:0, unsigned 8.7, 16.0 to 24.0
     - 20.0
   * - 0x02, 0x03, 0x04
     - PRESET_COARSE, PRESET_MEDIUM, PRESET_FINE
     - 5:0, 6:0, 6:0
     - 32, 64, 64
   * - 0x05
     - PRESET_INTEGRATOR
     - 14:0, fine LSBs, unsigned 7.8
     - 64.0
   * - 0x06
     - PRESET_TV
     - 10:0, taps, unsigned 7.4
     - 20.8
   * - 0x07
     - PRESET_FINE_GAIN
     - 15:0, F_ref / K_F, unsigned 12.4
     - 786.4
   * - 0x08
     - PRESET_PHASE
     - 11:0, UI, signed 4.7
     - 0
   * - 0x09, 0x0A
     - COARSE_GAIN, MEDIUM_GAIN
     - design F_ref / K at FCW 20, unsigned 12.4
     - 1.94, 98.3
   * - 0x0B
     - MONITOR_WINDOW
     - 15:0, reference cycles
     - 256
   * - 0x0C
     - MONITOR_BOUND
     - 11:0, UI, unsigned 4.7
     - 0.5
   * - 0x0D
     - OPTIONS
     - 0 recentre (drift recentring in Small while locked), 1 dither
       (first-order dither of the fine word)
     - 0x0001
   * - 0x10
     - STATUS (read)
     - 0 locked, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 4 monitor_done,
       5 monitor_fail, 6 monitor_phase, 8:7 gear, 9 fcw_refused (the last
       FCW write came while run was set or was out of range), 10 dco_stopped,
       11 lock_timeout, 12 bank_done, 13 bank_fail, 14 bank_busy; the bits
       from the loop are synchronised one by one, two to three FREF cycles
       behind it
     - 
   * - 0x11 to 0x14
     - FINE_GAIN, TV, WORDS, MONITOR_COUNT (read)
     - calibrated fine gain, T_V, {coarse, medium}, monitor count; each
       word copied whole from one CKR cycle, at most 168 ns old while CKR
       runs (see Reading the status words)
     - 
   * - 0x15
     - BANK_FAILURES (read)
     - 5:0 coarse bits 0 to 5, 12:6 medium bits 0 to 6, set for each bit
       that the bank test flagged
     - 
   * - 0x16
     - BANK_UNTESTED (read)
     - 5:0 coarse bits 0 to 5, 12:6 medium bits 0 to 6, set for each bit
       that the bank test did not measure (a base dropped above 6.4 GHz, or
       a coarse bit above a flagged one), valid with bank_done
     - 

DCO
---

.. image:: tuning.png

The bands at each corner come from one DCO transient a corner (``make plots``,
doc/plots.py, run on revision 71dacfc), medium 0 to 127 at fine 64.

Schematic, bench dco of the sign-off run of revision 71dacfc (``make bench-dco`` at each corner
and WIRE_SCALE=2 runs it alone). The LSB steps are measured near 5.2 GHz, and
power is the DCO with its CKV buffer near 6 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - f_low (GHz)
     - f_high (GHz)
     - Band overlap (%)
     - Medium range (coarse steps)
     - Fine ratio error (%)
     - Medium carry (LSB)
     - Fine carry (LSB)
     - Medium / fine LSB (MHz)
     - Power (mW)
   * - tt
     - 1x
     - 2.24
     - 16.6
     - 178
     - 2.78
     - 0.6
     - 0.91
     - 0.99
     - 3.63 / 0.456
     - 3.90
   * - tt
     - 2x
     - 2.24
     - 16.5
     - 174
     - 2.74
     - 0.4
     - 0.87
     - 1.06
     - 3.58 / 0.450
     - 3.89
   * - ss
     - 1x
     - 1.37
     - 11.7
     - 154
     - 2.54
     - 0.3
     - 0.90
     - 0.93
     - 5.21 / 0.653
     - 2.37
   * - ss
     - 2x
     - 1.37
     - 11.6
     - 146
     - 2.46
     - 0.3
     - 0.89
     - 0.91
     - 5.14 / 0.644
     - 2.37
   * - ff
     - 1x
     - 3.74
     - 23.4
     - 189
     - 2.89
     - 0.4
     - 1.00
     - 1.13
     - 2.15 / 0.270
     - 6.52
   * - ff
     - 2x
     - 3.74
     - 23.2
     - 180
     - 2.80
     - 0.5
     - 1.00
     - 1.19
     - 2.13 / 0.267
     - 6.52

TDC
---

Each of the 48 taps is one inverter of the chain and a pulsed latch of ten
devices: a clocked-inverter input that the chain node sees only as gates, a
loop inverter and a keeper at 40 nm. One pulse generator in the TDC opens all
48 latches once per FREF rise. Both closing edges (p falling, pb rising) come
from one delay line, because a skew between them samples rising and falling
data at different instants, alternating from tap to tap. The latches sample
31 to 72 ps after the FREF rise, regenerate when the pulse closes and hold
their outputs statically until the next rise, so the logic reads settled bits
at the CKR fall. The TDC holds 510 devices.

The figures are from the schematic, benches tdc and tdc_mismatch of the
clean-clone sign-off run of revision afc7231 (``make bench-tdc``,
``make bench-tdc-mismatch``). The tdc bench
captures codes from four FREF rises and checks every captured bit against the
chain's own crossings: one sampling instant must explain every bit within a
tenth of a step (tdc_bubbles), and every output must stay clear of mid-rail
from 0.3 to 2.5 ns after the rise (tdc_hold). The mismatch bench gives every
device of the taps and of the pulse generator a threshold offset of 20 mV
sigma at one fin and 20 nm, scaled by the square root of its area, over 8
fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - Step (ps)
     - Rising / falling tap (ps)
     - Chain (ps)
     - Sample after FREF (ps)
     - Bubbles
     - Mid-rail outputs
     - Worst DNL of 8 seeds (LSB), and latches read at their settled change

   * - tt
     - 1x
     - 8.78
     - 8.78 / 8.77
     - 412
     - 42.4
     - 0
     - 0
     - 0.363 (0)
   * - ss
     - 1x
     - 11.78
     - 11.78 / 11.79
     - 554
     - 58.4
     - 0
     - 0
     - 0.361 (0)
   * - ff
     - 1x
     - 6.88
     - 6.88 / 6.87
     - 323
     - 31.1
     - 0
     - 0
     - 0.442 (0)
   * - tt
     - 2x
     - 9.93
     - 9.93 / 9.93
     - 467
     - 52.1
     - 0
     - 0
     - 0.466 (5)
   * - ss
     - 2x
     - 13.50
     - 13.49 / 13.50
     - 634
     - 72.4
     - 0
     - 0
     - 0.399 (1)
   * - ff
     - 2x
     - 7.65
     - 7.65 / 7.65
     - 360
     - 37.6
     - 0
     - 0
     - 0.470 (0)

A latch whose early read, 5 ps after the pulse closes, crosses half supply
more than one sweep point away from the change of its settled output balances
well off half supply, so the mismatch bench takes it at the middle of that
change, good to half a sweep point (0.6 ps), and counts it. Early reads next
to the settled change are held to it. The margin at tt and ff with doubled
wire loads is smaller than the scatter of the seeds' offsets, and the
attempts that brought the row under 0.5 LSB are recorded in TDC DNL under
mismatch.

The retimer's first latch takes FREF through a copy of the TDC's pb delay line
with its loads, and CKV through a replica of the TDC's CKV input path, so its
boundary follows the TDC's sampling instant over corners and wire loads. The
tdc bench takes the TDC's boundary from its sampling instant and the
retimer's from a FREF sweep, and prints their difference at the end of either
bracket farther from zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - TDC boundary (ps)
     - Retimer boundary (ps)
     - Difference (taps)
     - Bracket (ps)
   * - tt
     - 1x
     - -24.1
     - -24.2
     - -0.19
     - 2.4
   * - ss
     - 1x
     - -34.2
     - -35.1
     - -0.27
     - 3.3
   * - ff
     - 1x
     - -16.8
     - -17.0
     - -0.13
     - 0.8
   * - tt
     - 2x
     - -29.6
     - -30.7
     - -0.24
     - 1.6
   * - ss
     - 2x
     - -41.9
     - -44.9
     - -0.33
     - 2.1
   * - ff
     - 2x
     - -20.2
     - -21.3
     - -0.26
     - 1.0

A boundary is the FREF phase, from the CKV rise at the DCO output, at which the
block moves to the next CKV rise. Both lie before the rise because the latches
sample after the FREF rise.

Reference path, counter and dividers
------------------------------------

Schematic, bench clocking of the sign-off run of revision afc7231 (``make bench-clocking`` at each
corner, WIRE_SCALE=2 for doubled wire loads). The bench sweeps FREF through
the retimer's balance point at 6.4 GHz, the highest CKV that Large and the
overspeed guard allow, bisecting to within 0.1 fs and stepping 0.1 ps either
side. A CKR rise counts only if it holds 90 % of the supply from half a CKV
period to 1.5 periods after its mid-swing crossing. The counter runs at 4.0,
6.0 and 6.4 GHz with seeded FREF edges, and its setup and hold are taken from
the waveforms against the slowest and fastest ripple over every CKV cycle, with
the sample edge placed at the least and greatest CKR delay of the sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
   * - Worst CKV fall to CKR over the 6.4 GHz FREF sweep (ps), at most 78
     - 22.5
     - 34.6
     - 40.4
     - 69.8
     - 17.3
     - 22.7
   * - Least CKR swing (share of the supply)
     - 0.997
     - 0.999
     - 0.998
     - 0.999
     - 0.997
     - 0.998
   * - Counter setup margin, least of 4.0, 6.0, 6.4 GHz (ps), at least 10
     - 47.3
     - 38.4
     - 37.0
     - 23.5
     - 54.8
     - 48.3
   * - Counter hold margin, least of 4.0, 6.0, 6.4 GHz (ps), at least 10
     - 69.1
     - 56.3
     - 51.7
     - 33.6
     - 70.6
     - 69.0
   * - Counter setup margin at 6.4 GHz (ps)
     - 47.3
     - 38.4
     - 37.0
     - 23.5
     - 54.8
     - 48.3
   * - Three-bit ripples in the 6.4 GHz counter run
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15
   * - Counter errors at 4.0, 6.0 and 6.4 GHz
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - FREF rise into the TDC and retimer loads (ps)
     - 6.5
     - 6.3
     - 7.4
     - 8.1
     - 6.1
     - 6.1
   * - CLKOUT rise into 50 fF (ps)
     - 58
     - 58
     - 88
     - 88
     - 40
     - 40
   * - Bench time at one thread (s)
     - 130
     - 143
     - 153
     - 120
     - 150
     - 96

The CKR delay limit is half the 6.4 GHz period, because the slave that drives
CKR closes at the next CKV rise. The counter limit allows about one gate delay
at ss for each TSPC stage of its sampling flop to settle. Near the balance
point the CKR delay grows by 4 to 6 ps for every factor of e that FREF lands
closer, which the bisection reaches. The attempts that brought the ss case with
doubled wire loads within the limit are recorded in CKR delay at ss with
doubled wire loads.

Monitor
-------

Schematic dividers, bench monitor of the sign-off run of revision afc7231 (``make bench-monitor``
at each corner). outdiv and mondiv are transistors, fed at 4.0 or 6.0 GHz by a
sine behind two kit-sized inverters in place of the DCO, and MON is counted by
the logic's monitor over a window of 24 reference cycles in cosim. A sine
source gives the simulator no breakpoints, which cut the bench's time points
by about a seventh against a pulse, and the 24-cycle window keeps both expected
counts whole while a divider that slips once in 16 still moves the 6 GHz count
by at least 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - Count at 4.0 GHz (expected 24)
     - Count at 6.0 GHz (expected 36)
     - Bench time at one thread (s)
   * - tt
     - 1x / 2x
     - 24 / 24
     - 36 / 36
     - 136 / 155
   * - ss
     - 1x / 2x
     - 24 / 24
     - 36 / 36
     - 128 / 169
   * - ff
     - 1x / 2x
     - 24 / 24
     - 36 / 36
     - 168 / 196

The bench stays over its 2-minute budget in the sign-off run, where it shares
the machine with the other benches. Its attempts are recorded in Monitor bench
time, and the item stands in ``signoff/pending``.

Loop model
----------

Model bench of the clean-clone sign-off run of revision e7569d6 (``make bench-model CORNER=...``). Every
block is fitted at the corner in short transistor runs (each bank bit's own
weight, the period law, the TDC step and boundary, the retimer's and
counter's delays), and the logic is closed around the fitted models in
Verilator. Each corner runs cold starts at FCW 16, 16 + 12/128, 20.5,
23 + 77/128, 23 + 93/128, 23 + 109/128 and 24, and two more whose calibration
starts on the medium 63/64 carry. The bandwidth and peaking come from a
reference phase modulated at 16 frequencies from 0.3 to 30 MHz, three TDC
steps in amplitude, after the model's own calibration. At integer control
words the TDC's quantisation is not dithered, and a reference phase step of a
few TDC steps, in place of the tones, reads a bandwidth below the
specification's 3 MHz and peaking above its 1.5 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Small-gear bandwidth, least to greatest (MHz)
     - 3 to 6
     - 4.00 to 4.56
     - 3.90 to 4.69
     - 3.62 to 4.16
   * - Peaking, largest (dB)
     - at most 1.5
     - 0.74
     - 0.86
     - 0.82
   * - Settle from reset release, worst word (us)
     - at most 12, stretch 6
     - 4.96
     - 4.45
     - 5.45
   * - Real fine step over the calibrated one
     -
     - 0.964 to 1.088
     - 0.960 to 1.090
     - 0.937 to 0.960
   * - Bench time at one thread (s)
     - 360
     - 1611, 1203 of them for power
     - 401
     - 410

Settle is the time from reset release until the frequency, averaged over 128
reference cycles, stays within 50 ppm. The bench time includes the random jitter
estimate (Random jitter below), with eight benches sharing eight cores.

Loop
----

Bench loop of the clean-clone sign-off run of 2026-12-21 on revision e7569d6
(``make bench-loop CORNER=...``), FCW 23 + 93/128, from a preset fitted at the
corner with a 0.3 UI start phase. At tt the whole loop runs on transistors with
the logic in cosim for 32 reference cycles. At ss and ff two runs serve in its
place: 17 reference cycles on transistors from the preset (ten judged), and the
settling run on the DCO and dividers fitted at the corner, 101 cycles after the
alignment. With doubled wire loads the bench fits its preset at that wire load
and runs only the ten-cycle transistor run, at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Largest phase error over the last 8 cycles (UI)
     - at most 0.125
     - 0.032 (transistors)
     - 0.015 (model)
     - 0.007 (model)
   * - Start phase error (UI)
     - at least 0.25
     - 0.277
     - 0.280
     - 0.365
   * - Cycles with a wrong DCO count, 1x / 2x wire loads
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Cycles with a wrong correction sign, 1x / 2x wire loads
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Start phase error with doubled wire loads (UI)
     -
     - 0.283
     - 0.326
     - 0.361
   * - Loop gain, model against transistors (%)
     - at most 20
     - 7.0
     - 3.4
     - 9.7
   * - Largest trajectory difference, share of the step (%)
     -
     - 5.3
     - 3.8
     - 2.7
   * - Transistor run time at one thread, 1x wire loads (min)
     -
     - 27.0
     - 15.4
     - 17.2
   * - Whole bench time, 1x wire loads (min)
     -
     - 35.1
     - 24.6
     - 26.2

.. image:: lock_tt.png

At ss and ff the ten-cycle transistor runs follow the settling runs on the
fitted models, from the same preset and start phase (``make plots``).

.. image:: lock_corners.png

The DCO count of each cycle is compared with the CKV rises in the waveform up
to the edge that the retimer caught, and the sign check skips a phase within
one TDC step of zero, where the detector cannot resolve it. The loop gain is
fitted to the per-cycle phase change against the fine word at the DCO after
the three-cycle latency, with both phases from CKV edge times, and the model
run starts from the same words, T_V, fine gain and step with its integrator
solved on the fitted table. The deck holds 854 devices, under the cap of 900.
The plot of the lock transient is drawn from the same run's tt waveforms by
``make plots``.

Doubled wire loads
------------------

Nothing analog is drawn, so every wire load doubled stands in for layout. The
sign-off run reruns each row that depends on a timing path with wire_scale 2
(the twins in the project's configuration), and the table below gathers how
the block figures move. At doubled wire loads the loop bench fits its preset
at that wire load and runs only its ten-cycle transistor run.

.. include:: wire_doubling.rst

Crossings
---------

.. include:: crossings.rst
   :start-line: 4

Each run's revision above is the one checked out when it ran, with the
changes not yet committed. The dco and monitor runs used dco, outdiv and
mondiv netlists that are unchanged in revision 71dacfc, and the tdc and
clocking runs used exactly the netlists committed as 71dacfc. The mismatch
bench was not run at the crossings.

Random jitter
-------------

The random jitter at 6.0 GHz is an estimate (doc/jitter.rst). The DCO's phase
noise comes from its impulse sensitivity function, 24 small charge kicks in
one noiseless transient, and from .noise of every ring device at 16 bias
points of one cycle. The TDC's quantisation comes from its fitted step and
the fine bank's from its fitted LSB. All three pass through the model's
measured closed-loop transfer at FCW 24 and are integrated from 10 kHz to
100 MHz. The figures are from the model bench of the clean-clone sign-off run
of revision afc7231.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Random jitter, estimate (ps rms)
     - at most 5
     - 0.90
     - 1.28
     - 0.65
   * - DCO, TDC and fine-bank parts (ps rms)
     - 
     - 0.57, 0.59, 0.37
     - 0.85, 0.75, 0.59
     - 0.43, 0.42, 0.23
   * - DCO phase noise at 1 MHz, free running (dBc/Hz)
     - 
     - -93.9
     - -91.1
     - -96.6
   * - ISF kick at twice the charge against twice the step
     - 0.95 to 1.05
     - 0.996
     - 1.009
     - 0.997

.. image:: phase_noise_tt.png

Power
-----

The analog blocks' power at 6.0 GHz at tt comes from one transient of the
seven leaf blocks with their real loads, each on its own supply source, with
CLKOUT into 50 fF and the bank words at the code nearest 6.0 GHz (doc/power.rst).
The logic's power comes from its synthesised netlist in OpenSTA with the
activity of a gate-level run locked at FCW 24. The figures are from the model
bench at tt of the clean-clone sign-off run of revision 6e48e2e, whose logic
holds the cuts of the loop logic notes (CKV at 5.991 GHz in the window). The power deck drives dco_en only, and out_en and
mon_en float, so the output and monitor dividers run in a broken mode there
(listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Budget (mW)
   * - DCO with its CKV buffer
     - 3.89
     - 4.0
   * - TDC, chain and latches
     - 0.18
     - 1.5
   * - refbuf and retimer
     - 0.02
     - 0.4
   * - counter
     - 0.01
     - 0.5
   * - outdiv into 50 fF
     - 0.09
     - 1.0
   * - mondiv
     - 0.02
     - 0.2
   * - Transistors
     - 4.22
     -
   * - Logic, synthesised, no clock tree or wires
     - 0.51
     - 1.5
   * - Total (power_mw)
     - 4.72
     - 30 (specification)

The logic figure counts the cells and their pin loads only, so the clock
tree and the routed wires would add to it. The figure of merit from the
random jitter estimate at tt and this power is -234.2 dB, against the
-214 dB stretch goal.

Logic implementation
--------------------

flow/run_flow.sh takes notoru_ctrl through the kit's stock OpenROAD flow with
the slow and fast corners, a 5 % derate and CKR timed at 3.2 ns with 1.2 ns
phases (doc/flow.rst gives the constraints, the arrival times of s and t and
every crossing's exception). The flow bench of the sign-off run calls it and
runs the routed netlist at gate level. Synthesis gives 12,140 cells with 1,389
flip-flops and the routed design 12,954 cells in 1,655 um^2. In
``benches/flow.py`` on revision 5387c75, outside CI, the flow routed with no
violation, and the worst setup slack was +99.3 ps at the slow corner and
+94.9 ps at the fast one, and the worst hold slack +48.4 ps and +18.8 ps
(doc/flow.rst). The routed netlist passed the reset test with no unknown
output and locked in one cold start at gate level. The bench took 17 minutes
on 8 cores. No LVS is claimed, because the flow's ``make lvs`` fails as installed.

Integration notes
-----------------

Reset and start
~~~~~~~~~~~~~~~

FREF must run before rst_n is released, because the register block and the
watchdog are clocked by it. While rst_n is low the DCO words are held at
every bank on and the DCO is enabled, so CKV starts at the bottom of its
range (1.37 GHz at ss) and CKR exists before the loop runs. The host writes
FCW and any other settings with run low, then writes CONTROL with run set.
The sequencer then runs Large, Middle with calibration and Small, and locked
is asserted within the settle time below. A cold start needs no other
register. The watchdog restarts a DCO that stops and sets dco_stopped, and it
sets lock_timeout when lock does not come. Both flags hold until run is
written low.

Preset warm start
~~~~~~~~~~~~~~~~~

After one cold start the host can read FINE_GAIN, TV and WORDS and keep them.
Written back into PRESET_COARSE to PRESET_FINE_GAIN, with run low, and then
CONTROL with run and preset_start together, they take the loop straight into
Small, without the search and the calibration. The register block works out
the reciprocal of PRESET_TV on FREF, which takes eight reference cycles, and
run reaches the loop only once it is ready. With PRESET_TV written at least
ten reference cycles before CONTROL the words reach the DCO within three CKR
edges of the write, and otherwise within twelve. PRESET_PHASE sets the phase error that the loop starts from,
which the transistor benches use, and is 0 in normal use. The saved words
belong to the temperature and supply at which they were read. Small corrects
a small drift, and with recentring on (OPTIONS bit 0, the reset value) the
medium word takes over a drift that moves the fine word away from mid-code.
A drift beyond the medium range rails the fine word and ends in a loss of
lock and a re-acquisition from Large.

Reading the status words
~~~~~~~~~~~~~~~~~~~~~~~~

FINE_GAIN, TV, WORDS, MONITOR_COUNT, BANK_FAILURES and BANK_UNTESTED are read
from copies on FREF, which a request and acknowledge handshake renews one word
at a time in turn. Every bit of a word comes from one CKR cycle, so while the
loop runs a word does not mix two values (WORDS across a medium carry, for
example). Each word is renewed every 30 to 36 FREF cycles and is at most 42
FREF cycles (168 ns) old while CKR runs. Two different words can come from
different CKR cycles.

While the DCO is stopped the words hold their last values, and after rst_n
they read zero until their first turn, which for the last word ends 40.5 FREF
cycles (162 ns) after the release. When run is written low, or the
watchdog restarts the DCO, WORDS can show one value that mixes the last words
with every bank on (0x1FFF) until its next turn. The STATUS bits are
synchronised one by one and run ahead of the words, so a word that belongs to
a STATUS bit just seen (BANK_FAILURES with bank_done, or FINE_GAIN with
cal_done) should be read at least 45 FREF cycles after the bit was seen.

Loss of lock
~~~~~~~~~~~~

On a loss of lock (phase error above 1/2 UI for 4 cycles, or the fine word on
a rail for 16 cycles) the sequencer re-acquires from Large at the current band
and recalibrates. loss_of_lock in STATUS is set by the loss and cleared by
the host's read of STATUS (read high with address 0x10 on a FREF rise), a
poll included. A loss in the same cycle as the read wins.

Bank test
~~~~~~~~~

With bank_test set together with run, the monitor steps every medium and
coarse bit once after the first calibration, with the loop open, and then the
loop enters Small. The test takes 0.46 to 1.25 ms on the model, so it is meant
for production test or a first start, not for every start. A step below half
its nominal, above twice it, or of the wrong sign is flagged. A medium bit is
judged against the bank's lower bits and a coarse bit against the medium bank,
both measured in the same test. BANK_FAILURES names each flagged bit and
bank_fail is set in STATUS. A base whose CKV count shows more than 6.4 GHz is
dropped within a few CKR cycles and its bit marked in BANK_UNTESTED. A flagged
coarse bit ends the test, so the coarse bits above it are marked untested too,
and with a flagged medium bit coarse bit 5 is left untested when every bank on
runs above 3 GHz. A flagged medium bit that moved during the calibration
averages sets cal_fail, and the loop then keeps the design gain and does not
declare lock.

Monitor
~~~~~~~

With monitor_enable set (the reset value), the monitor counts MON, the output
divided by 8 in transistors, over MONITOR_WINDOW reference cycles after every
lock, and compares the count with W * FCW / 16. A count off by more than one
sets monitor_fail. A phase error above MONITOR_BOUND during the window sets
monitor_phase. MONITOR_COUNT holds the last count.

Logic bench
-----------

Bench logic of the clean-clone sign-off run of revision e7569d6 (``make
logic-bench``), with the cold-start figures from the same run's logs. The logic is closed around the
models with each corner's committed table. Verilator runs every case at tt, ss
and ff, and Icarus runs a short set at each corner (a cold start, FCW out of
range, a stopped DCO, a preset start and an unreachable target) and a dead
coarse bit at ff, because it is about 100 times slower. The sign-off run counted 157
cases, no failure, five listed misses, one listed case that passed (the dead
medium bit at ss) and no unknown output in the Icarus reset test, in 190 s of
Verilator and 745 s of Icarus.

.. list-table::
   :header-rows: 1

   * - Cold starts, seven words
     - tt
     - ss
     - ff
   * - Large end (us)
     - 1.19 to 1.36
     - 0.69 to 0.86
     - 0.69 to 1.87
   * - Settle (us)
     - 4.77 to 4.94
     - 4.27 to 4.44
     - 4.27 to 5.44
   * - K_M error against the table (%)
     - -0.16 to 0.34
     - -0.15 to 1.79
     - -0.18 to 0.13
   * - Largest final phase error (UI)
     - 0.017
     - 0.045
     - 0.027
   * - Bank test, healthy DCO (ms)
     - 0.30
     - 0.46
     - 0.19

The listed misses (tests/cases/logic_misses.txt) are dead coarse bits 3
and 4 at ss, 4 at tt and 5 at ff, and the dead medium bit at ff and at ss,
where it passed in this run. In the coarse
ones the bank test stays within its bound, but Large or Middle around it runs
above 6.4 GHz, and where the target falls in the gap the dead bit leaves, or
below the bank, the loop repeats its acquisition without lock. The dead
medium bit at ff makes K_M 2.3 times too large, so bits that work are flagged.
Cold starts with every coarse weight scaled by 0.80 and 1.25 settle in 4.26
to 5.27 us at every corner without a cycle above 6.4 GHz.

The bench also covers starts from all eight ripple states, calibrations whose
first average lies at medium 62 to 65, the bank test on a healthy DCO and
with a dead coarse or medium bit, FCW written outside 16 to 24, a DCO stopped
while locked and restarted, a drift that rails the medium and fine words and
relocks in 3.4 to 3.7 us, a read of STATUS that clears loss_of_lock, a
preset start, a slow drift with and without recentring, and fractional spurs
with and without dither. Loop logic, Logic bench, lists each case.

With those last two groups, ``tb/run_logic.sh`` as the sign-off run calls it,
on revision 7105b28 outside CI, counted 175 cases (159 in Verilator, 16 in
Icarus), no failure, six listed misses, one listed case that passed (the dead
medium bit at ss) and no unknown output in the Icarus reset test, in 222 s of
Verilator and 624 s of Icarus. The recentring case at ss is the new listed
miss. Every Verilator case line that revision ef17590 also prints came out the
same.

Two cases now close the full set. recentre_down is the recentring drift
described below with the medium word always taken down, and options reads
OPTIONS after reset, writes it and reads it back. ``tb/run_logic.sh`` as the
sign-off run calls it, on revision 4a29d81 outside CI, counted 181 cases (165
in Verilator, 16 in Icarus), no failure, seven listed misses, one listed case
that passed (the dead medium bit at ss) and no unknown output in the Icarus
reset test, in 161 s of Verilator and 423 s of Icarus. recentre_down at ss
is the new listed miss. Every case line that revision f555b7b also prints
came out the same.

The bank test was then rebuilt without a multiplier or divider, with each
medium bit judged against the bank's own lower bits (Bank test), and three
cases joined it at every corner: a dead medium bit outside the calibration
span, two swapped medium bits and an FCW write while running. On revision
5387c75, outside CI, ``tb/run_logic.sh`` as the sign-off run calls it counted
190 cases, no failure, five listed misses (dead coarse bits 3 and 4 at ss, 4
at tt and 5 at ff, and recentre_down at ss), one listed case that passed
(recentre at ss, from the state that the bank-test cases leave) and no
unknown output in the Icarus reset test, in 195 s of Verilator and 578 s of
Icarus. The dead medium bit inside the calibration span now names its bit and
fails calibration at every corner, and the healthy bank test takes 0.77 ms at
tt, 1.25 ms at ss and 0.46 ms at ff (Bank test time).

With drift recentring, a slow drift of the model's period (1.2 % at tt over
96 us, locked at FCW 20.5) that rails the fine word and loses lock without it
is taken by 12 medium steps with lock held and the fine word within 30 to 100
at every corner. The largest phase error during the ramp is 0.058 UI at tt,
0.130 UI at ss and 0.045 UI at ff (Verilator logic bench on revision 7105b28,
outside the sign-off run). At ss one step lands on a medium code whose step
is 5.3 fine LSBs against the 8 moved, which puts the phase above the case's
1/8 UI bound (a listed miss). With the medium word taken down instead, the
largest phase error is 0.058 UI at tt, where the two drifts are the same, 0.155 UI
at ss and 0.034 UI at ff, with lock held (revision 4a29d81, outside CI). At ss
the steps from medium 48 to 47 and from 40 to 39 are 4.6 and 5.3 fine LSBs,
and this case is a listed miss too. Loop logic, Drift recentring, gives the
cases and their figures.

Fine-word dither (OPTIONS bit 1, off at reset) lowers the highest phase line
in lock over eight starts, as a DCO sideband, from -46.4 to -50.9 dBc at FCW
23 + 93/128 and from -42.5 to -48.8 dBc at FCW 20 + 1/128 at tt, and by 2.0
to 7.4 dB at ss and ff (the spur set of ``make spur-plot`` on revision
7105b28, model). The line at the 68.36 MHz fractional offset of 23 + 93/128
stays within 1.3 dB. Loop logic, Fine-word dither, gives every figure.
