Design failures
===============

Each note gives what failed, its cause and the fix. The runs are schematic
simulations at tt unless a corner is named, made with the blocks' developer decks in
``bench/`` and with the lock bench (``python3 -m pavett.bench lock``).

Ring
----

- **Operating point failed with any switch off.** "Transient op failed, timestep
  too small" came whenever a band or fine switch was off, because an off switch
  leaves its capacitor plate floating. A 1 GOhm bleed resistor from each plate to
  vss gives the plate a DC path.
- **Range far too high.** The first sizing (l = 20 nm, 3-fin drivers, no fixed
  load) ran from 18.9 GHz at band 0 to 1.9 GHz at band 63, because the device
  capacitance of ASAP7 is tiny next to the band array. The ring now has l = 40 nm,
  48-fin drivers and a 15.1 fF fixed load on each node, with the array scaled to it.
- **Slow latch escape.** With keepers at half the driver strength, the latched
  common-mode state (11, 00, 11, 00) took 5.5 ns to start oscillating at band 63
  from a 10 mV imbalance. Keepers at three quarters of the drive make the first
  edge come within 0.4 to 0.6 ns.
- **Top band short at ss_hot.** A 5.6 GHz top at tt gave only 3.55 GHz at ss_hot,
  because the ring falls to 0.63 of its tt frequency there (slow devices and the
  +15% capacitors). The range was moved to 1.29 to 5.95 GHz at tt.
- **beta too high.** A 16-fin injection device gave beta = 0.65. Six fins give 0.33.
- **Fine range too wide.** Fine capacitors scaled in proportion to the band
  capacitors gave a fine range of 4.9 band steps instead of about 3, because the
  small fine switches pass their load more fully. The fine unit was cut to 0.566 fF.
- **Tap skew from unequal clock loads.** The dummies copied only the divider's
  clock input, so ph0, which also clocks the retime flop, tapped 2.6 ps later than
  the other phases. The dummies now carry a stand-in for the retime's clock pins.
  A 10-fin stand-in matched the rise but left the fall 1 ps off, because the
  retime's clock nmos sit in stacks, so 7 fins are used.
- **Code sequencer table not read.** The d_state table that steps the codes inside
  one transient failed to load, because d_state reads at most 200 characters a
  line. The 71 outputs are split over three machines that step together.
- **Time step too small at code edges.** ngspice aborted near band0 at 3 and 4 ps
  steps, and now and then at 2 ps at ff_cold. The ring benches run at 2 ps, rerun
  an aborted transient at a smaller step, and set ``.option minbreak=1e-15``.

Divider
-------

- **Count corrupted at tt.** The first count read 20 instead of 60 at 5.6 GHz, with
  mid-rail levels. In the count stages the stacks were ordered so that the dynamic
  nodes shared charge with the stack nodes. The clocked device now sits next to the
  node that floats while it is off, and the data device next to the precharge node.
- **No operating point.** gmin and source stepping fail on the dynamic nodes of the
  TSPC stages. Divider runs start from ``uic`` with div_rst held high for several
  clock cycles, which shifts zeros through the Johnson chain.
- **Count gate on a ring edge.** The characterisation placed the count gate 2.6 ps
  (ff_cold), 11.3 ps (tt) and 25.3 ps (ss_hot) from a ring rise at N = 6 and 8, and
  8 to 31 ps from a ring fall at N = 7 and 9 (schematic, ``make corner-files`` on the
  circuits of commit 52019ae). In lock a ring rise lies on the falling reference edge
  at even N and a fall at odd N, and cnt_en reached the gate only about 10 ps after it,
  because the detector's replica path sits 40 to 69 ps behind ref_clk. A window edge
  there lands in one window or the next at random, so the single-cycle running total
  random-walks. Four 85 nm inverters in the cnt_en path of the divider delay the gate
  by 56 to 58 ps at ff_cold, 79 to 82 ps at tt and 114 to 120 ps at ss_hot (opening
  and closing), which leaves it 44.5 ps
  (ss_hot, N = 9) to 94.4 ps from those edges (schematic, ``make corner-files`` on the
  circuits of commit abca99d).

Reference path and detector
---------------------------

- **Pulse too short.** A delay chain of three 20 nm inverters gave a 17 ps injection
  pulse at tt. The chain devices are 50 nm long, which gives 36 ps.
- **Replica too fast.** A half-pulse stage with a fast edge left the path mismatch at
  +20 ps at tt, because the tap inverter is much slower on the ring node's slow edge.
  The replica node now has a similar edge.
- **Replica tracked the capacitor spread.** A cap_scale'd capacitor that slowed the
  replica node gave -8.6 ps at ss_hot, because it slowed with the corner while the
  real node's edge at lock is set by the ring period. One 150 nm inverter with no
  capacitor replaced it.
- **Operating point diverged at ff_cold.** The detector's dynamic nodes float at DC.
  Decks set ``.option rshunt=1e9``, a 1 GOhm path from every node whose current is
  far below any node's own.
- **Mispaired edges in the offset sweep.** Pairing the Nth edges of div_clk and the
  replica mispaired them at ss_hot because of an extra start-up edge. Each edge is
  now searched for in a window after its own reference edge.
- **Latch hysteresis.** The race latch remembered its last decision by 0.65 ps at
  tt, because the holding latch's gates loaded the race nodes differently by stored
  state. Clearing the side nodes alone still left 0.73 ps. Inverters between the
  race nodes and a NAND holding latch bring it under 0.003 ps.
- **Decision lost at the clear.** Clearing each side node while its own input was
  low let the winner's race node float and decay when its input fell first, and
  early flipped before the logic sampled it. The nodes are cleared only while both
  inputs are low, and the detector bench checks that early holds.
- **Replica slow after the tap resize.** Moving the replica tap to 8 fins made the
  replica 5 ps slow at tt. The half-pulse stage was re-tuned to l = 213 nm with 16
  fins and a 24-fin driver.
- **Divided clock glitch.** With the retime's output stack at 8 fins and its hold
  discharge at 2, the precharged hold node pulled q_b to 0.13 V at every ph0 rise
  while div_raw was low, and div_clk gave three extra 20 ps pulses each reference
  period, so the lock run held no cycle at any corner. The hold-gated device of the
  output stack is back to 2 fins (in the replica too), which leaves q_b above
  0.46 V at tt, ss_hot and ff_cold, while the 8-fin clock device still sets
  clock-to-Q.
- **Replica did not follow the doubled wire.** With every wire load doubled the
  detector bench's worst misalignment at tt went from -1.80 to -6.30 ps, past the
  6 ps budget. The replica's NAND and driver are 4 and 6 times injgen's but each
  carried one wire load, and its tap output one where ph0 has two, so from ref_clk
  div_clk slowed by 7.0 ps and the replica edge by 3.1 ps. The replica's wire loads
  now scale with its copies (4, 12 and 2 wire loads), which brings the tracking error
  under 0.5 ps at the three corners.
- **Holding latch slow with doubled wire.** The 1-fin NAND holding latch is mostly
  wire load, and at ss_hot with doubled wire a decision took 67 ps instead of 45 ps.
  A trial 0.005 ps from balance then left early at 0.134 V when the detector bench
  read it half a clock period later, and the bench stopped. The eight latch devices
  are 2 fins, and early settles 19 ps before the read.
- **Misalignment at the slow-cold crossing.** At ss 0.665 V -40 C the worst seed
  misaligned by -6.10 ps, while the locked corners stayed within 2.8 ps. The real
  tap is driven by the ring node's 41 to 50 ps edge and the replica tap by the
  half-pulse inverter's 11 to 19 ps edge, so a tap threshold that moves with
  temperature shifts the real path 3 to 5 times as much. With the replica's wire
  loads in place, the half-pulse stage at 194 nm centres the path between ss_cold
  (-3.71 ps) and ff_hot (+3.82 ps). A replica tap driven by an edge as slow as the
  ring node's would remove the cause, and is not built.

Logic and co-simulation
-----------------------

- **A 74-bit output port hangs ngspice.** A 2 ns d_cosim run spun at full CPU. The
  Icarus interface handles one 32-bit word per port and its bit loop never ends on
  a wider one. The output of ``lock_ctrl`` is split into ports of at most 32 bits in
  declaration order, which keeps the order of the SPICE node list.
- **Late outputs with the default d_cosim delay.** With the default 1 ns delay the
  outputs arrived late and an internal 10 ps event was lost. The lock deck sets
  ``delay=1e-12``.
- **Reset through a declaration initializer.** ``rst_n = 0`` at its declaration
  makes no falling edge, so the filter stayed unknown after reset. The unknown-value
  check of the test caught it, and the testbench now drives reset low in procedural
  code after time 0.
