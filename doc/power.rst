Power
=====

The specification asks for at most 30 mW at tt at 6.0 GHz, logic included.
We add two parts: the analog blocks on transistors in ngspice, and the
synthesised logic in OpenSTA with switching activity from a gate-level
simulation of the locked loop. benches/power.py measures both, and ``measure(ctx, table)``
returns every part in mW for the model bench at tt.

Transistors
-----------

One transient holds the seven leaf blocks of notoru_top, wired as in the top
cell, with every block on its own supply source (Vdd_dco, Vdd_tdc and so on),
so each source current is that block's own. The loads follow the loop deck:

- REF_IN is a 250 MHz pulse with 50 ps edges through 200 Ohm and its wire load;
- the bank words are held at the code nearest 6.0 GHz on the corner table
  (coarse, medium nearest mid-code, then fine), and the enables are tied high;
- CLKOUT drives 50 fF, and every other block output carries only its own wire
  load, as it does in front of the logic's bridges in the loop deck.

The DCO's CKV buffer drives the TDC chain, the counter, the retimer and the
output divider, so that load is charged to the DCO part. The refbuf drives the
TDC's and the retimer's FREF inputs, whose own FREF buffers sit in those
blocks. The logic's input pins are left out. They are a few fF each, on nets
that mostly stay still in lock or switch at 250 to 750 MHz.

The first reference edge comes 1.5 ns after the start, once the ring runs.
Power is averaged from that FREF rise over two whole FREF cycles (8 ns), by the
trapezoid rule on each source current. Two cycles hold whole periods of every
divided clock, because MON divides CKV by 16 and 24 CKV cycles make one FREF
cycle. The CKV frequency in the window must lie within 1 % of 6.0 GHz. The run
uses trap with a 3 ps maximum step.

Logic
-----

The logic's figure comes from the netlist of the stock flow's synthesis
(``flow/run_flow.sh WORK synth``), which benches/power.py runs into its own
folder, because benches share no results and the whole flow takes too long to
run again inside the model bench. The netlist has no clock tree and no
extracted wires, so the figure counts the cells' internal power and their pin
loads only, and is low by the clock tree and the wiring. The model bench at tt
starts this synthesis before its block fits, and runs the transistor run and
the logic's activity run beside the loop cases and the ISF, one core each,
since none of them needs another's result but the fitted table. OpenSTA
(flow/power.tcl) reads the flow's list of typical-corner NLDM Liberty files
and the netlist, and sets the clocks at their locked rates: FREF and CKR at
4 ns, q2 at 8/6 ns and MON at 16/6 ns.

Activity comes from a gate-level simulation. The model bench runs in
Verilator with the synthesised netlist beside the RTL logic, fed the same inputs,
so the RTL closes the loop and the netlist follows it. The run is a cold start
at FCW 24 of 2400 reference cycles. The dump opens 512 reference cycles after
lock and holds every net of the netlist until the end of the run, about 650
reference cycles at tt, and it must hold at least 256. The bench fails if the netlist's
outputs differ from the RTL's in any reference cycle after reset. The kit's
flop models are UDP tables, which Verilator does not accept, so the flops get
short behavioural models whose outputs move 1 fs after the clock. Every net's
transition density and duty are set on the pin that drives it, and the input
ports take theirs directly. The simulation has no gate delays, so glitches are
not counted.

We first tried activity from the RTL alone: the ports and the named registers
annotated and OpenSTA propagating the rest. The propagated density grew
through the adder chains to about 10^11 transitions a second on single gates,
and the logic read 17 mW on the synthesised netlist, so that method is not
used.

Results at tt
-------------

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - Budget (mW)
     - Measured (mW)
   * - DCO with CKV buffer
     - power_dco_mw
     - 4.0
     - 3.893
   * - TDC
     - power_tdc_mw
     - 1.5
     - 0.183
   * - refbuf and retimer
     - power_refbuf_retimer_mw
     - 0.4
     - 0.022
   * - counter
     - power_counter_mw
     - 0.5
     - 0.013
   * - outdiv and driver into 50 fF
     - power_outdiv_mw
     - 1.0
     - 0.090
   * - mondiv
     - power_mondiv_mw
     - 0.2
     - 0.015
   * - logic
     - power_logic_mw
     - 1.5
     - 0.506 (synthesised, not routed)
   * - total
     - power_mw
     - 30 (specification)
     - 4.723

Every figure is from the model bench at tt of the clean-clone sign-off run of
revision 6e48e2e, whose logic holds the cuts of the logic notes (Size). The transistor parts come from one transistor run at tt with
single wire loads, at words 18/47/63 on the tt table (CKV 5.991 GHz in the
window), 854 devices and 135 s of ngspice on one thread. Runs at 2 ps and 1 ps
maximum step gave the same total within 0.03 % on an earlier revision.

The logic figure comes from the synthesised netlist of the stock flow, not the
routed one, so it has no clock tree and no SPEF. Every one of its 13,376 nets
and 79 ports was annotated from the gate-level run, in which the netlist
matched the RTL in all 2,411 reference cycles. On revision f555b7b, with
2,564 flip-flops, the logic read 0.876 mW, of which the flops took 0.842 mW,
almost all of it internal power at their clock pins, so most of the drop to
0.506 mW follows the 1,389 flip-flops left. The clock tree and the routed
wire load will add to it.

Figure of merit
---------------

``fom_db(sigma, power_mw)`` gives 10 log10((sigma / 1 s)^2 (P / 1 mW)), with
sigma the random jitter estimate in seconds. The example of the architecture
(Budgets), 1.8 ps at 9 mW, gives -225.4 dB.

Tests
-----

tests/test_power.py checks the cycle average on a synthetic supply current
with a known mean (and that a window of one and a half cycles reads
differently), the current sign, the figure of merit against the hand value,
the report_power parser on the cases in tests/cases/power/ (a good report, a
garbled value, a missing Total row, a total that is not the sum of its parts),
the VCD reader on a hand-written dump with known transitions and duty, the
split of the supplies in notoru_top, and the netlist handling of the
gate-level run (ports, renamed module, flop models, an unknown cell).
