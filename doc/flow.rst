Logic layout
============

The control logic (``ctrl_top`` and the modules below it) is laid out by the stock
OpenROAD-flow-scripts flow of the ASAP7 kit, from synthesis to the finished GDS, by
``python3 -m pavett.flow``. The bench runs the flow in its own folder (``--folder``, or
``$SIGNOFF_DIR`` under signoff, ``build/flow`` otherwise), times the routed design with
its extracted parasitics, reruns the logic bench on the routed netlist, and prints the
figures below. signoff runs it once, as a bench with no corners, because the flow times
the kit's slow and fast Liberty corners itself. Every figure in this page is from the
extracted layout of the logic, except the gate-level figures, which come from the routed
netlist in Icarus.

.. image:: layout.png
   :width: 60%

Flow settings
-------------

The settings are in ``flow/config.mk``, and the RTL list is the one the logic bench
compiles.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - Yosys with the slang front end, slow Liberty (``CORNER = WC``), ABC delay target 2500 ps
   * - Corners for placement, tree, routing and repair
     - ``slow`` (SS, 0.63 V, 100 °C) and ``fast`` (FF, 0.77 V, 25 °C), RVT cells
   * - Floorplan
     - 40% utilisation, square core, 2 µm margin, placement density 0.60 (a die 34 µm square at 414 µm² of cells)
   * - Timing repair
     - The stock repair after the tree is skipped. ``flow/post_cts.tcl`` reads the SDC again with the clock propagated, then repairs with 20 ps setup and hold margins and legalises.
   * - Threads
     - 2, or 4 when the machine's load leaves the cores free (``NUM_CORES``). Runs with 2 and 4 threads gave the same routed database and the same slack, power and area.

Constraints
-----------

``flow/ctrl_top.sdc`` is in ps and fF, the units of the ASAP7 Liberty. Every register
moves on the falling edge of ``ref_clk``. Port budgets count from the rising edge of
``ref_clk`` at the port, where the analog blocks see it, so a port path into a register
has half a period less its budget.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - ``ref_clk``
     - 2500 ps, 20 ps input transition
     - 400 MHz reference
   * - Clock uncertainty
     - 100 ps setup, 20 ps hold
     - reference jitter and the reference buffer's duty-cycle error, which every half-cycle port path sees
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - applied at both corners
   * - ``early``
     - input, 0 to 500 ps
     - In lock both detector edges trail the rising edge by about 100 ps (pulse centre 84 ps at ss_hot), and the latch decides in 45 to 70 ps. The rest is for a slow decision near balance.
   * - ``cnt[8:0]``
     - input, 0 to 1000 ps, two cycles for setup
     - the count is read two falling edges after ``cnt_en`` falls and is held from about 1 ns after the rising edge that follows the fall
   * - ``bus_addr``, ``bus_wdata``, ``bus_write``, ``rst_n``
     - input, 0 to 500 ps
     - a host register on the rising edge, with the bus sampled at the falling edge
   * - ``inj_en``
     - output, -100 to 500 ps
     - settled ahead of the rising edge that makes the next pulse, held past the end of the pulse
   * - ``band``, ``fine``, ``n_sel``, ``div_rst``, ``cnt_en``
     - output, 0 to 500 ps
     - settled well ahead of the next detector decision
   * - ``ref_fast``
     - output, 0 to 500 ps
     - static once the regulator's reference has been precharged, 64 cycles after reset
   * - ``lock``, ``lol``, ``cal_fail``, ``bus_rdata``
     - output, 0 to 500 ps
     - sampled by the host on the rising edge
   * - Loads
     - 2 fF on every output, plus 1.1 fF × 2^k on ``band[k]``
     - An analog input stage and its wire. ``band[k]`` drives 16 × 2^k fins of the ring's switches at 0.068 fF a fin (an AC run of the kit's TT model at 0.7 V).
   * - Drive
     - ``BUFx2_ASAP7_75t_R`` on every data input
     -

``rst_n`` reaches only the two flops of the reset synchroniser, which release the
logic on a falling edge of ``ref_clk``, so its input delay covers those two flops alone.
The two-cycle path from ``cnt``
rests on ``count_window`` reading the count ``HOLD_CYCLES = 2`` edges after ``cnt_en``
falls, and must be revisited if that parameter changes.

Figures
-------