- **Parameters ignored on a non-root module.** With the testbench instantiating
  ``lock_ctrl``, ``-P`` left its parameters at their defaults. The testbench now
  elaborates ``lock_ctrl`` as a second root, the way d_cosim loads it.
- **Lock on a slipping ring.** With the injection saturated the decisions
  averaged out, and a ring slipping steadily set its own count as the lock
  reference. Every window from track on is now held to 16 N within one, before
  lock too.
- **False loss of lock from the count.** A locked ring counts exactly 16 N pairs,
  but a window edge on a pair edge reads 16 N - 1 or 16 N + 1, so a reference of
  127 taken at lock and a later 129 cleared lock. Windows are compared with 16 N.
- **One-sided runs at inject entry.** Track applied only the integral's whole part,
  so the integral parked up to one unit from inject's balance and runs of about 64
  equal decisions followed. The sigma-delta now runs whenever the loop runs, and
  track steps its gear down over its 100 cycles.
- **Acquire hunted across bands.** With kp_high = 4, the ff_cold figures and the
  worst search residue, acquire crossed three bands and 6 of 8 runs needed a second
  search. The first seed hid it. kp_high is 7, and the residue case runs three
  seeds at N = 6 and 9.
- **lock one cycle late.** lock lagged the state by a cycle when leaving track or
  inject. It is now cleared with the next state.

- **Decision input too deep for half a cycle.** The first routed run of the logic
  missed setup at the slow corner by 530 ps from ``early``, which arrives 500 ps after
  the rising edge and passed through the integrator's add, saturation, the sigma-delta
  add and the code clip before the falling-edge flops (and by 33 ps from the state
  decode, a full-cycle path through the same chain). The loop filter now forms every
  next state (raise, lower, hold, load) from registers and slow controls, and
  ``early`` picks one of two through a single mux at the flops. A yosys equivalence
  proof against the earlier filter shows the behaviour unchanged, and the routed
  slack at the slow corner is +38 ps, now limited by a status read path.

Benches
-------

- **Stand-ins ignored.** The behavioural blocks were included after the
  transistor cells, and ngspice keeps the first definition of a subcircuit, so the
  deck ran the transistor divider. Stand-ins are now included ahead of the cells.
- **Closed-loop operating point failed.** With an initial condition on only the
  two stage-0 nodes, the cross-coupled ring had no operating point. Every core node
  now gets an initial condition, alternating around the ring. With the transistor
  divider the operating point still failed, because the d_cosim outputs are 0 V at
  the operating point, so div_rst is low and the Johnson chain has no defined state.
  The loop decks start from ``uic``, and the logic holds div_rst for the first 2.5 ns.
- **Stand-in flops 1 ns late.** The XSPICE d_dff has its own output rise and fall
  delays besides clk_delay, and their defaults made the behavioural divided edge
  about 60 ps late. Every delay of the stand-ins is now set.
- **Start error 20 ps short.** The pre-run measured the reference path from the 50%
  point of ref_in, while the deck places the start of its 40 ps edge. The path is now
  measured from the start of the edge.
- **Complete runs reported as stopped short.** The deck echoes its last time point
  with six digits, and a check with a 1e-6 margin read 1.27891E-07 s as short of a
  1.278914e-07 s stop, so two finished lock runs failed. The margin is now 1e-5.
- **Ring search failed at ss_hot.** Band 32 runs at about 1.4 GHz there, and a
  1.4 ns window after settling held only two rising edges of ph0, one short of the
  three that the period needed. The window is now 1.6 ns, and the period comes from
  the first and last rising edges and the first and last falling edges, two of each.
- **No divided edge before the reference.** The start-error step took the last
  divided edge before the first reference edge without checking that one exists, so
  a run with none would have stopped with an IndexError instead of a bench failure.
  A test of the analysis found it, and the bench now reports it as a failed run.
- **Measurement tests.** A test that moved a divided edge 30 ps early pushed it past
  a ring edge and expected the wrong held flags. The test now keeps a 40 ps margin.
  A power test sampled a stepped current without points at its corners, which put
  the trapezoid sum off by 0.5%. The test now has points at the corners, as ngspice
  has at PWL breakpoints.
- **Pre-run read the ring fast.** The control top delivers the preset codes only
  when the divider leaves reset, and the band switch shortened the next ring period
  by 2.4 ps, so the pre-run read 0.1% fast and the correction went the wrong way.
  The period is now taken from 1 ns after the codes arrive.
- **div_rst released late.** The control top changes state one clock after the
  CONTROL write, so with its write clock stopped div_rst stayed high until the first
  falling reference edge. The wrapper gives idle write clocks until div_rst falls.
- **Lock run at tt ends one-sided.** In the CI run at commit e6fd820 the tt lock
  run ended 0.10 ps from the detector's balance with early at 0 over the last 8
  cycles (it had toggled in cycles 36 to 39), so ``lock_balance`` is unmet at tt
  while ss_hot and ff_cold dither. The integral step of 1/128 fine unit a cycle
  does not cross a 0.1 ps residue within 8 cycles. This is the first attempt; the
  row stays listed in ``signoff/pending``.
- **Lock run at tt, second attempt.** The tt balance sits at a fine fraction of
  0.49, where the sigma-delta held the pattern 0101 from cycle 31 to 45 while the
  integral went from 0.449 to 0.488 and back to 0.426, so the applied code and the
  error stayed put until the pattern slipped at cycle 46. The run now has 56
  reference cycles, with the step still at cycle 20 and the rows judged on the last
  8, and early took both values at tt, ss_hot and ff_cold (tt -0.37 ps, 24.9 CPU
  minutes, circuits of commit d792c67).
- **Time-step retry never fired.** The lock bench matched only 'timestep too
  small', while ngspice's transient writes 'Timestep too small', so a seeded ff_cold
  pre-run failed at 52.8 ps instead of rerunning at 1.5 ps. The match ignores case,
  and the same deck passes at 1.5 ps.
- **Seeded lock run against the model at ff_cold.** With detection-path seed 6 at
  ff_cold the step response differed from the model's by 22.3% of the step, over the
  20% limit. The model took the detector offset from the bench's seedless locked run,
  1.7 ps from the seeded loop's balance, and the approach from 50 ps had not settled
  by the step (5.3 ps at cycle 19). The locked-offset and injection decks now carry
  the same seeded offsets as the loop deck, and the same run, with the comparison
  restarting at the step window, reads 9.8%.
- **Model comparison held the approach.** With the centred replica the tt lock run
  read a model agreement of 28.3%. The model's approach from the 50 ps start lagged
  the transistors' by about one cycle, so at cycle 16 it was still 6.7 ps off while
  the run sat at -0.3 ps, and the removal of the pre-step mean carried that into the
  step response. The replay now restarts from the run's measured error at cycle 16,
  the first of the comparison, which puts the same run at about 14% (estimated from
  the logged errors).
- **Half-period slip.** With an earlier replica the detector offset was -16.8 ps,
  the balance preset came out 0.2% slow, and the +50 ps start put the crossing past
  the stable side, so the ring slipped half a period. The model predicted the slip
  within 1 to 2 ps.

- **ISF fit with a fixed period.** The first impulse sensitivity fit took the
  ring's period as constant, but it still creeps by about 0.05 ps over the first
  11 ns after the start, so the shifts read up to 0.2 ps/fC wrong and the linearity
  check 11 to 32%. A cubic drift term in the fit brought the residual to 1.6 fs and
  the linearity to 3.5%, and kicks spaced 2.5 periods plus 1/64 stopped their phases
  from falling in pairs.

- **Layout fault read as no value.** Under the period written in ns, OpenSTA warned
  that the activity file's period differed from the SDC's, and the flow bench stopped
  on the unrecognised line, so signoff saw no value and did not count the fault as
  caught. The warning is now a recognised line of the power report, printed beside
  the figure, and the fault fails setup_slack at -3.1 ns.
- **Gate-level run with SDF.** Icarus's SDF reader rejected the flow's escaped register
  names, and the reset test then left every output unknown. The gate-level run is
  zero-delay with a 1 ps register output delay in a run-time copy of the kit's
  sequential models, against clock-tree delta races, and timing stays with OpenSTA.
- **Reference period stretched by the state probe.** Reading the state through the
  status register took 1 ps at each tick, so the gate-level reference ran at 2501 ps
  and the inject-state activity window held 200.08 cycles. The clock now subtracts
  the probe's time.
