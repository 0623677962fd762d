Control logic
=============

The control logic is ``rtl/ctrl_top.sv`` and the modules below it. Every register
moves on the falling edge of ``ref_clk``, so ``early`` is sampled well after the
StrongARM latch has decided, and the register bus is sampled on the same edge.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``ctrl_regs``
     - register block on the bus
   * - ``sequencer``
     - states, band steps and hand-overs, gear shift, failure handling
   * - ``band_search``
     - binary search of the band and choice of the nearer neighbour
   * - ``count_window``
     - 32-cycle windows of the divider's count, in ring pairs and in single ring cycles,
       read two cycles after ``cnt_en`` falls, held open in whole 32-cycle spans on request
   * - ``lock_detect``
     - lock qualification, run of equal decisions, pair count against 16 N, ring-cycle
       total in inject, and the request to hold a window open
   * - ``loop_filter``
     - bang-bang proportional and integral paths, 10 fractional bits, first-order sigma-delta
   * - ``fine_decoder``
     - fine code to the 63 thermometer lines

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``ref_clk``
     - in
     - reference clock; every register moves on its falling edge
   * - ``rst_n``
     - in
     - reset, active low, asserted at once and released through a two-flop synchroniser
   * - ``early``
     - in
     - 1 when ``div_clk`` is ahead of the reference
   * - ``cnt[9:0]``
     - in
     - divider count of single ring cycles, held while ``cnt_en`` is low; ``cnt[0]`` is
       the first stage and ``cnt[9:1]`` the pair count
   * - ``bus_addr[2:0]``, ``bus_wdata[15:0]``, ``bus_write``
     - in
     - register write, taken at a falling edge
   * - ``bus_rdata[15:0]``
     - out
     - register at ``bus_addr``, combinational
   * - ``band[5:0]``, ``fine[62:0]``
     - out
     - ring codes; ``fine[k]`` is set when the fine code exceeds ``k``
   * - ``inj_en``, ``n_sel[1:0]``, ``div_rst``, ``cnt_en``
     - out
     - injection enable, N - 6, divider restart, count enable
   * - ``ref_fast``
     - out
     - bypass of the ring regulator's reference filter, closed while high; high from
       ``rst_n`` low through the precharge after power-up
   * - ``lock``, ``lol``, ``cal_fail``
     - out
     - flags, as in STATUS

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - RATIO
     - rw
     - [3:0] N
     - 8
   * - 1
     - GEARS
     - rw
     - [2:0] kp_high, [5:3] kp_low, [9:6] ki_high, [13:10] ki_low
     - kp 7 and 2, ki 15 and 7
   * - 2
     - CONTROL
     - rw
     - [0] enable, [1] manual, [2] inject_allowed
     - 0b100
   * - 3
     - MANUAL
     - rw
     - [5:0] band, [11:6] fine code, [14:12] state, [15] lock preset
     - band 32, fine 32, state 0, lock preset 0
   * - 4
     - FRACTION
     - rw
     - [9:0] fraction of a fine unit
     - 0
   * - 5
     - STATUS
     - r
     - [2:0] state, [3] lock, [4] lol, [5] cal_fail, [6] ratio_error, [11:8] hand-overs
       (held at 15)
     - 0
   * - 6
     - CODES
     - r
     - [5:0] band, [11:6] fine code
     - band 32, fine 32
   * - 7
     - COUNT
     - r
     - [8:0] pair count of the last window, 16 N for each 32-cycle span of it
     - 0

A write to RATIO whose value is not 6 to 9 is refused: N is kept and ratio_error is
set. A valid write clears ratio_error, lol, cal_fail and the failure history, in
manual mode too, and restarts the band search and its count window when the logic
is enabled and not in manual mode.

Both gears read their fields on the same scales, because the gear shift in track
steps the low gear's inputs from the high gear's values down. Each code is two
octaves. A proportional step of ``kp`` is 2^(2 kp - 11) fine units, so kp = 7 is
eight units and kp = 2 is 1/128 unit, and kp = 0 turns the proportional path off. An
integral step of ``ki`` is 2^(2 ki - 30) units a cycle, so ki = 15 is one unit, and
ki = 7 and every smaller code give 2^-16 unit, the integrator's LSB. The integrator
holds six bits below the 10 fraction bits that the sigma-delta, FRACTION and the
manual preset use. A load clears them, and a step that small reaches the fraction
only after 64 cycles in one direction.

