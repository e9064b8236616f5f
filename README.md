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

Every figure below is from the schematic (hand-written SPICE with estimated wire loads, no layout) or from the real-number model fitted to the schematic's block benches at the corner, and names the run that made it. A bench name is a bench of `signoff run signoff/notoru.toml`, as run by `make check`, and each bench also runs alone with `make bench-NAME CORNER=...`. The figures were read from the sign-off run of `make check` on a clean clone of this revision, which took 46 minutes on 8 cores and ended SIGNOFF OPEN with every open item in `signoff/pending`. Rows of the specification that are not yet built or not yet met are listed, with their reasons, in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks on (GHz) | at most 4.0 | 2.24 | 1.37 | 3.74 | schematic, bench dco |
| DCO highest frequency, all banks off (GHz) | at least 6.0 | 16.6 | 11.7 | 23.4 | schematic, bench dco |
| Coarse band overlap (% of a band step) | at least 25 | 102 | 99 | 191 | schematic, bench dco |
| Fine-to-medium step against design (%) | at most 10 | 1.0 | 0.1 | 0.4 | schematic, bench dco |
| TDC step (ps) | at most 15 | 8.55 | 11.52 | 6.68 | schematic, bench tdc |
| TDC step, wire loads doubled (ps) | at most 15 | 9.69 | 13.21 | 7.44 | schematic, bench tdc (a bubble at tt fails the run, listed) |
| Retimer boundary against the TDC's (taps) | within 1 | -0.07 | 0.00 | -0.10 | schematic, bench tdc |
| TDC DNL, worst of 8 mismatch seeds (LSB) | below 0.5 | 0.411 | 0.461 | 0.468 | schematic, bench tdc_mismatch |
| Small-gear bandwidth, least and greatest (MHz) | 3 to 6 | 3.95 to 4.79 | 3.80 to 4.65 | 3.73 to 4.37 | model, bench model |
| Small-gear peaking (dB) | at most 1.5 | 0.62 | 0.61 | 0.71 | model, bench model |
| Settle from reset release, worst control word (us) | at most 12 (stretch 6) | 5.33 | 5.19 | 5.62 | model, bench model |
| Monitor count error at 4.0 and 6.0 GHz (counts) | at most 1 | 0 | 0 | 0 | schematic dividers, logic monitor, bench monitor |
| Loop phase error, last 8 cycles (UI) | at most 0.125 | 0.029 | 0.036 | 0.029 | tt: whole loop on transistors, 32 cycles; ss, ff: settling run on the fitted models; bench loop |
| Loop start phase error (UI) | at least 0.25 | 0.286 | 0.301 | 0.296 | tt: 32-cycle transistor run; ss, ff: ten-cycle transistor run; bench loop |
| Cycles with a wrong DCO count | 0 | 0 | 0 | 0 | same transistor runs |
| Cycles with a wrong correction sign | 0 | 0 | 0 | 0 | same transistor runs |
| Model against transistors, loop gain (%) | at most 20 | 5.7 | 3.2 | 8.1 | model and the same transistor runs, bench loop |
| Logic bench failures (cases) | 0 | 0 of 94 | | | logic in Verilator (every case) and Icarus (a short set), every corner's table, bench logic |
| Logic outputs unknown after reset | 0 | 0 | | | Icarus, bench logic |
| DCO power near 6 GHz (mW) | | 3.89 | 2.37 | 6.52 | schematic, bench dco |

The whole-transistor loop deck holds 856 devices. Its 32 reference cycles took 20 minutes of simulation at tt on one core in the sign-off run (28 minutes on a busier machine), and the whole loop bench, with its fits and the model comparison, 27 minutes. At ss and ff the transistor part is 17 reference cycles (ten judged) from a preset in lock with a 0.3 UI phase offset, 10 to 12 minutes, and the bench takes 16 to 19 minutes. The model bench fits every block at the corner in short runs and closes the logic around the fitted models in 3.7 to 4.4 minutes a corner. Random jitter, total power with the routed logic, the figure of merit and the logic's flow are not built yet.

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | spice/refbuf.sp | Squares REF_IN into FREF for the TDC flops and the retimer |
| retimer | spice/retimer.sp | FREF caught by a static latch on CKV delayed by a replica of the TDC's CKV input path, then by a static master-slave on the CKV fall, giving CKR |
| dco | spice/dco.sp | Three-stage ring with 6-bit coarse, 7-bit medium and 7-bit fine banks, and a CKV buffer |
| counter | spice/counter.sp | Three-bit TSPC ripple counter on CKV, sampled at CKR, and q2 for the upper counter |
| tdc | spice/tdc.sp | 48-tap inverter chain on CKV, sampled by FREF |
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

This builds the logic and the logic bench from source, runs the project's short tests, then `signoff run signoff/notoru.toml` over every bench at every corner, and prints `signoff/pending`. CI runs `bash .ci/run`, which checks that the tools are present and calls `make check`. Single benches run at one corner with `make bench-dco CORNER=ss` (also bench-tdc, bench-tdc-mismatch, bench-clocking, bench-monitor, bench-model and bench-loop). `make logic-bench` runs the self-checking logic bench on every corner's table in Verilator and Icarus, and `make tables` refits the corner tables from the block benches.

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model of the kit, Verilator 5, Icarus Verilog 13, Yosys, Python 3 and `signoff`, the sign-off command installed on the design machines (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, with its reason.

## Documents

- doc/datasheet.rst: ports, registers and measured figures
- doc/dco.rst: the DCO's banks and its testbench
- doc/logic.rst: the loop logic, its sequence, watchdog, bank test and logic bench
- doc/model.rst: the real-number models, the corner fits and the model bench
- doc/design_review.rst: the plan's review findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/attempts/: recorded attempts at rows that stay unmet
