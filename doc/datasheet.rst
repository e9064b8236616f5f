Notoru datasheet
================

Notoru is a fractional-N all-digital PLL on the ASAP7 low-threshold FinFETs. A
three-stage ring DCO runs from 4.0 to 6.0 GHz, locked to a 250 MHz reference
by a TSPC ripple counter and a 48-tap flash TDC, and a TSPC divide-by-2 gives
a 2.0 to 3.0 GHz output. Every figure below is from the schematic (hand-written
SPICE with estimated wire loads, no layout) or from the behavioural model, as
its table says, and names the run that made it. A run named as a make target
was made with that target at the corner shown, one run a row.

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

Registers
---------

The register block runs on FREF, which exists before the DCO starts, and its
settings reach the CKR domain through two-flop synchronisers. Settings are
written while run is low, or together with run for a preset start. A write to
FCW outside 16.0 to 24.0 is refused. It sets fcw_refused and leaves the word in
use, and the next accepted write clears the flag. The watchdog flags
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
   * - 0x10
     - STATUS (read)
     - 0 locked, 1 loss_of_lock, 2 cal_done, 3 cal_fail, 4 monitor_done,
       5 monitor_fail, 6 monitor_phase, 8:7 gear, 9 fcw_refused,
       10 dco_stopped, 11 lock_timeout, 12 bank_done, 13 bank_fail,
       14 bank_busy
     - 
   * - 0x11 to 0x14
     - FINE_GAIN, TV, WORDS, MONITOR_COUNT (read)
     - calibrated fine gain, T_V, {coarse, medium}, monitor count
     - 
   * - 0x15
     - BANK_FAILURES (read)
     - 5:0 coarse bits 0 to 5, 12:6 medium bits 0 to 6, set for each bit
       that the bank test flagged
     - 

DCO
---

.. image:: tuning_tt.png

