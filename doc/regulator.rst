Ring regulator
==============

The ring, its tap buffers, injgen and the bbpd's replicas of them run from vdd_ring,
the output of the regulator ``ldo`` (``circuits/ldo.sp``). It is a single-stage
regulator with a pmos pass device whose gate is referred to vdd, so the gate follows a
supply step at every frequency and only the pass device's output conductance couples the
supply to vdd_ring. The error amplifier is a five-transistor stage with an nmos input pair
and a pmos mirror returning to vdd. Its tail current is set by a resistor from vdd_ring,
so the bias does not follow vdd, and a one-fin start-up device turns the tail on while
vdd_ring is low. The reference is 0.857 vdd from a resistive divider through an RC filter
of about 23 µs, which holds the reference through a supply step. The decoupling is 300 pF
behind a 1.5 Ω series resistor, which sets the dominant pole and a zero near the
crossover, with 30 pF directly on the output. Every figure in this note comes from the
schematic with the ASAP7 models.

The regulator is rated for 3.0 mA at every corner. The ring resized for its regulated
supply draws 1.02 to 2.48 mA at its 3.2 GHz codes (supply bench), so the rating leaves
about 1.2 times its largest draw.

The output follows the reference: 0.600 V at tt, 0.570 V at ss_hot and 0.630 V at ff_cold.
At power-up the sequencer holds ``ref_fast`` high for 64 reference cycles (160 ns), and a
pmos switch then bypasses the filter resistor, so the filter capacitor charges from the
divider's tap directly.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_fast``
     - in
     - high (0.7 V logic level) closes the bypass of the filter resistor
   * - ``sense``
     - in
     - feedback input of the error amplifier, wired to ``out`` at the top level
   * - ``vref``
     - inout
     - filtered reference node, for a bench to hold or read
   * - ``out``
     - out
     - vdd_ring
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground

Every device carries junction area and perimeter as multiples of one fin's share,
``jct_area_fin`` and ``jct_perim_fin`` in ``circuits/junction.sp``. A deck with one and
ten fins at equal geometry gave the same added drain capacitance (0.457 fF at 0.35 V for
1e-14 m² and 1 µm), so BSIM-CMG reads these values as totals of the device and the
devices give the fin count times the share. Every device of every block carries them.

Fin operating points
--------------------

``make fin-op`` biases single fins of the candidate devices at ss_hot, tt and ff_cold
(``bench/fin_op.sp``) and prints the table. The pass device has its source at vdd and its
drain at 0.857 vdd, the pair device its drain 0.15 V above its source, and the mirror
device is diode-connected. A servo sets each gate for the stated current. The rows of the
devices that the regulator uses are below (gm and gds per fin).

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - µA a fin
     - Vgs or Vsg (V)
     - gm (µS)
     - gds (µS)
     - gm/gds
     - Cgg (aF)
   * - pass, pmos_rvt 20 nm
     - ss_hot
     - 0.5
     - 0.261
     - 8.55
     - 1.80
     - 4.8
     - 32.9
   * -
     - ss_hot
     - 1.0
     - 0.307
     - 12.56
     - 4.69
     - 2.7
     - 37.8
   * -
     - ss_hot
     - 2.0
     - 0.376
     - 16.01
     - 12.66
     - 1.3
     - 43.7
   * -
     - tt
     - 0.5
     - 0.305
     - 12.32
     - 1.09
     - 11.3
     - 34.3
   * -
     - ff_cold
     - 0.5
     - 0.333
     - 16.44
     - 0.83
     - 19.8
     - 36.4
   * - input pair, nmos_rvt 20 nm
     - ss_hot
     - 2.0
     - 0.353
     - 30.29
     - 2.84
     - 10.7
     - 33.2
   * -
     - tt
     - 2.0
     - 0.359
     - 40.50
     - 2.12
     - 19.1
     - 36.3
   * -
     - ff_cold
     - 2.0
     - 0.360
     - 51.93
     - 1.85
     - 28.1
     - 40.1
   * - mirror, pmos_slvt 40 nm
     - ss_hot
     - 2.0
     - 0.260
     - 20.38
     - 1.36
     - 15.0
     - 55.1
   * -
     - tt
     - 2.0
     - 0.275
     - 29.49
     - 0.84
     - 35.0
     - 61.9
   * -
     - ff_cold
     - 2.0
     - 0.283
     - 39.96
     - 0.68
     - 59.2
     - 72.5

A fin of these models carries little current at the ss_hot dropout: 4 µA a fin already
puts the pass device in triode (gm/gds 0.5), and gm/gds reaches 3 only below about 1 µA.
The pass device is therefore wide rather than strong. At 40 nm the nmos fins gave a
lower gm/gds than at 20 nm at the same current, so the pair stays at 20 nm.

