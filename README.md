# Notoru

Notoru is a fractional-N all-digital PLL for the cores of an application processor, designed on the ASAP7 predictive FinFET kit. A three-stage ring DCO runs from 4.0 to 6.0 GHz and is locked to a 250 MHz reference by a TSPC ripple counter and a flash TDC. A divide-by-2 delivers the 2.0 to 3.0 GHz core clock. The control word runs from 16 to 24 in 8 integer and 7 fractional bits. The loop filter shifts through three gears (Large on the coarse bank, Middle on the medium bank, Small on the fine bank), and the DCO gain is calibrated in the Middle gear, so the Small-gear bandwidth holds over process, supply and temperature. An on-chip monitor counts the output after lock.

The analog blocks are hand-written SPICE on nmos_lvt and pmos_lvt at 0.7 V, simulated in ngspice, and the logic is synthesisable SystemVerilog.

```
 REF_IN -> refbuf --FREF--+-------------------> tdc <-------------+
                          +-> retimer <-CKV-+     | t[47:0]        |
                                 | CKR      |     v                |
   regs <-> notoru_ctrl (CKR) <--+----------+-- counter <----------+
             | coarse[5:0] medium[6:0] fine[6:0]   s[2:0], q2      |
             v                              |                      |
            dco -------------CKV------------+----------------------+
                                            +-> outdiv -> CLKOUT -> mondiv -> MON
```

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire loads, no layout) or from the real-number model fitted to the schematic's block benches at the corner, and names the run that made it. A bench name is a bench of `signoff run signoff/notoru.toml`, as run by `make check`, and each bench also runs alone with `make bench-NAME CORNER=...` (WIRE_SCALE=2 doubles every wire load). Unless a row says otherwise, the figures were read from the sign-off run of `.ci/run` on a clean clone of revision f555b7b on 2026-12-21, which met every row (spec 46 of 46, faults 3 of 3, SIGNOFF PASS) in 110 minutes on 8 cores shared with other runs. The power, figure-of-merit, logic-bench and flow rows are from the clean-clone run of revision 6e48e2e on 2026-12-22, with the smaller logic, which also met every row (spec 46 of 46, faults 3 of 3, SIGNOFF PASS) in 45 minutes on an otherwise quiet 8-core machine, and whose worst figure of every other row was the same as in the run of f555b7b. Its benches' own times, with the fault reruns and the flow counted at its wall time, added to 264 minutes. A second clean-clone run, of revision 8642e9d, also ended SIGNOFF PASS, in 49 minutes and 298.6 CPU minutes as `.ci/run` printed them. Rows of the specification that are not yet built or not yet met are listed in `signoff/pending` with their reasons, and CI prints that list.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks on (GHz) | at most 4.0 | 2.24 | 1.37 | 3.74 | schematic, bench dco |
| DCO highest frequency, all banks off (GHz) | at least 6.0 | 16.6 | 11.7 | 23.4 | schematic, bench dco |
| Coarse band overlap (% of a band step) | at least 25 | 178 | 154 | 189 | schematic, bench dco |
| Fine-to-medium step against design (%) | at most 10 | 0.6 | 0.3 | 0.4 | schematic, bench dco |
| TDC step (ps) | at most 15 | 8.78 | 11.78 | 6.88 | schematic, bench tdc |
| TDC step, wire loads doubled (ps) | at most 15 | 9.93 | 13.50 | 7.65 | wire-doubled schematic, bench tdc |
| TDC bubbles and mid-rail outputs, 1x and 2x wire loads | 0 | 0 | 0 | 0 | schematic and wire-doubled schematic, bench tdc |
| TDC DNL, worst of 8 mismatch seeds (LSB) | below 0.5 | 0.363 | 0.361 | 0.442 | schematic, bench tdc_mismatch |
| Worst CKV fall to CKR at 6.4 GHz, 1x / 2x wire loads (ps) | at most 78 | 22.5 / 34.6 | 40.4 / 69.8 | 17.3 / 22.7 | schematic and wire-doubled schematic, bench clocking |
| Small-gear bandwidth, least and greatest (MHz) | 3 to 6 | 4.00 to 4.56 | 3.90 to 4.69 | 3.62 to 4.16 | model, tones of three TDC steps, bench model |
| Small-gear peaking (dB) | at most 1.5 | 0.74 | 0.86 | 0.82 | model, tones of three TDC steps, bench model |
| Settle from reset release, worst control word (us) | at most 12 (stretch 6) | 4.96 | 4.45 | 5.45 | model, bench model |
| Random jitter at 6.0 GHz, 10 kHz to 100 MHz (ps rms) | at most 5 | 0.90 | 1.28 | 0.65 | estimate from the schematic's ISF and .noise, TDC and fine-bank quantisation, through the model's loop, bench model |
| Power at 6.0 GHz, logic included (mW) | at most 30 | 4.72 | | | analog blocks on the schematic (4.22) and the synthesised logic in OpenSTA (0.51), bench model, run of 6e48e2e |
| Jitter-power figure of merit (dB) | at most -214 (stretch) | -234.2 | | | model's jitter estimate and power, bench model, run of 6e48e2e |
| Monitor count error at 4.0 and 6.0 GHz, 1x and 2x wire loads (counts) | at most 1 | 0 | 0 | 0 | schematic dividers, logic monitor, bench monitor |
| Loop phase error, last 8 cycles (UI) | at most 0.125 | 0.032 | 0.015 | 0.007 | tt: whole loop on transistors, 32 cycles; ss, ff: settling run on the fitted models; bench loop |
| Loop start phase error (UI) | at least 0.25 | 0.277 | 0.280 | 0.365 | tt: 32-cycle transistor run; ss, ff: ten-cycle transistor run; bench loop |
| Cycles with a wrong DCO count or correction sign, 1x and 2x wire loads | 0 | 0 | 0 | 0 | same transistor runs, and the ten-cycle runs with doubled wire loads |
| Model against transistors, loop gain (%) | at most 20 | 7.0 | 3.4 | 9.7 | model and the same transistor runs, bench loop |
| Logic bench failures (cases) | 0 | 0 of 190, 5 listed misses | | | logic in Verilator (every case) and Icarus (a short set), every corner's table, bench logic, run of 6e48e2e |
| Logic outputs unknown after reset | 0 | 0 | | | Icarus, bench logic |
| Logic through the stock flow | no violation, no negative slack | 0 route violations, setup +99.3 ps slow / +94.9 ps fast, hold +48.4 ps slow / +18.8 ps fast, gate-level reset and cold start pass | | | stock OpenROAD flow at its slow and fast corners, bench flow, run of 6e48e2e |