- **Detection path judged at N = 8 only.** The detector bench ran its 8 seeds at
  N = 8, while the path misaligns most at N = 6 at tt and ss_hot and at N = 9 at
  ff_cold, where the ring edge and the pulse sit differently against the tap. Seed 1 at
  ss_hot read +3.38 ps at N = 8 and +4.17 ps at N = 6. The seed table that the lock
  run applies held seeds 8, 3 and 6 from the replica of commit d792c67, none of them
  the present worst. Every seed now runs at N = 6 to 9 with one latch balance, the
  row takes the worst of the 32, and ``detector_seed_table`` fails when the committed
  table names another seed. The 8 seeds stay within 6 ps at every corner, so the
  path was not resized. The margin is thin at ss_hot, N = 6: the 8 seeds give a mean
  of +2.14 ps and a sigma of 1.58 ps, so three sigma reaches +6.9 ps, and the design
  review's finding R14 reads +6.27 ps there from a seed outside these 8.
- **CI over its 30 minutes.** The clean-clone run at commit 02c64e5 took 42 minutes, 29
  for the benches and 12 for the faults, whose stage was set by the detector bench's three
  corners one after another under ``replica_delay_length`` (11.8 minutes) and the
  layout fault's flow (10.8 minutes). The detector bench then ran its seeds four at a time,
  the gate-level rerun split its cases over three simulations beside the RTL reference,
  the flow took four OpenROAD threads, and the lock bench ran its first pre-run beside its
  injection runs. Alone, each gave the same figures and records as before in less wall
  time (the detector at ss_hot 1.5 minutes against 3.7, the gate-level rerun 1.7 against
  3.7, the flow's own steps 382 s against 748 s). In the clean-clone run at commit 060deb9
  they ran beside the other benches, and every simulation slowed: the CPU minutes of the
  lock, model, divider and flow benches rose by 30 to 50% against the run at 02c64e5, the
  lock bench took 31 to 34 minutes a corner, and the model bench at ss_hot passed its
  30-minute time-out, so that run failed (the fault stage took 9.7 minutes). The parallel
  runs now take only the cores that the machine's load leaves free, one simulation (two
  flow threads) when the benches fill the machine and up to four in the fault stage, and
  the model bench's time-out is 45 minutes. The clean-clone run at commit bedfb59 then
  passed with every figure as at 02c64e5 in 48 minutes: 38 for the benches and 9.5 for
  the faults (the detector's three corners 8.0 minutes, the layout fault's flow 9.3).
  The osc and dnl benches, unchanged, took 10 to 35% more CPU time than at 02c64e5, so
  the machine itself ran slower that day. The benches' own work, about 200 to 230 CPU
  minutes with the dense injection tables at N = 6 to 9, the jitter-transfer sweeps and
  the 56-cycle loop run, holds the bench stage near 30 minutes on 8 cores, so the whole
  run stays over its 30 minutes (open).

Model
-----

- **Offset sweep locked onto a few points.** Injection pulses at a fixed spacing
  pulled the ring onto 13 offsets, because each pulse shifts it. The spacing is now
  random with a fixed seed, and a second run aims pulses at the centre and at the
  widest gaps.
- **Corrupted count made permanent.** A corrupted held count was first modelled as
  a lasting XOR, so every later window read wrong and every relock failed at
  ss_hot. A leaking stage flips once, so the count now takes one jump and counts on.
- **Locked run aimed 20 ps off.** The run was aimed from the reference input's
  mid-swing, 20 ps after the programmed edge. The delay is now measured from the
  programmed edge, with a probe pulse that carries the detector's load.

Loss of lock and hand-overs
---------------------------

- **Lock cleared on a ring step that the injection holds.** The run limit of 48
  was sized from normal operation, and a step of 90% of the hold range gives runs
  of up to 90 equal decisions (ff_cold, N = 6, slow ring). The limit is now 113,
  1.25 times the longest such run over the corners, N and both directions, and a
  logic case ties it to the runs.
- **Slip hidden from the count.** A slip moves the pair count by half a pair, and
  its first run (75 cycles at ss_hot, N = 9) is shorter than a limit sized from
  the hold range. Inject now counts single ring cycles and holds their total since
  lock at zero, and an offset that lasts two windows clears lock.
- **Delay case blind to the rule it tested.** ``reference_delay_one_ring_period``
  checked only the end state and passed with the run rule switched off. It now
  checks that lol rises, that lock clears within 150 cycles and returns, and that
  the final detector error is within 5 ps. With both the run rule and the
  ring-cycle total removed it ends 315 ps off.
- **Hand-over through track.** A fixed move-back of 21 units misses by up to 4
  units, which the low gear would take up in a long run. A hand-over now goes back
  to acquire with lock kept, and its count holds at 15 instead of wrapping.
- **Sizing runs cut short.** Measured in the automatic sequence, the run rule
  cleared lock and the search cut the very run being measured. The sizing case
  holds manual inject, where the state does not change.
- **Bus writes refused in every third run.** The sizing case started a second
  harness while the case's own harness still drove the clock, and two clocks on one
  design made writes miss. The first harness is stopped before the next starts.
- **Steps past the hold range held.** A step of 130% of the hold range never
  cleared lock, because the integral takes up a step of up to about twice the hold
  range before the ring slips. The cases past the hold range step by three times it.
- **Drift case blind to a hand-over through track.** It found hand-overs by the
  move from inject to acquire, so a copy that handed over to track reported none
  and passed. It now finds every band step out of inject and checks that each
  enters acquire with lock kept.

Logic after the first release
-----------------------------

Runs are the logic bench and the unit cases of the RTL in Icarus, closed around the
model with the committed corner figures (model), unless named otherwise.

- **Hold range that left out the balance.** With the corner files regenerated at
  commit abca99d of the circuits, the ss_hot detector offset is -6.3 ps, so at the
  balance the injection already corrects by about 2 ps a cycle. Steps of 90% of the
  table's range then went past what was left in one direction, and the sizing runs at
  ss_hot, N = 9 read 194 and 285 cycles against 158 elsewhere. The range is now taken
  from the balance (``model.balance_correction``).
- **Sizing runs started off the balance.** The run-limit sizing preset manual inject
  at the whole code with a fraction of one half, up to one unit from the balance,
  which at ss_hot, N = 9 is most of the hold range. The first hundreds of cycles were
  then the integral's walk to its balance, and a run read 306 cycles. The loop is now
  held at the mean code of its last 128 cycles in lock (``cosim.hold_at_balance``,
  shared with the bandwidth sweeps).
- **Lock and lol without end past band 63.** A ring that needs code 66 in band 63 at
  ff_cold, N = 6 slips steadily, slowly enough for the pair count to pass the 64
  cycles that qualify lock. The ring-cycle total then cleared lock, with the integral
  off the end, and each lock cleared the failure history, so the loop ran between
  lock and lol for as long as it was left. A lock now clears the history only once it
  has held 256 cycles, and the second short lock on band 63 ends in FAIL.
- **Count window ran through a write of N.** A write of N during a search restarted
  the search but not its count window, so the first step read a count that spanned
  the old band and the new one. With the window left running (the planted fault
  ``window_through_ratio_write``), N = 9 and then N = 6 at tt gave no lock within
  1200 cycles of the second write at gaps of 50, 100 and 200 cycles, with cal_fail,
  and 983 cycles at 150. The write now restarts the window at the same edge as the
  search, and the relock after the second write is 563 cycles at gaps of 20 to 200.
- **Write of N just before the search ended.** The search start was a register, so a
  write that reached the sequencer one cycle before the search's result let the
  result through, and the sequencer acquired on the old band while a new search ran.
  The start is now combinational, and the write wins over the result.
- **Write of N in manual mode kept lol and cal_fail.** The manual branch of the
  sequencer ignored the write. It now clears both flags and the failure history.
- **Failures alternating between two bands never set cal_fail.** The history held only
  the last failed band, so A, B, A, B ran on without end. It now holds two.
- **Band ends never used codes 0 to 3 and 60 to 63.** An end code in band 0 or 63 was
  taken as a step past the end and failed at once. A first mend failed only when the
  integral reached 0 or 63, but a ring that needed code 61.5 in band 63 (ff_cold,
  N = 6) still failed: in the high gear the proportional step of 7 is clipped at 63,
  so the pull-in drives the integral to the end. End codes in band 0 and 63 now step
  nothing, and a ring beyond the range fails through the loss rules and the history.
- **No reset synchroniser.** rst_n reset every register directly, so its release
  could fall near a clock edge. Two flops now release it on the falling edge. The
  lock deck's wrapper then lost its first preset write, so it gives two idle write
  clocks first, and its write clock went from 400 to 300 ps to keep the end of the
  divider reset at 2.5 ns.
- **Unit cases broken by the ten-bit count.** After the model began to return single
  ring cycles, the table model of the unit cases still returned pairs, which the
  harness halved for the nine-bit port, and 16 of 18 unit cases failed. The table
  model now returns single cycles.
- **Bring-up wait overran its bound.** ``pavett_wait_lock`` counted only its waits,
  so with one status read per 4-cycle poll, at a cycle a read, a bound of 200 cycles took 251. Reads now
  count, and a loss of lock that is not regained within the bound returns
  ``PAVETT_LOST`` instead of a timeout.
