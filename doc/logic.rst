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
     - 32-cycle windows of the divider's pair count, read two cycles after ``cnt_en`` falls
   * - ``lock_detect``
     - lock qualification, run of equal decisions, window count against 16 N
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
   * - ``cnt[8:0]``
     - in
     - divider pair count, held while ``cnt_en`` is low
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
     - kp 7 and 1, ki 10 and 5
   * - 2
     - CONTROL
     - rw
     - [0] enable, [1] manual, [2] inject_allowed
     - 0b100
   * - 3
     - MANUAL
     - rw
     - [5:0] band, [11:6] fine code, [14:12] state
     - band 32, fine 32, state 0
   * - 4
     - FRACTION
     - rw
     - [9:0] fraction of a fine unit
     - 0
   * - 5
     - STATUS
     - r
     - [2:0] state, [3] lock, [4] lol, [5] cal_fail, [6] ratio_error, [11:8] hand-overs
     - 0
   * - 6
     - CODES
     - r
     - [5:0] band, [11:6] fine code
     - band 32, fine 32
   * - 7
     - COUNT
     - r
     - [8:0] pair count of the last window
     - 0

A write to RATIO whose value is not 6 to 9 is refused: N is kept and ratio_error is
set. A valid write clears ratio_error, lol, cal_fail and the failure history, in
manual mode too, and restarts the band search and its count window when the logic
is enabled and not in manual mode. The proportional steps are whole fine units. An integral step of
``ki`` is 2^ki fraction LSBs, so ki = 10 is one fine unit and larger values are
held at one unit.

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
     - band 32, fine code 32, ``div_rst`` high, injection off
     - 8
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
     - starts in the high gear and steps kp and ki down by one every 16 cycles to
       the low gear
     - 100
   * - INJECT
     - 4
     - injection on, integral path alone through the sigma-delta; lock after 64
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
``cnt_en`` falls, less the value that opened the window, modulo 512. The divider is
never cleared for it. The count chain's low stages hold their state for about 17 ns at
ss_hot in the model bench, whose 1 GOhm node shunt halves the hold, so ``cnt_en`` is never low for more than four cycles while a count matters.
In the search the band changes at the read and counting restarts two cycles later.
From the divider restart on, the windows run back to back with ``cnt_en`` low for
two cycles between them.

In acquire and track a fine code of 4 or 59 steps the band one step toward that end
and moves the integral back by 21 fine units at the same edge. The fine range is
three coarse units, so one band is 21 units by design. In inject the same fine code
hands the loop back to track with injection off, the band steps there, and
injection returns after the 100 cycles of track. Each hand-over increments
STATUS[11:8]. Track starts in the high gear so that the few units that the
re-centring can miss are taken up before injection returns.

The sigma-delta runs whenever the loop runs, not only in inject. With whole codes
in track the integral's fraction would not reach the ring, and the integral would
settle up to one unit from the balance that inject needs.

Lock and failures
-----------------

Lock is set after 64 cycles in inject with the fine code clear of both ends and a
window counted. From track on, either of these is a loss of lock:

- a run of more than 48 equal decisions;
- a window count that differs from 16 N by more than one.

A locked ring counts exactly 16 N pairs a window, and a window edge that sits on a
pair edge reads 16 N - 1 or 16 N + 1, so the count is held to 16 N rather than to
the count sampled at lock, which could be 16 N - 1 and then see 16 N + 1. The count
check also runs before lock, because a ring that slips steadily makes the decisions
average out.

The longest run of equal decisions in normal operation at any corner of the model is
14 in lock and 24 while following a drift at a quarter of the low gear's
integral slew. A ring slip in inject leaves ``div_clk`` a ring period off and gives
an unbroken run. The limit of 48 keeps a margin of two over normal operation.

A loss of lock after lock clears lock, sets lol and restarts the band search. Before
lock, a loss of lock, or no change of decision within the acquire slot, is a failed
attempt that restarts the band search. A failed attempt on a band that one of the
last two failed attempts was on sets cal_fail (see the failure history below). So
does a search whose kept count is more than 8% from 16 N. lol and cal_fail stay set
until a valid write of N or until the logic is disabled.

Manual mode
-----------

With CONTROL.enable and CONTROL.manual set the sequencer holds MANUAL.state and
makes no transition. The filter is loaded with the MANUAL band and fine code and
the FRACTION on entry and on every write of CONTROL, MANUAL or FRACTION, one cycle
after the write. The held state runs its own gear (low gear in track and inject),
the windows run in search, acquire, track and inject, and lock and lol work as
in the automatic sequence. Injection needs CONTROL.inject_allowed as well.

Write of N
----------

A valid write of RATIO reaches the sequencer one falling edge after the bus write,
and at that edge the sequencer enters SEARCH, ``band_search`` restarts at band 32
and ``count_window`` drops the window in progress. The search's start is a
combinational output of the sequencer, not a register, so no edge lies between the
state change and the restart. This holds in every state: in SEARCH, at the edge
where the search would have ended (the write takes priority over the search's
result), in ACQUIRE, TRACK, INJECT and FAIL. The first window of the new search
starts from a count read three edges after the restart, with ``cnt_en`` low in
between, so no window holds ring cycles of two bands or two values of N.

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

The history is cleared by every lock, every valid write of N (in manual mode too)
and by disabling the logic, so a one-off disturbance that costs a relock never
sets cal_fail.

Band ends
---------

In band 0 a fine code of 4 or below cannot step the band down, and in band 63 a code
of 59 or above cannot step it up, so there the code runs on to 0 or 63 and the
loop keeps its state. Lock may also qualify with the code in that end range, in
band 0 and band 63 only. A ring that needs a code beyond the range is caught by the
loss rules: the decision stays one-sided through acquire, or from track on the run
of equal decisions exceeds its limit, and the second failed attempt on the same band
sets cal_fail.

We do not fail at the first end code, because in the high gear the proportional
step is clipped at the end of the range, which drives the integral to the end during
an ordinary pull-in near it. In the logic bench a ring locked at code 48 in band 63
(ff_cold, N = 6) kept lock while a drift moved its balance to code 61.5 (codes up
to 62 used), and failed only after a further drift past 63. The same holds at band
0 and N = 9, with codes down to 2 used.

Reset synchroniser
------------------

``rst_n`` clears the two flops of the synchroniser in ``ctrl_top`` and, through
them, every register of the logic at once. Its release passes through the two flops
on falling edges of ``ref_clk``: the registers leave reset at the second falling
edge after ``rst_n`` rises, and the first bus write that is taken is the one sampled
at the third. A write at the first or second edge is lost. A host or testbench must
therefore give the logic two falling clock edges after the release before its first
write (the cocotb harness waits two cycles, the lock deck's wrapper gives two idle
write clocks).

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
