Pavett clock multiplier
=======================

Pavett is a sub-harmonically injection-locked clock multiplier for the PHY of a wide
stacked-memory interface. It multiplies a 400 MHz reference by N = 6 to 9 and gives 2.4 to
3.6 GHz (3.2 GHz at N = 8). It is a pre-layout design in the ASAP7 predictive FinFET PDK at
0.7 V.

The output comes from a four-stage pseudo-differential ring with cross-coupled keepers, tuned
by 64 binary bands and 63 thermometer fine loads. A bang-bang loop first phase-locks the ring
to the reference. Each reference edge is then narrowed into a short pulse that pulls stage 0
of the ring, so the reference sets the ring's phase once per reference period. From then on
the loop only keeps the ring's free-running frequency centred, and injection sets the jitter
transfer. The control logic calibrates the ring by itself: it searches the band with a
counter, acquires and tracks with a gear-shifted bang-bang loop, turns injection on and
watches for loss of lock.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Value
   * - Reference
     - 400 MHz
   * - Output
     - 2.4 to 3.6 GHz, N = 6 to 9
   * - Supply
     - 0.7 V, 5% either way
   * - Temperature
     - -40 to 125 C
   * - Passives
     - ideal, 15% either way over corners
   * - Wire load
     - 0.15 fF on every local net, an estimate until layout

Block diagram
-------------

::

                    ┌─────────────────────────────── analog core ───────────────────────────────┐
        ref_in ────►│ refbuf ──ref_clk──┬──► injgen ──inj_pulse──► ring ──ph2──► outbuf ────────│───► clk_out
                    │                   │                          │ ph0                        │
                    │                   │                          ├──► divider ──div_raw──┐    │
                    │                   │                          └──► retime ◄───────────┘    │
                    │                   └──► bbpd ◄── div_clk ────────────┘                     │
                    └──────────────────────────────────────────────────┬───────────┬────────────┘
                                              ref_clk, early, cnt[8:0] │           ▲ band, fine, inj_en, n_sel, div_rst, cnt_en
                                                                       ▼           │
                    ┌──────────────────────────────────────────────────┴───────────┴────────────┐
        rst_n ─────►│ ctrl_top: registers, sequencer, band search, loop filter, lock detection  │───► lock, lol, cal_fail
        bus ───────►│                                                                           │───► bus_rdata
                    └───────────────────────────────────────────────────────────────────────────┘

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - refbuf
     - squares the reference
   * - injgen
     - NAND of ``ref_clk``, ``inj_en`` and a delayed inverse of ``ref_clk``, which gives the
       injection pulse
   * - ring
     - four stages with keepers, band and fine loads, the injection device on stage 0, 8-fin tap
       buffers and dummy loads
   * - divider
     - TSPC Johnson counter for N = 6 to 9, with a count of ring cycles in pairs for the band
       search and the lock detector
   * - retime
     - TSPC flop that retimes the divided clock on the injected phase
   * - bbpd
     - symmetric StrongARM race latch, with replicas of the injection gate, tap buffer and
       retime flop on its reference input; the tap and retime copies at twice the real
       stages' width, and a load switched by the ratio select that follows the ring's period
   * - outbuf
     - inverter chain to the output
   * - ldo
     - regulator for the ring's supply, rated 3 mA: pmos pass device, one-stage error
       amplifier, 330 pF output decoupling and a reference of 0.857 vdd through a 23 us filter.
       It supplies the ring, its tap buffers, injgen and the bbpd's replicas of them (vdd_ring)
   * - ctrl_top
     - registers, sequencer, band search, loop filter with a sigma-delta on one fine unit,
       lock detection, all clocked on the falling edge of ``ref_clk``

Pins
----

