Notoru datasheet
================

Notoru is a fractional-N all-digital PLL on the ASAP7 low-threshold FinFETs. A
three-stage ring DCO runs from 4.0 to 6.0 GHz, locked to a 250 MHz reference
by a TSPC ripple counter and a 48-tap flash TDC, and a TSPC divide-by-2 gives
a 2.0 to 3.0 GHz output. Every figure below is from the schematic (hand-written
SPICE with estimated wire loads, no layout) or from the behavioural model, as
its table says, and names the run that made it. A run named as a make target
was made with that target at the corner shown, on the sources of this
revision.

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
written while run is low, or together with run for a preset start.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CONTROL
     - 0 run, 1 preset_start, 2 monitor_enable, 3 sleep
     - 0x0004
   * - 0x01
     - FCW
     - 14:0, unsigned 8.7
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
       5 monitor_fail, 6 monitor_phase, 8:7 gear
     - 
   * - 0x11 to 0x14
     - FINE_GAIN, TV, WORDS, MONITOR_COUNT (read)
     - calibrated fine gain, T_V, {coarse, medium}, monitor count
     - 

DCO
---

Schematic, ``make bench-dco`` at each corner and at WIRE_SCALE=2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire loads
     - f_low (GHz)
     - f_high (GHz)
     - Band overlap (%)
     - Medium range (coarse steps)
     - Fine ratio error (%)
     - Fine / medium LSB (MHz)
     - Power (mW at GHz)
   * - tt
     - 1x
     - 2.30
     - 20.4
     - 180
     - 2.80
     - 1.2
     - 0.454 / 3.59
     - 3.90 at 5.99
   * - tt
     - 2x
     - 2.30
     - 20.1
     - 158
     - 2.58
     - 2.7
     - 0.447 / 3.48
     - 3.90 at 6.00
   * - ss
     - 1x
     - 1.40
     - 14.8
     - 151
     - 2.51
     - 2.0
     - 0.654 / 5.33
     - 2.38 at 6.07
   * - ss
     - 2x
     - 1.40
     - 14.6
     - 121
     - 2.21
     - 0.02
     - 0.645 / 5.16
     - 2.39 at 6.01
   * - ff
     - 1x
     - 3.83
     - 27.6
     - 188
     - 2.88
     - 1.9
     - 0.268 / 2.10
     - 6.52 at 6.01
   * - ff
     - 2x
     - 3.83
     - 27.3
     - 183
     - 2.83
     - 4.0
     - 0.275 / 2.11
     - 6.52 at 5.99

The LSB steps are measured near 5.2 GHz. The wire-load twins at 2x were run on
an earlier revision of the bench, which differed only in its band windows.

TDC
---

Schematic, ``make bench-tdc`` with the 56-tap chain. The chain was then cut to
48 taps without other change, and ``make bench-tdc`` at tt on the 48-tap chain
gave the same step (8.29 ps) and a 389 ps chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (ps)
     - Least / largest interval (ps)
     - CKV pin to tap 0 (ps)
     - FREF pin to sampling instant (ps)
   * - tt
     - 8.28
     - 6.79 / 9.87
     - 16.3
     - -3.5
   * - ss
     - 11.23
     - 9.50 / 13.01
     - 21.8
     - -1.1
   * - ss, 2x wire
     - 13.34
     - 11.36 / 15.29
     - 28.2
     - -3.3
   * - ff
     - 6.40
     - 5.00 / 7.71
     - 12.6
     - +1.1

The 48-tap chain spans 301 ps at ff, more than 1.1 periods at 4 GHz.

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
     - 21.5
     - 28.5
     - 16.8
   * - CKV fall to CKR, worst over the FREF sweep (ps)
     - 46.4
     - 73.2
     - 31.1
   * - Counter errors at 4.0 and 6.0 GHz
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Counter hold margin at 6 GHz (ps)
     - 62
     - 55
     - 67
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

Loop
----

LOOP_TABLE

Behavioural loop, ``make loop-model`` (typical first-cut model, not yet fitted
to the transistor benches):

.. list-table::
   :header-rows: 1

   * - FCW
     - Settle (us)
     - K_M error (%)
     - Final phase error (UI)
     - Locked
   * - 16
     - 5.05
     - -0.31
     - 0.004
     - yes
   * - 20.5
     - 5.48
     - -0.13
     - 0.003
     - yes
   * - 23 + 93/128
     - 5.48
     - -0.14
     - 0.004
     - yes
   * - 24
     - 5.48
     - -0.16
     - 0.011
     - yes

Settle is the time from reset release until the frequency, averaged over 128
reference cycles, stays within 50 ppm. The phase error is measured from the
model's CKV and FREF edges.