Schematic, bench dco of the sign-off run (``make bench-dco`` at each corner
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
     - 102
     - 2.02
     - 1.0
     - 0.90
     - 1.04
     - 3.61 / 0.456
     - 3.89
   * - tt
     - 2x
     - 2.24
     - 16.5
     - 98
     - 1.98
     - 0.7
     - 0.88
     - 0.80
     - 3.58 / 0.450
     - 3.89
   * - ss
     - 1x
     - 1.37
     - 11.7
     - 99
     - 1.99
     - 0.1
     - 0.90
     - 1.05
     - 5.21 / 0.652
     - 2.37
   * - ss
     - 2x
     - 1.37
     - 11.6
     - 101
     - 2.01
     - 0.5
     - 0.81
     - 0.93
     - 5.13 / 0.644
     - 2.37
   * - ff
     - 1x
     - 3.74
     - 23.4
     - 191
     - 2.91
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
     - 0.3
     - 0.88
     - 2.19
     - 2.13 / 0.265
     - 6.51

The fine carry of 2.19 LSB at ff with doubled wire loads reads 1.19 LSB when
the same codes are rerun at a 1.5 ps time step, so it is taken as a time-step
error of the bench, not yet removed.

TDC
---

Schematic, benches tdc and tdc_mismatch of the sign-off run on the 48-tap
chain (``make bench-tdc``, ``make bench-tdc-mismatch``). The mismatch run
gives every device a threshold offset of 20 mV sigma at one fin and 20 nm,
scaled by the square root of its area, over 8 fixed seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Chain (ps)
     - Worst DNL of 8 seeds (LSB)
   * - tt
     - 8.55
     - 402
     - 0.411
   * - ss
     - 11.52
     - 542
     - 0.461
   * - tt, 2x wire
     - 9.69
     - 456
     - 
   * - ss, 2x wire
     - 13.21
     - 621
     - 
   * - ff, 2x wire
     - 7.44
     - 350
     - 
   * - ff
     - 6.68
     - 314
     - 0.468

The chain's rising and falling stages were balanced (8.82 and 8.29 ps at tt).
At tt the flops sample rising and falling data within 0.3 ps of each other,
but at ss and ff the two differ by 4.9 and 6.6 ps in the nominal sweep, which
takes a large part of the DNL margin there.

The tdc bench also sweeps FREF across a CKV rise with the refbuf, TDC and
retimer together and prints the FREF phase at which each moves to the next
CKV rise, measured from the rise at the DCO output. The retimer's CKV is
delayed by a replica of the TDC's CKV input path, so the two track over the
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - TDC boundary (ps)
     - Retimer boundary (ps)
     - Difference (taps)
   * - tt
     - 22.93
     - 22.34
     - -0.07
   * - ss
     - 28.94
     - 28.94
     - 0.00
   * - ff
     - 18.27
     - 17.60
     - -0.10

The sweep resolves 0.6 to 0.8 ps. With doubled wire loads the difference
reads -0.39, -0.30 and -0.41 tap at tt, ss and ff.

Reference path, counter and dividers
------------------------------------

Schematic, ``make bench-clocking`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - FREF rise into 56 flop loads (ps)
     - 13.4
     - 18.6
     - 10.7
   * - CKV fall to CKR, normal (ps)
     - 25.3
     - 33.7
     - 19.5
   * - CKV fall to CKR, worst over the FREF sweep (ps)
     - 26.4
     - 60.1
     - 19.5
   * - Counter errors at 4.0 and 6.0 GHz
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Counter setup margin at 6 GHz (ps)
     - 92
     - 95
     - 90
   * - Counter hold margin at 6 GHz (ps)
     - 58
     - 49
     - 64
   * - CLKOUT rise into 50 fF (ps)
     - 58
     - 88
     - 40

Monitor
-------

Schematic dividers, ``make bench-monitor`` at each corner. outdiv and mondiv
are transistors, fed by a 4.0 or 6.0 GHz source behind two kit-sized
inverters in place of the DCO, and MON is counted by the logic's monitor over
a window of 32 reference cycles in cosim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count at 4.0 GHz (expected 32)
     - Count at 6.0 GHz (expected 48)
   * - tt
     - 32
     - 48
   * - ss
     - 32
     - 48
   * - ff
     - 32
     - 48

Loop model
----------

Model bench of the sign-off run (``make bench-model CORNER=...``). Every
block is fitted at the corner in short transistor runs (each bank bit's own
weight, the period law, the TDC step and boundary, the retimer's and
counter's delays), and the logic is closed around the fitted models in
Verilator. Each corner runs cold starts at FCW 16, 16 + 12/128, 20.5,
23 + 77/128, 23 + 93/128, 23 + 109/128 and 24, and two more whose calibration
starts on the medium 63/64 carry. The bandwidth and peaking come from a
reference phase modulated at 16 frequencies from 0.3 to 30 MHz after the
model's own calibration.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Small-gear bandwidth, least to greatest (MHz)
     - 3 to 6
     - 3.95 to 4.79
     - 3.80 to 4.65
     - 3.73 to 4.37
   * - Peaking, largest (dB)
     - at most 1.5
     - 0.62
     - 0.61
     - 0.71
   * - Settle from reset release, worst word (us)
     - at most 12, stretch 6
     - 5.33
     - 5.19
     - 5.62
   * - Real fine step over the calibrated one
     -
     - 0.965 to 1.066
     - 0.956 to 1.076
     - 0.942 to 0.960
   * - Bench time at one thread (s)
     - 360
     - 263
     - 241
     - 223

Settle is the time from reset release until the frequency, averaged over 128
reference cycles, stays within 50 ppm. The figures are from the sign-off run
of ``make check`` on a clean clone, with eight benches sharing eight cores.

Loop
----

Bench loop of the sign-off run (``make bench-loop CORNER=...``), FCW
23 + 93/128, from a preset fitted at the corner with a 0.3 UI start phase. At
tt the whole loop runs on transistors with the logic in cosim for 32
reference cycles. At ss and ff two runs serve in its place: 17 reference
cycles on transistors from the preset (ten judged), and the settling run on
the DCO and dividers fitted at the corner, 101 cycles after the alignment.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Largest phase error over the last 8 cycles (UI)
     - at most 0.125
     - 0.029 (transistors)
     - 0.036 (model)
     - 0.029 (model)
   * - Start phase error (UI)
     - at least 0.25
     - 0.286
     - 0.301
     - 0.296
   * - Cycles with a wrong DCO count
     - 0
     - 0
     - 0
     - 0
   * - Cycles with a wrong correction sign
     - 0
     - 0
     - 0
     - 0
   * - Loop gain, model against transistors (%)
     - at most 20
     - 5.7
     - 3.2
     - 8.1
   * - Largest trajectory difference, share of the step (%)
     -
     - 4.3
     - 6.4
     - 4.0
   * - Transistor run time at one thread (min)
     -
     - 20
     - 10
     - 12
   * - Whole bench time (min)
     -
     - 27
     - 16
     - 19

.. image:: lock_tt.png

The DCO count of each cycle is compared with the CKV rises in the waveform up
to the edge that the retimer caught, and the sign check skips a phase within
one TDC step of zero, where the detector cannot resolve it. The loop gain is
fitted to the per-cycle phase change against the fine word at the DCO after
the two-cycle latency, with both phases from CKV edge times, and the model
run starts from the same words, T_V, fine gain and step with its integrator
solved on the fitted table. The deck holds 856 devices. The figures are from
the sign-off run of ``make check`` on a clean clone.

Logic bench
-----------

Bench logic of the sign-off run (``make logic-bench``). The logic is closed
around the models with each corner's committed table. Verilator runs every
case at tt, ss and ff, and Icarus runs a short set at each corner (a cold
start, FCW out of range, a stopped DCO, a preset start and an unreachable
target), because it is about 100 times slower. The sign-off run of
``make check`` on a clean clone counted 94 cases and 0 failures, with 0
unknown outputs in the Icarus reset test, in 102 s of Verilator and 193 s of
Icarus.

.. list-table::
   :header-rows: 1

   * - Cold starts, seven words
     - tt
     - ss
     - ff
   * - Large end (us)
     - 1.31 to 1.74
     - 1.31 to 1.59
     - 0.87 to 2.03
   * - Settle (us)
     - 4.88 to 5.32
     - 4.89 to 5.18
     - 4.45 to 5.60
   * - K_M error against the table (%)
     - -0.62 to 1.45
     - -0.76 to 2.97
     - -0.35 to 0.14
   * - Largest final phase error (UI)
     - 0.021
     - 0.046
     - 0.026

The bench also covers starts from all eight ripple states, calibrations whose
first average lies at medium 62 to 65, the bank test on a healthy DCO and
with a dead coarse or medium bit, FCW written outside 16 to 24, a DCO stopped
while locked and restarted, a drift that rails the medium and fine words and
relocks in 3.8 to 4.3 us, and a preset start. doc/logic.rst lists each case.