The analog core is ``circuits/pavett.sp`` and the control logic is ``rtl/ctrl_top.sv``. The
pins of the IP are the following.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``ref_in``
     - in
     - 400 MHz reference. The benches drive it from 500 Ohm with 40 ps edges.
   * - ``clk_out``
     - out
     - N times the reference. The benches load it with 20 fF.
   * - ``rst_n``
     - in
     - reset of the control logic, active low. It is asserted asynchronously and released
       inside the logic through two flops on the falling edge of ``ref_clk``.
   * - ``bus_addr[2:0]``, ``bus_wdata[15:0]``, ``bus_write``
     - in
     - register write from a host register on the rising edge of ``ref_clk``, sampled at the
       next falling edge
   * - ``bus_rdata[15:0]``
     - out
     - register at ``bus_addr``, combinational, read by the host at the next rising edge
   * - ``lock``, ``lol``, ``cal_fail``
     - out
     - lock, loss of lock and calibration failure, as in STATUS
   * - ``ref_fast``
     - out (internal)
     - high for the first 64 reference cycles after reset, while the ring regulator's
       reference filter is bypassed
   * - ``vdd_refbuf``, ``vdd_ldo``, ``vdd_divider``, ``vdd_retime``, ``vdd_bbpd``, ``vdd_outbuf``
     - supply
     - 0.7 V. Each block has its own supply pin so that its power can be measured. The
       ring, its tap buffers, injgen and the bbpd's replicas draw through ``vdd_ldo``.
   * - ``vdd_ring``
     - out (internal)
     - the regulator's output, 0.857 vdd (0.600 V at tt), a pin only so that benches can
       read it; nothing outside the IP may load it
   * - ``vss``
     - ground
     - common ground of the analog core

The control logic is built from the PDK's standard cells on their own rails. The nets
between the analog core and the control logic are internal to the IP.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Description
   * - ``ref_clk``
     - refbuf
     - injgen, bbpd, ctrl_top
     - squared reference
   * - ``early``
     - bbpd
     - ctrl_top
     - 1 when ``div_clk`` is ahead of the reference
   * - ``cnt[8:0]``
     - divider
     - ctrl_top
     - ring cycles in pairs, held while ``cnt_en`` is low
   * - ``band[5:0]``
     - ctrl_top
     - ring
     - band code, 0 is the fastest
   * - ``fine[62:0]``
     - ctrl_top
     - ring
     - thermometer fine code, ``fine[k]`` set when the fine code exceeds ``k``
   * - ``inj_en``
     - ctrl_top
     - injgen
     - injection enable
   * - ``n_sel[1:0]``
     - ctrl_top
     - divider
     - N - 6
   * - ``div_rst``, ``cnt_en``
     - ctrl_top
     - divider
     - divider restart and count enable

Interface timing
~~~~~~~~~~~~~~~~

Every register of the control logic is clocked on the falling edge of ``ref_clk``. The
constraints of the flow (``flow/ctrl_top.sdc``) count the budgets below from the rising edge
at the block's ``ref_clk`` pin, and the routed logic meets them at the slow and fast corners
with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Signal
     - Budget
   * - ``early``
     - valid 500 ps after the rising edge and held until the next one
   * - ``cnt[8:0]``
     - valid 1 ns after the rising edge. It is read two falling edges after ``cnt_en``
       falls, so its paths have two cycles.
   * - ``bus_addr``, ``bus_wdata``, ``bus_write``, ``rst_n`` release
     - valid 500 ps after the rising edge
   * - every output
     - settled 500 ps before the next rising edge
   * - ``inj_en``
     - held at least 100 ps past the rising edge

Register map
------------

Registers are 16 bits wide at 3-bit addresses. Unused bits read as 0. A write is taken at a
falling edge of ``ref_clk``, and a read returns the register at ``bus_addr`` at once.

.. list-table::
   :header-rows: 1
   :widths: 6 12 6 10 66

   * - Address
     - Register
     - Access
     - Reset
     - Fields
   * - 0
     - RATIO
     - rw
     - 0x0008
     - [3:0] N
   * - 1
     - GEARS
     - rw
     - 0x128F
     - [2:0] kp_high, [5:3] kp_low, [9:6] ki_high, [13:10] ki_low
   * - 2
     - CONTROL
     - rw
     - 0x0004
     - [0] enable, [1] manual, [2] inject_allowed
   * - 3
     - MANUAL
     - rw
     - 0x0820
     - [5:0] band, [11:6] fine code, [14:12] state held in manual mode, [15] lock preset
   * - 4
     - FRACTION
     - rw
     - 0x0000
     - [9:0] fraction of a fine unit, loaded with MANUAL
   * - 5
     - STATUS
     - r
     - 0x0000
     - [2:0] state, [3] lock, [4] lol, [5] cal_fail, [6] ratio_error, [11:8] hand-overs from
       inject to acquire (held at 15)
   * - 6
     - CODES
     - r
     - 0x0820
     - [5:0] band, [11:6] fine code
   * - 7
     - COUNT
     - r
     - 0x0000
     - [8:0] pair count of the last window (16 N a 32-cycle span)

