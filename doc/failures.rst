Design failures
===============

Each entry is a bench result that showed a block or the logic did not work,
with its cause and the fix that was kept.

Retimer: late and runt CKR from a plain TSPC pair
-------------------------------------------------

The clocking bench swept FREF across the sampling CKV rise at 6 GHz, tt, first
by bisection to below 0.1 fs and then in 0.1 ps steps within 0.5 ps of the
boundary. With two TSPC flops, CKR came up to 70 ps after the CKV fall, against
an 83 ps half period, and runts of 6 to 13 % of vdd appeared over about 10 fs
of FREF timing.

- Cause: the first flop's stage-1 node is left near 0.51 V when the clock edge
  cuts off its pull-up. That level slowly discharges the second stage for the
  whole CKV-high phase, so the first flop's output resolves only as CKV falls
  and the second flop samples a moving input.
- First fix, failed: a keeper on the second stage, gated by the output, held
  a stable middle level of about 0.4 V through its own drain conductance. The
  delay and runts were unchanged.
- Fix kept: the second flop is a static master-slave on the CKV fall. Its
  master is cut off at the fall and regenerates on its own loop, with a time
  constant of about 5 ps. No CKV edge is added, so R_v is unchanged.
- Residual: at 0.1 fs resolution the worst delay is 46 ps at tt, 73 ps at ss
  and 31 ps at ff, and runts of at most 14 % of vdd remain within about 0.1 fs
  of the boundary. The ss margin to the half period is 10 ps. This case stays
  open in ``signoff/pending`` until the master is given a whole CKV cycle.