The proportional step is added to what the sigma-delta takes and is never stored,
so a step under one unit reaches the ring as a change of the dither's mean.

The inject state runs the integral path alone with a step of its own, 2^11 times
the step that ``ki_low`` would give on the scale above, that is 2^(2 ki_low - 19)
units a cycle, held within 2^-16 unit and one unit. The reset ki_low = 7 gives 1/32
unit a cycle in inject, fast enough for supply and temperature drift, while the low
gear in track moves 2^-16 unit a cycle. Any ki_low of 10 or more gives one unit.

.. list-table::
   :header-rows: 1

   * - Gear
     - kp
     - Proportional step
     - ki
     - Integral step
   * - high (acquire, start of track)
     - 7
     - 8 units
     - 15
     - 1 unit a cycle
   * - low (end of track)
     - 2
     - 1/128 unit
     - 7
     - 2^-16 unit a cycle
   * - inject (from ki_low)
     - off
     - none
     - 7
     - 1/32 unit a cycle

The shift in track steps both fields by one code every 6 cycles. kp reaches 2 after
five steps and ki reaches 7 after eight, so the low gear is in place at cycle 48 of
the 50. The shift is short because a gear slower than the ring's drift lets the
frequency error grow for as long as it lasts, and a drift at a quarter of the
inject slew (the logic bench's drift cases) lost lock in hand-overs with a shift of
12 cycles a step in a track of 100. Because both fields move by two octaves a step, the proportional step stays
eight times the integral step for the first five steps and then grows to 512 times
it, and the loop is never less damped than in the high gear.

The low gear sets the tracking bandwidth without injection. A bang-bang loop follows
a swing A of the reference phase up to roughly (f_ref / 2 pi) (kp s1 / A), where s1 is
one fine unit's phase drift a reference cycle (1.7 to 5.8 ps over corners and N), so
at the 2 ps swing the proportional step has to stay near 1/100 unit. The integral
then needs steps far under one fraction LSB to keep the peaking low.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - What happens
     - Cycles
   * - RESET
     - 0
     - band 32, fine code 32, ``div_rst`` high, injection off; after power-up held
       until the reference precharge has ended
     - 8 from the enable; after power-up at least 65 from the release
   * - SEARCH
     - 1
     - six binary steps with the fine code at 32, each a window of 32 cycles with
       ``cnt_en`` high; band 0 is counted as a seventh window only when every step
       was slow
     - 219 (255 with band 0)
   * - ACQUIRE
     - 2
     - ``div_rst`` for 2 cycles, then the high gear without injection
     - 180
   * - TRACK
     - 3
     - starts in the high gear and steps kp and ki down by one every 6 cycles to
       the low gear
     - 50
   * - INJECT
     - 4
     - injection on, inject integral alone through the sigma-delta; lock after 64
       cycles with the fine code clear of 4 and 59
     - 64 to lock
   * - FAIL
     - 5
     - codes held, injection off, ``cal_fail`` set
     - until a write of N or disable

A count above 16 N means that the ring is too fast, so that band bit is kept. After
the six steps the band kept and the band above it have both been counted, except
when the search ends at band 0 with every step slow, and the one whose count is
nearer 16 N is kept. Each window's count is the held count read two cycles after
``cnt_en`` falls, less the value that opened the window, modulo 1024 for single
cycles and modulo 512 for pairs (``cnt[9:1]``). The search and the pair-count rule
use pairs, and the ring-cycle total in inject uses single cycles. The divider is
never cleared for it. The count chain's low stages hold their state for about 17 ns at
ss_hot in the model bench, whose 1 GOhm node shunt halves the hold, so ``cnt_en`` is never low for more than four cycles while a count matters.
In the search the band changes at the read and counting restarts two cycles later.
From the divider restart on, the windows run back to back with ``cnt_en`` low for
two cycles between them.

In acquire and track a fine code of 4 or 59 steps the band one step toward that end
and moves the integral back by 21 fine units at the same edge. The fine range is
three coarse units, so one band is 21 units by design, and the ring's bands lie
17.6 to 24 units apart. Track starts in the high gear so that the few units that the
re-centring can miss are taken up before injection returns.

In inject the same fine code hands the loop back to acquire. At that edge injection
goes off, the band steps one toward that end and the integral moves back by 21
units. Acquire then runs without the divider restart (``div_rst`` stays low, because
the divider is in step), for the 178 cycles that remain of its slot, and track and
inject follow as after a search. A hand-over is not a failed attempt and sets
neither lol nor cal_fail. Each hand-over increments STATUS[11:8], which stays at 15
once there.

The sigma-delta runs whenever the loop runs, not only in inject. With whole codes
in track the integral's fraction would not reach the ring, and the integral would
settle up to one unit from the balance that inject needs.

Reference precharge
-------------------

The ring's regulator takes its reference from 0.857 vdd through an RC filter of
about 23 us. At power-up that filter would hold the ring's supply low for tens of
microseconds, and a band search run then would find no band. The regulator
therefore has a switch across the filter resistor, closed while ``ref_fast`` is
high, which charges the filter capacitor in under 20 ns. The logic closes it for
64 reference cycles after power-up, and the band search starts only once it is
open again.

``ref_fast`` is a register of the sequencer, set with every other register by
``rst_n`` and held high by the synchronised reset. After the release a counter of
its own runs on the falling edges, so the precharge starts from the release
whether or not the logic has been enabled yet. The sequencer leaves RESET for
SEARCH at the first edge at which RESET has lasted its 8 enabled cycles and
``ref_fast`` is already low.

.. list-table:: Cold start, in falling edges of ``ref_clk`` from the release of the synchronised reset (the second edge after ``rst_n`` rises)
   :header-rows: 1

   * - Event
     - Edge
   * - ``ref_fast`` falls
     - 64
   * - SEARCH entered, with the enable write taken at edge 57 or earlier
     - 65
   * - ``cnt_en`` rises for the first search window
     - 68

An enable taken after edge 57 gives RESET its usual 8 cycles from the enable.
A valid write of N during the precharge sets N and clears lol, cal_fail and the
failure history as usual, but leaves the sequencer in RESET until the precharge
has ended. Manual mode does not wait for the precharge: the held state is entered
one edge after the write, as before, and ``ref_fast`` still falls at edge 64.

Only ``rst_n`` closes the bypass again. A later return to RESET, by disabling the
logic or through ``pavett_calibrate``, leaves ``ref_fast`` low, because the filter
is already charged and closing the bypass would couple supply noise straight onto
the ring's reference for 160 ns, which is what the filter is there to stop.

Cold start is timed from the supply's arrival, which is taken as the rise of
``rst_n``, so the precharge and the two synchroniser edges are inside the figure. The
model bench's 16 cold-start cases (N = 6 to 9, nominal ring and worst search residue
with three seeds), run on the corner files in ``tests/cases``, lock within 579
cycles (1.45 us) at tt and ff_cold and 615 cycles (1.54 us) at ss_hot (model, RTL in
Icarus). Before the precharge, timed from the enable write, the same cases gave
1.30 us at tt and ff_cold and 1.39 us at ss_hot.

