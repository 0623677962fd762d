Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by per-cycle
calculation against the specification, with no simulation. A second reading of the
plan added cases 9 to 14. Each finding below holds a failing case that the plan had,
its severity, the fix that the plan or the design now carries, and the run or test
that covers it. A part that is not built yet stands in ``signoff/pending`` with its
reason.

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
     - ``band_overlap`` (osc bench) and project rows ``divider_count`` and
       ``divider_ratio`` (divider bench over the ring's range) at every corner; logic
       bench cases at the ss_hot figures with N = 9, the ff_cold figures with the
       worst residue and a search that finds no band; model ``cold_start`` and
       ``relock`` at every corner.
   * - 3
     - Any write of N. The state slots added to 2.25 us against the 2 us relock limit.
     - critical
     - Search of 252 cycles, acquire 0.45 us, track 0.25 us, inject 0.25 us: relock
       1.58 us, cold start 1.60 us.
     - ``cold_start`` and ``relock`` (model bench) at every corner, worst over
       N = 6 to 9.
   * - 4
     - ss_hot N = 9 and ff_cold N = 6 with ref_clk wired straight to the detector.
       Injection delay and retime clock-to-Q add instead of cancelling, and the best
       fixed centring misses by 23 ps, a 9 ps jump each reference period (-29.5 dBc).
     - major
     - The detector's reference passes through replicas of the injgen gate and delay
       up to the pulse centre, of the tap buffer and of the retime flop. Divider and
       retime are clocked by the injected phase.
     - ``epsilon_ps`` of the lock run at every corner (N = 8); the detector bench's
       nominal misalignment at N = 6 to 9 at every corner.
   * - 5
     - The lock run as first planned (3 LSB off, 48 cycles, 20 ps step) never settles
       inside its window at ss_hot, and the CPU budgets were 3 to 6 times short.
     - major
     - The run starts at its benched codes with only a 40 to 60 ps phase error and a
       reference step at cycle 20 (20 ps since finding P1). Benches sized at 18 ms
       per device and simulated ns.
     - The lock run at every corner, 20 ps step, under 30 CPU minutes a corner;
       ``model_agreement``.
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
     - ``pulse_width_ps`` of the lock run and the detector bench's pulse width and
       its share of the ring period at N = 9, at every corner.
   * - 8
     - beta of 0.1 gives a 6.7 MHz injection bandwidth against the 10 MHz that the
       jitter budget assumed.
     - minor
     - beta of at least 0.2 (14 MHz).
     - beta at N = 6, 8 and 9 printed by the model bench at every corner. The jitter
       bench measures beta at ss_hot, N = 8, and integrates the noise with the
       injection bandwidth that it gives (``random_jitter``).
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
     - Logic bench case of a supply step that makes the ring run away.
   * - 10
     - Fast corner, N = 6, bottom bands. A slow supply or temperature drift of
       0.3% to 1.8% takes the fine code to an end in the inject state, where no
       band step is allowed, so lock is dropped and the PHY clock swept by a search.
     - major
     - Band steps are allowed in track and inject too, with the fine code moved
       back by one band's worth at the same edge (the loop filter's ``load``).
     - Logic bench cases of slow drifts across three bands with the ff_cold and
       ss_hot figures. In inject the band step goes through track (finding P2).
   * - 11
     - Power-up with every stage's two nodes equal (11, 00, 11, 00) is consistent
       around the ring. Weak keepers leave it latched and the count at zero.
     - major
     - Keepers at three quarters of the driver strength make the common-mode state
       unstable. From that state the ring started within 0.15 to 0.62 ns at bands
       0, 32 and 63 at tt, with and without a 10 mV imbalance, so no reset input
       was added.
     - Project rows ``ring_start`` and ``ring_started`` (start-up bench) at every
       corner, and the start-up bench at the four crossings (``make crossings``).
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
     - The preset is corrected from the pre-run (finding L1), and the project row
       ``lock_balance`` asks early to take both values at the end. With the 56-cycle
       run it is met at every corner.
   * - 13
     - N = 6, beta = 0.4, locked. A one-off reference delay of one ring period
       leaves div_clk a ring cycle early. The fine code rails, the search returns
       the same band, and the plan sets cal_fail and holds injection off although a
       divider restart would have relocked.
     - major
     - cal_fail for a repeated band only when consecutive attempts fail without
       reaching lock in between. The history clears on each lock and each write of N.
     - Logic bench case of a one-off reference delay of one ring period.
   * - 14
     - Replica-path mismatch has no term in the spur budget and no run. With about
       18 stages of 3-fin devices at 0.6 ps each, the offset reaches 7.6 ps at
       3 sigma, over the 6 ps that the spur allows at beta = 0.4.
     - major
     - Fixed mismatch seeds on injgen, the buffers, the flops, the replicas and the
       detector at every corner, with the worst seed's settled misalignment held to
       the spur row.
     - Detector bench over 8 seeds at every corner, and the lock run, which
       applies the detector bench's worst seed at each corner in CI.