- **Slip and its walk-back both between windows.** At ss_hot, N = 9, after a series
  of relocks, one slip at phase 32 of the window sequence lost its edge in the gap
  between windows, and the walk-back's gained edge 102 cycles later and a further
  one 34 cycles after that fell in gaps too. The ring-cycle total stayed at zero,
  and lock fell only at the run limit, 347 cycles after the slip, past the bound of
  290. A long run in inject with the total at zero now holds the count window open,
  so the walk-back is always counted, and that slip clears lock after 169 cycles.
- **Band step past the end seen on the second attempt.** At ff_cold, N = 6, a ring
  that needs code 66 in band 63 pinned the integral at 63 in acquire, but it slipped,
  and in track the high gear followed the wrapped decisions down to code 45 before
  the pair count cleared the attempt. The end-of-range rule looked at the code at
  that moment, so a second search was needed. The rule now judges the integral,
  and before lock it holds from the first cycle the integral reached the end.
- **Scenario command always passed.** ``python3 -m pavett.scenario`` exited 0 whenever
  a scenario ran. Scenario files now state their expectations, and the command exits
  non-zero when one is not met or the run stops short.
Model bench after the first release
-----------------------------------

- **Committed corner file behind the circuits.** The model bench at tt (``signoff sim
  signoff/pavett.toml model --corner tt``, schematic) measured a detector offset of
  -4.11 ps and a divider restart of 2 ring edges, where the committed tt corner file
  holds -3.00 ps and 1 edge. The file was written before the latest changes of the
  detection path and the divider, and the logic bench and the scenarios still read it,
  so corner_files read 2.21 against its limit of 1. The fix is ``make corner-files``
  with the circuits' commit, and the row keeps the files in step from then on.
- **Acquire judged by its lock time only.** Every cold start and relock locked in a
  fixed number of cycles, because the sequencer's slots are fixed, so the lock time
  could not show whether acquire had settled. In a copy with ACQUIRE_CYCLES cut to 60
  the relock at N = 8 from the largest search residue at ff_cold still locked, in
  444 cycles, with the detector still one-sided at the end of acquire. Each case now
  checks that acquire settles within its slot, and each of the three cases run in that
  copy failed there.

Gears after the first release
-----------------------------

- **Tracking bandwidth of the integral path alone.** The sweep read the frequency that
  the integral sets at a 20 ps swing, while the low gear's proportional step of one
  whole unit kept the divided edge's gain above -3 dB up to 150 MHz at 2 ps and to
  82 MHz at 5 ps (tt, N = 8, model, sweep of 400-cycle records). The
  sweep now reads the divided edge's phase with both paths at 2, 5 and 20 ps, and the
  proportional step is on a power-of-two scale through the sigma-delta, an eighth of a
  unit in the low gear.
- **Sweep started away from the balance.** The sweep loaded the locked fine code with
  a fraction of one half, so a slow low-gear integral walked for hundreds of cycles,
  the phase rang by up to 130 ps and the first frequencies read +20 to +40 dB. The
  sweep now presets the mean code of the last 128 cycles in lock and reads each
  frequency over one record of 1600 cycles.
- **High-gear proportional step of four units.** With kp 7 read as four units the
  worst-residue cold start at ff_cold, N = 6 ran one-sided for 51 cycles, past the run
  limit of 48, and searched twice. kp 7 is now eight units, which gives 19.
- **Low gear of 1/8 unit and 1/64 unit a cycle.** The second low gear put its
  proportional step through the sigma-delta, and the tracking bandwidth still came to
  21.8 MHz at tt, 33.1 MHz at ss_hot (N = 6, 2 ps) and 18.4 MHz at ff_cold (model). A
  bang-bang loop follows a swing A up to about (f_ref / 2 pi) (kp s1 / A), with s1 the
  phase drift of one fine unit a reference cycle (1.7 to 5.8 ps), so at 2 ps the
  proportional step has to stay near 1/100 unit. The integral then needs steps far
  under one fraction LSB, or the loop peaks (8 to 9 dB with 1/1024 unit a cycle and
  1/128 unit), while the inject state, which used the same integral, needs about
  1/32 unit a cycle for supply and temperature drift.
- **Third low gear.** The gear codes are now two octaves apart: kp is 2^(2 kp - 11)
  units and ki 2^(2 ki - 30) units a cycle, with six hidden integrator bits below the
  10 fraction bits. The reset gears are kp 7 and 2 (8 and 1/128 unit) and ki 15 and 7
  (1 and 2^-16 unit a cycle). Inject has an integral of its own, 2^11 times that of
  ki_low, 1/32 unit a cycle at reset, and RUN_LIMIT is 112 from its longest run of 89
  cycles. The tracking bandwidth is 1.17 MHz at ss_hot (N = 9, 2 ps, model bench
  under signoff), 1.12 MHz at tt (N = 8, 2 ps) and 0.99 MHz at ff_cold (N = 9, 2 ps),
  the last two from sweeps of the model bench's own procedure on the committed corner
  files. The largest peaking is +0.75 dB at ss_hot, +1.07 dB at tt and +1.33 dB at
  ff_cold, all at 0.1 to 0.3 MHz. The row is met.
- **Track sweep from the inject mean code.** With the third low gear the first sweeps
  read +30 to +50 dB (ss_hot and ff_cold, N = 6, model). The mean code in inject
  misses the balance without injection by more than the 1/128 unit that the
  proportional step can hold, and 2^-16 unit a cycle cannot close that before the
  record starts. The sweep now pulls the loop in with three faster low gears for 650
  cycles before it writes the reset gears back. A 20 ps swing is followed only to
  0.11 MHz at ff_cold, so the grid also starts lower for a larger swing.
- **Gear shift of 12 cycles a step in a track of 100.** The shift to the third low
  gear spent about 50 cycles at integral steps slower than the logic bench's drift
  (a quarter of the inject slew), the frequency error grew through them, and three
  drift cases at ss_hot slipped in hand-overs by up to 3.5 ns and searched again.
  The shift is now 6 cycles a step and track lasts 50 cycles. All three pass, and
  cold start and relock are 1.39 and 1.37 us at ss_hot.

Jitter transfer after the first release
---------------------------------------

The runs are schematic injection sweeps (``characterise.injection_response``) at the band
and fine code of the committed corner files for each N, on the circuits of commit abca99d
and on the candidate below as a change to them. The ring period is the free-running
period at those codes, read in the same sweep. Bandwidths are the 3 dB point of the
sampled response beta / (1 - (1 - beta) z^-1) from ``model.injection_bandwidth_hz``, not
the model bench's jtbw_mhz.

- **Attempt 1: a pulse from copies of the ring stage (not kept).** The injgen delay chain
  was three stages, each a quarter of one side of a ring stage: a 12-fin rvt pmos and nmos
  at 40 nm and 3.275 fF × cap_scale, with one wire load. The keepers were left out, because
  a single-ended stage has no opposite node for them, and so were the band and fine loads,
  because the band code does not reach injgen. The bbpd replica's driver became a
  half-size copy (24 fins, 6.55 fF × cap_scale, two wire loads) and its half-pulse inverter
  went from 194 nm to 94 nm, which held the replica edge within 0.3 ps of the old
  replica's distance from the pulse centre at tt, ss_hot and ff_cold. The pulse came to
  34.6 ps at tt, 55.5 ps at ss_hot and 21.9 ps at ff_cold, following the ring's period at
  band 0 (172.5, 269.7 and 114.0 ps) to within 3% at ss_hot and 5% at ff_cold. The
  detector bench at ss_hot read a worst misalignment of +2.86 ps (seed 1) and
  pulse_share 0.204, both inside their rows.
  beta's spread grew instead of shrinking:

  .. list-table::
     :header-rows: 1

     * - Corner
       - N
       - Ring period (ps)
       - Pulse (ps), old / copies
       - beta, old / copies
       - Bandwidth (MHz), old / copies
     * - tt
       - 8
       - 312.4
       - 35.4 / 34.6
       - 0.356 / 0.356
       - 28.5 / 28.4
     * - ss_hot
       - 6
       - 416.9
       - 48.9 / 55.5
       - 0.392 / 0.394
       - 32.4 / 32.5
     * - ss_hot
       - 7
       - 357.5
       - 49.0 / 55.5
       - 0.388 / 0.376
       - 31.9 / 30.6
     * - ss_hot
       - 8
       - 312.5
       - 48.9 / 55.5
       - 0.366 / 0.342
       - 29.5 / 27.0
     * - ss_hot
       - 9
       - 277.8
       - 48.9 / 55.5
       - 0.342 / 0.310
       - 27.0 / 23.9
     * - ff_cold
       - 6
       - 416.7
       - 26.6 / 22.0
       - 0.231 / 0.198
       - 16.8 / 14.1
     * - ff_cold
       - 7
       - 357.3
       - 26.6 / 21.9
       - 0.256 / 0.224
       - 19.0 / 16.2
     * - ff_cold
       - 8
       - 312.6
       - 26.5 / 21.9
       - 0.283 / 0.247
       - 21.3 / 18.2
     * - ff_cold
       - 9
       - 277.9
       - 26.6 / 21.9
       - 0.299 / 0.276
       - 22.9 / 20.7

  The cause is that the band code takes up the ring's speed at each corner, so at a given
  N the locked period is the same at every corner. A copy stage on the fixed load follows
  the ring's speed at a fixed band (2.4 to 1 from ff_cold to ss_hot at band 0, 2.5 to 1
  for the copy chain), where the old 85 nm chain moved 1.9 to 1, so the pulse's share of
  the period spread further. Nor does it
  follow the band, so at one corner the pulse is the same at N = 6 and 9 and its share
  moves by 9/6 (0.133 to 0.200 at ss_hot).