A write to RATIO outside 6 to 9 is refused. N is kept and STATUS.ratio_error is set. A valid
write clears ratio_error, lol, cal_fail and the failure history, in manual mode too, and
restarts the band search and its count window at the next edge when the logic is enabled and
not in manual mode, whatever state it is in.

The reset gears are kp_high 7, kp_low 2, ki_high 15 and ki_low 7. Both gears use the same
scales, two octaves a code. A proportional step of kp is 2^(2 kp - 11) fine units, so the high
gear's kp = 7 is eight units and the low gear's kp = 2 is 1/128 unit, and kp = 0 turns the
proportional path off. A step under one unit is added to the sigma-delta's input. An integral
step of ki is 2^(2 ki - 30) units a cycle, so the high gear's ki = 15 is one unit, and the low
gear's ki = 7 and every smaller code give 2^-16 unit, the integrator's finest step. The inject
state uses the integral path alone with a step of 2^(2 ki_low - 19) units a cycle, held within
2^-16 unit and one unit, so the reset ki_low = 7 gives 1/32 unit a cycle. The low gear sets the
tracking bandwidth without injection.

Modes and states
----------------

With CONTROL.enable low the logic is held in RESET. Setting enable starts the automatic
sequence below.

.. list-table::
   :header-rows: 1
   :widths: 10 6 60 24

   * - State
     - Code
     - Operation
     - Reference cycles
   * - RESET
     - 0
     - band 32, fine code 32, ``div_rst`` high, injection off, lock low; after a reset the
       regulator's reference is precharged through ``ref_fast`` first
     - 8, or 64 after a reset
   * - SEARCH
     - 1
     - six binary steps on the band with the fine code at 32, each a window of 32 cycles in which
       the pair count is compared with 16 N, then the nearer of the kept band and its neighbour
     - 219 (255 when band 0 is counted)
   * - ACQUIRE
     - 2
     - divider restarted for 2 cycles, then the bang-bang loop in high gear without injection
     - 180
   * - TRACK
     - 3
     - kp and ki step down by one every 6 cycles to the low gear
     - 50
   * - INJECT
     - 4
     - ``inj_en`` high, integral path alone through the sigma-delta
     - 64 to lock
   * - FAIL
     - 5
     - codes held, injection off, ``cal_fail`` high
     - until a valid write of N or disable

In acquire and track, a fine code of 4 or 59 steps the band one step toward that end and moves
the integral back by one band (21 fine units). In inject the same fine code hands the loop back
to acquire with injection off and ``lock`` kept: the band steps, the high gear pulls the fine
code in, and track and inject follow as after a search. Each hand-over increments STATUS[11:8],
so a slow drift across several bands is followed without a new band search. In band 0 and 63
the fine code uses its whole range, and no band step is made.

Lock
~~~~

``lock`` is asserted after 64 cycles in inject with the fine code clear of both ends (or at
them in band 0 and 63) and a count window taken. From track on, a loss of lock is any of these:

- a run of more than 167 equal decisions of the detector, 1.25 times the longest run that a
  ring step of 90% of the injection's hold range gives (model, ff_cold, N = 6)
- a window's pair count that differs from 16 N a 32-cycle span by more than one
- in inject after lock, a running total of single ring cycles (each window's count less
  32 N a span) that stays off zero for two windows

A ring step inside the hold range keeps lock. A 5% runaway clears it within 70 cycles, and a
single ring slip or a reference delay of one ring period within 237 cycles, because a window
is held open through a long run so that no ring edge hides between two windows.
A loss of lock after lock clears ``lock``, sets ``lol`` and restarts the band search. Before
lock, a loss of lock or a detector decision that does not change within the acquire slot is a
failed attempt, which also restarts the search.

Calibration failure
~~~~~~~~~~~~~~~~~~~

``cal_fail`` is set and the logic enters FAIL, with injection off, when any of these occurs:

- the band search keeps a band whose count is more than 8% from 16 N
- an attempt fails in band 0 or 63 with the integral at the end of the fine range
- an attempt fails on either of the last two bands that failed, with no lock in between that
  held for 256 cycles (so failures that alternate between two bands are caught too)

The attempt history is cleared by every lock that holds for 256 cycles and every valid write of
N. ``lol`` and
``cal_fail`` stay set until a valid write of N or until the logic is disabled.

Manual mode
~~~~~~~~~~~

