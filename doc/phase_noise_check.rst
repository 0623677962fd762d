Phase-noise check of the ISF estimate
=====================================

The ring's free-running phase noise is estimated from its impulse sensitivity function (ISF)
and the white and flicker noise that .noise gives at bias points through the cycle. ngspice
has no periodic noise analysis, so we check the ISF side of that estimate with a second,
independent route. The free-running ring is simulated with white noise currents injected into
its eight core nodes, and the phase noise that the transient accumulates is compared with the
figure that the ISF method gives for the same sources. Every figure here is an estimate from
the schematic.

The check runs with ``make pn-check`` (``python3 -m pavett.pn_check --corner ss_hot``). It
runs outside signoff, on the schematics of ``circuits/`` through the corner of the locked
limits, and exits non-zero when a simulation fails or a figure cannot be measured.

Method
------

The ring runs with its real loads at the band and fine code that put it nearest 3.2 GHz at
ss_hot, found in the same run as the ISF and the noise.

- Each core node (pos0 to pos3, neg0 to neg3) gets its own current source from ground. Its
  waveform is a PWL of independent Gaussian samples every 5 ps, drawn by numpy from a fixed
  seed and interpolated linearly. Samples of variance S/(2 x 5 ps) give a one-sided PSD S at
  low frequency, flat within 0.2 dB up to the fifth ring harmonic (16 GHz). The transient
  runs with trap at a largest step of 2 ps, below the sample interval.
- S is K times the cycle average of the white current PSD into that node, summed over its
  device groups, from .noise at 24 bias points.
- The ring's own noise would be lost in the solver's numerical jitter, so K is 100 for the
  comparison and 1000 for a second run that shows the result scaling as K. A noiseless run
  with its sources held at zero steps on the same breakpoints and measures the solver's share.
- Rising zero crossings of pos0 - neg0 after the first 10 ns give 500 cycles a run. The mean
  square of the jitter accumulated over k = 1 to 4 cycles is fitted by a + c k T. The
  intercept takes the crossing noise that does not accumulate, and
  L(f) = 10 log10(f0^2 c / f^2) at 1 MHz.
- The confidence of c comes from the same fit on 8 batches of starting edges. The two K = 100
  seeds are pooled.
- The ISF figure is ``jitter.white_phase_noise_dbc`` with the same per-node PSD, which sums
  f0^2 / (2 f^2) mean(h^2) S over the nodes.

The check is met when the two figures agree within 3 dB. The noiseless run must accumulate at
most 1% of the variance of the quieter K = 100 run over 4 cycles, or the check fails. A
departure of more than 1.5 dB from 10 dB per decade of K is printed as ``scales_as_k = 0``.

ngspice's ``trrandom`` source was tried first and dropped. It is seeded by ``.options seed``
rather than ``rndseed``, and with a 5 ps hold at a 2 ps step it kept its second value for the
rest of the run, so the ring ran slow and without jitter.

Result
------

The run below was made with ``python3 -m pavett.pn_check --corner ss_hot --folder
build/pncheck/final --jobs 1``, one ngspice process at a time. It took 33.6 CPU minutes and
about 40 minutes of wall time.

=========================================  ==============================================
Corner                                     ss_hot (ss, 0.665 V, 125 C, passives x1.15)
Setting                                    band 3, fine code 40, ring 3.20 GHz
Thermal white PSD a node (cycle mean)      1.07e-22 A^2/Hz on each of the eight nodes
Seeds                                      1 and 2 at K = 100, 3 at K = 1000, noiseless run
c at K = 100                               1.134e-14 s and 1.251e-14 s, 500 cycles each
c at K = 1000                              1.065e-13 s, 500 cycles
Transient L(1 MHz) at K = 100              -69.13 dBc/Hz, 95% interval +/- 0.71 dB
ISF method L(1 MHz) at K = 100             -69.27 dBc/Hz
Difference (transient - ISF)               +0.14 dB, within 3 dB
Scaled back to the thermal PSD             -89.13 dBc/Hz transient, -89.27 dBc/Hz ISF
c from K = 100 to 1000                     9.51 dB (0.49 dB short of 10 dB)
Noiseless run, share of the variance       2.9e-5 over 4 cycles
=========================================  ==============================================

The noise slows the ring by 0.07% (312.43 ps noiseless, 312.53 to 312.65 ps with noise),
which moves L(f) by far less than the confidence interval. The figures scaled back to the
thermal PSD are the K = 100 figures less 20 dB. They give the phase noise of stationary white
sources at the cycle-mean level, not the ring's phase noise, which the jitter bench gives with the
cyclostationary weighting and flicker.

What the check covers
---------------------

The check covers the parts of the estimate that turn a white current PSD into phase noise:

- the ISF's magnitude in s/C, which rests on the kick charge and the crossing shifts;
- the ISF of the seven nodes that are not kicked, which the estimate takes from pos0's shifted
  by each node's measured delay;
- the arithmetic from a one-sided PSD to L(f), where a factor of 2 is easily lost.

It does not cover the following:

- the cyclostationary weighting. The sources here are stationary, while the real device noise
  follows the bias through the cycle and is weighted by h^2 at each phase;
- flicker noise and its upconversion, which set the close-in noise;
- the .noise figures themselves, which rest on BSIM-CMG's default noise parameters because the
  ASAP7 cards set none;
- the injection and the loop, which shape the ring's noise in the locked clock;
- extracted layout.
