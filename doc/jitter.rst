Random jitter estimate
======================

The random jitter at 6.0 GHz is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so we build the DCO's phase
noise from two simulations that it can do: the impulse sensitivity function
(ISF) from small charge kicks in a noiseless transient, and each ring device's
drain-current noise from .noise at the bias points of one cycle. The jitter
of the noiseless transient itself is never read as random jitter.
benches/isf.py makes the DCO phase noise, and benches/jitter.py adds the TDC
and fine-bank quantisation and shapes every source by the model's own loop.
The model bench runs both at every corner after its loop cases and prints
``rj_ps`` with its parts.

Impulse sensitivity function
----------------------------

The DCO runs as in the dco bench, with its real loads and the CKV load
replica, at the code nearest 6.0 GHz in the corner's fitted table (fine word
64). The transient uses trap with a maximum step of T/200.

- 24 kicks of 3 fC (about 1 % of q_max) go into n1, n2 and n3 in turn, each a
  2 ps current pulse from a bench source, 1.625 cycles apart. A step of 5/8
  of a cycle, with the nodes about a third of a cycle apart, spreads the kicks over
  24 phases of the nodes' own waveforms.
- Two of the n1 kicks, a quarter cycle apart, are repeated at twice the
  charge two cycles later, at the same phase. ``isf_linearity`` is the ratio
  of Gamma from the repeat to Gamma from the original, at the repeat whose
  original moved most, so a linear response reads 1.
- The same deck without the kick sources is the reference run. Every
  crossing of n1, n2, n3 and CKV (both directions) is compared with the
  same crossing in the reference run. The settled delay after a kick is the
  mean delay of the edges from one cycle after it to 0.05 cycle before the
  next kick, since an edge that crosses during a pulse is moved by it. The
  kick's delay Δt is the change in the settled delay, and
  ``isf_settle_spread_fs`` is the largest deviation of an edge from its
  settled delay.

The ISF of a kick at phase x of its node, taken from the node's last rising
crossing in the reference run, is

``Gamma(x) = -2 pi (Δt / T) q_max / Δq``

so a kick that brings the edges earlier has a positive Gamma. The phase noise
uses Gamma / q_max only, so q_max scales the printed Gamma and cancels
elsewhere. We take it as a third of the supply charge of one cycle.

The three stages are alike except that stage 1 carries the enable foot and
the hold device, and n3 also drives the CKV buffer. We therefore use one ISF
for the three nodes, each on its own phase axis, and print how far that holds
as ``isf_asymmetry``: the rms difference between each node's samples and the
ISF interpolated from the other two nodes, over the rms ISF. Gamma is linearly
interpolated between the 24 samples. As a check, the bench also sums the
noise with each node's own 8 samples and prints the change of the phase noise
at 1 MHz as ``isf_node_check_db``.

Device noise
------------

The bias points are 16 instants over one cycle of the reference run. Each
ring device (N1p, N1n, N2p, N2n, N3p, N3n, the foot and the hold device) is
copied once for every bias point, with every terminal held by a source at
its voltage there, and the drain currents of all copies are summed into one
sense source. The per-device contributions of one .noise analysis from
100 kHz to 100 MHz are then each copy's drain-current noise. The flicker
part is the model's 1/f contribution, fitted as S_f(1 MHz) (1 MHz / f)^ef,
and the rest is white. The deck uses the Sparse solver, because KLU breaks
.noise.

The foot's noise reaches n1 only through N1n, which passes the share
G / (G + g_ds,foot) of it, with G = g_m + g_mb + g_ds of N1n at the same
bias. The hold device is off while the DCO runs.

Phase noise
-----------

For device d on node k, with noise modulating functions
α_w(x)² = S_w(x) / S_w,max and α_f(x)² = S_f(x) / S_f,max,

``Gamma_rms,d² = mean over the cycle of (Gamma_k(x) α_w(x))²``

``Gamma_dc,d = mean over the cycle of Gamma_k(x) α_f(x)``

