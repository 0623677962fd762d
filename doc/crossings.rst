Crossings
=========

The three locked corners pair slow devices with high temperature and slow passives
(``ss_hot``), and fast devices with low temperature and fast passives (``ff_cold``). The
crossings turn one of these pairings around. We ran the shortest bench of every block once at
four crossings, outside CI, to see whether a block stops working or misses a row there. Every
figure below comes from the schematic, except the model bench's loop figures, which come from
the model fed by that bench's own schematic measurements at the same crossing.

Corners
-------

The crossings are defined in ``bench/crossings.toml``, which includes the project's
configuration and adds four corners. It is kept outside ``signoff/`` so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives (``res_scale``, ``cap_scale``)
   * - ``ss_cold``
     - ss
     - 0.665 V
     - -40 C
     - 1.15
   * - ``ff_hot``
     - ff
     - 0.665 V
     - 125 C
     - 0.85
   * - ``ss_fast_passives``
     - ss
     - 0.665 V
     - 125 C
     - 0.85
   * - ``ff_slow_passives``
     - ff
     - 0.735 V
     - -40 C
     - 1.15

The first two keep the passives of their device corner. Slow devices with slow passives give
the lowest top of the ring's range and the latest start from the latched state, and fast
devices with fast passives give the highest bottom of the range and the fastest clock into the
divider, so these are the harder choices for the rows that depend on the ring's speed. The last
two set the passives against the devices.

Runs
----

.. code-block:: sh

   signoff sim bench/crossings.toml osc startup divider detector model \
       --corner ss_cold,ff_hot,ss_fast_passives,ff_slow_passives -j 2 --out build/crossings/sim

``make crossings`` repeats this. The first run was made on 2026-12-21 on the circuits of
commit ``d792c67`` and took 109.4 CPU minutes, with at most two ngspice processes at a time.
It found one miss at ``ss_cold`` in the detection path, described below. After ``bbpd`` was
changed, the detector and model benches were run again at the four crossings on the circuits
of commit ``73341fc`` (``--out build/crossings/sim_bbpd``, -j 3, 67 CPU minutes). The osc,
startup and divider benches do not include ``bbpd``, so their figures from the first run stand.

.. list-table:: CPU minutes a bench
   :header-rows: 1

   * - Bench
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_fast_passives``
     - ``ff_slow_passives``
   * - osc
     - 8.3
     - 6.2
     - 8.7
     - 6.1
   * - startup
     - 0.6
     - 0.8
     - 0.8
     - 1.1
   * - divider
     - 4.1
     - 4.2
     - 4.3
     - 6.0
   * - detector (second run)
     - 4.6
     - 4.5
     - 4.2
     - 4.5
   * - model (second run)
     - 12.4
     - 11.2
     - 11.6
     - 13.8

The lock, DNL and logic benches were not run at the crossings. No bench chooses a step, a
file or a band guess by the corner's name, so each ran at the new corners unchanged. The
divider and start-up benches at ``ff_slow_passives`` each reran one transient at 1.5 ps after a
time-step abort at 2 ps, as their retry allows.

Results
-------