The loop logic is 12,140 cells after the flow's synthesis, with 1,389 flip-flops, down from 19,093 with the loop unchanged cycle for cycle, against the plan's 10,000, which is listed in `signoff/pending`. In the sign-off run of 6e48e2e the flow itself took 20.8 minutes and 58.8 CPU minutes beside the other benches, and 15.6 minutes and 62.2 CPU minutes outside CI (doc/flow.rst). The loop path carries a reciprocal of T_V and one pipeline register, so the loop latency is three CKR cycles and the Small gear's proportional gain is 9/128 (doc/logic.rst). The whole-transistor loop deck holds 854 devices, and its 32 reference cycles took 43 minutes of simulation at tt on one core in the sign-off run of f555b7b. At ss and ff the transistor part is 17 reference cycles (ten judged) from a preset in lock with a 0.3 UI phase offset. With doubled wire loads the bench runs only that ten-cycle transistor run at every corner. The blocks' shortest benches also ran outside CI at five crossings of supply, temperature and capacitor spread (`make crossings`, revision 71dacfc), and every row held there.

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | spice/refbuf.sp | Squares REF_IN into FREF for the TDC's pulse generator and the retimer |
| retimer | spice/retimer.sp | FREF, through a copy of the TDC's pulse delay line, caught by a static latch on CKV delayed by a replica of the TDC's CKV input path, then by a static master-slave on the CKV fall, giving CKR |
| dco | spice/dco.sp | Three-stage ring with 6-bit coarse, 7-bit medium and 7-bit fine banks, and a CKV buffer |
| counter | spice/counter.sp | Three-bit TSPC ripple counter on CKV, sampled at CKR, and q2 for the upper counter |
| tdc | spice/tdc.sp | 48-tap inverter chain on CKV, each tap sampled by a pulsed latch that holds until the next FREF rise, and the pulse generator |
| outdiv | spice/outdiv.sp | TSPC divide-by-2 with an inverter driver |
| mondiv | spice/mondiv.sp | TSPC divide-by-8 of CLKOUT for the monitor |
| notoru_ctrl | rtl/ | Registers and watchdog on FREF; phase detector, three-gear filter, gain calibration, sequencer, lock detection and monitor with its bank test on CKR |