``S_phi,DCO(f) = Σ_d [Gamma_rms,d² S_w,max + Gamma_dc,d² S_f,max(f)] / (q_max² (2 pi f)²)``

S_phi is one-sided in rad²/Hz, and L(f) = S_phi / 2.

Loop and quantisation
---------------------

The model bench measures the closed-loop response H of the reference phase
to the DCO phase, magnitude and phase, at 16 tones from 0.3 to 30 MHz after
a cold start with calibration. We take the case at FCW 24 and fit the loop
gain ratio of the Small gear's z-domain model (α_S = 9/128, ρ_S = 2^-11, three
cycles of latency) to its complex points. The fitted model gives H over the
whole band. ``jitter_loop_fit_error`` is the largest distance of a measured
point from the fit, and a fit beyond 0.2 is refused. The tones themselves
scatter by up to about 0.1 at the lowest frequencies.

``S_phi(f) = S_phi,DCO |1 - H|² + S_TDC |H|² + S_fine |1 - H|²``

``S_TDC = (2 pi f0 Δ_TDC)² / 12 · 2 / F_ref``

``S_fine = (1/6) (Δf_fine / f)² / F_ref · sinc²(f / F_ref)``

``rj = sqrt(∫ S_phi df from 10 kHz to 100 MHz) / (2 pi f0)``

Δ_TDC is the fitted tap delay (``tap_ps``) and Δf_fine the mean fine LSB
over the whole fine range at the ISF's coarse and medium codes, from the
fitted fine weights. The TDC error is already in DCO
cycles, so it needs no scaling by the control word.

Results
-------

The figures below come from the model bench of the clean-clone sign-off run of
revision afc7231 (``make check``), on the schematic's block fits and the
model's loop. Every jitter and phase-noise figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps, 10 kHz to 100 MHz at 6.0 GHz (ps)
     - 0.86
     - 1.22
     - 0.63
   * - rj_dco_ps, rj_tdc_ps, rj_fine_ps (ps)
     - 0.52, 0.60, 0.34
     - 0.76, 0.78, 0.53
     - 0.38, 0.45, 0.20
   * - pn_1mhz_dbc, DCO alone (dBc/Hz)
     - -93.9
     - -91.1
     - -96.6
   * - isf_frequency_ghz (GHz)
     - 5.996
     - 5.977
     - 5.996
   * - isf_gamma_rms, isf_gamma_dc
     - 1.13, 0.089
     - 1.28, 0.189
     - 1.09, 0.013
   * - isf_linearity, isf_asymmetry
     - 0.996, 0.15
     - 1.009, 0.16
     - 0.997, 0.16
   * - isf_node_check_db (dB)
     - -0.42
     - -0.57
     - -0.42
   * - isf_settle_spread_fs (fs)
     - 7.6
     - 7.3
     - 6.9
   * - tap_ps, fine_lsb_6ghz_khz
     - 8.80, 650
     - 11.8, 1010
     - 6.90, 381
   * - jitter_loop_gain, jitter_loop_fit_error
     - 1.08, 0.08
     - 1.02, 0.12
     - 0.99, 0.16
   * - isf_seconds (s)
     - 68
     - 73
     - 76

The slow corner is the worst, at 1.22 ps against the specification's 5 ps.
Its TDC step and fine LSB are the largest, and its ring has the largest
Gamma_dc. The per-node check lowers the phase noise by about 0.5 dB, so the
shared ISF errs on the high side.

.. image:: phase_noise_tt.png

Limits of the estimate
----------------------

- The TDC and fine-bank errors are taken as white and uniform. At FCW 24 the
  TDC sees nearly the same phase every cycle, so its error there is less
  random than the model assumes.
- Only the ring devices' noise is counted. The bank switches and keepers,
  the CKV buffer, the reference and the supply are left out.
- The ISF comes from 24 phases shared by three nodes through the ring's
  symmetry. Gamma_dc, which sets the close-in flicker part, is a small
  difference of the two lobes and moves by several hundredths between
  kick schedules.
- The foot's share is a low-frequency current division.