The transistor lock run enters its held manual state at the same edge as before
the precharge was added. ``ref_fast`` falls about 60 reference cycles into that run,
after its last cycle (56 at most), so the bypass would be closed for the whole run.
The wrapper leaves ``ref_fast`` unconnected, because the ring in that deck is not
yet on the regulator.

Lock and failures
-----------------

Lock is set after 64 cycles in inject with the fine code clear of both ends and a
window counted. It then means that the ring is injection-locked with ``div_clk`` on
the reference, and that the ring has made 32 N cycles a window since lock. Lock is
cleared by these rules:

.. list-table::
   :header-rows: 1

   * - Rule
     - Judged in
     - Clears lock when
   * - run of equal decisions
     - track, inject
     - a run is longer than RUN_LIMIT = 167
   * - pair count
     - track, inject
     - a window's pair count differs from 16 N a 32-cycle span by more than one
   * - ring-cycle total
     - inject, from the first window closed after lock
     - the total is off zero after two consecutive windows
   * - acquire
     - acquire of a hand-over
     - the decision never changes in the slot, or a band step would pass band 0 or 63

A locked ring counts exactly 16 N pairs a window, and a window edge that sits on a
pair edge reads 16 N - 1 or 16 N + 1, so the pair count is held to 16 N rather than
to the count sampled at lock. The pair-count check also runs before lock, because a
ring that slips steadily makes the decisions average out.

Run limit
~~~~~~~~~