Gain budget
-----------

With the reference held and the gate following vdd, the pass device's gds is the only
path from vdd to vdd_ring, and the loop divides it by its gain:

   rejection = (gds + G + A gm) / gds = 1 + G / gds + A (gm / gds)

Here A is the amplifier's DC gain, gm and gds belong to the pass device and G is the
ring's conductance. The aims at DC are 30.2 dB at tt, 27.2 dB at ss_hot and 31.4 dB at
ff_cold, with tones at 1 ps/mV needing 28.6, 28.0, 23.3 and 15.2 dB at 2, 10, 40 and
100 MHz at tt (26.0, 25.5, 21.7 and 13.5 dB at ss_hot), and a phase margin of 45 degrees
or more at every corner. Leaving G out, which only helps, the pass device at 0.5 µA a fin
needs A of 4.6 at ss_hot (27.2 dB is a factor of 22.9, gm/gds 4.8), 2.8 at tt and 1.8 at
ff_cold. One stage gives gm / (gds_pair + gds_mirror) from the table: 7.2 at ss_hot, 13.7
at tt and 20.5 at ff_cold, at least 1.6 times the need. We therefore keep one stage, with
no second stage or feed-forward.

The tones need no more than the DC budget. The output pole lies at the unity-gain
frequency over the DC loop gain (0.7 MHz at tt with the fitted load, 4.5 MHz at the
rating), and above it the decoupling's admittance rises as fast as the loop gain falls,
so the rejection stays nearly flat to 100 MHz.

We sized the pass device for the rating. At 3 mA its 6000 fins carry 0.5 µA each, the
point in the table above, while the 3000 fins of the first version ran at 1 µA a fin and
gm/gds of 2.7 at ss_hot, which left 19.5 dB at DC there at the rating. The tail current was first fed
from vdd through a resistor and moved with it, and a mirror whose two sides sit at slightly
different voltages turned that into a gate error. Feeding the bias resistor from vdd_ring
instead raised the DC rejection at tt from 35.2 to 38.9 dB with the fitted load.

Twice the pass fins also double the gate's capacitance, which brings the gate's pole near
the crossover. With 500 pF directly on the output the phase margin fell to 34 to 39
degrees at ff_cold. The 1.5 Ω resistor in series with the 300 pF puts a zero at about
350 MHz that returns the phase, and above the zero the loop gain flattens at A gm times
the resistor until the gate's pole takes it through 1. The 30 pF on the output takes the
series branch off above about 4 GHz, so the ring's switching current does not see the
resistor alone.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - L, fins
     - Bias at tt
     - Reason
   * - ``Npass``
     - pmos_rvt
     - 20 nm, 6000
     - 0.95 mA fitted, 3 mA rated (0.5 µA a fin)
     - gm/gds near 5 at the ss_hot dropout at the rating
   * - ``Nin_sense``, ``Nin_ref``
     - nmos_rvt
     - 20 nm, 100 each
     - 0.17 mA each
     - gm/Id near 15 and about 3 mS a side for the noise; rvt raises the tail node
   * - ``Nload_in``, ``Nload_out``
     - pmos_slvt
     - 40 nm, 100 each
     - 2 µA a fin
     - Vsg near the pass device's, which leaves the pair 0.17 to 0.19 V at tt and little offset
   * - ``Ntail``, ``Nbias``
     - nmos_lvt
     - 40 nm, 100 and 10
     - 0.34 mA, ratio 10
     - tail mirror fed by ``Rbias`` (7.1 kΩ) from vdd_ring, so the tail does not follow vdd
   * - ``Nstart``
     - pmos_rvt
     - 20 nm, 1
     - off, Vsg near 0.1 V
     - gate on vdd_ring: feeds the bias node while vdd_ring is low, because with no tail
       current the pass gate rests at vdd and vdd_ring stays at 0 V
   * - ``Nbypass``
     - pmos_rvt
     - 20 nm, 16
     - on with ``ref_fast`` high
     - about 1 kΩ at 0.57 V and ss_hot; gate at vdd when open, above its source, for low leakage
   * - ``Nfast_n``, ``Nfast_p``
     - inverter, rvt
     - 20 nm, 2
     -
     - drives the bypass gate from ``ref_fast``
   * - ``Rtop``, ``Rbottom``
     - resistor
     - 6 kΩ, 36 kΩ
     - 17 µA
     - 0.857 vdd with a 5.1 kΩ source for the precharge
   * - ``Rfilter``, ``Cfilter``
     - RC
     - 11.5 MΩ, 2 pF
     -
     - 23 µs at tt, 16.6 µs at ff_cold with the passives' spread
   * - ``Cout``, ``Resr``
     - RC
     - 300 pF, 1.5 Ω
     -
     - dominant pole, and a zero at 350 MHz that returns the phase the pass gate's pole takes
   * - ``Cring``
     - capacitor
     - 30 pF
     -
     - on the output directly, so the ring's switching current bypasses ``Resr`` above about 4 GHz