With CONTROL.enable and CONTROL.manual both set, the sequencer holds MANUAL.state and makes no
transition. The loop filter is loaded with the MANUAL band and fine code and with FRACTION on
entry and one cycle after every write of CONTROL, MANUAL or FRACTION. The held state runs its
own gear (low gear in track and inject), and lock and loss of lock work as in the automatic
sequence. Injection also needs CONTROL.inject_allowed. With MANUAL[15] set, lock is set one
edge after the held state is in place (inject, or track without injection), which skips the
64-cycle entry rule and nothing else: the loss-of-lock rules judge every cycle from there and a
loss clears lock and sets lol as usual. The transistor lock run uses this mode to start in
inject at preset codes with lock preset.

Bring-up
--------

The bring-up library is C++ behind the C interface of ``sw/pavett.h``, built into
``build/sw/libpavett.so``. The caller supplies three bus callbacks: read a register, write a
register, and wait a number of reference cycles, with the number of reference cycles that one
bus access takes. A normal start is:

#. Release ``rst_n``. The logic comes up in RESET with CONTROL.enable low.
#. ``pavett_open(bus)`` opens a device on the callbacks.
#. ``pavett_set_ratio(device, n)`` writes RATIO, reads it back and checks ratio_error.
#. ``pavett_set_gears(device, gears)`` is needed only to change the reset gears.
#. ``pavett_calibrate(device)`` writes CONTROL with enable low for 2 cycles, then enable and
   inject_allowed high, which starts the band search.
#. ``pavett_wait_lock(device, max_ref_cycles)`` polls STATUS every 4 cycles until lock,
   cal_fail or the bound, counting the cycles of its own reads in the bound. A bound of 1600
   cycles is the cold-start limit. It returns ``PAVETT_LOST`` when the bound passes with lol set
   and lock low.
#. ``pavett_read_status(device, status)`` decodes STATUS and CODES.

A later ``pavett_set_ratio`` on an enabled device starts a relock, which reruns the band search.
Every write is read back one cycle later, because the logic takes it at a falling reference
edge.

.. list-table:: Return codes
   :header-rows: 1

   * - Code
     - Value
     - Meaning
   * - ``PAVETT_OK``
     - 0
     - done
   * - ``PAVETT_BAD_RATIO``
     - 1
     - N outside 6 to 9, nothing written
   * - ``PAVETT_TIMEOUT``
     - 2
     - no lock within the bound
   * - ``PAVETT_CAL_FAIL``
     - 3
     - STATUS.cal_fail set
   * - ``PAVETT_BAD_ARGUMENT``
     - 4
     - NULL device or pointer, a gear too wide for its field, or an exception thrown by a callback
   * - ``PAVETT_REFUSED``
     - 5
     - a written register did not read back, or ratio_error was set
   * - ``PAVETT_LOST``
     - 6
     - lock lost (STATUS.lol set) and not regained within the bound

Performance
-----------

The benches run at three corners, and a row that the specification sets at one corner is held
there alone. The passives of each corner scale every design resistor and capacitor.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ``tt``
     - tt
     - 0.700 V
     - 25 C
     - nominal
   * - ``ss_hot``
     - ss
     - 0.665 V
     - 125 C
     - +15%
   * - ``ff_cold``
     - ff
     - 0.735 V
     - -40 C
     - -15%

The ASAP7 models show no temperature inversion at 0.665 V, so slow is hot and fast is cold.
Rows of the specification come first in the table, then the project's own rows. The limits are
the specification's and none is eased. A row that is not met is written as unmet or pending.

.. include:: datasheet_figures.rst
   :end-before: .. open-items

In the clean-clone CI run at commit 5e7230d, with the ring on its regulator and the bbpd's
replica following the ratio select, the detection path is the row with the least margin: its
worst of 8 seeds is -5.50 ps at tt, N = 6, against 6 ps. The jitter-transfer bandwidth comes
next, 35.8 MHz at ss_hot, N = 7, against 40 MHz, then the lock run's agreement with the model,
16.4% at ff_cold against 20%. The lock run carries the detection path's mismatch seed 1 at every
corner, so its rows (``lock_typical``, ``lock_corners``, ``lock_start``, ``phase_error``,
``ref_spur``, ``model_agreement``, ``power_analog``) are that seed's figures. The 400 MHz spur
follows the detection path's offset from the injection's null, and the lock run did not measure
it on the nominal path.

