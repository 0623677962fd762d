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
     - asynchronous reset, active low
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
     - kp 7 and 1, ki 10 and 4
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
set. A valid write clears ratio_error, lol, cal_fail and the failure history, and
restarts the sequence at the band search when the logic is enabled and not in
manual mode.

Both gears read their fields on the same scales, because the gear shift in track
steps the low gear's inputs from the high gear's values down. A proportional step of
``kp`` is 2^(kp+6) fraction LSBs, so kp = 4 is one fine unit and kp = 7 eight, and
kp = 0 turns the proportional path off. An integral step of ``ki`` is 2^ki fraction
LSBs, so ki = 10 is one fine unit and larger values are held at one unit. The
proportional step is added to what the sigma-delta takes and is never stored, so a
step under one unit reaches the ring as a change of the dither's mean.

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
     - 10
     - 1 unit a cycle
   * - low (end of track, inject)
     - 1
     - 1/8 unit
     - 4
     - 1/64 unit a cycle

The shift in track takes six steps of 16 cycles for both fields, so the low gear is
reached at cycle 96 of the 100. The proportional step stays eight times the integral
step through the shift. Inject uses the low gear's integral step alone.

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
attempt that restarts the band search. A second failed attempt on the band that the
search kept for the first, with no lock between, sets cal_fail. So does a search
whose kept count is more than 8% from 16 N, and a band step past band 0 or 63. The
history is cleared by every lock and every valid write of N. lol and cal_fail stay
set until a valid write of N or until the logic is disabled.

Manual mode
-----------

With CONTROL.enable and CONTROL.manual set the sequencer holds MANUAL.state and
makes no transition. The filter is loaded with the MANUAL band and fine code and
the FRACTION on entry and on every write of CONTROL, MANUAL or FRACTION, one cycle
after the write. The held state runs its own gear (low gear in track and inject),
the windows run in search, acquire, track and inject, and lock and lol work as
in the automatic sequence. Injection needs CONTROL.inject_allowed as well.