Supply bench
------------

``python3 -m pavett.supply`` runs through signoff at each corner (bench ``supply``) and
outside it with ``--corner``. Its decks are ``bench/ring_load.sp``,
``bench/supply_ac.sp``, ``bench/supply_reference.sp`` and ``bench/supply_startup.sp``.
Python writes their corner and parameters and reads their results.

Ring load
   ngspice's operating point of the ring is its latched state, so the ring is measured
   free-running at fine code 32 with its real neighbours on a fixed supply, and the
   regulator's ``.ac`` sees the fit. Bands 0 and 32 at vdd_ring place the band nearest
   3.2 GHz on a straight line of period against band, and up to three further runs
   confirm it. Where band 0 runs below 3.2 GHz, band 0 is used. The chosen band runs at
   vdd_ring and 10 mV either side. The fit is the average current at vdd_ring, the
   least-squares slope dI/dV, and I / (V f) as the switched capacitance.

Loop gain
   The loop is opened at the amplifier's ``sense`` gate, fed from ``out`` through 1 MH
   and driven through 1 F, so the return ratio is -v(out)/v(sense). The phase margin and
   unity-gain frequency are read where its magnitude first falls through 1, interpolated
   on log frequency.

Rejection
   A second regulator has ``vref`` held by 1 F to ground, as the filter holds it through a
   step, and gives the DC rejection at 10 Hz. A third, with its own filter, gives the
   rejection at 2, 10, 40 and 100 MHz and the filter's time constant from its -3 dB point.

Rated load
   The ``.ac`` deck runs a second time with the fitted load's current, conductance and
   switched capacitance all scaled by one factor, so that it draws the rated 3.0 mA. Its
   figures carry ``rated`` in their names (``phase_margin_rated_deg``,
   ``rejection_rated_db_dc`` and so on) and get margins to the same aims.
   ``regulator_phase_margin`` is judged on the fitted load's figure.

Precharge
   A transient starts with ``vref`` at 0 V and ``ref_fast`` high, and reads the distance
   of ``vref`` from the divider's tap after 160 ns, against 0.1 mV.

Power-up
   vdd ramps from 0 V to its corner's value in 10 ns, and ``ref_fast`` follows it and
   falls at 160 ns, the sequencer's 64 reference cycles. The load is the rated load as a
   resistor (vdd_ring over 3.0 mA) and its switched capacitance, which draw nothing at
   0 V, as the ring does. The run lasts 400 ns. ``startup_ns`` is the time from the end of
   the ramp until vdd_ring last enters 1% of its final value, the last sample, and the
   run fails if vdd_ring is not inside that band for the last 100 ns. ``startup_settled``
   is 1 when that point lies within the 160 ns of precharge.

The load in the ``.ac`` deck is a bench stand-in: a current source, a resistor of 1/G and
the switched capacitance, with the source's current lowered by G times vdd_ring so the
two draw the measured current at vdd_ring.

Results
-------

Schematic, the supply bench of ``make signoff`` at commit 6d18a13, with the ring resized
for its regulated supply and junctions on every device. The run on the ring sized for
0.7 V (commit fd2f672) is in the history of this note.
Margins are to the aims above, positive when met.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Ring band, frequency at vdd_ring
     - 16, 3.215 GHz
     - 5, 3.194 GHz
     - 35, 3.181 GHz
   * - Ring current, conductance, switched capacitance
     - 1.572 mA, 6.89 mS, 0.815 pF
     - 1.021 mA, 4.33 mS, 0.561 pF
     - 2.485 mA, 9.93 mS, 1.240 pF
   * - Phase margin (regulator_phase_margin, at least 45 degrees)
     - 66.7°
     - 81.8°
     - 63.9°
   * - Unity-gain frequency
     - 255 MHz
     - 99.2 MHz
     - 486 MHz
   * - DC loop gain
     - 50.2 dB
     - 45.2 dB
     - 49.2 dB
   * - Rejection at DC, reference held (margin)
     - 41.5 dB (+11.3)
     - 46.5 dB (+19.3)
     - 37.4 dB (+6.0)
   * - Rejection at 2 MHz
     - 40.2 dB (+11.6)
     - 44.3 dB (+18.3)
     - 36.4 dB (+6.4)
   * - Rejection at 10 MHz
     - 40.5 dB (+12.5)
     - 44.6 dB (+19.1)
     - 36.7 dB (+6.7)
   * - Rejection at 40 MHz
     - 39.2 dB (+15.9)
     - 39.4 dB (+17.7)
     - 36.4 dB
   * - Rejection at 100 MHz
     - 35.1 dB (+19.9)
     - 34.3 dB (+20.8)
     - 35.0 dB
   * - vdd_ring, dropout
     - 0.5991 V, 101 mV
     - 0.5719 V, 93 mV
     - 0.6282 V, 107 mV
   * - Regulator's own current
     - 398 µA
     - 322 µA
     - 515 µA
   * - Regulator's power with the dropout
     - 0.437 mW
     - 0.310 mW
     - 0.642 mW
   * - Reference filter time constant
     - 23.0 µs
     - 23.8 µs
     - 16.7 µs
   * - Reference after the 160 ns precharge
     - under 0.001 mV
     - 0.006 mV
     - under 0.001 mV
   * - CPU minutes
     - 2.0
     - 1.9
     - 2.0