We size the run limit from ring-frequency steps that the injection holds. The hold
range is the largest frequency step that the injection holds without a slip. Its
correction saturates, so the range is set by the injection table's most positive
correction for a ring that turns slow and its most negative one for a ring that turns
fast. The step starts from the loop's balance, where the detector's decisions average
out. The injected stage then crosses the detector offset plus its own move by the
pulse from the pulse centre (5 to 5.7 ps late at ss_hot), so the correction already
given there (+1.3 to +1.8 ps at ss_hot) is used up in one direction and added in the
other. The tables are the schematic measurements in the corner files at N = 6 to 9.
The model bench prints the range from N x f_ref (``hold_range_pct``), which leaves the
balance out.

.. list-table:: Hold range from the balance in % of frequency, slower ring / faster ring, from the corner files at commit abca99d of the circuits
   :header-rows: 1

   * - Corner
     - N = 6
     - N = 7
     - N = 8
     - N = 9
   * - tt
     - 0.252 / 0.223
     - 0.225 / 0.230
     - 0.204 / 0.233
     - 0.189 / 0.225
   * - ss_hot
     - 0.334 / 0.394
     - 0.304 / 0.356
     - 0.268 / 0.315
     - 0.237 / 0.282
   * - ff_cold
     - 0.183 / 0.151
     - 0.164 / 0.157
     - 0.147 / 0.164
     - 0.131 / 0.169

A step inside the hold range moves the injected edge to where the correction
balances the drift, and the detector sees that offset as one long run of equal
decisions. The run lasts until the inject integral has taken the step up. At the
reset ki_low = 7 (1/32 of a fine unit a cycle in inject) a step of s fine units
gives a run of about 32 s cycles, so the longest runs come at N = 6, where the
hold range is wide and one fine unit is smallest (0.068% at ff_cold).

.. list-table:: Longest run after a step of 90% of the hold range, slower ring / faster ring (model, inject integral 1/32 unit a cycle)
   :header-rows: 1

   * - Corner
     - N = 6
     - N = 7
     - N = 8
     - N = 9
   * - tt
     - 113 / 45
     - 89 / 49
     - 66 / 48
     - 48 / 47
   * - ss_hot
     - 80 / 52
     - 63 / 49
     - 49 / 40
     - 39 / 42
   * - ff_cold
     - 133 / 50
     - 106 / 48
     - 85 / 45
     - 64 / 47

The runs come from the logic bench case ``run_limit_from_hold_range`` (RTL in Icarus
closed around the model with the corner files of the ring on its regulator, ``make logic``).
Each run first holds manual
inject at the mean code of the last 128 cycles of its own lock, so that the integral
starts at its balance and no loss-of-lock rule cuts the run short. The longest is 133
cycles at ff_cold, N = 6, on a slower ring, and the same step in the automatic
sequence (case ``ring_step_in_hold_range_ff_cold``) runs 130. RUN_LIMIT is 167, 1.25
times 133, and the case fails unless RUN_LIMIT lies within 1.15 to 1.5 times its
longest run. The ring sized for 0.7 V gave 81 and 85 there, and RUN_LIMIT was 112; the
resized ring has a smaller fine unit in the bands it uses at ff_cold, so the same step
takes more fine units. An earlier sizing preset the whole code with a fraction of one half,
which left the integral up to one unit off its balance.

Every step of ki_low down by one code quarters the inject integral and lengthens
the runs four times. After such a change the bench is rerun,
``run_limit_from_hold_range`` prints the limit that its runs need, and RUN_LIMIT
(one localparam in ``ctrl_top.sv``) is set to it. The run counter's width follows
RUN_LIMIT, and so does the slip bound below, which must be checked again after any
such change.

Ring-cycle total
~~~~~~~~~~~~~~~~

A single ring slip moves a pair count by half a pair, which the pair count cannot
see, and its first one-sided run (79 cycles at ss_hot, N = 9) is inside the run
limit. In inject the logic therefore counts single ring cycles. From the first
window that closes after lock, each window's single-cycle count less 32 N is added
to a total, and the total is held at zero. A window edge close to a ring edge gives
a one-cycle offset in one window that the next takes back, while a slip or a
reference jump of a ring period leaves an offset that stays. An offset that lasts
two consecutive windows clears lock. ``div_rst`` is never touched in inject.