- **beta against pulse width.** Four more sweeps at N = 8 with the copy chain's capacitor
  changed show that beta peaks at a width that differs by corner:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Pulse (ps)
       - beta
     * - ss_hot
       - 29.6, 41.2, 48.9, 55.5
       - 0.354, 0.378, 0.366, 0.342
     * - ff_cold
       - 21.9, 26.5, 31.3, 41.6
       - 0.247, 0.283, 0.308, 0.309

  A straight line through the points within ±12 ps of the centre gives the same order,
  so the drop at ss_hot is not the fit window growing with the pulse. Width alone can
  hold N = 8 within about 0.31 to 0.35, and only with the pulse wider at ff_cold than at
  ss_hot, the reverse of a pulse that tracks the devices. A pulse that follows the
  locked period, such as copy stages that carry band loads switched by the band code,
  or an injection device that is weaker at the slow corner, would be the next step.
  Neither was built.

- **Attempt 2: a 32 nm injection device (not kept).** ``Ninj`` stays a 6-fin slvt nmos and
  goes from 20 nm to 32 nm. Quick sweeps at N = 6 (seed 1) chose the length:

  .. list-table::
     :header-rows: 1

     * - Injection device
       - beta at ss_hot, N = 6
       - beta at ff_cold, N = 6
     * - slvt, 20 nm (before)
       - 0.392
       - 0.232
     * - slvt, 28 nm
       - 0.363
       - 0.218
     * - slvt, 32 nm
       - 0.350
       - 0.211
     * - slvt, 36 nm
       - 0.337
       - 0.205
     * - lvt, 20 nm
       - 0.335
       - 0.196

  The longer gate takes about 11% off beta at ss_hot and 9% at ff_cold, while the higher
  threshold of lvt takes 15% off both, so length narrows the spread a little and lvt does
  not. At 32 nm the quick sweeps at every corner and N read beta 0.288 to 0.323 at tt,
  0.303 to 0.350 at ss_hot and 0.211 to 0.277 at ff_cold, and the pulse moved by less than
  0.3 ps. The injection generator's driver and the benches' copies of the ring's injection
  gate follow the new length, and the 24-fin fault is now drawn at 32 nm (a quick sweep of
  it at ss_hot, N = 8 read beta 0.828 and 192 MHz, far over the 40 MHz row).

  The corner files were then regenerated from commit f8ba2ff, and the model bench ran at
  each corner (``signoff sim signoff/pavett.toml model``, model from the schematic's
  tables, seed 1). Each cell gives the clean-clone CI run at commit 02c64e5 before the
  change and these runs after it, with the model bench's pulse width:

  .. list-table::
     :header-rows: 1

     * - Corner
       - N
       - Pulse (ps)
       - beta
       - jtbw_mhz (MHz)
     * - tt
       - 6
       - 35.7 / 35.9
       - 0.321 / 0.288
       - 29.1 / 26.28
     * - tt
       - 7
       - 35.7 / 35.9
       - 0.350 / 0.314
       - 30.5 / 28.02
     * - tt
       - 8
       - 35.7 / 35.9
       - 0.358 / 0.323
       - 31.3 / 28.72
     * - tt
       - 9
       - 35.7 / 35.9
       - 0.355 / 0.321
       - 30.8 / 28.17
     * - ss_hot
       - 6
       - 49.4 / 49.5
       - 0.392 / 0.349
       - 36.51 / 33.10
     * - ss_hot
       - 7
       - 49.4 / 49.5
       - 0.390 / 0.348
       - 32.7 / 33.02
     * - ss_hot
       - 8
       - 49.4 / 49.6
       - 0.368 / 0.328
       - 32.2 / 28.59
     * - ss_hot
       - 9
       - 49.4 / 49.5
       - 0.339 / 0.303
       - 29.2 / 27.58
     * - ff_cold
       - 6
       - 26.8 / 27.1
       - 0.231 / 0.211
       - 20.0 / 18.61
     * - ff_cold
       - 7
       - 26.8 / 27.1
       - 0.257 / 0.237
       - 22.7 / 20.92
     * - ff_cold
       - 8
       - 26.8 / 27.0
       - 0.284 / 0.262
       - 24.7 / 23.40
     * - ff_cold
       - 9
       - 26.8 / 27.1
       - 0.300 / 0.277
       - 27.0 / 24.66

  The largest bandwidth is now 33.10 MHz at ss_hot, N = 6 (line-fit standard error 0.15
  MHz, grid alone 33.33 MHz), 2.9 MHz inside the margin, and beta is 0.211 or more
  everywhere, with ff_cold at N = 6 lowest. At ss_hot, N = 6 and 7 the model bench reads
  5 MHz over ``model.injection_bandwidth_hz`` (27.7 MHz from beta), and it read 4.1 MHz
  over it at N = 6 before the change. That expression takes the slope at the pulse
  centre alone, while the model bench runs the whole table with the detector offset and
  a 5 ps swing. Every row of the model, detector and jitter benches stayed met: worst
  misalignment +3.03, +4.12 and +1.66 ps (seed 1 still the worst at every corner),
  pulse_share 0.131, 0.181 and 0.098, and at ss_hot a noise-model bandwidth of 25.7 MHz
  and random jitter of 0.50 ps (estimate).

  The lock bench (``signoff sim signoff/pavett.toml lock``, schematic, seed 1) then held
  21 cycles at ff_cold but only 11 at ss_hot, against the 16 of lock_corners. At ss_hot
  the error after the step rose by 2 to 4 ps every third cycle from cycle 37 to 46
  before it settled, so only the last 11 cycles stayed within 3 ps of the final mean.
  A fine step at ss_hot moves the ring by 0.216%, three times the step at ff_cold, and a
  weaker injection takes back less of each step's push in a cycle, so the fine code's
  pattern shows in the error. The same run first stopped at its preset, which fell
  across a whole-code boundary (see "Preset across a whole-code boundary"). The 32 nm
  device was not kept.

- **Attempt 3: a 26 nm injection device (not kept).** A smaller step, between the
  20 nm of the design and the 32 nm of attempt 2, was run at ss_hot, where both the
  margin and the lock are tightest (circuits of attempt 2 with ``Ninj`` at 26 nm,
  schematic, seed 1). The model bench read beta 0.370, 0.368, 0.346 and 0.321 at
  N = 6 to 9 and jtbw_mhz 33.87, 33.85, 30.62 and 28.05 MHz. At N = 6 that figure is a
  line fitted through gains that ripple by up to 0.7 dB between the 0.5 MHz steps
  (standard error 1.43 MHz), and it lies below the fit's own bracket: the gain reads
  -2.64 dB at 35 MHz and -3.34 dB at 35.5 MHz, and the grid alone reads 36.55 MHz. So
  the margin was not resolved there. The lock bench at ss_hot held 23 cycles, but
  early stayed at one value over the last 8 cycles (lock_balance missed) with the error
  at +1.8 ps: it rose by 2.4 and 2.1 ps at cycles 47 and 50 and decayed in between, so
  it never crossed zero. The 26 nm device was not kept.

After three attempts the design keeps the 20 nm device. The best figure was attempt 2's
33.10 MHz at ss_hot, N = 6, whose lock run failed lock_corners at ss_hot. Every attempt
that lowers beta at ss_hot leaves more of each fine step's push in the error there,
where one fine step is 0.216% of the ring's frequency, and the lock run's held window of
3 ps and its balance row show it first. A finer step under the sigma-delta would lift
that limit, and the margin is taken up again with it.

Lock run after the first release
--------------------------------

The review of the first release found that the transistor lock run rested on
settings the product never uses (findings R10 to R13). Runs are schematic lock runs
with the worst detection-path seed of the corner (``python3 -m pavett.bench lock``).