First closed loop
-----------------

The first closed loop was read block by block with three CI lock runs beside it,
and two measurements were made for the reading: the ring's range at the three
corners and four crossings, and the detection path's offset under eight fixed
mismatch seeds at tt and ss_hot. The findings are numbered L1 to L8.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lock run ended before the bang-bang loop balanced. early stayed 1 over
       the last 8 cycles at tt and ss_hot because the ring started 0.08% fast at
       ss_hot, a drift of 2 ps a reference period that the integral path needs
       hundreds of cycles to remove. The static phase error was a transient.
     - major
     - The preset fraction is corrected from the ring frequency that the pre-run
       of the whole loop measures, and early must take both values in the last 8
       cycles.
     - Lock run at every corner, project row ``lock_balance``
       (``lock.early_both``).
   * - L2
     - A 40 ps reference step recovered by 1.3 ps a cycle at ff_cold and by 8 ps at
       ss_hot, because the injection's correction saturates beyond half the pulse
       width. A model with a constant beta cannot match it within 20%.
     - major
     - The model uses the measured correction per reference cycle against the
       crossing's offset from the pulse centre, tabled at each corner, with beta
       as its slope at zero.
     - ``model_agreement`` (``lock.step_mismatch_pct``) at every corner; the model
       bench's injection tables; ``tests/test_model.py``.
   * - L3
     - The step's small-signal tail at ss_hot gave beta near 0.4, a
       jitter-transfer bandwidth near 33 MHz against 40. beta of 0.5 would give
       46 MHz.
     - major
     - beta is measured at each corner and N = 6, 8 and 9, and the bandwidth comes
       from a swept reference phase modulation in the model.
     - ``jitter_transfer_bandwidth`` (``model.jtbw_mhz``) at every corner.
   * - L4
     - Detection-path mismatch gave a settled misalignment sigma of 2.1 ps at tt
       and 2.75 ps at ss_hot, mostly from the tap buffer's threshold on the slow
       ring-node edge, over the 6 ps that the spur budget allows at beta = 0.4.
     - major
     - Tap buffers and their replica at 8 fins, retime clock device at 8 fins, and
       the replica gate and latch inputs resized for a sigma of about 1.2 ps.
     - Detector bench over 8 seeds at every corner.
   * - L5
     - The race latch remembered its last decision inside a band of 0.75 to
       1.25 ps near balance.
     - minor
     - The latch's internal nodes are reset while both inputs are low, and the
       race nodes are buffered from the holding latch.
     - Detector bench (hysteresis) at every corner.
   * - L6
     - The developer decks in ``bench/`` carried absolute machine paths.
     - minor
     - The decks take the kit from ``$PDK_ROOT`` and the project by relative
       path.
     - The decks run from a clone (each block's deck at tt).
   * - L7
     - The lock deck ran a stand-in of the control logic.
     - minor
     - The deck runs the product's control top, preset through its manual
       registers by a bench wrapper.
     - Lock run at every corner.
   * - L8
     - The range had 5.4% margin at the ss_hot top and 4.1% at the ff_cold bottom.
     - minor
     - Fixed load 13.1 fF, band unit 2.63 fF and fine unit 0.62 fF. The range is
       0.67 to 4.00 GHz at ss_hot and 2.17 to 9.31 GHz at ff_cold, with one fine
       unit at most 0.234% in the bands that N = 6 to 9 use.
     - ``fmin``, ``fmax`` and ``band_overlap`` (osc bench) at every corner, with
       doubled wire loads (``make doubled-wire``) and at the crossings (``make
       crossings``).

Revised plan
------------

The plan as revised after the first loop was read once more, by hand and with small
per-cycle scripts. The findings are numbered P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ff_cold the 40 ps step recovered slowly, so the last 8 cycles sat at the
       end of its tail and a start error left over at cycle 20 would have shown.
     - major
     - The step and its cycle are sized from the model so that the last 8 cycles
       settle at every corner, with the start error kept at 40 ps or more.
     - Lock run at every corner (``lock_start``, ``lock_balance``).
   * - P2
     - A band step in inject with a fixed re-centring misses by up to 3.4 fine
       units, which makes the ring slip at ff_cold with lock still set.
     - major
     - In inject a fine code at 4 or 59 hands back to track, where the band steps
       under the bang-bang loop, and injection returns once track settles.
     - Logic bench, slow drift across three bands.
   * - P3
     - The inject lock detector with a one-pair tolerance cannot see one or two
       ring slips.
     - major
     - From track onward a run of equal decisions longer than 48 clears lock. The
       longest run seen in normal operation in the model was 24.
     - Logic bench, single ring slip in inject.
   * - P4
     - beta spread across corners against the window of 0.2 to 0.45.
     - minor
     - beta is tabled at each corner and N. A pulse that tracks the ring period is
       the first change if the spread closes the window.
     - Model bench (beta 0.234 to 0.393 over the corners and N = 6, 8, 9).
   * - P5
     - At ff_cold, N = 6, with the worst search residue, a normal pull-in gives
       one-sided runs of 30 to 85 cycles, which a 32-decision rule in acquire would
       take for a failure.
     - major
     - In acquire, failure is no change of decision within the slot or a band step
       past 0 or 63. The run rule applies from track onward.
     - Logic bench, cold start at N = 6 with the ff_cold figures and the worst
       residue.

First release
-------------

The release that met every row was read again, with the model's scenario command run
on cases the project had not written. R1 to R8 concern the logic and the model, Q2 and
Q3 the plan revised for them. R10 to R16 and Q4 concern the transistor evidence and
follow in a table of their own. R9 (junction capacitance) and R17 (the ring's supply)
are taken up with the regulator in the last tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A ring step of 0.1% in inject at ff_cold, N = 6, which the injection holds,
       gave a run of equal decisions past the limit of 48, so lock cleared and the
       search reran for 1.5 us. Steps of 0.25% at tt and 0.4% at ss_hot did the same.
     - critical
     - The hold range is measured at every corner and N, and the run limit is sized
       from the longest run that a step of 90% of it gives, at the worst corner and N,
       with a quarter in hand. Slips are caught by the ring-cycle count instead.
     - Model bench ``hold_range_pct`` at every corner; logic cases
       ``ring_step_in_hold_range_*``, ``ring_step_past_hold_range_*`` and
       ``run_limit_from_hold_range``; fault ``run_limit_48``.
   * - R2
     - At tt a write of N = 9 and then N = 6 70 to 200 cycles later, during the
       first search, read a count window that began on the old band and ended in
       FAIL with cal_fail. At 50 cycles the relock took 2.45 us.
     - critical
     - A write of N restarts the search and its count window at the same edge, at
       any moment, and wins over a search result that arrives at that edge.
     - Logic cases ``two_ratio_writes_at_five_gaps`` and
       ``ratio_write_before_search_end``; fault ``window_through_ratio_write``.
   * - R3
     - ``reference_delay_one_ring_period`` still passed with the run rule switched
       off, because it checked only the end state.
     - major
     - The case checks that lol rises, that lock clears and returns within a bound,
       and that the final detector error is within 5 ps.
     - The case itself, which fails on a copy without the run rule and the
       ring-cycle total.
   * - R4
     - The logic bench, the scenarios and the gate-level rerun read corner files
       written before two changes of the detection path (ss_hot offset -4.26 ps
       there, -6.28 ps in the release).
     - major
     - The model bench compares what it measures with the committed file of its
       corner, and ``make corner-files`` regenerates the files from committed
       circuits and names their commit.
     - Project row ``corner_files`` (``model.corner_file_delta``) at every corner.
   * - R5
     - Cold start and relock were fixed slots, and the worst search residue ran in
       one logic case only, at committed figures. The model bench's case failures
       gated nothing.
     - major
     - The model bench runs cold start and relock from the worst residue at every
       N with three seeds, checks that acquire settles within its slot, and its
       failed checks are a row.
     - ``cold_start``, ``relock`` and project row ``model_cases``
       (``model.case_failures``) at every corner.
   * - R6
     - The model counted the free-running ring's cycles and ignored the injection,
       so its count reacted to drift that the injection-locked divider never sees.
     - major
     - The model counts single ring cycles of the injected ring at the count gate's
       measured phase, with slips, reference delays and reference offsets.
     - ``tests/test_model.py`` (count of a held step, a slip, a delay and an offset);
       the divider bench's ten-bit count.
   * - R7
     - The tracking bandwidth was the integral path's at one 20 ps swing, while the
       whole-unit proportional step follows a 20 ps swing to about 11 MHz and a
       bang-bang loop's bandwidth rises as the swing shrinks.
     - major
     - Both paths are swept in low gear at 2, 5 and 20 ps, and the largest is judged.
       The low gear is a proportional step of 1/128 unit through the sigma-delta and
       an integral step of 2^-16 unit a cycle on hidden bits of the integrator, and
       the inject state has an integral step of its own, 1/32 unit a cycle. Two
       earlier low gears missed the row (``doc/failures.rst``).
     - ``tracking_bandwidth`` at every corner.
   * - R8
     - The hand-over count wrapped. A write of N one cycle before the search ended
       acquired on the old band. A write of N in manual mode cleared neither lol nor
       cal_fail. Failures alternating between two bands never set cal_fail. Band 0
       and 63 never used fine codes 0 to 3 and 60 to 63. rst_n had no synchroniser.
       The scenario command exited 0 whatever the outcome.
     - minor
     - Each mended: the count saturates at 15, the write wins, manual writes clear
       both flags, the history holds two bands, end codes in band 0 and 63 step
       nothing, rst_n is released through two flops, and scenarios state their
       expectations.
     - Logic cases ``ratio_write_before_search_end``,
       ``manual_ratio_write_clears_lol_and_cal_fail``,
       ``failures_alternating_between_two_bands`` and
       ``band_ends_use_whole_fine_range``; unit cases of the hand-over count and the
       synchroniser; the reset test; ``tests/test_scenario.py``.
   * - Q2
     - A run limit sized from the hold range lets a slip's first run through (about
       75 cycles at ss_hot, N = 9), and a pair count cannot see one ring cycle.
     - major
     - The divider brings out its first count stage, and in inject the logic holds
       the running total of single ring cycles since lock at zero. An offset that
       lasts two windows clears lock.
     - Logic case ``ring_slip_in_inject_ss_hot`` (a slip at every other cycle of the
       window sequence); the divider bench's ten-bit count.
   * - Q3
     - A hand-over from inject to track with a fixed move-back that misses by up to
       3.4 units runs one-sided in low gear for 60 to 200 cycles and walks the phase
       by about 480 ps at ss_hot.
     - major
     - The hand-over goes back to acquire with lock kept, then through track to
       inject as after a search.
     - Logic cases ``drift_across_bands_of_17_units_ss_hot`` and
       ``drift_across_bands_of_24_units_ss_hot``, which print the phase excursion
       of each hand-over.

Transistor evidence of the first release
----------------------------------------

The same reading checked the transistor runs that the release's rows rest on, with eight
detection-path seeds that the project had not used run through its own detector bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The lock run preset the model's balance and ran an inject integral of 1/128
       unit a cycle, where the product resets to 1/32, and left the product's lock
       output unconnected.
     - major
     - The lock wrapper writes no gears, so the run has the reset gears, which a unit
       test holds equal in the RTL, the bring-up header and the bench. The preset sits
       0.52 fine units faster than the balance, and lock and lol are wired and probed.
     - ``lock_typical`` and ``lock_corners`` at every corner (``preset_from_balance_units``,
       ``lock_low_cycles``, ``lol_end``); ``tests/test_bench.py``.
   * - R11
     - A cycle counted as held when its error was under 25 ps, which the 20 ps step
       never left.
     - major
     - A held cycle needs the wired lock output high, the exact ring count and an error
       within 3 ps of the mean of the last 8 cycles. The step is 10 ps, at a cycle the
       model chooses so that it settles within the run.
     - ``lock_typical`` and ``lock_corners`` at every corner.
   * - R12
     - No mismatch in the judged lock run. The seeded runs were outside CI and partly
       predated the last change of the detection path.
     - major
     - The lock run applies the detector bench's worst seed at its corner to every
       detection-path deck, and the model takes that seed's offsets. The seed table is
       checked against the detector bench's own worst seed in the same run.
     - The lock run at every corner; project row ``detector_seed_table``.
   * - R13
     - The model's approach from 50 ps trailed the transistors' by 15 to 20 ps, and the
       comparison restarted the model at the step, so it never saw it.
     - major
     - The crossing that clocks the divided edge is moved by its own pulse in the same
       cycle. The injection table carries that move, the detector offset is taken
       against the unmoved crossing, and the model is compared on the whole response
       from the start error, the row taking the larger of the approach and the step.
       Replayed on the first release's lock records, the whole response moved from
       38.1% to 3.6% of the start error at tt and from 27.6% to 1.4% at ss_hot
       (``tools/replay_lock.py``).
     - ``model_agreement`` at every corner; ``tests/test_model.py``.
   * - R14
     - The detector bench ran its seeds at N = 8 only. A seed outside the project's
       eight gave +6.27 ps at ss_hot, N = 6.
     - major
     - Every seed runs at N = 6 to 9, and the row takes the worst. The project's eight
       seeds give +3.12, +4.17 and +1.79 ps at tt, ss_hot and ff_cold (seed 1, N = 6, 6
       and 9), so the path was not changed. The margin is thin at ss_hot, N = 6, where
       the eight seeds' mean and sigma are +2.14 and 1.58 ps.
     - ``detector_misalignment`` and ``detector_seed_table`` at every corner.
   * - R15
     - The jitter-transfer bandwidth read 39.8 MHz at ss_hot, N = 7, on an interpolated
       table, the N = 8 detector offset and a sweep with points 5 MHz apart.
     - critical
     - Measured tables at N = 6 to 9 with points under 1 ps apart within a pulse width
       of the centre, the detector offset at each N with the worst seed, and the -3 dB
       point fitted to 0.5 MHz steps. The worst is 36.5 MHz at ss_hot, N = 6 (CI run at
       commit 66711b9), within the row but over the 36 MHz margin, where the fit's error
       is 1.35 MHz. Three attempts were not kept (``doc/failures.rst``): a pulse built
       from ring-stage copies widened beta's spread, and injection devices of 32 nm
       (33.1 MHz at worst) and 26 nm each missed a lock row at ss_hot, where one fine
       step pushes the phase further than the weaker injection takes back. The margin
       stays open with the row met.
     - ``jitter_transfer_bandwidth`` at every corner and N.
   * - R16
     - The 400 MHz bin missed the sigma-delta's sidebands. CI took 51 minutes against an
       aim of 30, and the layout fault fought a 2.5 ps clock.
     - minor
     - The lock run prints its largest sideband at any offset over its last 16 cycles,
       and the model bench the largest of a 4096-cycle locked record at N = 6 to 9 with
       the peak-to-peak time-interval error. The layout fault is a negative setup
       margin, and the injection fault moves the jitter bench's noise-model bandwidth.
       The detector, gate-level and flow benches run side by side on the cores left
       free. CI took 48 minutes at commit bedfb59 (38 for the benches, 9.5 for the
       faults) and is not within 30 minutes (``README.md``, ``doc/failures.rst``).
     - Lock and model bench figures (printed, no row); the CI run's time.
   * - Q4
     - Judging the lock run by the product's lock output needed the 64-cycle entry
       rule, which would stretch the run past 30 CPU minutes a corner.
     - major
     - Bit 15 of MANUAL presets the lock qualifier, so the loss-of-lock rules judge every
       cycle of the run. The entry rule stays with the logic bench.
     - Logic case ``manual_lock_preset_cleared_by_slip``; the lock run at every corner.

Supply and junctions
--------------------

R9 and R17 came from measurements of the first release that the release's benches could
not make. Their fixes were planned together, because both move the ring, and the plan's
regulator was then read once more (S1 to S5). Where the fix is only partly built, the part
that is missing stands in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - ASAP7's cards leave the junction section empty and every device's junction area
       and perimeter default to 0, so no node carries junction capacitance. A 10-fin
       drain with 1e-14 m² and 1 µm draws five times the charging current of one with
       none.
     - major
     - One fin's share of junction area and perimeter, from the fin and gate pitches of
       the kit's design rules, stated once in ``circuits/junction.sp``. BSIM-CMG reads
       the geometry as device totals (a deck with 1 and 10 fins at equal geometry added
       the same 0.457 fF), so each device carries its fin count times the share. Every
       device of every block and of the developer decks in ``bench/`` carries it.
     - ``doc/regulator.rst``; every bench at every corner (the figures table of
       ``README.md``).
   * - R17
     - Free-running at 3.2 GHz the ring moves 0.36% per mV of its own supply at tt,
       more than the injection's whole hold range, and a 5 mV tone gives 146 ps peak to
       peak of output time-interval error at 40 MHz.
     - critical
     - The regulator ``ldo`` for the ring, its tap buffers, injgen and the bbpd's
       replicas, which all run from its vdd_ring. The ring was resized for 0.570 V at
       ss_hot (slvt stages at 60 nm) and its band plan re-centred with the junctions in.
     - ``regulator_phase_margin`` (supply bench) at every corner; ``supply_jitter`` and
       ``supply_step_slips`` once the tone and step runs are built (``supply-bench``).
   * - S1
     - A 10 µs reference filter at power-up leaves vdd_ring at 5 to 9% of its value when
       the search ends, so cal_fail rises and the ring drifts for about 20 µs.
     - critical
     - ``ref_fast`` bypasses the filter resistor from reset through 64 reference cycles,
       and the search starts only after it opens; a later disable does not close it
       again. The model's cold start is timed from reset release and includes it. The
       filter settles within 0.006 mV of its value in those 160 ns at every corner, and
       the regulator at its 3 mA rating reaches 1% of its output 41 to 80 ns after a 10 ns
       ramp of vdd (supply bench). A start-up device turns the amplifier's tail on, since
       its bias runs from the output.
     - Logic case ``cold_start_reference_precharge`` and its unit cases (each seen to fail
       with the bypass opened after 8 cycles and with the search not waiting);
       ``cold_start`` at every corner; supply bench's precharge error.
   * - S2
     - A regulator that just meets 1 ps/mV at 2 MHz leaves the ring outside the hold range
       after a 20 mV step; one amplifier needs a DC gain of 7 to 73 depending on where
       the pass gate is referred and on the pass device's region.
     - critical
     - The fins were measured first (``make fin-op``). With the pass gate referred to vdd,
       the pass device at about 0.5 µA a fin at a 3 mA rating (gm/gds near 5 at ss_hot)
       and the amplifier's bias taken from its output, one stage gives 29.6 to 35.8 dB at
       DC at 3 mA and 41.6 dB or more with the present ring's load, over the step's 27.2
       to 31.4 dB. The rating leaves room for the ring once it is resized for 0.570 V.
     - ``doc/regulator.rst``; ``supply_step_slips`` once the step run is built.
   * - S3
     - At 0.857 vdd the ring needs 1.35 times its top speed, and a 10 µs filter drifts
       faster than the integral path at ff_cold.
     - major
     - Filter of 23 µs (16.7 µs at ff_cold, the supply bench's figure). The ring is
       resized for 0.570 V at ss_hot, and its top band reaches 4.24 GHz there. The slow
       part of a step in the model comes with the supply bench's step run.
     - Osc bench at every corner (``fmax``, ``fmin``, ``band_overlap``); supply bench.
   * - S4
     - refbuf, injgen and outbuf on the raw supply add 0.14 to 0.32 ps/mV; a pulse from
       ring-stage copies on vdd runs faster than the regulated ring; receivers on vdd see
       a clock swinging to vdd_ring.
     - major
     - injgen and the bbpd's replicas run from vdd_ring with the ring. refbuf and outbuf
       stay on vdd, so their share stays in the supply bench's end-to-end run. The
       receivers on vdd that a tap on vdd_ring clocks (the divider, retime and outbuf)
       were run with that clock at ff_cold, at ff, 125 C, 0.665 V and at tt
       (``make receivers``). The bbpd's copy of retime, clocked by its tap copy, was not
       run on its own; the detector bench runs it inside the path at every corner.
     - ``make receivers``; the supply bench's tone runs once built.
   * - S5
     - The supply bench as first planned needs about 73 CPU minutes a corner; ``.ac`` of
       the ring reads its latched state; a raw peak counts the reference pattern.
     - major
     - The ring is replaced by its average current, incremental conductance and switched
       capacitance measured at vdd_ring ± 10 mV, so the ``.ac`` part with its power-up run
       takes 1.2 to 2.3 CPU minutes a corner (CI run at commit fd2f672). The tone and step runs are not built.
     - The supply bench's CPU minutes in CI.
   * - R18
     - The detection path's worst of 8 seeds is a 1 to 1.5 sigma figure, and the nominal
       path sits +2.3 ps off centre at ss_hot, N = 6.
     - major
     - The detector bench prints the seeds' mean and sigma at the worst N. With the
       replicas on vdd_ring, the half-pulse delay is an inverter at 100 nm and a resistor,
       whose delay moves only with res_scale. Two capacitors on the replica's driver,
       switched by the ratio select, follow the ring's period, so N = 6 and 9 lie 0.3 to
       1.3 ps apart (2.5 to 3.5 ps before). The tap and retime copies are drawn at twice the
       real stages' width, which halves the variance of their mismatch, the largest part of
       one seed's +6.09 ps, with a dummy load that keeps the replica edge's slope. The worst
       seed is -5.50 ps at tt, N = 6 (seed 1, sigma 2.63 ps over the seeds), and the nominal
       path is within 1.17 ps of centre at every N and corner, against the ±0.5 ps asked
       (``detector-centring``, three designs in the failure notes). Seed 1 is the worst at
       every corner, and the seed table of the lock run names it.
     - ``detector_misalignment`` and ``detector_seed_table`` at every corner; the fault
       ``replica_delay_resistor``.
   * - R19
     - The jitter-transfer bandwidth at ss_hot, N = 6 is not resolved to 0.5 MHz, and a
       weaker injection needs a finer step than one fine unit.
     - major
     - The vernier under the sigma-delta, not built yet.
     - ``jitter_transfer_bandwidth`` at every corner and N.
   * - R20
     - The sigma-delta's dither leaves 5.1 to 9.2 ps peak to peak of time-interval error
       and sidebands at -36.5 to -39.5 dBc.
     - major
     - The vernier, not built yet. The model bench prints the peak-to-peak error beside
       the largest sideband.
     - Model bench's sidebands.
   * - R21
     - CI takes 36 to 48 minutes before the regulator, supply and quadrature benches are
       added.
     - minor
     - Each new bench prints its CPU minutes; the supply bench adds 1.2 to 2.3 CPU
       minutes a corner. CI took 42.5 minutes at commit fd2f672 and stays over 30
       minutes (``ci-time``).
     - The CI run's time in ``README.md``.
   * - R22
     - The datasheet's and README's phase_error and ref_spur figures did not say they are
       detection-path seed 1's, not the nominal path's.
     - minor
     - Both documents name the seed.
     - Datasheet, Performance section.