The benches also print figures that have no row of their own. Those below come from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - Bands reaching into 2.4 to 3.6 GHz, largest fine unit
     - 11 to 27, 0.148%
     - 1 to 13, 0.207%
     - 28 to 53, 0.090%
     - schematic, osc bench
   * - Injection pulse width, epsilon
     - 36.4 ps, -3.60 ps
     - 52.4 ps, -3.75 ps
     - 25.5 ps, -2.19 ps
     - schematic, lock run
   * - beta at N = 6, 8 and 9
     - 0.327, 0.362, 0.366
     - 0.399, 0.379, 0.345
     - 0.237, 0.280, 0.296
     - schematic, model bench
   * - Regulator's output and own power
     - 0.599 V, 0.437 mW
     - 0.572 V, 0.310 mW
     - 0.628 V, 0.642 mW
     - schematic, supply bench
   * - Free-running ring at 1 MHz, locked output at 10 MHz
     -
     - -86.9 and -117.2 dBc/Hz
     -
     - estimate, jitter bench

.. list-table:: Analog power at tt by supply (schematic, lock run of the clean-clone CI at commit 5e7230d)
   :header-rows: 1

   * - Supply
     - Power (mW)
   * - vdd_ldo: ring with tap buffers, injgen, the bbpd's replicas and the regulator
     - 1.385
   * - outbuf
     - 0.044
   * - divider
     - 0.015
   * - bbpd's latch, its retime copy and ratio select
     - 0.006
   * - retime
     - 0.002
   * - refbuf
     - 0.001

Doubled wire load
-----------------

Every row was last run again with the wire load of every local net doubled to 0.30 fF, which
stands in for layout until the blocks are drawn, at commit ad9cdeb on the ring sized for 0.7 V
(note "Doubled wire load"). A rerun on the circuits of commit 5e7230d met 36 of 46 rows: the
detection path at ss_hot moved from about +1.0 to +4.7 ps, its worst seed read +5.81 ps at tt
against 6 ps, and its bench stopped at ss_hot (``doubled-wire`` in ``signoff/pending``). In the
run at ad9cdeb every row met its limit, the ring slowed by 0.4 to 1.2%, and the
detection path moved by under 0.5 ps.

Crossings
---------

The osc, startup, divider, detector and model benches were also run once, outside CI, at four
crossings of the specification's ranges, as the note "Crossings" describes, on the ring sized for
0.7 V. They were not repeated for the ring on its regulator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ``ss_cold``
     - ss
     - 0.665 V
     - -40 C
     - +15%
   * - ``ff_hot``
     - ff
     - 0.665 V
     - 125 C
     - -15%
   * - ``ss_fast_passives``
     - ss
     - 0.665 V
     - 125 C
     - -15%
   * - ``ff_slow_passives``
     - ff
     - 0.735 V
     - -40 C
     - +15%

Every row that these benches judge was met at the crossings on the circuits of that run. The ring
covers 0.87 to 8.35 GHz over them, and the jitter-transfer bandwidth reaches 34.1 MHz at
ss_cold. The first run missed ``detector_misalignment`` at ss_cold (-6.10 ps), because the
replica tap's fast input edge does not follow the ring node's slow edge across temperature. The
replica's half-pulse stage was re-centred, and the worst seed over the seven corners was then
+3.82 ps at ff_hot. The lock, DNL and logic benches were not run at the crossings.

Plots
-----

.. figure:: tuning_curves.png

   Ring frequency against band at fine codes 0 and 63 at the three corners (schematic, osc
   bench, ``make osc``).

.. figure:: lock_transient.png

   Lock run at tt with detection-path seed 8 and the lock preset (schematic, lock bench at commit
   0494735): the detector-input error with the model's replay
   of the run, the injection pulse against the stage-0 crossing, and the fine code with the
   detector's decisions.

.. figure:: phase_noise.png

   Phase noise at ss_hot by device group of the ring, of the free-running ring and of the locked
   output at N = 8 (estimate from the ISF and .noise through the model, jitter bench of the CI
   run).

.. figure:: layout.png

   Routed layout of the control logic, 422 µm² of cells in a die about 34 µm square
   (``make flow`` on the tree that became commit fba3f65, metals and vias drawn by
   ``tools/plot_layout.py``).

Ring regulator
--------------