- **Gears the product never uses (R10).** The lock wrapper wrote GEARS with ki_low 6,
  an inject integral of 1/128 fine unit a cycle, where the product resets to ki_low 7
  (1/32), and the preset put the ring at the model's balance, so the integral path
  never had to bring the ring there. The wrapper now writes no GEARS, the run's model
  takes its inject step from the RTL's reset gears, and the preset sits 0.52 units
  slower than the balance. A unit test holds the RTL's reset gears, those of the
  bring-up header and the bench's to one set.
- **Lock output left open (R10).** The control top's lock and lol were not connected
  in the lock wrapper, so the run judged lock by its own error window. Both now reach
  deck nodes through the code bridges and are probed, and a held cycle needs lock
  high through it.
- **Held window that the step could not leave (R11).** A cycle counted as held when
  its error was under 25 ps, which a 20 ps step never breaks, so the held count took
  in the approach and the one-sided cycles after the step. A held cycle now needs the
  lock output high and the error within 3 ps of the mean of the last 8 cycles, and
  the step is 10 ps. The lock output is judged by the product's own rules, because
  MANUAL.lock presets the lock qualifier and skips only the 64-cycle entry rule.
- **No mismatch in the judged run (R12).** The CI lock run had no mismatch, and the
  seeded runs of ``make lock-mismatch`` ran outside CI, partly before the last change
  of the detection path. The bench now applies the detector bench's worst seed at its
  corner to every deck of the detection path, the model takes the same seed's
  offsets, and the make target is gone.
- **Comparison restarted at the step (R13).** The model's approach from the 50 ps
  start trailed the transistors' by 15 to 20 ps, and the comparison restarted the
  model from the run's error at cycle 16, so it never saw that. The model now runs the
  whole response from the measured start error, and the row takes the larger of the
  approach (share of the start error) and the step response (share of the step). With
  the present model the row misses at tt (21.7%) and ss_hot (24.6%) and is met at
  ff_cold (15.9%). The model trails the approach by up to 9 ps at tt and ss_hot, and
  its first error after the step is 1 to 2 ps larger than the transistors'. The miss
  stays until the model's large-signal injection is mended.
- **Slow preset stalled from 50 ps.** The first run with the preset 0.64 units slow
  (tt) was stopped before its loop ran, because the model's approach from 50 ps grew
  to 69 ps before it turned. The slow ring drifts by about 2.3 ps a cycle, more than
  the model's injection corrects at 50 ps, and the step fell at cycle 24 with the
  approach unsettled to the end. The start error is now 42 ps and the preset 0.52
  units from the balance.
- **Preset distance off at a new whole code.** The same run's preset landed 0.64
  units from the balance where 0.6 was aimed, because the new whole code's pre-run
  frequency differed from the search's straight line. A preset that moves to another
  whole code is now corrected again from that code's own pre-run.
- **Preset lock counted the first window.** The first preset also took the first
  window after it into the ring-cycle total. In the logic bench that window, which
  opens as the divider leaves reset, read 257 single cycles for 256, and a total left
  at one clears lock as a slip at the next window that reads true. The preset now
  leaves the total's reference to the first window, as after a qualified lock.
- **Logic case started from reset.** The first logic case of the preset entered
  manual inject straight from reset. The divider left reset about 1.1 ns off the
  reference while the injection held the ring, so the run rule cleared lock. The case
  now goes through a manual acquire first, which puts the divider back on the
  reference without injection.
- **Step on an unsettled approach.** At tt with the step two cycles after the
  model's approach came within 3 ps of its end (cycle 16), the 4 cycles ahead of the
  step still fell by about 1 ps a cycle, and removing their mean put 1.6 ps between
  the run's and the model's step responses: 27.4% of the 10 ps step, with the approach
  at 21.6% of the start error (tt, seed 8). The step now waits until every 4-cycle
  mean of the model's approach stays within 1 ps of its end.
- **Approach hypersensitive to the ring's frequency.** With the model carrying the
  crossing's own move and the preset 0.52 units slower than the balance, the CI run at
  commit 66711b9 read model_agreement 18.7% at tt and 14.7% at ff_cold from the
  approach, and a run with the dense injection table and an 18-cycle pre-run
  (``signoff sim signoff/pavett.toml lock --corner tt,ff_cold`` at commit c44ff87) read
  32.0% at tt and 7.6% at ff_cold, the model trailing the transistors by up to 13 ps at
  tt. A slow ring drifts against the injection, and at the 42 ps start error, beyond the
  pulse width, the correction only just exceeds that drift, so the approach is the
  difference of two near numbers. Replayed on the tt run, 100 ppm of ring frequency or
  2 ps of detector offset closed the gap, and in the model 100 ppm moved the approach by
  12 to 31 ps with the slow preset and by under 2 ps with the ring 0.52 units faster than
  the balance. No measurement pins the loop's ring to 100 ppm, so the preset now sits on
  the fast side, where the drift helps the approach and the integral path still has to
  bring the ring back to its balance.
- **Preset across a whole-code boundary.** With the injection device at 32 nm, the lock
  bench at ss_hot (``signoff sim signoff/pavett.toml lock --corner ss_hot``, seed 1)
  stopped before the loop run. The preset 0.52 units faster than the balance fell within
  0.03 units of the boundary between fine codes 39 and 40, and each code's own pre-run
  placed it in the other (39 + 0.974 from the pre-run at 40, 40 + 0.011 from the pre-run
  at 39), because one real step of the ring differs from the search's fine unit by a few
  hundredths. The bench now keeps the code on the offset's side (the lower one for a fast
  preset) with its fraction at that end, which puts the preset a little farther from the
  balance than asked, and prints the distance. A whole code that keeps moving to new
  codes still stops the bench.


Injection tables and the large-signal model
-------------------------------------------