At the rated load of 3.0 mA (the fit scaled by 1.91, 2.94 and 1.21 at tt, ss_hot and
ff_cold), with the power-up run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Phase margin
     - 67.6°
     - 75.1°
     - 64.3°
   * - Unity-gain frequency
     - 329 MHz
     - 180 MHz
     - 523 MHz
   * - Rejection at DC, reference held (margin)
     - 33.6 dB (+3.4)
     - 29.4 dB (+2.2)
     - 35.8 dB (+4.4)
   * - Rejection at 2 MHz
     - 33.1 dB (+4.5)
     - 29.2 dB (+3.2)
     - 34.9 dB (+4.9)
   * - Rejection at 10 MHz
     - 33.2 dB (+5.2)
     - 29.2 dB (+3.7)
     - 35.1 dB (+5.1)
   * - Rejection at 40 MHz
     - 32.8 dB (+9.5)
     - 28.8 dB (+7.1)
     - 34.9 dB
   * - Rejection at 100 MHz
     - 31.3 dB (+16.1)
     - 27.1 dB (+13.6)
     - 33.9 dB
   * - vdd_ring, dropout
     - 0.5977 V, 102 mV
     - 0.5673 V, 98 mV
     - 0.6279 V, 107 mV
   * - Start-up time from the end of the vdd ramp, to 1%
     - 58.8 ns
     - 80.5 ns
     - 40.9 ns
   * - Settled within the precharge
     - yes
     - yes
     - yes

The DC rejection at the rating is the design's limit, and ss_hot is the tightest corner.
With the resized ring's own load the rejection is 6 to 19 dB over the aims at every corner,
least at ff_cold, where the ring draws the most. The ring now reaches 3.2 GHz at every
corner from the regulator (band 5 at ss_hot). At ff_cold no tone aims are set at 40 and
100 MHz. The regulator's power is 0.642 mW at ff_cold, over the plan's 0.55 mW, because
the resized ring draws 2.48 mA there and the regulator's power counts the ring's current
times the dropout; its own quiescent current is 515 µA.

At power-up vdd_ring follows the reference, which charges through the bypass, and sits
2 to 3 mV under it at the rating. The start-up time is therefore the precharge's own, and
the slowest corner is ss_hot, where the bypass has the least gate drive. Without
``Nstart`` the same run at ss_hot left vdd_ring at 1.6 mV after 400 ns, while tt and
ff_cold started without it.

Area
----

Nothing is drawn. For the decoupling we assume a thin-oxide MOS capacitor of 15 fF/µm².
One fin's gate measures about 35 to 50 aF in the table above on a footprint of 27 nm by
54 nm (fin pitch by gate pitch), which is about 30 fF/µm², and we allow half of that for
contacts, well taps and the array's edges. The 330 pF of output capacitance then takes
about 22,000 µm² (a square of 148 µm), against 33,000 µm² for the first version's
500 pF, and it is still much more than the rest of the IP. The 2 pF filter capacitor
takes about 130 µm². The kit has no resistor device. At an assumed 1 kΩ per square of a
high-resistance layer, 0.1 µm wide on a 0.2 µm pitch, the 11.5 MΩ filter resistor is
11,500 squares and about 230 µm². The 1.5 Ω series resistor must be drawn in metal, and
the capacitor array's own spreading resistance counts toward it. The 6000 pass fins
take about 9 µm² of active area before their routing.

Not built yet
-------------

- The series resistor raises the output's impedance between about 350 MHz and 4 GHz to
  about 1 to 1.5 Ω, where 500 pF on the output gave 0.1 Ω at 3.2 GHz. The ring's ripple
  at its own frequency on this impedance has not been run.
- The supply bench's tone runs (``supply_jitter``), its step run (``supply_step_slips``)
  and the end-to-end transient are not built, so only ``regulator_phase_margin`` is
  judged.
- No fault is aimed at the supply bench yet; it comes with the tone and step runs that it
  must move.
