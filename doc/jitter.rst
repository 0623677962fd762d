Random jitter
=============

The random jitter of the locked output is an estimate. ngspice has no periodic noise
analysis and its devices are silent in a transient, so we measure the ring's impulse
sensitivity function (ISF) in a transient, its device noise with ``.noise`` at bias points
taken through the cycle, and feed the resulting free-running phase noise to the model's
s-ILPLL expression. The bench is ``python3 -m pavett.jitter``. signoff runs it at ss_hot
only, where the specification sets the limit, and it also runs outside signoff with
``--corner ss_hot``. Every circuit figure below is from the schematic.

Method
------

Operating point
   The ring runs with its real neighbours (retime flop, output buffer, the divider's clock
   input) as ``pavett.ring`` builds them. Two bands at fine code 32 place the band on a
   straight line of period against band, two fine codes in that band give the fine slope,
   and a last run measures the chosen setting. A band whose fine range misses 3.2 GHz is
   moved and measured again, at most three times.

ISF
   One transient pushes 32 charge kicks of 1 fC (trapezoids of 6 ps into ``pos0``), spaced
   2.5 periods plus 1/64 of a period, so the kick walks through the whole cycle. Every
   zero crossing of the four stages' differential voltages, rising and falling, is fitted
   at once with one offset per stretch between kicks, one offset per crossing class and a
   cubic in time. The cubic is needed because the free-running period still creeps down by
   about 0.05 ps over the first 11 ns after the start. With a straight line in its place
   the fit residual rose from 1.6 to 11 fs and the linearity check doubled. Crossings within
   one period after a kick are left out while the amplitude settles. A second transient
   kicks every fourth phase with 2 fC and gives the linearity. The ISF is the advance of
   the crossings per coulomb, phase 0 being the rising zero crossing of ``pos0 - neg0``.

Other nodes
   The eight nodes carry the same stage and nearly the same loads, so their ISFs are the
   ISF of ``pos0`` shifted by their measured delay. The delays read 0.125 periods apart
   within 0.001. ``neg0`` carries the tap that drives the retime flop and the divider
   (``ph0``), and a separate run that kicked it 16 times at ss_hot matched the shifted
   ISF within 3% rms, with an rms 1% higher. That run is not part of the bench.

Device noise
   A free run gives every node voltage over one period after six periods of settling.
   At 24 phases the eight ring nodes are held by voltage sources at their transient
   values, and every other node gets its transient value through a 1 GH inductor (a DC
   path that is open at the noise frequencies). Each holding source's current reaches
   ``.noise`` as a voltage through a 1 ohm CCVS, once per node. The device groups are
   separated with ngspice's per-device contributions (turned on by a points-per-summary
   argument), which add up to the output noise exactly, so no series sense sources are
   needed. The groups are the inverter nmos and pmos, the keeper nmos and pmos, the band and
   fine switches with their code resistors, the tap buffers, the regulator that supplies
   vdd_ring, and the neighbours (retime flop, output buffer, divider clock input, dummy loads
   and the injection device). vdd_ring is held at its transient value like the other
   nodes' DC paths, so the regulator's noise reaches the ring through its output. The white level is read at 100 MHz and
   the flicker coefficient K (S = K/f) at 1 MHz, and the 1/f law is checked against
   100 kHz. KLU is not used because it breaks ``.noise``.

Phase noise
   White noise gives L(f) = f0^2 / (2 f^2) times the sum over nodes of the cycle mean of
   h^2 S, with h in s/C and S the one-sided PSD. Flicker gives f0^2 / (2 f^3) times the sum
   over nodes and devices of the squared cycle mean of h sqrt(K), the ISF's effective DC
   part with each device's flicker taken as one source whose size follows its bias.