Each corner is timed in its own OpenROAD session (``flow/report.tcl``) on
``6_final.odb`` with ``6_final.spef``, with that corner's Liberty alone and the SDC read
as after the tree. A session that stops, a missing section or corner, or a line that the
parser does not recognise fails the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst of ``report_worst_slack`` at the slow and fast corners, recovery and removal included, in ns (each corner's value is printed too)
   * - ``route_violations``
     - DRC markers after the last detailed-routing iteration plus nets that break the antenna rule at the check after routing (``drc_violations``, ``antenna_violations``)
   * - ``electrical_violations``
     - maximum slew and capacitance violations, worst corner (not a row)
   * - ``area_um2``
     - cell area of ``report_design_area`` on the routed design, fill cells excluded
   * - ``power_mw``
     - ``report_power`` at the typical Liberty (TT, 0.70 V), with the activity of ``read_vcd`` from the gate-level run's inject state (200 reference cycles of ``hold_lock_tt``, N = 8)
   * - ``gate_failures``, ``gate_reset_unknowns``, ``gate_cases``
     - the logic bench's reset test and cases rerun on ``6_final.v`` with the kit's cell models (``pavett.gate_level``)

Results
-------

Run: the flow bench of the CI run on a clean clone at commit 88f69d9 (``signoff run
signoff/pavett.toml``), 20.7 CPU-minutes with the gate-level rerun of the 32 cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Reported
   * - Setup slack
     - 0.013 ns
     - 0.341 ns
     - 0.013 ns
   * - Hold slack
     - 0.069 ns
     - 0.021 ns
     - 0.021 ns
   * - Route violations (DRC, antenna)
     -
     -
     - 0 (0, 0)
   * - Electrical violations
     - 0
     - 0
     - 0
   * - Cell area
     -
     -
     - 414 µm²
   * - Power at typical, inject state
     -
     -
     - 0.407 mW
   * - Gate-level failures, reset unknowns, cases
     -
     -
     - 0, 0, 32

The worst setup path at the slow corner is a status read, from the sequencer's state
register through the read multiplexer to ``bus_rdata``. The loop filter's hidden
integrator bits, the two-band failure history and the lock-age counter took the cell
area from 335 to 414 µm² and the slow setup slack from 0.038 to 0.013 ns. The hold margin at the fast corner is the flow's own repair margin.

Layout fault
------------

``tests/faults/setup_margin_negative.patch`` sets ``SETUP_SLACK_MARGIN`` to -100 ps in
``flow/config.mk``, as if the clock's 100 ps setup uncertainty could be taken back out of
the repair. The repair after the clock tree and after global routing then accepts up to
100 ps of negative setup slack, while the reports on the routed design keep the
uncertainty. ``python3 -m pavett.flow`` on a patched copy routed the logic with no
violation and printed a setup slack of -0.0434 ns at the slow corner (0.3112 ns at fast),
with hold at 0.0183 ns, 0 gate-level failures and an exit code of 0, so ``setup_slack``
misses on a figure. The run took 12.4 minutes of wall time and 17.5 CPU-minutes, with
other jobs on the machine. A ``signoff run`` of ``setup_slack`` alone on the patched copy,
as the fault stage runs it, failed the row at -0.0434 ns in 10.5 minutes (14.9
CPU-minutes). The clean flow bench took 18 minutes and 24.8 CPU-minutes in
the CI run at commit 262b1e0, beside seven other benches.

The previous fault wrote the period as 2.5, the ns of signoff's figures, where the SDC
is in ps, and made the flow repair against a 2.5 ps clock. It took 15.7 minutes and 26.6
CPU-minutes when it was added, and 13.9 minutes and 22.3 CPU-minutes in the CI run at
commit 262b1e0.

A slip that stops the flow ends the bench sooner. A driving cell named from the kit's
low-threshold library, which the flow does not load, stopped ``read_sdc`` in synthesis
after 17 s in a trial, but the flow bench then exits with an error and prints no figure,
and signoff counts a crash as no catch. The layout fault therefore has to reach the
routed design and miss a row on its value, and no such slip is caught in less than one
run of the flow.

Plot
----

``tools/plot_layout.py`` draws the metals and vias of the routed GDS with KLayout
(``$PYTHON_EXE``) to ``layout.png``, titled with the run that made it.