The regulator ``ldo`` supplies the ring, its tap buffers, injgen and the bbpd's replicas
at 0.857 vdd, and every transistor row above sees the ring on it. Its figures come from the
supply bench of make signoff at commit 6d18a13 (schematic), with the ring replaced
by its average current, incremental conductance and switched capacitance measured at
vdd_ring, and with the same load scaled to the regulator's 3 mA rating.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Output, dropout
     - 0.599 V, 101 mV
     - 0.572 V, 93 mV
     - 0.628 V, 107 mV
   * - Ring's load at its 3.2 GHz codes: current, band
     - 1.57 mA, band 16
     - 1.02 mA, band 5
     - 2.48 mA, band 35
   * - Phase margin, unity-gain frequency, ring's load
     - 66.7 deg, 255 MHz
     - 81.8 deg, 99 MHz
     - 63.9 deg, 486 MHz
   * - Phase margin, unity-gain frequency, 3 mA
     - 67.6 deg, 329 MHz
     - 75.1 deg, 180 MHz
     - 64.3 deg, 523 MHz
   * - Rejection from vdd at DC with the reference held, ring's load and 3 mA
     - 41.5, 33.6 dB
     - 46.5, 29.4 dB
     - 37.4, 35.8 dB
   * - Rejection at 2, 10, 40 and 100 MHz, 3 mA
     - 33.1, 33.2, 32.8, 31.3 dB
     - 29.2, 29.2, 28.8, 27.1 dB
     - 34.9, 35.1, 34.9, 33.9 dB
   * - Power-up to within 1%, 3 mA, after a 10 ns ramp of vdd
     - 59 ns
     - 80 ns
     - 41 ns
   * - Reference filter time constant
     - 23.0 us
     - 23.8 us
     - 16.7 us
   * - Own power, with the dropout of the ring's load
     - 0.437 mW
     - 0.310 mW
     - 0.642 mW

The 330 pF of decoupling (300 pF behind 1.5 Ohm, and 30 pF on the output) and the filter's
11.5 MOhm and 2 pF are ideal passives. As a MOS capacitor of 15 fF/um² the decoupling takes
about 22,000 um², far more than the rest of the IP. The filter capacitor takes about
130 um², and the resistor about 230 um² on a high-resistance layer of 1 kOhm a square,
which the kit does not have (``doc/regulator.rst``).

Open items
----------

Every row that is not met and every part that is not built yet stands in ``signoff/pending``
with its reason, and no release is made while one does. The table below holds that list as it
stood when this page was generated, with the figure that the run gives for each item.

.. include:: datasheet_figures.rst
   :start-after: .. open-items

Sources of the figures
----------------------

No analog block is drawn yet, so no analog figure comes from an extracted layout. Every
transistor figure comes from the schematic with the estimated wire loads. The control logic's
timing, power and area come from its routed layout with the parasitics that the flow
extracts.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Source
     - How the figure is made
     - Run
   * - schematic
     - ngspice 45 on the hand-written subcircuits with the PDK's BSIM-CMG models at the corner,
       through the osc, dnl, lock, divider, startup and detector benches. Mismatch is a threshold
       offset drawn per device from fixed seeds.
     - the CI run named above the figures table (``signoff run signoff/pavett.toml``)
   * - model
     - the z-domain model closed around the control logic in Icarus through cocotb, with its ring,
       injection, detector and divider parameters measured on the schematic at the same corner in
       the same bench. The logic bench rows come from the logic around the model.
     - same CI run
   * - model against schematic
     - the lock run's response to a 20 ps reference step against the model's replay of the same
       run
     - same CI run
   * - estimate
     - random jitter and phase noise from the ring's impulse sensitivity function and ``.noise`` at
       bias points through the cycle, fed to the model's s-ILPLL expression (note "Random
       jitter").
       The noise rests on BSIM-CMG's default noise parameters, because the PDK's model cards set
       none. ngspice's devices are silent in a transient, so the lock run's edge spread is never
       given as random jitter.
     - jitter bench of the same CI run at ss_hot. ``make pn-check`` compared the ISF method with
       a transient carrying seeded noise currents (note "Phase-noise check of the ISF estimate").
   * - RTL simulation
     - the reset test of the control logic in Icarus
     - same CI run
   * - flow
     - the PDK's stock OpenROAD flow on the control logic (``doc/flow.rst``). Timing at the slow
       and fast Liberty with a 5% derate, and power at the typical Liberty with the switching
       activity of 200 cycles of the inject state, on the routed design and its extracted
       parasitics. The gate-level rows rerun the reset test and the 16 logic-bench cases on the
       routed netlist in Icarus with the PDK's cell models.
     - same CI run. A run without the flow bench gives no figure for these rows.
   * - doubled wire
     - every bench again with 0.30 fF on every local net
     - the doubled-wire run named above the figures table (``make doubled-wire``)
   * - crossings
     - the shortest bench of each block at the four crossings
     - ``make crossings`` on the circuits of commits d792c67 and 73341fc (detector and model benches)