signoff judged every row whose figure these benches print, and every row is met on the
present circuits. The detector and model rows come from the second run.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_fast_passives``
     - ``ff_slow_passives``
     - Verdict
   * - fmin (``osc.fmin_ghz``)
     - at most 2.4 GHz
     - 0.909
     - 1.385
     - 0.867
     - 1.705
     - met
   * - fmax (``osc.fmax_ghz``)
     - at least 3.6 GHz
     - 4.966
     - 6.513
     - 4.564
     - 8.348
     - met
   * - band_overlap (``osc.overlap_pct``)
     - at least 30 %
     - 61.4
     - 64.8
     - 64.1
     - 63.1
     - met
   * - ring_start (``startup.start_ns``)
     - at most 5 ns
     - 2.51
     - 1.36
     - 2.26
     - 1.11
     - met
   * - ring_started (``startup.started``)
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - met
   * - divider_count (``divider.count_errors``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - divider_ratio (``divider.ratio_errors``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - detector_misalignment (``detector.misalignment_worst_ps``)
     - -6 to 6 ps
     - -3.71 (seed 8)
     - 3.82 (seed 1)
     - 3.68 (seed 1)
     - 2.36 (seed 6)
     - met (first run: -6.10 at ``ss_cold``, missed)
   * - detector_hysteresis (``detector.hysteresis_ps``)
     - -0.25 to 0.25 ps
     - -0.0004
     - 0.0171
     - 0.0051
     - -0.0001
     - met
   * - pulse_share (``detector.pulse_share_n9``)
     - at most 0.35
     - 0.135
     - 0.149
     - 0.180
     - 0.098
     - met
   * - cold_start (``model.coldstart_us``, model)
     - at most 4 us
     - 1.43
     - 1.43
     - 1.43
     - 1.43
     - met
   * - relock (``model.relock_us``, model)
     - at most 2 us
     - 1.41
     - 1.41
     - 1.41
     - 1.41
     - met
   * - tracking_bandwidth (``model.track_bw_mhz``, model)
     - at most 4 MHz
     - 1.69
     - 1.69
     - 1.71
     - 1.68
     - met
   * - jitter_transfer_bandwidth (``model.jtbw_mhz``, model)
     - at most 40 MHz
     - 34.1
     - 30.4
     - 33.9
     - 25.5
     - met

A few figures without a row of their own show how far the crossings move the blocks:

- The mean fine unit in the bands used for 2.4 to 3.6 GHz is at most 0.21 % (``ss_fast_passives``), under the 0.3 % that the frequency plan allows.
- The divider counted right with the ring at 8.34 GHz (band 0, fine 0 at ``ff_slow_passives``).
- beta at N = 6, 8 and 9 lies between 0.23 (``ff_slow_passives``, N = 6) and 0.39 (``ss_fast_passives``, N = 6), inside the 0.2 to 0.45 that the plan allows. All eight cold-start and relock cases of the model locked at every crossing.
- The nominal misalignment (no mismatch, N = 6 to 9) is -1.6 to -0.8 ps at ``ss_cold`` and +2.8 to +3.0 ps at ``ff_hot``, against +0.6 to +2.3 ps at the three locked corners.

Detection path at the temperature crossings
-------------------------------------------

The replica path in ``bbpd`` stands in for the injection pulse centre and the ring side of the
detector input (ring node, tap buffer, retime flop). It tracks the real path along the diagonal
from ``ss_hot`` to ``ff_cold``, but not when the temperature moves against the process. In the first run the worst seed
misaligned by -6.10 ps at ``ss_cold``, and the passive crossings were clean, so the passives are
not the cause.

To find the piece that splits, we reran the bench's own nominal path deck at N = 8 at each
corner on the circuits of the first run with probes on the inner nodes of ``injgen``, ``retime`` and the replica. Each entry is
the replica's delay minus the real delay of the same piece, so a negative sum gives a negative
misalignment.

.. list-table::
   :header-rows: 1

   * - Piece (replica minus real, ps)
     - ``tt``
     - ``ss_hot``
     - ``ff_cold``
     - ``ss_cold``
     - ``ff_hot``
   * - NAND and driver up to the pulse start
     - +0.53
     - -0.04
     - +1.12
     - -0.32
     - +1.15
   * - half pulse
     - +0.90
     - +0.85
     - +1.15
     - +0.35
     - +2.00
   * - tap buffer
     - +0.55
     - -0.36
     - +0.07
     - -1.61
     - +0.96
   * - retime clock to ``div_clk``
     - -1.64
     - -0.94
     - -1.57
     - -1.69
     - -1.42
   * - sum (nominal misalignment)
     - +0.35
     - -0.49
     - +0.77
     - -3.27
     - +2.69

The tap buffer is the largest term. The real tap is driven by the ring node, whose fall takes 41
to 50 ps (10 to 90 %) at every corner because the loop holds the ring at N times the
reference. The replica tap is driven by the single 213 nm inverter of the half-pulse stage, whose
fall takes 11 to 19 ps and follows the device speed. The tap's delay from a slow input is mostly
the time that the ring node takes to reach the tap's switching threshold, so a shift of that
threshold with temperature moves the real tap three to five times as much as the replica. At
``ss_cold`` the real tap is slower than at ``ss_hot`` (8.1 against 7.2 ps from the differential
crossing) while the replica tap is faster (6.5 against 6.9 ps). The half-pulse stage adds to this
in the same direction, because one long-channel inverter does not follow the 85 nm chain of
``injgen`` across temperature.

Fix
---

Two changes to ``bbpd`` went in together. The replica's wire loads now scale with its copies of
the real stages (four on the NAND, twelve on the driver output, two on the replica node and
the tap output), which the doubled-wire run needed, and the half-pulse inverter is 194 nm long,
which centres the path between the temperature crossings. A replica tap driven by an edge as
slow as the ring node's would remove the cause, and is not built. The worst seed at each of
the seven corners on the present circuits (schematic, detector bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal misalignment, N = 6 to 9 (ps)
     - Worst of 8 seeds (ps)
     - Run
   * - ``tt``
     - +1.33 to +2.01
     - +2.39
     - ``signoff sim signoff/pavett.toml detector``, commit ``73341fc``
   * - ``ss_hot``
     - +1.51 to +2.28
     - +3.38
     - same
   * - ``ff_cold``
     - +0.56 to +1.19
     - +1.76
     - same
   * - ``ss_cold``
     - -1.56 to -0.80
     - -3.71
     - second crossing run
   * - ``ff_hot``
     - +2.78 to +2.95
     - +3.82
     - second crossing run
   * - ``ss_fast_passives``
     - +1.82 to +2.31
     - +3.68
     - second crossing run
   * - ``ff_slow_passives``
     - +1.41 to +1.64
     - +2.36
     - second crossing run

The least margin to the 6 ps budget is now 2.2 ps, at ``ff_hot``.