- **Model approach behind the transistors.** In the lock runs the approach from the
  50 ps start reached 0 ps in about 15 cycles at ss_hot, while the model with the
  run's codes trailed by 15 to 20 ps (R13). The crossing that clocks the divided edge
  lies inside or after the pulse, so the pulse moves it in its own cycle: the
  detector saw the start error less about 3.5 ps in the first cycle, and near the
  balance the crossing carries a move of about 5 ps at ss_hot while the whole
  correction is near zero. The locked run's detector offset (-6.3 ps at ss_hot)
  was mostly that move, so the model placed the crossing 4 ps too far from the pulse
  centre and corrected less in the tail of the response. The injection sweep now
  tables the crossing's own move beside the correction, the locked run gives the
  detector offset against the crossing as it would lie without the pulse (-2.2 ps
  at ss_hot in the lock run's own deck), and the model's detector sees the error less
  the move. Replayed on the recorded lock runs from the start error with no restart
  (``python3 tools/replay_lock.py``, CI lock records, schematic against model), the
  largest difference over the whole response went from 38.1% to 3.6% of the start
  error at tt and from 27.6% to 1.4% at ss_hot, and over the step window from 28.3%
  to 2.3% and from 19.2% to 1.9%.
- **Table too sparse beyond the pulse.** At ff_cold the same replay went from 9.4%
  to 21.2% of the start error (9.1% to 10.6% over the step window), the model now
  ahead of the transistors in the approach. The corrections measured between the
  pulses of the lock run itself, where the ring runs free for 8 periods, are 15 to
  20% under the lock run's table at offsets of 40 to 51 ps, where that table had a
  19 ps gap and read a straight line across a convex response. The phase does not
  move on after a pulse (the crossings after each pulse sit on one grid within
  0.02 ps), so single pulses measure the right thing. The loop's ring also runs
  0.090% a fine unit at code 40 against the 0.075% of the lock bench's search, 0.37 ps
  a cycle of drift. With the lock run's own corrections and unit the replay reads
  4.8% of the start error. The model bench's tables now keep their gaps under 4 ps
  beyond one pulse width.
- **Jitter transfer read between sweep points.** The first release read 39.82 MHz at
  ss_hot, N = 7 (R15), where the injection response was interpolated between the N = 6
  and N = 8 tables, the detector offset was N = 8's, there was no mismatch seed, and
  the -3 dB point fell between grid points at 35 and 40 MHz. Every N now has its own
  table, with points at most 1 ps apart out to one pulse width from the centre, and
  its own detector offset, both with the detector bench's worst seed, and the sweep
  adds 0.5 MHz steps with eight repeats between the grid points around -3 dB and fits
  a line to them. The model bench at ss_hot (``signoff sim signoff/pavett.toml model
  --corner ss_hot``, model from the schematic's tables, seed 3) reads 34.57, 35.07,
  32.13 and 29.86 MHz at N = 6 to 9, with standard errors of 0.1 to 0.5 MHz.
- **Jitter transfer over its 36 MHz margin at ss_hot, N = 6 (open).** With seed 1, the
  detector bench's worst at every corner, the CI run at commit 66711b9 read 36.51 MHz at
  ss_hot, N = 6 (29.0 to 31.3 MHz at tt, 20.0 to 27.0 MHz at ff_cold, model from the
  schematic's tables). The row's 40 MHz was met, but not the 10% margin that the design
  keeps. beta was 0.392 there, set by the injection device's strength against the ring,
  while at ff_cold beta follows the pulse width. A pulse that tracks the ring (attempt 1
  in "Jitter transfer after the first release") widened beta's spread and was not kept.
  An injection device of 32 nm (attempt 2) read at most 33.10 MHz at every corner and N
  but held only 11 cycles in the lock run at ss_hot, and one of 26 nm (attempt 3) missed
  lock_balance there and left the margin unresolved at N = 6. Neither was kept, so the
  margin stays open at this figure, with the row's 40 MHz met. The clean-clone CI run
  (README) gives the figure of the design as it stands.
- **Aimed pulses that walked off their targets.** A first dense table at ss_hot,
  N = 7 (one run of 131 pulses aimed in order of offset from the cover run's table)
  missed its aims by up to 86 ps: the offsets piled up near -50 ps and +25 to +31 ps
  and left gaps of 20 ps. Where the response falls with the offset, a pulse that
  corrects less than predicted leaves every later one further out, so the aims' errors
  grow from pulse to pulse. Each pulse on a falling side now follows one on the steep
  side (or an anchor at the centre), the misses of each run are fitted with a new
  crossing grid and half period for the next, and up to three fill runs aim into the
  gaps left. The N = 6 table at ss_hot then took 218 pulses for a largest gap of
  1.03 ps with two fill runs, and a third was added.
- **Locked run at N = 6.** The locked run's probe pulse at 1.6 ns left three free
  periods of the N = 6 ring at ss_hot before it, where four are needed for its
  period, so the first corner file with every N stopped there. The probe now comes
  8/N times later at N = 6 and 7.

Regulator
---------

Runs are the regulator's ``.ac`` deck (``bench/supply_ac.sp``) by hand at tt, ss_hot and
ff_cold with a stand-in load of 1.5 mA, 8 mS and 2 pF, and then the supply bench with
the ring's fitted load (schematic).

- **Input pair out of headroom.** The first amplifier had an nmos_lvt input pair and a
  40-fin pmos_lvt mirror at 5 uA a fin. With the inputs at 0.6 V the mirror's Vsg of
  about 0.4 V left the pair's drains 20 to 40 mV above its sources, so the pair sat in
  triode, the loop gain read 0.016 at tt and the output rose to 0.68 V. The headroom is
  the dropout plus the pair's Vgs less the load's Vsg, so the pair is now nmos_rvt
  (higher Vgs) and the load 100 fins of pmos_slvt at 2 uA a fin (Vsg near 0.26 V at
  ss_hot), which leaves the pair about 0.2 V.
- **Phase margin at 200 pF.** With 200 pF of decoupling the loop crossed at 335 MHz
  at tt and 501 MHz at ff_cold, too close to the pole of the pass gate, and read 38.9
  and 33.0 degrees. At 500 pF with 4000 pass fins the supply bench read 48.4 degrees
  at ff_cold, only 3.4 over the row. The pass device now has 3000 fins, which raises
  the gate's pole and gives up about 2 dB of DC rejection that the aims leave spare.

The rated load of 3.0 mA was then added to the supply bench, and the next runs are the
``.ac`` deck by hand at the three corners with the fitted and the rated load, the
power-up deck (``bench/supply_startup.sp``) by hand, and then the supply bench
(schematic).

- **Rated load on 3000 pass fins.** At 3.0 mA the pass device ran at 1 µA a fin, where
  gm/gds is 2.7 at ss_hot, and the DC rejection read 24.8, 19.5 and 28.7 dB at tt,
  ss_hot and ff_cold. Feeding the tail bias from vdd_ring raised that only to 25.4, 20.2
  and 29.3 dB, because the pass device's conductance sets it. The pass device now has
  6000 fins, 0.5 µA a fin at the rating.
- **Gate pole with 6000 fins.** With 500 pF directly on the output, 6000 fins read 38.9
  degrees at ff_cold with the fitted load and 33.9 with the rated load, and 8000 fins
  read 28.7 with the rated load. The doubled gate capacitance put the gate's pole near the crossover. A 1.5 Ω
  resistor in series with the decoupling now places a zero at 350 MHz, which also let
  the decoupling shrink to 300 pF, with 30 pF left directly on the output.
- **Lock-up at power-up.** With the bias resistor fed from vdd_ring and no start-up
  device, the power-up run at ss_hot left vdd_ring at 1.6 mV after 400 ns. With no tail
  current the mirror holds the pass gate at vdd. ``Nstart``, one pmos fin from vdd to the
  bias node with its gate on vdd_ring, now feeds the tail until vdd_ring comes up.

Ring on the regulator
---------------------

Runs are the osc bench (``python3 -m pavett.osc``), the detector bench's nominal latch search
and its nominal path at N = 6 and 9, and the jitter bench's injection sweep at N = 8, each at
the corner named, with the ring, injgen and the bbpd's replicas on the regulator's vdd_ring
and junction geometry on every device (schematic).

- **Ring too slow at 0.570 V.** The ring sized for 0.7 V (nmos and pmos_rvt at 40 nm) ran
  at 2.78 GHz in band 0 at ss_hot from the regulator, under the 3.6 GHz top. Its stage
  inverters and keepers are now slvt at 60 nm with 48 and 36 fins and no fixed load, and
  the band and fine units were scaled to the junctions (2.3 fF and 0.355 fF). The top band
  now reaches 4.24 GHz at ss_hot and the bottom 2.04 GHz at ff_cold.
- **Injection pulse too wide on vdd_ring.** injgen's delay chain at 85 nm gave a 75 ps
  pulse at ss_hot from 0.570 V, a quarter of the period at N = 9. The chain is now at
  64 nm: 36.6, 52.5 and 25.5 ps at tt, ss_hot and ff_cold.
- **beta weaker with the new ring.** With 6 injection fins beta at N = 8 fell to 0.255 at
  ss_hot (0.366 before), because the slvt stages hold their nodes harder. 8 fins give
  0.275, 0.306 and 0.366 at tt, ss_hot and ff_cold; 10 fins gave 0.372 at ss_hot, which
  would put ff_cold over the plan's 0.4.
- **Replica delay tracking the corner.** With the replicas on vdd_ring the half-pulse
  inverter of 194 nm left the nominal path +14 ps off at ss_hot, and the latch search's
  decisions 10 ps from balance came out unresolved there. Inverters alone could not fix
  it: the mean of the nominal misalignment at N = 6 and 9 read -12.6, -13.3 and -12.2 ps
  at ss_hot, tt and ff_cold for 4 fins at 64 nm, -11.3, -12.2 and -11.1 ps for 16 fins at
  100 nm, but +3.9, -1.2 and -3.2 ps for 16 fins at 160 nm and -3.9, -7.0 and -7.3 ps at
  130 nm: every added transistor delay moved more with the corner than the ring's path.
  The 100 nm inverter now drives the tap copy through a 9.2 kOhm resistor, whose delay
  moves only with res_scale. 8 and 14 kOhm read -1.6 to -2.0 and +6.1 to +6.7 ps; 9.2
  kOhm reads -0.4, -0.0 and +0.6 ps at tt, ss_hot and ff_cold. The path still differs by
  3.0 to 3.4 ps between N = 6 and 9 at each corner, because the ring's edge slows with
  its band and the replica's does not.
- **Decks on the regulator disagreed by 1% in frequency.** The lock bench at ss_hot stopped
  with "the balance at N = 8 does not settle": its injection and locked runs aimed the ring
  from frequencies measured in other decks, and the lock deck's pre-run at tt read the ring
  1.0% faster than the search had. Every deck started its transient from the set node
  voltages alone (uic). The regulator's pass device then took a jump of its gate charge at
  the first step: its gate read 1.0 V in place of 0.420 V, vdd_ring fell by 6 mV and
  took 4 ns to come back, so a ring measured in its first cycles ran about 1% slow, and the
  filtered reference kept a jump of 0.8 mV. The ring, injection, lock, detector, divider and
  jitter decks now hold their set voltages through an operating point instead; three runs of
  one setting in one deck then read 3.2241, 3.2243 and 3.2245 GHz at tt. The start-up deck
  from the latched state and the power-up deck still start from set voltages, since their
  start is what they measure.
- **Divider bench without an operating point.** With its deck also moved to an operating
  point, the divider bench at tt stopped with "Transient op failed" at every step: the
  divider's dynamic nodes have none. Its deck starts from set voltages again, which moves no
  figure, since its counts are judged against the ring edges of the same run (0 count and
  ratio errors at tt on the rerun).
- **Loop deck stalled at a reference edge.** With the regulator in the loop, the lock run
  stopped at 17.9 ns at tt and at 20.4 ns at ss_hot with "timestep too small" (1.9e-24 s) at
  a reference edge, on a supply source's or ref_fast's branch, and from an operating point
  the loop deck found none at ss_hot. The loop deck keeps its start from set voltages, drives
  ref_fast through 2 kOhm as the logic's other outputs are, and takes ngspice's minbreak of
  1e-15 s that the characterisation decks already used; both corners then ran through.
- **Run limit under the longest run.** The new corner files failed two logic cases: a ring
  step of 90% of the hold range at ff_cold, N = 6 now gives a run of 133 equal decisions
  (130 in the automatic sequence) against RUN_LIMIT = 112, because the bands that the ring
  uses at ff_cold have a fine unit of 0.07 to 0.09% against about 0.10% before. RUN_LIMIT is
  now 167, 1.25 times the longest run.
- **Lock run at ff_cold ended off its balance.** With the resized ring, the lock run at
  ff_cold held 23 cycles but missed ``lock_balance``: early stayed 0 through the last 19
  cycles, because the bands in use there have a fine unit of 0.07% and the integral's 1/32
  unit a cycle moves the ring more slowly than before. A run 20 cycles longer (46 after the
  step) brought early back to both values 27 cycles after the step and held 43 cycles. The
  run now goes on for 46 cycles after the step at every corner, about 3 CPU minutes more a
  corner.
- **Replica load that followed the band code.** To take out the detection path's spread over
  N (2.5 to 3.5 ps between N = 6 and 9), a copy of the ring's band array was switched onto
  the replica's half-pulse node and, in a second try, onto its driver output. The delay per
  band code matched the ring's at every corner (0.06 fF a code at rep_half, about 0.17 fF at
  rep_pulse), but the codes that one frequency needs differ by corner (2 to 12 at ss_hot, 12
  to 26 at tt, 29 to 52 at ff_cold), so the corners' means would have spread by ±2.45 ps
  (detector scratch runs, schematic). The load now follows the ratio select, which sets the
  frequency whatever the corner.
- **Ratio-switched loads elsewhere on the replica.** Capacitors switched by the select on
  rep_node (15 ps a femtofarad: the switch's own plate wire alone was too much), on rep_clk
  (4.5 ps a femtofarad, most of it wire), a MOS gate load on rep_node gated by the select
  (it tracked the corners the wrong way: 0.92 at ss_hot and 1.19 at ff_cold against tt), a
  Rhalf cut in eight with gate loads (+4 ps at ss_hot on its base) and transmission gates
  across parts of Rhalf (their channel capacitance added 20 ps, the wrong way) were tried in
  scratch runs and dropped. Two nmos_slvt-switched capacitors on rep_pulse, gated by the
  inverted select bits, were kept.
- **Spread over N left at about 1 ps.** The switched capacitors' delay follows the replica
  driver's strength, which moves 1.6 : 1 : 0.55 over ss_hot : tt : ff_cold against the 1.12
  : 1 : 0.8 that the ring's path moves, so one set of capacitors cannot centre every corner.
  With the driver's nmos eight fins smaller than its pmos (ss_hot against the others) and
  Rhalf at 9.0 kOhm, the nominal misalignment at N = 6 to 9 read -0.83 / -0.48 / -0.23 /
  +0.16 ps at tt, +0.60 / +0.78 / +0.79 / +0.69 ps at ss_hot and -0.35 / +0.25 / +0.61 /
  +0.85 ps at ff_cold (detector bench, schematic): 0.85 ps at the worst N and corner,
  against 2.05 ps before and the ±0.5 ps aim. A linear fit of every knob tried puts the best
  that this replica can reach near ±0.5 ps; the row stays in signoff/pending.
- **Worst seed over its limit with the ratio-switched load.** The new devices drew fresh
  mismatch offsets (a device's draw follows its place in the sorted device list), and seed 3
  read +6.09 ps at ss_hot, N = 7 against the limit of 6 ps (detector bench, schematic). Runs
  of that seed with one block's offsets at a time put 5.4 of its 6.0 ps on the bbpd's
  replica, 2.3 ps of it on the tap copy and 3.3 ps on the retime copy: their 1- to 8-fin
  devices turn the slow RC edge of rep_node and the retime copy's own edges into delay. The
  replica from the half-pulse inverter to rep_edge is now drawn at twice the real stages'
  width, wires included, with Rhalf at about half into the doubled load. Seed 3 then read
  +3.72 ps at ss_hot.
- **Sharper replica edge moved the latch's balance.** With the doubled retime copy's output
  inverter driving the latch's input inverter alone, the latch's nominal balance moved from
  -0.06 to -0.53 ps at tt and from -0.09 to -0.84 ps at ss_hot, because rep_edge rose faster
  than div_clk. At retime's own size the output inverter left the balance at -0.46 ps, since
  q_b then fell into half the load, and brought the replica 3.9 ps early. A dummy copy of the
  latch's input inverter on rep_edge gives the doubled inverter twice div_clk's load, and the
  balance reads +0.02 to +0.05 ps at every corner.
- **Seeds drawn again after the dummy load.** The two dummy devices drew fresh offsets once
  more, and with them seed 6 read -6.03 ps at tt, N = 6 (seed 1 -5.97 ps), with the nominal
  path at -1.18 ps there. That seed's offsets put -2.3 ps on the ring's ph0 tap buffer,
  -1.0 ps on the retime copy, -0.4 ps on injgen and -0.9 ps on the latch's balance; the
  tap buffer lies outside the bbpd and was not changed. With the driver's nmos at 8 fins,
  which moves ss_hot earlier than the other corners, Rhalf was set at 4.4 kOhm, which puts
  the path 0.27 ps later than its best centring (±0.91 ps): the worst seed is -5.50 ps at tt (seed 1), and the nominal path at
  N = 6 to 9 reads -0.64 / -0.26 / +0.03 / +0.46 ps at tt, +0.88 / +1.09 / +1.16 / +1.10 ps
  at ss_hot and -0.10 / +0.52 / +0.90 / +1.17 ps at ff_cold (detector bench at commit
  62a36fa, schematic): 1.17 ps at the worst N and corner, against the ±0.5 ps aim, which
  stays in signoff/pending.
- **Operating point without a solution at one seed.** With the fresh offsets, the detector
  bench stopped at ss_hot on seed 7 (N = 6, then N = 7 after a first change): every method
  of ngspice's operating point failed. Seed 7's offsets on the retime flop alone were enough:
  its output node q_b is dynamic while its clock is low, and the operating point found it at
  0.30 V, set by leakage, with div_clk in between the rails. The path deck now holds q_b at
  vdd through the operating point; the flop's first clock edge sets it long before the
  measured edges.
- **Metastable first read in the detector's latch trial.** At ss_hot a trial 0.002 ps from
  the balance left the latch's first read undecided while its held read resolved, and the
  bench stopped. A trial whose held read resolves is now taken at the held read, since that
  is the value the loop logic samples; a trial whose held read is undecided still stops the
  bench.
- **Balance of the model that did not settle.** The first clean-clone run with detection-path
  seed 1 stopped the lock bench at ss_hot with "the balance at N = 8 does not settle". The
  balance offset solves o = immediate(o) - detector offset, and was found by iterating o.
  The lock bench's dense injection table measures the crossing's own move with about 0.1 ps
  of noise between offsets 0.04 ps apart, so its interpolated slope reaches +-3 there, and
  where the root fell in such a stretch the iteration cycled. A rerun of that table in a
  scratch folder cycled with the detector offset moved by +0.2 ps, and at +0.03 ps the
  iteration settled on a root 0.2 ps from the one bisection takes. The root is now found by
  bisection over the half period, which needs only that the move and the detector offset
  stay under a quarter period; the model's tests hold a table of slope -3 that the
  iteration failed on.
- **Detection path off centre under doubled wire load.** The doubled-wire rerun on the
  circuits of commit 5e7230d (schematic, every local net at 0.30 fF) moved the detection
  path's nominal misalignment at ss_hot from +0.88 to +1.16 ps to +4.55 to +4.78 ps at N = 6
  to 9: div_clk minus the replica edge went from about -4.5 to -8.5 ps, so the real path
  slowed by some 4 ps more than the replica. The worst seed read +5.81 ps at tt and +5.40 ps
  at ff_cold against 6 ps, and at ss_hot a seed's latch threshold search gave opposite
  decisions 0.22 ps apart, which the bench refuses. On the ring sized for 0.7 V with the
  single-width replica the same rerun moved the path by under 0.5 ps. The cause was not
  isolated in that run; the doubled copy's Rhalf of 4.4 kOhm into twice the load and its
  wires are where it differs from that replica. The row stays in signoff/pending as
  ``doubled-wire``.