The total follows the ring's phase at the window edges. At even N the falling
reference edge, where a window opens and closes, lies on a ring edge in lock, so the
divider delays cnt_en to its count gate by four inverters. The characterisation
measures the gate against the ring edges at every corner and N (``count_gate_s`` in
the corner files): the gate acts at least 44.5 ps from a ring edge (ss_hot, N = 9,
schematic, corner files at commit abca99d of the circuits), against 2.6 ps at
ff_cold before the delay. A held phase excursion that carries a ring edge across the
window edge for two windows would clear lock as a slip would. No case of the bench
shows it.

Window held open
~~~~~~~~~~~~~~~~

The windows leave a gap of two cycles in 34 (``cnt_en`` low until the read), and a
slip whose lost edge falls in the gap is not counted. The ring then sits one period
off, the detector gives one long run of equal decisions, and the integral moves the
free-running frequency until the injection lets the ring walk back. The edge that
the walk-back gains passes before that run ends, and the total sees it, unless it
falls in a gap as well. At ss_hot, N = 9, after a series of relocks it did (case
``ring_slip_in_inject_ss_hot``, traced at commit d090af7): the slip at phase 32 of
the window sequence, the walk-back 102 cycles later and a further gained edge 34
cycles after that all fell in gaps. The total stayed at zero, and lock fell only at
the run limit, 347 cycles after the slip.

In inject, with lock set, a window closed since lock and the total at zero, a run of
equal decisions longer than OPEN_RUN = 64 therefore holds the window in progress
open. ``cnt_en`` stays high for another 32 cycles at each point where the window
would close, up to 15 spans, and the window closes at the first such point after
the run has ended. Its count is held to 32 N a span (16 N pairs a span). OPEN_RUN
lies above a window plus the longest run of normal operation (27 cycles in the
bench), so a slip that a window counted has put the total off zero before the
window is held, and it is read as before. OPEN_RUN also lies well below the time
the walk-back takes to begin, which is set by the integral moving the free-running
frequency past the hold range (102 cycles in the trace above).

The cost is that a slip inside a held window is seen only when the window closes.
A ring step of three times the hold range, whose run outlasts its first slip, can
clear lock a window or more later than it would otherwise (233 cycles instead of 107
at ff_cold with the inject integral of 1/64 unit a cycle, 91 cycles now).

Bounds
~~~~~~

.. list-table:: Cycles from the event to lock falling (model, logic bench at commit 6a25cb5 with RUN_LIMIT = 112; RUN_LIMIT + 70 is now 237)
   :header-rows: 1

   * - Event
     - Case
     - Bound
     - Measured
   * - 5% ring runaway, tt, N = 8
     - ``supply_step_runaway``
     - 70
     - 21
   * - one ring slip, tt, N = 8
     - ``ring_slip_in_inject``
     - RUN_LIMIT + 70
     - 57
   * - one ring slip at 18 phases of the window sequence, both gap cycles included,
       ss_hot, N = 9
     - ``ring_slip_in_inject_ss_hot``
     - RUN_LIMIT + 70
     - 39 to 138
   * - reference delayed by one ring period, tt, N = 8
     - ``reference_delay_one_ring_period``
     - RUN_LIMIT + 70
     - 57
   * - ring step of three times the hold range, fast ring, N = 6
     - ``ring_step_past_hold_range_*``
     - 600
     - 91 (tt, ff_cold), 57 (ss_hot)

A runaway is seen by the pair count in the window under way or the next, within two
windows of 34 cycles. A slip that a window counts is seen by the ring-cycle total
two windows on, 39 to 69 cycles after it. A slip in the gap is seen once its
walk-back has been counted: the held window closes at most 32 cycles after the run
ends, and the total is judged two windows on, so lock falls at most 70 cycles
after the run ends. A run longer than RUN_LIMIT clears lock by itself, so every
single slip clears lock within RUN_LIMIT + 70 = 237 cycles. The two slips in the gap
of the ss_hot case cleared lock after 137 and 138 cycles.
After the delay of a ring period lock returned 569 cycles after the event, and the
detector error over the last 64 cycles was within 2.75 ps. A step of up to about
twice the hold range is taken up by the integral before the ring slips, so the
cases past the hold range step by three times it.

Hand-overs
~~~~~~~~~~

