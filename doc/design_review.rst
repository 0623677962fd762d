Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by per-cycle
calculation against the specification, with no simulation. A second reading of the
plan added cases 9 to 14. Each finding below holds a failing case that the plan had,
its severity, the fix that the plan or the design now carries, and the run or test
that covers it. "Pending" means that the part which answers the finding is not built
yet; each such part stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Inject state at ss_hot, N = 8. One fine LSB drifts the ring by about 6 ps
       per reference period, and injection turns a drift d into a detector error of
       d/beta. A whole-LSB integral path limit-cycles at 10 to 20 ps mean error, trips
       the equal-decision loss-of-lock rule and lifts the spur to -24 to -31 dBc.
     - critical
     - Integral path with 10 fractional bits, applied through a first-order
       sigma-delta that dithers one fine unit at the reference rate. beta of at least
       0.2. In the inject state loss of lock looks only at the fine-code ends.
     - ``phase_error_ps`` of the lock run at every corner; ``tests/test_loop_filter.py``
       (mean of a held fractional code).
   * - 2
     - Cold start at ff_cold, N = 6, and ss_hot, N = 9. A coarse count and a search
       that keeps the last band above the target leave the fine code near its ends,
       so the loop rails and cal_fail is set wrongly or never.
     - critical
     - 64 bands with the fine range three coarse units wide. The divider counts ring
       cycles in pairs over 32 reference cycles, and the neighbouring band is counted
       after the binary steps. Band steps from acquire at fine codes 4 and 59.
     - Pending: oscillator bench, divider bench over the ring's range, band search
       and its logic bench, model cold start.
   * - 3
     - Any write of N. The state slots added to 2.25 us against the 2 us relock limit.
     - critical
     - Search of 252 cycles, acquire 0.45 us, track 0.25 us, inject 0.25 us: relock
       1.58 us, cold start 1.60 us.
     - Pending: model relock and cold start.
   * - 4
     - ss_hot N = 9 and ff_cold N = 6 with ref_clk wired straight to the detector.
       Injection delay and retime clock-to-Q add instead of cancelling, and the best
       fixed centring misses by 23 ps, a 9 ps jump each reference period (-29.5 dBc).
     - major
     - The detector's reference passes through replicas of the injgen gate and delay
       up to the pulse centre, of the tap buffer and of the retime flop. Divider and
       retime are clocked by the injected phase.
     - ``epsilon_ps`` of the lock run at every corner (N = 8). Path-delay bench over
       N pending.
   * - 5
     - The lock run as first planned (3 LSB off, 48 cycles, 20 ps step) never settles
       inside its window at ss_hot, and the CPU budgets were 3 to 6 times short.
     - major
     - The run starts at its benched codes with only a 40 to 60 ps phase error and a
       40 ps step at cycle 20. Benches sized at 18 ms per device and simulated ns.
     - The lock run at every corner. Its CPU time (26 to 28 minutes against 21) is
       listed as unmet. Model agreement pending.
   * - 6
     - ctrl sampling early on the rising ref_clk edge that starts the latch races the
       decision near lock.
     - minor
     - early is sampled on the falling edge of ref_clk, and the code moves on that
       edge.
     - ``tests/test_loop_filter.py`` (falling-edge sampling); the lock run.
   * - 7
     - A 60 ps injection pulse at tt reaches about 99 ps at ss_hot, over 0.35 of the
       ring period at N = 9.
     - minor
     - Pulse 25 to 50 ps at tt.
     - ``pulse_width_ps`` of the lock run at every corner (N = 8). injgen bench over
       N pending.
   * - 8
     - beta of 0.1 gives a 6.7 MHz injection bandwidth against the 10 MHz that the
       jitter budget assumed.
     - minor
     - beta of at least 0.2 (14 MHz).
     - Pending: jitter bench and model jitter-transfer bandwidth.
   * - 9
     - N = 8, locked in the inject state at 0.700 V. A supply step to 0.735 V
       speeds the ring by about 5%, 125 ps a reference period, while injection
       corrects at most about 62 ps. The ring slips, early alternates, the integral
       path averages to zero and the fine code never reaches an end, so lock stays
       set with clk_out near 3.36 GHz.
     - critical
     - The lock detector counts ring cycles in pairs continuously in the inject
       state and holds lock only while each count of 32 reference cycles is within
       one of 16 N. Otherwise it clears lock, sets lol and restarts the search.
     - Pending: lock detector and its logic bench case.
   * - 10
     - Fast corner, N = 6, bottom bands. A slow supply or temperature drift of
       0.3% to 1.8% takes the fine code to an end in the inject state, where no
       band step is allowed, so lock is dropped and the PHY clock swept by a search.
     - major
     - Band steps are allowed in track and inject too, with the fine code moved
       back by one band's worth at the same edge (the loop filter's ``load``).
     - Pending: sequencer, and a model run of a slow drift across several bands
       with lock held.
   * - 11
     - Power-up with every stage's two nodes equal (11, 00, 11, 00) is consistent
       around the ring. Weak keepers leave it latched and the count at zero.
     - major
     - Keepers at three quarters of the driver strength make the common-mode state
       unstable. From that state the ring started within 0.15 to 0.62 ns at bands
       0, 32 and 63 at tt, with and without a 10 mV imbalance, so no reset input
       was added.
     - A run of the ring's developer deck (``bench/ring_tb.sp``) started from the
       latched state by ``.ic`` at tt (schematic). The start-up bench at the other
       corners and crossings is pending.
   * - 12
     - The lock run starts centred and ends before the integral path can move the
       code far (at most 0.375 LSB in 48 cycles at 1/128 LSB a cycle). A 15 ps
       detector offset, or swapped detector inputs, would still pass the run.
     - major
     - The lock run prints early as the logic samples it, its share of ones over the
       last 8 cycles and over the 4 cycles after the step (the sign of the
       correction), and the fine line's dither. Presetting the fraction from the
       measured detector and path offsets, and failing a run whose early does not
       take both values at the end, wait for the model.
     - ``early_after_step`` is 1 at every corner, so the correction has the right
       sign. ``early_share_last`` is 1 at tt and ss_hot, so the case still holds
       there. Pending (lock-preset).
   * - 13
     - N = 6, beta = 0.4, locked. A one-off reference delay of one ring period
       leaves div_clk a ring cycle early. The fine code rails, the search returns
       the same band, and the plan sets cal_fail and holds injection off although a
       divider restart would have relocked.
     - major
     - cal_fail for a repeated band only when consecutive attempts fail without
       reaching lock in between. The history clears on each lock and each write of N.
     - Pending: sequencer and its logic bench case.
   * - 14
     - Replica-path mismatch has no term in the spur budget and no run. With about
       18 stages of 3-fin devices at 0.6 ps each, the offset reaches 7.6 ps at
       3 sigma, over the 6 ps that the spur allows at beta = 0.4.
     - major
     - Fixed mismatch seeds on injgen, the buffers, the flops, the replicas and the
       detector at every corner, with the worst seed's settled misalignment held to
       the spur row.
     - Pending: mismatch run of the lock path.