spice/notoru_top.sp wires the leaves together for the loop deck. The real-number models of the DCO, TDC, retimer, counter and dividers are in model/, each corner's fitted table in tb/tables/ (generated by `make tables`), and the logic and model testbenches in tb/.

## Running

The main job runs the logic bench's cold starts in Verilator on the typical corner's table. It closes the loop logic around the fitted block models from reset release at seven control words between FCW 16 and 24 and prints one line for each start:

```
make loop-model
```

The tests and the sign-off run:

```
make check
```

This builds the logic and the logic bench from source, runs the project's short tests, then `signoff run signoff/notoru.toml` over every bench at every corner, and prints `signoff/pending`. CI runs `bash .ci/run`, which checks that the tools are present, calls `make check`, and prints each bench's time and its own total. Single benches run at one corner with `make bench-dco CORNER=ss` (also bench-tdc, bench-tdc-mismatch, bench-clocking, bench-monitor, bench-model and bench-loop), and WIRE_SCALE=2 doubles every wire load. `make crossings` runs the blocks' shortest benches at the crossings outside CI, `make bench-times` prints each bench's time in the last sign-off run, and `make wire-table RUN=...` writes the datasheet's wire-doubling table from that run. `make logic-bench` runs the self-checking logic bench on every corner's table in Verilator and Icarus (`make logic-bench-icarus` runs every case in Icarus), and `make tables` refits the corner tables from the block benches. `make bench-isf` runs the DCO's ISF and .noise alone, `make bench-power-transistors` the analog blocks' power at 6.0 GHz, `make bench-flow` the logic through the stock OpenROAD flow with its gate-level runs (bench flow of the sign-off run), and `make bench-power` the whole power with the synthesised logic. `make cells` prints the mapped cells and flip-flops of each logic module, `make lockstep` runs the filter, phase detector, sequencer and monitor beside their earlier revisions on a million random cycles each, `make coarse-settle` checks the model fit's coarse settling, and `make plots` redraws the tuning, lock and phase-noise plots from the last sign-off run. `make spur-plot` runs the logic bench's fractional-spur cases with the fine-word dither off and on at every corner and redraws doc/dither_spur.png.

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model of the kit, Verilator 5, Icarus Verilog 13, Yosys, Python 3 and `signoff`; the flow and power benches also need the stock OpenROAD flow of the machine (OpenROAD and OpenSTA) and matplotlib draws the plots. `signoff` is the sign-off command installed on the design machines (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, with its reason.

## Documents

- doc/datasheet.rst: ports, registers and measured figures
- doc/dco.rst: the DCO's banks and its testbench
- doc/logic.rst: the loop logic, its sequence, drift recentring, fine-word dither, watchdog, bank test and logic bench
- doc/model.rst: the real-number models, the corner fits and the model bench
- doc/jitter.rst: the random jitter estimate from the ISF and .noise
- doc/power.rst: the power run of the analog blocks and the logic
- doc/flow.rst: the logic through the stock flow, its clocks, arrival times and crossings
- doc/design_review.rst: the plan's review findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/attempts/: recorded attempts at rows that stay unmet