Loop
   The bench measures beta at the same setting with the model bench's injection sweep and
   passes the ring's L(f) to ``model.ilpll_phase_noise_dbc`` at N = 8, with the reference
   floor of -150 dBc/Hz. In the inject state the integral path alone moves the
   free-running frequency, 1/32 of a fine unit a cycle through the sigma-delta, far slower
   than the 1.7 MHz tracking bandwidth of the low gear. We leave this loop out. A
   first-order loop of any bandwidth only scales the ring's share by ``|1 - H|``, which is
   at most 1, so the figure is an upper bound with respect to it. The jitter is integrated
   from 100 kHz to 200 MHz at 3.2 GHz.

Results
-------

Run: the jitter bench of ``make signoff`` at commit 6d18a13 at ss_hot (0.665 V, 125 °C,
passives +15%), with the ring on its regulator, 3.4 CPU-minutes. The run on the ring sized
for 0.7 V (0.47 ps) is in the history of this note.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setting
     - band 5, fine code 34, free-running 3.1993 GHz
   * - ISF of ``pos0``
     - +1.3 to -1.2 ps/fC, cycle mean 0.07 ps/fC
   * - ISF linearity at 2 fC, fit residual
     - 9.2%, 20.9 fs
   * - white noise into one node, cycle mean
     - regulator 7.0e-23 A²/Hz, inverter nmos 3.6e-23, keeper nmos 2.8e-23, inverter pmos 2.2e-23, keeper pmos 1.7e-23
   * - free-running ring at 1 MHz / 10 MHz
     - -86.9 / -107.2 dBc/Hz
   * - beta, injection bandwidth
     - 0.375, 30.5 MHz
   * - locked output at 1 MHz / 10 MHz
     - -116.5 / -117.2 dBc/Hz
   * - random jitter, 100 kHz to 200 MHz
     - 0.67 ps (ring share 0.66 ps, reference share 0.12 ps)
   * - margin to the specification's 4 ps and 3 ps stretch
     - 3.33 ps, 2.33 ps

At 1 MHz the free-running ring is now set by the regulator's white noise through vdd_ring
(-91.2 dBc/Hz), then the inverters' white noise (-94.6 and -95.0) and the keepers' (-95.7
and -96.9); the inverters' flicker follows at -102.5 and -102.9 and the regulator's at
-106.7. The switches lie at -116.2 dBc/Hz, and the tap buffers and the neighbours' input
stages below -137 dBc/Hz. The ring misses the plan's budget of -88 dBc/Hz at 1 MHz by 1.1 dB,
while the random jitter keeps 3.3 ps of margin. The regulator's amplifier is the place to
win it back. ``doc/phase_noise.png`` is drawn from the run's ``phase_noise.csv`` by
``tools/plot_phase_noise.py``.

What the estimate rests on
--------------------------

- The ASAP7 model cards set no noise parameters, so the thermal and flicker noise are
  BSIM-CMG's defaults. A real process can differ by several dB, in flicker most.
- The ISF is measured on ``pos0`` alone and shifted to the other nodes.
- Noise currents into different nodes are taken as uncorrelated, and the white level is
  the one at 100 MHz. Capacitive coupling of the tap buffers and neighbours at the carrier
  harmonics is not included (their share at 100 MHz is about 40 dB down).
- The regulator's noise is common to every ring node, but it enters the sum like the
  devices' noise, as a current into each node uncorrelated with the others. The ring's
  sensitivity to its supply is not used separately; the supply bench's tone runs, once
  built, measure that path in a transient.
- The locked response is the s-ILPLL expression with the small-signal beta. The injection's
  saturation for large errors plays no part at these noise levels.

What is left out
----------------

- Noise of the output buffer, the divider, the retime flop, the detector and the
  injection pulse generator, other than what their input stages put into the ring.
- Noise on vdd from outside the IP (the supply bench judges it with its tones, not built yet),
  substrate noise, and the reference's own noise above the -150 dBc/Hz floor.
- The sigma-delta's dither, which is a deterministic pattern and counted in the spur row.
- Other corners. The limit is specified at the slow corner only, and the bench was not run
  with the doubled wire load or on an extracted layout.