Lock stays set through a hand-over, so that a slow drift across bands keeps it.
From the hand-over until inject returns, the codes move under the loop with
injection off, and the output frequency is held by the bang-bang loop in the high
gear, which keeps ``div_clk`` on the reference but not the ring edge on the pulse.
The hand-over's acquire is judged by acquire's own rule, and a failure there clears
lock, sets lol and restarts the band search. A band step past band 0 or 63 sets
cal_fail. From track on the rules of the table apply again, and the ring-cycle total
starts afresh with the first window closed in inject. In the model a drift at ss_hot,
N = 8, across bands 17 and 24 fine units apart (the move-back of 21 misses by 4 and
by 3) kept lock through three hand-overs each. The largest detector error during
each hand-over was 46 to 52 ps, under half a ring period (156 ps).

Detector resolution
~~~~~~~~~~~~~~~~~~~

The latch decides at the later of its two input edges, near the rising reference
edge, and the logic samples ``early`` on the falling edge, half a reference period
(1.25 ns) later. The detector bench drives the latch through its threshold search with
skews down to about 0.01 ps and requires ``early`` to lie within 30% of the supply
from a rail half a clock period after each edge, and to agree with the held value once
both inputs are low. Every decision of the detector bench met that at tt, ss_hot and
ff_cold in the CI run at commit 88f69d9 (schematic). The bench checks the level at
half a period and does not time the resolution itself, so we have no figure for the
time a skew under 0.01 ps would take. A decision that came too late would read as one
wrong decision, which the loop treats as noise, and no rule clears lock on a single
decision.

A loss of lock after lock clears lock, sets lol and restarts the band search. Before
lock, a loss of lock, or no change of decision within the acquire slot, is a failed
attempt that restarts the band search. A failed attempt on a band that one of the
last two failed attempts was on sets cal_fail (see the failure history below). So
does a search whose kept count is more than 8% from 16 N, and a loss or failed
attempt in band 0 or 63 with the fine range used up (see the band ends below),
which sets lol as well when lock was set. lol and cal_fail stay set until a valid
write of N or until the logic is disabled.

Manual mode
-----------

With CONTROL.enable and CONTROL.manual set the sequencer holds MANUAL.state and
makes no transition. The filter is loaded with the MANUAL band and fine code and
the FRACTION on entry and on every write of CONTROL, MANUAL or FRACTION, one cycle
after the write. The held state runs its own gear (low gear in track and inject),
the windows run in search, acquire, track and inject, and lock and lol work as
in the automatic sequence. Injection needs CONTROL.inject_allowed as well.

MANUAL.lock presets the lock qualifier. On entry to manual mode, and on every write
of CONTROL, MANUAL or FRACTION while it is set, lock is set at the edge after the
held state is in place, provided that state may qualify lock (inject, or track with
injection not allowed). The preset is a single pulse that skips the 64-cycle entry
rule and nothing else: the run limit and the pair count judge every cycle from the
preset, the ring-cycle total takes its reference at the first window after it, and a
loss clears lock and sets lol as usual. Lock then returns only through the entry
rule. The transistor lock run uses the preset, because the entry rule would stretch
that run past its time budget.

Write of N
----------

A valid write of RATIO reaches the sequencer one falling edge after the bus write,
and at that edge the sequencer enters SEARCH, ``band_search`` restarts at band 32
and ``count_window`` drops the window in progress. The search's start is a
combinational output of the sequencer, not a register, so no edge lies between the
state change and the restart. This holds in every state: in SEARCH, at the edge
where the search would have ended (the write takes priority over the search's
result), in ACQUIRE, TRACK, INJECT and FAIL. The one exception is RESET during the
reference precharge, where the search waits for the precharge to end. The first
window of the new search starts from a count read three edges after the restart,
with ``cnt_en`` low in between, so no window holds ring cycles of two bands or two
values of N.

Before this, the window kept running through a write made during a search, and the
first step of the new search read a count that mixed two bands. At tt a write of
N = 9 followed by N = 6 70 to 200 cycles later ended in FAIL with cal_fail, and a
write one cycle before the search ended let the sequencer acquire on the old band.
With the restart the relock after the second write takes 563 cycles (1.41 us) at
gaps of 20, 50, 100, 150 and 200 cycles (model at tt, RTL in Icarus, logic bench
case ``two_ratio_writes_at_five_gaps``).

In manual mode a write of N changes N, clears lol, cal_fail and the failure history,
restarts the count window and leaves the held state as it is.

Failure history
---------------

