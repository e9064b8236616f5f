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

Every figure below is from the schematic (hand-written SPICE with estimated wire loads, no layout) or from the behavioural model, and names the run that made it. A bench name is a bench of `signoff run signoff/notoru.toml`, as run by `make check` on a clean clone of this revision, and each bench also runs alone with `make bench-NAME CORNER=...`. Rows of the specification that are not yet built or not yet met are listed, with their reasons, in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| DCO lowest frequency, all banks on (GHz) | at most 4.0 | 2.24 | 1.37 | 3.74 | schematic, bench dco |
| DCO highest frequency, all banks off (GHz) | at least 6.0 | 16.6 | 11.7 | 23.4 | schematic, bench dco |
| Coarse band overlap (% of a band step) | at least 25 | 102 | 99 | 191 | schematic, bench dco |
| Fine-to-medium step against design (%) | at most 10 | 1.0 | 0.1 | 0.4 | schematic, bench dco |
| TDC step (ps) | at most 15 | 8.55 | 11.52 | 6.68 | schematic, bench tdc |
| TDC step, wire loads doubled (ps) | at most 15 | 9.69 | 13.21 | 7.44 | schematic, bench tdc |
| TDC DNL, worst of 8 mismatch seeds (LSB) | below 0.5 | 0.411 | 0.461 | 0.468 | schematic, bench tdc_mismatch |
| Monitor count error at 4.0 and 6.0 GHz (counts) | at most 1 | 0 | 0 | 0 | schematic dividers, logic monitor, bench monitor |
| Loop phase error, last 8 of 32 reference cycles (UI) | at most 0.125 | 0.049 | not built | not built | schematic, whole loop on transistors with the logic in cosim, bench loop |
| Loop start phase error (UI) | at least 0.25 | 0.262 | not built | not built | same run |
| Settle from reset release, FCW 16 to 24 (us) | at most 12 | 5.05 to 5.48 | not fitted | not fitted | behavioural model, typical first cut, `make loop-model` |
| K_M calibration error, FCW 16 to 24 (%) | budget 6.5 | -0.31 to -0.13 | not fitted | not fitted | behavioural model, `make loop-model` |
| DCO power near 6 GHz (mW) | | 3.89 | 2.37 | 6.52 | schematic, bench dco |

The transistor loop deck holds 843 devices. Its 129 ns took 38 minutes of simulation at tt on one core, and the whole bench, with the lock-point fit, 44 minutes (`make bench-loop`). The phase error is measured from the FREF and CKV edges against the reference trajectory anchored at the known 0.3 UI start phase, and the start figure is the phase that the loop moved from its start to the mean of the last eight cycles. Bandwidth, peaking, jitter, total power, the figure of merit, the model's agreement with transistors, the logic's flow and the loop at ss and ff are not built yet.

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | spice/refbuf.sp | Squares REF_IN into FREF for the TDC flops and the retimer |
| retimer | spice/retimer.sp | FREF sampled on the CKV rise, then by a static master-slave on the CKV fall, giving CKR |
| dco | spice/dco.sp | Three-stage ring with 6-bit coarse, 7-bit medium and 7-bit fine banks, and a CKV buffer |
| counter | spice/counter.sp | Three-bit TSPC ripple counter on CKV, sampled at CKR, and q2 for the upper counter |
| tdc | spice/tdc.sp | 48-tap inverter chain on CKV, sampled by FREF |
| outdiv | spice/outdiv.sp | TSPC divide-by-2 with an inverter driver |
| mondiv | spice/mondiv.sp | TSPC divide-by-8 of CLKOUT for the monitor |
| notoru_ctrl | rtl/ | Phase detector, three-gear filter, gain calibration, sequencer, lock detection, monitor, registers |

spice/notoru_top.sp wires the leaves together for the loop deck. The real-number models of the DCO, TDC, retimer and counter are in model/, and the behavioural loop in tb/.

## Running

The main job closes the loop logic around the behavioural blocks at the typical corner, from reset release, at FCW 16, 20.5, 23 + 93/128 and 24, and prints its table:

```
make loop-model
```

The tests and the sign-off run:

```
make check
```

This builds the logic and the behavioural loop from source, runs the project's short tests, then `signoff run signoff/notoru.toml` over every bench at every corner, and prints `signoff/pending`. CI runs `bash .ci/run`, which checks that the tools are present and calls `make check`. Single benches run at one corner with `make bench-dco CORNER=ss` (also bench-tdc, bench-tdc-mismatch, bench-clocking, bench-monitor and bench-loop).

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model of the kit, Verilator 5, Icarus Verilog 13, Yosys, Python 3 and `signoff`, the sign-off command installed on the design machines (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, with its reason.

## Documents

- doc/datasheet.rst: ports, registers and measured figures
- doc/dco.rst: the DCO's banks and its testbench
- doc/design_review.rst: the plan's review findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/attempts/: recorded attempts at rows that stay unmet
