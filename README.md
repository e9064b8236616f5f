# Notoru

Notoru is a fractional-N all-digital PLL for the cores of an application processor, designed on the ASAP7 predictive FinFET kit. A three-stage ring DCO runs from 4.0 to 6.0 GHz and is locked to a 250 MHz reference by a TSPC ripple counter and a flash TDC. A divide-by-2 delivers the 2.0 to 3.0 GHz core clock. The control word runs from 16 to 24 in 8 integer and 7 fractional bits. The loop filter shifts through three gears (Large on the coarse bank, Middle on the medium bank, Small on the fine bank), and the DCO gain is calibrated in the Middle gear, so the Small-gear bandwidth holds over process, supply and temperature. An on-chip monitor counts the output after lock.

The analog blocks are hand-written SPICE on nmos_lvt and pmos_lvt at 0.7 V, simulated in ngspice, and the logic is synthesisable SystemVerilog.

```
 REF_IN -> refbuf --FREF--+-------------------> tdc <-------------+
                          +-> retimer <-CKV-+     | t[55:0]        |
                                 | CKR      |     v                |
   regs <-> notoru_ctrl (CKR) <--+----------+-- counter <----------+
             | coarse[5:0] medium[6:0] fine[6:0]   s[2:0], q2      |
             v                              |                      |
            dco -------------CKV------------+----------------------+
                                            +-> outdiv -> CLKOUT -> mondiv -> MON
```

## Results

RESULTS_TABLE

## Blocks

| Block | File | Function |
|---|---|---|
| refbuf | spice/refbuf.sp | Squares REF_IN into FREF for the TDC flops and the retimer |
| retimer | spice/retimer.sp | FREF sampled on the CKV rise, then by a static master-slave on the CKV fall, giving CKR |
| dco | spice/dco.sp | Three-stage ring with 6-bit coarse, 7-bit medium and 7-bit fine banks, and a CKV buffer |
| counter | spice/counter.sp | Three-bit TSPC ripple counter on CKV, sampled at CKR, and q2 for the upper counter |
| tdc | spice/tdc.sp | 56-tap inverter chain on CKV, sampled by FREF |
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

This builds the logic and the behavioural loop from source, runs the project's short tests, then `signoff run signoff/notoru.toml` over every bench at every corner, and prints `signoff/pending`. CI runs `bash .ci/run`, which checks that the tools are present and calls `make check`. Single benches run at one corner with `make bench-dco CORNER=ss` (also bench-tdc, bench-tdc-mismatch, bench-clocking and bench-loop).

## Tools

The project needs ngspice 45 with the BSIM-CMG OSDI model of the kit, Verilator 5, Icarus Verilog 13, Yosys, Python 3 and `signoff`, the sign-off command installed on the design machines (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, with its reason.

## Documents

- doc/datasheet.rst: ports, registers and measured figures
- doc/design_review.rst: the plan's review findings and what covers each
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/attempts/: recorded attempts at rows that stay unmet