The sequencer remembers the bands of the last two failed attempts. A failed attempt
on a band that either of them was on, with no lock since, sets cal_fail and ends in
FAIL. Otherwise the band is pushed into the history, the older entry drops out, and
the search runs again. This catches a loop that fails on the same band twice in a
row and one that alternates between two bands (A, B, A). Three different bands in a
row (A, B, C) are allowed a fourth attempt, which fails if it lands on B or C.

The history is cleared by every lock that has held for 256 cycles (PROVEN_CYCLES),
every valid write of N (in manual mode too) and by disabling the logic, so a one-off
disturbance that costs a relock never sets cal_fail. A loss of lock within 256 cycles
of the lock counts as a failed attempt on its band (lol is still set). A ring a
little past the end of band 0 or 63 slips steadily, too slowly for the pair count to
see it in the 64 cycles that qualify lock, so its lock qualifies and is then lost
through the ring-cycle total; without this rule every such lock cleared the history
and the loop ran on between lock and lol without end.

Band ends
---------

In band 0 a fine code of 4 or below cannot step the band down, and in band 63 a code
of 59 or above cannot step it up, so there the code runs on to 0 or 63 and the
loop keeps its state. Lock may also qualify with the code in that end range, in
band 0 and band 63 only.

A ring that needs a code beyond the range drives the integral to the end of the
fine range: 63 or more (the code can go no higher) in band 63, 0 in band 0. A
failed attempt in that band with the integral there is a band step past the end,
and it fails at once with cal_fail. Before lock the judgement holds from the first
cycle the integral reached the end until the attempt ends, because a ring past the
end slips, and the high gear then follows the wrapped decisions away from the end
before a loss rule fires. At ff_cold, N = 6, with a ring that needs code 66 in
band 63 (case ``band_step_past_end``, traced at commit d090af7), the integral reached 63 in acquire, the pair count cleared the attempt in
track with the integral back at 44.7, and without the held judgement a second search
was needed before cal_fail. The judgement is latched again from the first cycle
after lock that the integral reaches the end, because the low gear reaches it only
when the ring needs it. With the corner files of commit abca99d the same ring slips
steadily enough for lock to qualify in band 63 with the integral at 62.8, and the
loss through the ring-cycle total comes with the integral off the end. Such a lock
never holds 256 cycles, so the second attempt on band 63 fails (1355 cycles from the
start, logic bench at commit b113916).

We do not fail at the first end code, because in the high gear the proportional
step is clipped at the end of the range, which drives the integral to the end during
an ordinary pull-in near it. Such a pull-in goes on to lock, and lock clears the
judgement. In the logic bench a ring locked at code 48 in band 63 (ff_cold, N = 6)
kept lock while a drift moved its balance to code 61.5 (codes up to 62 used), and
failed only after a further drift past 63. The same holds at band 0 and N = 9, with
codes down to 2 used.

Reset synchroniser
------------------

``rst_n`` clears the two flops of the synchroniser in ``ctrl_top`` and, through
them, every register of the logic at once. Its release passes through the two flops
on falling edges of ``ref_clk``: the registers leave reset at the second falling
edge after ``rst_n`` rises, and the first bus write that is taken is the one sampled
at the third. A write at the first or second edge is lost. A host or testbench must
therefore give the logic two falling clock edges after the release before its first
write (the cocotb harness waits two cycles, the lock deck's wrapper gives two idle
write clocks). ``ref_fast`` rises at once with ``rst_n`` low, and its precharge of
64 cycles counts from the release.

Bring-up wait
-------------

``pavett_wait_lock`` polls STATUS every 4 reference cycles until lock, cal_fail or
the bound. The bound counts every cycle the call spends, the status reads as well
as the waits: each read counts as the bus's ``access_cycles`` (at least 1, given by
the caller in ``pavett_bus``), and the call stops when the next read would no longer
fit. A bound shorter than one read still makes one read.

.. list-table::
   :header-rows: 1

   * - Outcome
     - Code
   * - lock seen at a poll
     - ``PAVETT_OK``
   * - cal_fail seen at a poll, with or without lock
     - ``PAVETT_CAL_FAIL``
   * - bound reached with lol set and lock low
     - ``PAVETT_LOST``
   * - bound reached with lol and lock low
     - ``PAVETT_TIMEOUT``

lol stays set until a write of N, so after a loss of lock the call still waits for
the relock the sequencer starts by itself, and returns ``PAVETT_OK`` if it comes
within the bound.
