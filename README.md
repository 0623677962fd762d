# Pavett

Pavett is a sub-harmonically injection-locked clock multiplier for the PHY of a wide stacked-memory interface. It takes a 400 MHz reference and gives 2.4 to 3.6 GHz (N = 6 to 9, 3.2 GHz at N = 8) on the ASAP7 predictive FinFET kit at 0.7 V. A digitally tuned four-stage pseudo-differential ring is first phase-locked by a bang-bang loop. Each reference edge is then narrowed into a short pulse that shorts the two nodes of ring stage 0, so the reference sets the ring's phase once per reference period and the loop only keeps the ring's free-running frequency centred. The control logic calibrates the ring by itself: it searches the band with a counter, acquires and tracks with a gear-shifted bang-bang loop, turns injection on and watches for loss of lock.

The analog blocks are hand-written SPICE subcircuits in `circuits/`, the logic is SystemVerilog in `rtl/`, the bring-up code is C++ in `sw/`, and the benches, measurements and the z-domain model are Python in `pavett/`. Nothing is drawn yet, so every transistor figure below comes from the schematic.

The datasheet is `doc/datasheet.rst`, and `make datasheet` writes its figure tables (`doc/datasheet_figures.rst`) from the last signoff run and the doubled-wire run.

## Block diagram

```
 ref_in ─► refbuf ──ref_clk──┬──────────────► injgen ──inj_pulse──► ring ──ph2──► outbuf ─► clk_out
                             │                                       ▲  │
                             │                   band[5:0], fine[62:0]  │ ph0 (injected phase)
                             │                                       │  ├──► divider ──div_raw──┐
                             ├──► bbpd ◄──────── div_clk ──────┐     │  └──► retime ◄───────────┘
                             │     │ early                     └─────┼────────┘
                             └──► ctrl_top ◄── cnt[8:0], bus ────────┘
```

| Block | Function | Devices |
|---|---|---|
| refbuf | squares the reference (500 Ohm source, 40 ps edges) | 4 |
| injgen | NAND of ref_clk, inj_en and its inverted delay, 36 ps pulse at tt | 14 |
| ring | four slvt stages at 60 nm with cross-coupled keepers, on vdd_ring, 64 binary bands, 63 thermometer fine loads, injection device, 8-fin tap buffers and dummy loads | 188 |
| divider | TSPC Johnson counter, N = 6 to 9, and a ring-cycle count for the band search and the lock detector (single cycles, pairs from its second stage, static from its fourth), with a delay on the count gate | 295 |
| retime | TSPC flop clocked by the injected phase | 12 |
| bbpd | symmetric StrongARM race latch, cleared while both inputs are low, with a NAND holding latch, and replicas of the injgen gate, tap buffer and retime flop on its reference input; the injgen and tap copies run from vdd_ring, a resistor sets the half-pulse delay, the tap and retime copies are drawn at twice the real stages' width, and two capacitors switched by the ratio select follow the ring's period | 64, a resistor and two switched capacitors |
| outbuf | inverter chain into 20 fF | 6 |
| ldo | regulator for the ring's supply, 0.857 vdd: pmos pass device with its gate referred to vdd, one-stage error amplifier biased from its own output with a start-up device, 330 pF decoupling with a series zero, rated 3 mA, reference through a 23 us filter with the `ref_fast` bypass (`doc/regulator.rst`); supplies vdd_ring to the ring, its tap buffers, injgen and the bbpd's replicas | 11 |
| ctrl_top | sequencer, band search, lock detector, loop filter with a sigma-delta on one fine unit, register block (`doc/logic.rst`) | logic |

## Results

The figures below come from the ring, injgen and the bbpd's replicas on the regulator's vdd_ring, with junction geometry on every device. They are from the `signoff run` of the clean-clone `.ci/run` at commit 5e7230d (every bench at tt, ss_hot and ff_cold, the jitter bench at ss_hot, the logic and flow benches once), after the bbpd's replica took its ratio-following load and its doubled tap and retime copies; the osc, dnl, divider, startup, supply, jitter and logic rows did not move from the run at commit 6d18a13, since none of those benches holds the bbpd. Against the ring sized for 0.7 V every row moved, because the ring was resized and every device took junction capacitance; the rows of the ring sized for 0.7 V are in the history of this file (run at commit fd2f672). The supply's tone and step rows and the quadrature output are not built yet and stand in `signoff/pending`. Transistor figures come from the schematic, and the model rows from the z-domain model closed around the logic with its parameters measured on the schematic at the same corner. Random jitter is an estimate from the ring's impulse sensitivity function and .noise through the model. The specification's rows are judged by signoff. The other lines are printed by the same runs for the design review.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lowest ring frequency (fmin) | at most 2.4 GHz | 1.200 GHz | 0.710 GHz | 2.028 GHz | osc, schematic |
| Highest ring frequency (fmax) | at least 3.6 GHz | 5.875 GHz | 4.266 GHz | 7.807 GHz | osc, schematic |
| Least adjacent-band overlap, bands 62 and 63 (band_overlap) | at least 30% | 55.1% | 51.0% | 58.9% | osc, schematic |
| Bands reaching into 2.4 to 3.6 GHz, largest fine unit |  | 11 to 27, 0.148% | 1 to 13, 0.207% | 28 to 53, 0.090% | osc, schematic |
| Fine-code DNL, worst of 3 seeds (fine_dnl) | at most 0.8 LSB | 0.141 LSB | 0.261 LSB | 0.095 LSB | dnl, schematic |
| Fine-code reversals (fine_reversals) | 0 | 0 | 0 | 0 | dnl, schematic |
| Cycles held at the end, lock output high and within 3 ps of the final mean (lock_typical, lock_corners) | at least 16 | 43 | 44 | 42 | lock, schematic |
| Start error at the detector inputs (lock_start) | at least 40 ps | 42.4 ps | 41.6 ps | 42.1 ps | lock, schematic |
| Preset from the loop's balance (negative is faster), step cycle | at least 0.5 units | -0.52 units, 29 | -0.52 units, 28 | -0.52 units, 30 | lock, schematic and model |
| Static phase error, last 8 cycles (phase_error) | at most 10 ps | +0.96 ps | +0.29 ps | +0.33 ps | lock, schematic, detection-path seed 1 |
| Reference spur at the output buffer, 400 MHz (ref_spur) | at most -32 dBc | -49.0 dBc | -56.0 dBc | -55.4 dBc | lock, schematic, detection-path seed 1 |
| Largest sideband at any offset, last 16 cycles |  | -40.1 dBc at 75 MHz | -39.0 dBc at 100 MHz | -45.1 dBc at 75 MHz | lock, schematic |
| Analog power in lock (power_analog) | at most 6 mW at tt | 1.454 mW | 0.966 mW | 2.288 mW | lock, schematic |
| Whole response against the model, larger of approach and step (model_agreement) | at most 20% | 6.6% (4.5%, 6.6%) | 4.4% (4.4%, 4.2%) | 16.4% (6.5%, 16.4%) | lock, model against schematic |
| early takes both values, last 8 cycles (lock_balance, own row) | 1 | 1 | 1 | 1 | lock, schematic |
| Injection pulse width, epsilon |  | 36.4 ps, -3.60 ps | 52.4 ps, -3.75 ps | 25.5 ps, -2.19 ps | lock, schematic |
| Cold-start lock from reset release, the 64-cycle reference precharge included, worst of N = 6 to 9, nominal ring and worst search residue with 3 seeds (cold_start) | at most 4 us | 1.45 us | 1.45 us | 1.45 us | model |
| Relock after a write of N, worst, as above (relock) | at most 2 us | 1.28 us | 1.28 us | 1.28 us | model |
| Acquire settling, worst of 32 cases, against the 180-cycle slot; failed case checks (model_cases, own row) | 0 checks | 59 cycles; 0 | 42 cycles; 0 | 111 cycles; 0 | model |
| Hold range of the injection from N x 400 MHz, smallest of N = 6 to 9 and both directions |  | 0.177% | 0.207% | 0.110% | model bench, schematic |
| Drift of the committed corner file from this run, share of its tolerance (corner_files, own row) | at most 1 | 0 | 0 | 0 | model bench, schematic against the committed file |
| Tracking bandwidth, low gear, both paths, largest over 2 and 5 ps and N (tracking_bandwidth) | at most 4 MHz | 1.23 MHz (N = 9, 2 ps) | 1.17 MHz (N = 9, 2 ps) | 0.92 MHz (N = 9, 2 ps) | model |
| Jitter-transfer bandwidth at N = 6, 7, 8, 9 (jitter_transfer_bandwidth, worst) | at most 40 MHz | 25.1, 27.6, 30.2, 31.1 MHz | 34.0, 35.8, 34.1, 31.6 MHz | 17.8, 20.8, 22.3, 24.4 MHz | model, measured tables with the worst detection seed |
| beta at N = 6, 7, 8, 9 | about 0.4 at most | 0.327, 0.349, 0.362, 0.366 | 0.399, 0.397, 0.379, 0.345 | 0.237, 0.259, 0.280, 0.296 | model bench, schematic |
| Detector offset against the unmoved crossing at N = 6, 7, 8, 9 |  | +5.44, +5.02, +4.21, +3.66 ps | +4.97, +4.28, +3.72, +3.40 ps | +3.72, +3.03, +2.44, +1.58 ps | model bench, schematic |
| Largest sideband at any offset of a 4096-cycle locked record, N = 6 to 9, and the dither's peak-to-peak time-interval error |  | -40.4 dBc at 120 MHz (N = 9), 3.7 ps | -36.8 dBc at 100 MHz (N = 8), 6.2 ps | -39.7 dBc at 100 MHz (N = 9), 3.2 ps | model |
| Random jitter, 100 kHz to 200 MHz at 3.2 GHz (random_jitter, stretch) | at most 4 ps (stretch 3 ps) |  | 0.67 ps |  | jitter, estimate from ISF and .noise through the model |
| Injection bandwidth of the noise model at the jitter bench's beta, N = 8 (noise_model_bandwidth, own row) | at most 40 MHz |  | 30.5 MHz |  | jitter, model from the schematic's beta |
| Free-running ring at 1 MHz, locked output at 10 MHz |  |  | -86.9, -117.2 dBc/Hz |  | jitter, estimate |
| Detection-path misalignment, worst of 8 seeds and N = 6 to 9 (detector_misalignment, own row) | -6 to 6 ps | -5.50 ps (seed 1, N = 6) | -4.86 ps (seed 1, N = 6) | -3.91 ps (seed 1, N = 6) | detector, schematic |
| Seed table of the lock run against the detector bench's worst seed (detector_seed_table, own row) | at most 0 | 0 | 0 | 0 | detector, schematic |
| Latch hysteresis, pulse share at N = 9 (detector_hysteresis, pulse_share, own rows) | 0.25 ps, 0.35 | 0.0011 ps, 0.131 | 0.0204 ps, 0.188 | 0.0025 ps, 0.092 | detector, schematic |
| Divider count and ratio errors over the ring's range (divider_count, divider_ratio, own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | divider, schematic |
| Start from the latched state, worst of bands 0, 32, 63 (ring_start, own row) | at most 5 ns | 2.32 ns | 2.53 ns | 1.36 ns | startup, schematic |
| Power-up from a 10 ns ramp of vdd with ref_fast high for 160 ns: vdd_ring within 1%, ring running |  | 59.1 ns, 68.0 ns | 81.5 ns, 93.5 ns | 41.0 ns, 46.1 ns | startup, schematic |
| Regulator's phase margin with the ring's fitted load, unity-gain frequency (regulator_phase_margin) | at least 45 deg | 66.7 deg, 255 MHz | 81.8 deg, 99 MHz | 63.9 deg, 486 MHz | supply, schematic |
| Regulator's rejection from vdd at DC (reference held), 2, 10, 40 and 100 MHz, ring's fitted load |  | 41.5, 40.2, 40.5, 39.2, 35.1 dB | 46.5, 44.3, 44.6, 39.4, 34.3 dB | 37.4, 36.4, 36.7, 36.4, 35.0 dB | supply, schematic |
| The same at the 3 mA rating: phase margin; rejection at DC, 2, 10, 40, 100 MHz |  | 67.6 deg; 33.6, 33.1, 33.2, 32.8, 31.3 dB | 75.1 deg; 29.4, 29.2, 29.2, 28.8, 27.1 dB | 64.3 deg; 35.8, 34.9, 35.1, 34.9, 33.9 dB | supply, schematic |
| Regulator's output, dropout, own power; ring load (current, band it ran at); power-up to 1% at 3 mA | | 0.599 V, 101 mV, 0.437 mW; 1.57 mA at band 16, 3.22 GHz; 59 ns | 0.572 V, 93 mV, 0.310 mW; 1.02 mA at band 5, 3.19 GHz; 80 ns | 0.628 V, 107 mV, 0.642 mW; 2.48 mA at band 35, 3.18 GHz; 41 ns | supply, schematic |
| Logic bench: failed checks, cases, no-band flag, unknowns after reset | 0, at least 8, 1, 0 | 0, 34, 1, 0 | | | logic, model |
| Worst setup and hold slack of the routed logic, slow and fast Liberty, 5% derate (setup_slack, hold_slack) | at least 0 | +0.024 ns (slow), +0.017 ns (fast) | | | flow, extracted layout of the logic |
| Violations left after routing (route_violations) | 0 | 0 | | | flow, extracted layout of the logic |
| Logic power at 400 MHz, inject-state activity, typical (power_logic) | at most 6 mW | 0.406 mW | | | flow, extracted layout of the logic |
| Logic area (logic_area, reported only) | | 422 um2 | | | flow |
| Total power, analog at tt and logic (total_power_mw goal; stretch 4 mW) | at most 6 mW | 1.860 mW (2.14 mW under the stretch) | | | lock and flow |
| Logic bench and reset test on the routed netlist: failed checks, unknowns, cases (gate_level_bench, gate_level_reset, gate_level_cases, own rows) | 0, 0, at least 16 | 0, 0, 34 | | | flow, routed netlist in Icarus |

### Quick start

On a machine with the tools listed under Running, two commands do the main work. Each creates `build/venv` with the packages of `requirements.txt` the first time it is needed, so nothing has to be installed by hand first.

| Command | What it does |
|---|---|
| `make lock` | the transistor lock run at tt, with the control logic in the loop (about 33 CPU minutes) |
| `make check` | lints and compiles the RTL, builds the bring-up library, runs the unit tests and the whole `signoff run` (40 to 70 minutes on 8 cores) |

### Margins

The detection path has the least margin: its worst of 8 seeds is -5.50 ps at tt, N = 6 (seed 1, and seed 6 within 0.02 ps of it) against 6 ps, with a mean of -1.56 ps and a sigma of 2.63 ps over the seeds at that N. Two capacitors on the replica's driver, switched by the ratio select, now follow the ring's period, which the path's delay follows: N = 6 and 9 lie 0.3 to 1.3 ps apart where they lay 2.5 to 3.5 ps apart. The replica's copies of the tap buffer and the retime flop, which gave most of one seed's +6.09 ps at ss_hot, are drawn at twice the real stages' width, with a dummy load that keeps the replica edge's slope. Every added device drew fresh mismatch offsets (a device's draw follows its place in the sorted device list), and with the present set the largest part of the worst seed lies outside the bbpd, on the ring's ph0 tap buffer (-2.3 ps of seed 6's -6.0 ps at tt before the last re-centring). The nominal path lies within 1.17 ps of centre at every N and corner (ff_cold, N = 9), against the design review's ±0.5 ps; it was set 0.27 ps later than its best centring (±0.91 ps) to keep the seeds inside 6 ps at tt. Three designs are recorded in `doc/failures.rst`, and the row stays in `signoff/pending` (`detector-centring`). The jitter-transfer bandwidth comes next: 35.8 MHz at ss_hot, N = 7, against 40 MHz, with a fit error of 0.13 MHz (grid 35.2 MHz); the ring sized for 0.7 V read 35.2 MHz at N = 6. The lock run's agreement with the model reads 16.4% at ff_cold against 20%, the step response after the step there, where one fine unit is 0.07%. The 8-fin injection device brings beta back to 0.34 to 0.37 at tt and 0.33 to 0.40 at ss_hot, as before the resize. At ff_cold one fine unit of the bands in use is now 0.07 to 0.09%, against about 0.10% before, so the loop and the lock detector's runs are slower there in cycles: the longest run after a step inside the hold range is 133 cycles, and RUN_LIMIT moved from 112 to 167 (`doc/logic.rst`). The regulator's rejection at its 3 mA rating is 2.2 dB over the DC aim at ss_hot. In the routed logic of the flow run the slow corner's setup slack is +24 ps and the fast corner's hold slack +17 ps (flow bench rerun at commit fba3f65 with RUN_LIMIT = 167, whose run counter is one bit wider).

The worst N of the detection path differs by corner and seed, so the detector bench runs each of its 8 seeds at N = 6 to 9. Each seed's latch balance is searched once, with the latch clocked at 3.2 GHz, and used at every ratio, because the latch sees only the div_clk and replica edges, whose shape does not depend on N. The ring fit and the nominal preruns are shared by the seeds, and only the path run is repeated for each seed and ratio. The seeds run four at a time, and the nominal latch search runs beside the nominal path. Seed 1 is the worst at every corner, and the lock run's seed table names it; at tt seed 6 reads -5.49 ps at N = 6, within 0.1 ps of it. Worst seed and nominal path at each N (schematic, `python3 -m pavett.detector` at commit 62a36fa, three corners side by side on 8 cores, 6.0, 5.6 and 6.3 CPU minutes):

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 6 | -5.50 ps (seed 1), nominal -0.64 ps | -4.86 ps (seed 1), nominal +0.88 ps | -3.91 ps (seed 1), nominal -0.10 ps |
| 7 | -4.88 ps (seed 6), nominal -0.26 ps | -4.00 ps (seed 1), nominal +1.09 ps | -3.00 ps (seed 1), nominal +0.52 ps |
| 8 | -4.48 ps (seed 6), nominal +0.03 ps | -3.42 ps (seed 1), nominal +1.16 ps | -2.41 ps (seed 1), nominal +0.90 ps |
| 9 | -3.82 ps (seed 6), nominal +0.46 ps | +3.04 ps (seed 7), nominal +1.10 ps | +2.44 ps (seed 7), nominal +1.17 ps |

Random jitter at ss_hot is estimated at 0.67 ps against 4 ps (0.47 ps before the regulator). The free-running ring reaches -86.9 dBc/Hz at 1 MHz, 1.1 dB over the plan's budget of -88 dBc/Hz, and the largest single group is now the regulator's white noise through vdd_ring (-91.2 dBc/Hz at 1 MHz), then the inverters and keepers (-94.6 to -96.9). Injection with beta = 0.375 (30.5 MHz) holds the locked output near -117 dBc/Hz inside its bandwidth. The noise rests on BSIM-CMG's default noise parameters, because ASAP7's model cards set none (`doc/jitter.rst`). `make pn-check` compared the ISF method with a ring transient carrying seeded white noise currents at ss_hot on the ring sized for 0.7 V and was not repeated: at 1 MHz the two agreed within 0.14 dB (`doc/phase_noise_check.rst`).

![Phase noise by source](doc/phase_noise.png)

The phase-noise plot is drawn by `tools/plot_phase_noise.py` from the jitter bench's table of `make signoff` at commit 6d18a13 (estimate).

### Doubled wire loads

The doubled-wire rerun on the circuits of commit 5e7230d (signoff run with `circuits/wireload_doubled.sp`, schematic) met 36 of 46 rows: the detection path's nominal misalignment at ss_hot moved from about +1.0 to +4.7 ps, its worst seed read +5.81 ps at tt against 6 ps, the detector bench stopped at ss_hot on a latch search whose decisions crossed by 0.22 ps, and the committed corner files, which hold the single-wire circuits, drifted 14.8 to 17.9 times their tolerance (`doubled-wire` in `signoff/pending`, `doc/failures.rst`). Its table was not written, so `doc/doubled_wire.rst` still holds the earlier run. That run, at commit ad9cdeb on the ring sized for 0.7 V, reran every row with each local net's wire load doubled (0.30 fF), and `tools/wire_table.py` wrote `doc/doubled_wire.rst` from it and the single run; every row met its limit there. Its figures no longer describe the circuits. The moves that mattered most then:

| Row | Corner | 0.15 fF | 0.30 fF |
|---|---|---|---|
| fmax | ss_hot | 4.002 GHz | 3.984 GHz |
| fmin | ff_cold | 2.171 GHz | 2.145 GHz |
| band_overlap | ss_hot | 62.2% | 65.9% |
| ref_spur | ss_hot | -48.0 dBc | -42.1 dBc |
| phase_error | ff_cold | 0.41 ps | 0.50 ps |
| model_agreement | ss_hot | 18.3% | 18.9% |
| jitter_transfer_bandwidth | ss_hot | 39.8 MHz | 35.9 MHz |
| jitter_transfer_bandwidth | ff_cold | 26.0 MHz | 29.0 MHz |
| random_jitter | ss_hot | 0.470 ps | 0.477 ps |
| detector_misalignment | ss_hot | +3.38 ps | +3.82 ps |
| ring_start | ss_hot | 2.92 ns | 3.04 ns |

The ring slowed by 0.4 to 1.2%, and the lock run, the model and the jitter estimate moved by little. The detection path moved by under 0.5 ps because the replica's wire loads scale with its copies of the real stages; the replica's new resistor drives the tap copy's wire, so its delay now grows with the wire load as an RC, which that run did not see.

### Crossings

`make crossings` ran the osc, startup, divider, detector and model benches at slow and cold (ss, 0.665 V, -40 C), fast and hot at low supply (ff, 0.665 V, 125 C) and with the passives against the devices (`doc/crossings.rst`) on the ring sized for 0.7 V, and was not repeated for the ring on its regulator. `make receivers` ran the divider, retime and outbuf on vdd with a clock from a tap on vdd_ring at ff_cold, at ff, 125 C, 0.665 V (vdd_ring 0.571 V) and at tt: every input stage switched and settled, the largest extra static current was 101 nA (divider, fast and hot), outbuf's duty cycle read 52.2 to 52.6% and the delays grew by 2 to 4.5 ps, in 9.8 CPU minutes (schematic, run on the circuits before the injection device went from 6 to 8 fins and the replica took its resistor, which none of those stages sees).

### Other runs

The lock run carries the detector bench's worst detection-path seed at each corner itself (`detector.WORST_SEED`, seed 1 at every corner). `make dnl-seeds` (30 seeds at tt) and `make divider-long` were last run on the ring sized for 0.7 V and were not repeated; their figures are in the history of this file.

Analog power at tt by block (lock run of the clean-clone CI at commit 5e7230d): the ring domain from vdd_ldo (ring with tap buffers, injgen, the bbpd's replicas and the regulator) 1.385 mW, outbuf 0.044 mW, divider 0.015 mW, bbpd's latch, retime copy and select 0.006 mW, retime 0.002 mW, refbuf 0.001 mW, 1.454 mW in all. The routed logic adds 0.406 mW at 400 MHz with the switching activity of 200 inject-state cycles of the gate-level run (`doc/flow.rst`), so the total is 1.860 mW against 6 mW, and 4 mW for the stretch.

The table gives each bench's CPU minutes a corner in the clean-clone CI run at commit 5e7230d, where the benches ran side by side on 8 cores; the lock run goes on for 46 cycles after its step at every corner, and the detector bench holds 6 more devices than before. The model bench runs two ngspice runs at a time, and the lock bench its first pre-run beside its injection runs. Every simulation slows when the machine is full.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock | 33.4 | 32.9 | 35.9 |
| model | 33.2 | 38.5 | 30.2 |
| osc | 7.8 | 11.9 | 5.2 |
| dnl | 10.6 | 10.5 | 10.6 |
| detector | 6.8 | 6.7 | 7.5 |
| divider | 3.6 | 3.4 | 3.9 |
| startup | 6.2 | 6.1 | 7.3 |
| supply | 2.5 | 2.9 | 3.0 |
| jitter | | 4.2 | |
| logic | 1.1 | | |
| flow | 22.7 | | |

The clean-clone run of `.ci/run` at commit 5e7230d took 68 minutes and ended SIGNOFF OPEN: 41 of 46 rows met, the five rows of the supply's tones and step and of the quadrature output open in `signoff/pending` because those parts are not built, the total-power goal met (1.860 mW) and 6 of 6 faults caught; `doc/datasheet_figures.rst` is generated from that run. Its bench stage took 47 minutes (2846 s) alone on 8 cores, and its fault stage 20 minutes with the doubled-wire run beside it. That is over the specification's aim of 30 minutes (`ci-time` in `signoff/pending`), because the benches' own work, about 350 CPU minutes with the lock run 46 cycles after its step at every corner, holds the bench stage near 45 minutes by itself. The run before it, at commit 79044cb, stopped the lock bench at ss_hot on the model's balance (`doc/failures.rst`) and took 53 minutes.

![Tuning curves](doc/tuning_curves.png)

The tuning curves are drawn by `tools/plot_tuning.py` from the osc bench's runs at the three corners of `make signoff` at commit 6d18a13 (schematic).

![Lock transient at tt](doc/lock_transient.png)

The lock-transient plot is drawn by `tools/plot_lock.py` from the tt lock run of `make signoff` at commit 6d18a13 (schematic, detection-path seed 3, see [The lock run](#the-lock-run)). It shows the detector-input error with the model's replay of the run, the injection pulse against the stage-0 crossing, and the fine code with the detector's decisions.

![Routed control logic](doc/layout.png)

The routed control logic (422 um2 of cells) is drawn by `tools/plot_layout.py` from the GDS of `make flow` on the tree that became commit fba3f65 (the plot's title names the commit before it).

## Sign-off

`signoff` is the sign-off command this project needs (it is installed on the project's machines, `signoff help`). `signoff run signoff/pavett.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met and every part of the specification that is not built yet, each with its reason.

The configuration is `signoff/pavett.toml`. It includes `signoff/pavett.limits.toml`, which is an exact copy of the locked limits, and reads the wire load `{cwire}` from the file named by its variable `wireload`: `circuits/wireload.sp` (0.15 fF) by default, `circuits/wireload_doubled.sp` (0.30 fF) for the doubled-wire run. The configuration adds rows of the project's own: `lock_balance` (early takes both values at the end of the lock run), `divider_count` and `divider_ratio` (the divider over the ring's whole range), `ring_start` and `ring_started` (the ring's start from the latched common-mode state), `detector_misalignment`, `detector_seed_table`, `detector_hysteresis` and `pulse_share` (the detection path under mismatch, the lock run's seed against the detector bench's worst, the latch's memory of its last decision and the pulse width at N = 9), and `gate_level_bench`, `gate_level_reset` and `gate_level_cases` (the logic bench and the reset test on the routed netlist).

Six planted faults check that the benches catch a designer's slip. Each is a patch in `tests/faults/` that signoff applies to a copy of the project, and each reruns only its row's bench. The fault stage of the clean-clone CI run at commit 5e7230d caught all six; it took 19.6 minutes there with the doubled-wire run beside it (8.0 minutes in the run before it, at commit 79044cb, beside a two-simulation scratch run). The figures are from the run at commit 5e7230d:

| Fault | Slip | Caught by |
|---|---|---|
| search_comparison_reversed | the band search's count comparison reversed | logic_bench |
| run_limit_48 | the run limit put back to 48 decisions | logic_bench |
| window_through_ratio_write | the count window left running through a write of N | logic_bench |
| injection_device_fins | the ring's injection device drawn with 24 fins in place of 8 | noise_model_bandwidth (jitter bench, 115.0 MHz against 40 at ss_hot) |
| replica_delay_resistor | the bbpd replica's delay resistor drawn as 1 Ohm in place of 4.4 kOhm | detector_misalignment (detector bench, -16.6 ps at tt, -15.0 to -16.6 ps, every corner outside) |
| setup_margin_negative | the flow's setup repair margin set to -100 ps, to take the clock's setup uncertainty back out of the repair | setup_slack (flow bench, -0.059 ns) |

The layout fault replaced `sdc_period_in_ns` (the reference period in the SDC written as 2.5, in ns, where the kit's SDC is in ps), whose flow repaired against a 2.5 ps clock and took 13.9 minutes in the CI run at commit 262b1e0. A slip that stops the flow would end sooner, but the flow bench then prints no figure and signoff counts a crash as no catch, so the layout fault must route the logic and miss `setup_slack` on its value (`doc/flow.rst`). The injection fault reran the model bench at three corners for 31 minutes in that run. It now moves `noise_model_bandwidth`, the injection bandwidth of the jitter bench's noise model at its own measured beta, which the jitter bench makes in about 3 CPU minutes at ss_hot; that row is a model figure from a schematic sweep, held to the jitter-transfer limit so that the random-jitter estimate is made at a bandwidth the product may have. The model bench's `jitter_transfer_bandwidth` would catch the same slip.

## Benches

Each bench is a Python command that signoff runs at tt, ss_hot and ff_cold through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and each prints its CPU minutes.

| Bench | Command | What it runs |
|---|---|---|
| lock | `python3 -m pavett.bench lock` | ring search, injection response and locked run at the run's codes with the pre-run of the whole loop beside them, 60 to 76 reference cycles of the whole transistor loop with the control top in d_cosim and its lock output probed, the model's replay of the same run from its start error |
| osc | `python3 -m pavett.osc` | every band at fine codes 0 and 63, the codes stepped inside four transients of 16 bands at a 2 ps step, with the ring loaded by the input stages of its next blocks |
| dnl | `python3 -m pavett.dnl` | all 64 fine codes in the band nearest 3.2 GHz under 3 fixed mismatch seeds on every ring device |
| divider | `python3 -m pavett.divider_bench` | the ten-bit ring-cycle count of each window and the ratio on the real ring at band 0, fine 0 and band 63, fine 63 |
| startup | `python3 -m pavett.startup` | the ring from the latched state (11, 00, 11, 00) at bands 0, 32 and 63, and the power-up of the regulator and the ring at band 32 from a 10 ns ramp of vdd, with ref_fast high for the 160 ns precharge |
| model | `python3 -m pavett.model_bench` | the ring table, the injection response and the detector offset at N = 6 to 9 with the detector bench's worst seed (two runs at a time; 20 to 27 CPU minutes and 12 to 19 minutes a corner), and the divider timing, then the hold range, the drift of the committed corner file, the logic around the model for cold start and relock at N = 6 to 9 from the nominal ring and from the worst search residue with three seeds, the two bandwidth sweeps and a 4096-cycle locked record at each N for its sidebands |
| detector | `python3 -m pavett.detector` | latch offset and hysteresis, then the settled misalignment of the detection path under 8 fixed mismatch seeds at N = 6 to 9 (four seeds at a time), and the worst seed against the committed seed table |
| jitter | `python3 -m pavett.jitter` | at ss_hot only: the ring at 3.2 GHz, its impulse sensitivity function from 32 charge kicks, .noise at 24 bias points through the cycle, beta at N = 8, and the model's s-ILPLL expression integrated from 100 kHz to 200 MHz (`doc/jitter.rst`) |
| logic | `python3 -m pavett.logic_bench` | the cocotb logic bench around the model and the reset test (no corners) |
| supply | `python3 -m pavett.supply` | the ring at the 3.2 GHz codes (band 0 where it can't reach them) at vdd_ring and ±10 mV for its average current, incremental conductance and switched capacitance, then `.ac` of the regulator with the ring replaced by that load and by the same load scaled to the 3 mA rating: the loop gain broken at the amplifier's sense input, and the rejection from vdd with the reference held and through its filter; then a power-up transient with the precharge at the rated load (`doc/regulator.rst`) |
| flow | `python3 -m pavett.flow` | the logic through the kit's stock OpenROAD flow (synthesis at the slow corner, repair at slow and fast with a 5% derate, 400 MHz), timing and power of the routed design with its extracted parasitics, and the reset test and the logic-bench cases on the routed netlist in Icarus, split over three simulations beside the RTL reference (four OpenROAD threads, no corners, `doc/flow.rst`) |

Mismatch is a threshold offset (BSIM-CMG `delvtrand`) with sigma 30 mV for one fin at 20 nm, scaled by 1/sqrt(nfin × L / 20 nm), drawn per device from a fixed seed.

## Running

| Command | What it does |
|---|---|
| `make check` | the test command: lints and compiles the RTL, builds the bring-up library, runs the pytest suite, then `signoff run signoff/pavett.toml` |
| `make venv` | creates `build/venv` with the packages of `requirements.txt`; every target that runs Python does this first |
| `make lock`, `make lock-corners` | the transistor lock run at tt, or at the three corners side by side |
| `make osc` | the oscillator bench at the three corners and the tuning plot |
| `make model`, `make divider-bench`, `make startup` | one bench at tt |
| `make logic` | the logic bench and the reset test |
| `make scenarios` | the scenario files of `tests/cases/` through the logic and the model |
| `make corner-files` | regenerates the model's corner files in `tests/cases/` from the transistors |
| `make divider-long` | a continuous count of three 80 ns windows at ss_hot |
| `make plots` | redraws the lock-transient plot from the last `make lock` |
| `make jitter` | the jitter bench at ss_hot and the phase-noise plot |
| `make fin-op` | operating points of the regulator's candidate fins at ss_hot, tt and ff_cold (`doc/regulator.rst`) |
| `make pn-check` | the ISF estimate against a ring transient with injected white noise (`doc/phase_noise_check.rst`) |
| `make doubled-wire` | `signoff run` with every wire load doubled, then `doc/doubled_wire.rst` from that run and the last `make signoff` |
| `make crossings` | the osc, startup, divider, detector and model benches at the four crossings of `bench/crossings.toml` (`doc/crossings.rst`) |
| `make flow` | the flow bench by hand in `build/flow` (`doc/flow.rst`) |
| `make gate-level` | the reset test and the logic-bench cases on the routed netlist of the last `make flow` |
| `make layout-plot` | draws the routed logic of the last `make flow` into `doc/layout.png` |
| `make datasheet` | writes `doc/datasheet_figures.rst` from the last `make signoff` and `make doubled-wire` runs |

`.ci/run` installs make, rsync and g++, then runs `make check`, which puts the Python packages of `requirements.txt` into `build/venv` and runs every Python command from there. It needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Verilator 5, Yosys, OpenROAD, KLayout, the ASAP7 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`, which the machine image carries.

## The lock run

The lock bench works at the corner that signoff hands it, with the detector bench's worst detection-path seed at that corner (`detector.WORST_SEED`) on every deck of the detection path, the loop's own included:

1. It finds the band, fine code and fraction that put the free-running ring at 3.2 GHz, with the ring loaded by the input stages of its next blocks.
2. At those codes it measures the injection's phase response (correction per reference cycle against the offset of the stage-0 crossing from the pulse centre, with points under 1 ps apart within a pulse width of the centre) and a short injection-locked run that gives the detector offset with the replica path.
3. A pre-run of the whole loop measures the free-running frequency over 18 ring periods from 1 ns after the preset codes arrive. The fraction is then set 0.52 fine units faster than the loop's balance in the inject state, where the ring's drift over a reference period equals the injection's correction with the crossing the detector offset and its own move from the pulse centre (`model.balance_correction`). A preset that moves to another whole code gets a pre-run of that code and is corrected once more. The distance is printed (`preset_from_balance_units`).
4. From the model with the run's own figures, the reference step of 10 ps comes once every 4-cycle mean of the model's approach from the 42 ps start stays within 1 ps of its end, so that the 4 cycles ahead of the step hold no approach, at cycle 14 to 30 (`step_cycle`). The run lasts 46 cycles more: at ff_cold, where one fine unit is 0.07%, the integral takes up to 30 of them to bring the detector's decisions back to both values after the step, and the sideband search reads the last 16.
5. The whole transistor loop runs in the inject state. The control top (`rtl/ctrl_top.sv`) runs in d_cosim under Icarus, inside `bench/lock_top.sv`, which writes RATIO, MANUAL (with the lock preset), FRACTION and CONTROL over the register bus on a write clock of its own, because the reference is held low until its first edge. GEARS is not written, so the loop runs the reset gears (1/32 fine unit a cycle in inject). The codes reach the ring through bridges with 20 ps edges and 2 kOhm (a kit BUFx2 output at mid swing), and lock and lol come out through the same bridges to deck nodes that are probed. The first reference edge is placed 42 ps ahead of the free-running divided edge at the detector.
6. The last 8 cycles give the static phase error, the reference spur and the power, and the last 16 the worst sideband.

The preset of MANUAL.lock skips only the 64-cycle entry rule, so the product's loss-of-lock rules judge every cycle of the run. A cycle is held when the lock output stays high through it, div_clk has exactly one rising edge in each neighbouring reference period, the divided period holds exactly 8 rising ph0 edges, and the detector-input error is within 3 ps of the mean of the last 8 cycles. `held_cycles` counts the held cycles at the end of the run. The phase error is taken between the replica reference (`rep_edge`) and div_clk, the two nodes in front of the detector's matched input inverters. epsilon is the mean offset of the stage-0 differential crossing from the injection pulse centre over the last 8 cycles. `early_both` is 1 when early, as the logic samples it on the falling edge of ref_clk, takes both values in the last 8 cycles.

`spur_dbc` (row ref_spur) is the larger sideband at 400 MHz over the last 8 cycles. `spur_worst_dbc` and `spur_worst_offset_mhz` give the largest sideband at any offset over the last 16 reference cycles (40 ns) of clk_out. The waveform is resampled uniformly and transformed with a rectangular window, so the bins are 25 MHz apart and a locked carrier falls on bin 128. Every bin from 25 MHz to 1.6 GHz on either side of the carrier is a sideband, so DC and the second harmonic are never read. The 16 cycles start at least 10 cycles after the step.

`step_mismatch_pct` (row model_agreement) compares the run with the model at the same corner over the whole response. The model takes its ring from the pre-run's frequency at the preset codes and the search's fine slope, and its injection response (with the crossing's own move by its pulse), pulse delay and detector offset against the unmoved crossing from the benches that the lock command runs at those codes with the same seed. It compares the error that the detector sees, starts from the run's measured start error, replays the fine code that the control top applied after each falling reference edge, takes the same step at the same cycle and is never restarted. `approach_mismatch_pct` is the largest difference over the cycles before the step as a percentage of the start error. `step_response_mismatch_pct` is the largest difference over the 4 cycles before the step and the 16 from it, each response less the mean of its 4, as a percentage of the step. The row takes the larger.

The lock runs at the product's own settings gave the figures below (schematic, each corner with its worst detection-path seed, 46 cycles after the step), from the clean-clone CI run at commit 5e7230d. The model rows come from the model with the run's own figures.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Detection-path seed | | 1 | 1 | 1 |
| Preset from the balance (negative is faster) | at least 0.5 units | -0.520 units | -0.521 units | -0.520 units |
| Step cycle, run length (model) | | 29, 75 | 28, 74 | 30, 76 |
| Start error (lock_start) | at least 40 ps | 42.4 ps | 41.6 ps | 42.1 ps |
| Held cycles at the end (lock_typical, lock_corners) | at least 16 | 43 | 44 | 42 |
| Cycles with lock low, lol at the end | | 1 (the first), 0 | 1 (the first), 0 | 1 (the first), 0 |
| Static phase error, last 8 cycles (phase_error) | at most 10 ps | +0.96 ps | +0.29 ps | +0.33 ps |
| Reference spur, 400 MHz, last 8 cycles (ref_spur) | at most -32 dBc | -49.0 dBc | -56.0 dBc | -55.4 dBc |
| Worst sideband, last 16 cycles, and its offset | | -40.1 dBc at 75 MHz | -39.0 dBc at 100 MHz | -45.1 dBc at 75 MHz |
| Approach against the model, share of the start error | | 4.5% | 4.4% | 6.5% |
| Step response against the model, share of the step | | 6.6% | 4.2% | 16.4% |
| Model agreement, the larger (model_agreement) | at most 20% | 6.6% | 4.4% | 16.4% |
| early takes both values, last 8 cycles (lock_balance) | 1 | 1 | 1 | 1 |
| Analog power (power_analog) | at most 6 mW at tt | 1.454 mW | 0.966 mW | 2.288 mW |
| CPU minutes of the whole bench, one ngspice thread | aim 30 | 33.4 | 32.9 | 35.9 |

Every cycle has lock high from the preset at the first falling reference edge on, so the held count is set by the 3 ps window. With the ring preset fast, the approach undershoots to about -3 to -6 ps, and the integral path takes the ring back to its balance over some 20 cycles, so the model places the step at cycle 27 or 30. At ff_cold one fine unit is 0.07%, and the integral took 27 cycles after the step to bring early back to both values; the run of 26 cycles after the step held 23 cycles but missed `lock_balance` there (`doc/failures.rst`). The earlier runs with the preset on the slow side, and before the model carried the crossing's own move, are in `doc/failures.rst`. The worst sideband lies where the error wanders in the bang-bang limit cycle with the sigma-delta dither over those 16 cycles. No row judges it.

ngspice's devices are silent in transient, so the lock run's edge spread is not random jitter and is not given as such. Random jitter is an estimate of the jitter bench, from the ring's impulse sensitivity function and .noise through the model (`doc/jitter.rst`).

## The model

`pavett/model.py` is a sampled loop with one update per reference cycle. The ring is a table of frequency against band at fine code 32 with a fine slope for each band. The divided edge's error moves by N × T_ring - T_ref a cycle. With injection on, the measured phase response corrects it, tabled against the crossing's offset from the pulse centre and periodic in half a ring period, with beta as its slope at zero. The crossing that clocks the divided edge lies inside or after the pulse, so the pulse already moves it in its own cycle: the table carries that move beside the correction, and the detector sees the error less the move. The detector is a sign with its measured offset, replica path included, referred to the crossing as it would lie without the pulse. The divider's count takes the single ring cycles of the injected ring that pass its gate while cnt_en is high (the injection's correction, a slip and a reference delay move it, and the gate acts at its measured delay after the falling reference edge), holds while cnt_en is low, and a count held past the measured hold time takes one jump. The s-ILPLL noise expression (Plessas, Gioulekas and Kalivas, "Phase noise performance of fully differential sub-harmonic injection-locked PLL", equation 2) is in the model, with the ring's free-running phase noise as its input, which the jitter bench measures.

cocotb closes the logic in Icarus around the model (`pavett/cosim.py`), one model update per reference cycle, with the bring-up library driving the register bus. The tracking bandwidth is the -3 dB point of the divided edge's phase against a swept sinusoidal reference phase modulation in manual track without injection, both paths in low gear, at swings of 2, 5 and 20 ps, the largest over the swings and N = 6 to 9. The swings run from the smallest, and the sweep stops at the first swing whose coarse grid already falls through -3 dB below the largest bandwidth so far, because a bang-bang loop follows a larger swing less far. Before each sweep the loop is pulled in with faster low gears, because the mean code in inject misses the balance without injection by more than the low gear's proportional step can hold. The jitter-transfer bandwidth is the -3 dB point of the output phase response with injection on to a 5 ps modulation, each frequency run four times and averaged because the sigma-delta dither scatters one reading by about 1 dB. Between the two grid points around the -3 dB point a second sweep runs every 0.5 MHz with eight repeats, and the figure is the crossing of a straight line of gain in dB on frequency fitted to those points and the two grid points, printed with its standard error. A 4096-cycle record of the locked loop at each N gives the time error of every output edge, with the ring free-running between pulses, and from it the largest sideband at any offset from 0.6 MHz to half the output frequency (flat-top window) and the peak-to-peak time-interval error. `python3 -m pavett.scenario FILE` runs a scenario of `tests/cases/` (corner figures, N writes, reference steps and frequency offsets, supply steps or drift), prints lock time, final state and flags, and exits non-zero when an expectation that the file states (lock held, lock within a bound, lol, cal_fail) is not met. The corner files in `tests/cases/` are written by `make corner-files` from committed circuits (their `source` field names the circuits' commit) and serve the logic bench and the scenarios. The model bench measures its own figures at each corner of each run and compares them with the committed file of that corner (project row `corner_files`).

### Corner files

`make corner-file-<corner>` writes `tests/cases/corner_<corner>.json` with `python3 -m pavett.characterise`. The injection and locked runs carry the detector bench's worst detection-path seed at that corner (`detector.WORST_SEED`). The model reads these fields; the others are records of the runs.

| Field | Content |
| --- | --- |
| `band_hz`, `fine_per_unit` | ring frequency at fine code 32 and relative change per fine unit, each of the 64 bands |
| `injection_by_n` | at N = 6, 7, 8 and 9: `offset_s`, `correction_s` and `immediate_s` (the crossing's own move), `pulse_width_s`, `half_period_s`, `beta` |
| `injection` | the N = 8 table, for readers of a single table |
| `detector_offset_by_n` | detector offset at each N against the crossing without its pulse, which the model uses |
| `detector_offset_s` | detector offset at N = 8 against the crossing as the pulse leaves it, as the lock bench measures it |
| `mismatch_seed` | the detection-path seed of the injection and locked runs |
| `count_hold_s`, `count_hold_bound`, `restart_cycles`, `count_gate_s`, `divider_latency_s`, `pulse_delay_s` | divider and count timing |

Every table keeps its points within 1 ps of each other out to one pulse width from the centre, and within 4 ps over the rest of the half period (`largest_gap_s_by_n`, `outer_gap_s_by_n`).

## Logic

The control logic is `rtl/ctrl_top.sv` and the modules below it, clocked on the falling edge of ref_clk. `doc/logic.rst` describes its ports, sequence, lock detection and manual mode.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | RATIO | rw | [3:0] N, reset 8. A value outside 6 to 9 is refused and sets ratio_error. A valid write restarts the band search and its count window at the next edge, and clears lol, cal_fail and the failure history, in manual mode too |
| 1 | GEARS | rw | [2:0] kp_high, [5:3] kp_low, [9:6] ki_high, [13:10] ki_low (reset 7, 2, 15, 7); kp is 2^(2 kp - 11) fine units, ki 2^(2 ki - 30) units a cycle, and inject steps 2^11 times the ki_low step |
| 2 | CONTROL | rw | [0] enable, [1] manual, [2] inject_allowed (reset 0b100) |
| 3 | MANUAL | rw | [5:0] band, [11:6] fine code, [14:12] state held in manual mode, [15] lock preset: sets lock one edge after the held state is in place, skipping only the 64-cycle entry rule |
| 4 | FRACTION | rw | [9:0] fraction of a fine unit |
| 5 | STATUS | r | [2:0] state, [3] lock, [4] lol, [5] cal_fail, [6] ratio_error, [11:8] hand-overs from inject to acquire, held at 15 |
| 6 | CODES | r | [5:0] band, [11:6] fine code |
| 7 | COUNT | r | [8:0] pair count of the last window (16 N a 32-cycle span, more after a window held open) |

The states are RESET (0), SEARCH (1), ACQUIRE (2), TRACK (3), INJECT (4) and FAIL (5). rst_n is asserted at once and released through two flops on the falling edge of ref_clk. From reset the output `ref_fast` holds the regulator's reference filter bypassed for 64 reference cycles, and the band search starts only after it falls; a later disable leaves it low, because the filter is already charged and the bypass would pass supply noise to the ring's reference. From track on, a run of equal decisions longer than 167 clears lock (1.25 times the longest run that a ring step of 90% of the injection's hold range, taken from the loop's balance, gives at ff_cold, N = 6), and so does a pair count more than one from 16 N. In inject the logic also counts single ring cycles, the divider's first stage included, and holds their running total since lock at zero: an offset that lasts two windows clears lock, and a window is held open through a long run so that no ring edge hides in the gap between windows. Any single ring slip clears lock within 237 cycles. A lock clears the failure history only once it has held 256 cycles. In inject a fine code at 4 or 59 hands the loop back to acquire with lock kept. `doc/logic.rst` gives the rules, the hold range at each corner and N and the analysis behind each number.

The logic bench (`tests/logic/`, `python3 -m pavett.logic_bench`) closes the logic around the model and drives it through the bring-up library. Its 34 cases are cold start from the worst search residue with the ff_cold figures at N = 6 and 9, cold start at N = 9 with the ss_hot figures, relock after a write of N, two writes of N at five gaps from 20 to 200 cycles, a write of N just before the search ends, a write of N in manual mode, slow drifts across three bands with the ff_cold and ss_hot figures and with bands of 17 and 24 fine units, ring steps at 90% of the hold range (kept) and at three times it (cleared and relocked) at each corner, the run lengths that size the run limit, a 300 ppm reference offset held for 50 us, a supply step that makes the ring run away, a single ring slip at tt and at every phase of the window sequence at ss_hot with N = 9, a one-off reference delay of one ring period, a search that finds no band, repeated failure on the same band, failures alternating between two bands, a band step past the end, the whole fine range in band 0 and 63, a bad N through the bring-up library, a held manual inject state, a lock preset through MANUAL that holds in lock and is cleared by one ring slip, lock held at each corner's figures, and the reference precharge (`ref_fast` high for 64 cycles from reset and low before the search's first count window). Exact-answer unit cases of the RTL run in pytest. The planted logic faults that the bench must catch are `tests/faults/search_comparison_reversed.patch`, `run_limit_48.patch` (the run limit of the first release) and `window_through_ratio_write.patch` (the count window left running through a write of N).

The flow bench (`python3 -m pavett.flow`, `doc/flow.rst`) runs the logic through the kit's stock OpenROAD flow: synthesis at the slow corner, placement, clock tree and routing with repair at the slow and fast corners and a 5% derate on both, with the reference at 400 MHz and the falling-edge sampling kept. It times the routed design with its extracted parasitics, reports power at the typical corner with the switching activity of the inject state from a gate-level run, and reruns the reset test and the logic-bench cases on the routed netlist. `tests/faults/setup_margin_negative.patch` is the planted layout fault that it must catch.

## Bring-up library

The bring-up code is C++ behind a C interface (`sw/pavett.h`), built by `make sw` into `build/sw/libpavett.so`. A device is opened on three bus callbacks supplied by the caller (read a register, write a register, and wait a number of reference cycles) and the number of reference cycles that one bus access takes. The cocotb bench loads the library through `pavett/bringup.py`. The blocking calls run under `cocotb.task.bridge` and the bus callbacks are coroutines wrapped by `cocotb.task.resume`. An exception in a callback is raised again as `BusError` when the call returns.

| Function | Action | Returns |
|---|---|---|
| `pavett_open(bus)` | copies the bus callbacks and `access_cycles` | device, or NULL for a NULL bus or callback or `access_cycles` of 0 |
| `pavett_set_ratio(device, n)` | writes RATIO and reads it back with STATUS.ratio_error | OK, BAD_RATIO (N outside 6 to 9, nothing written), REFUSED |
| `pavett_set_gears(device, gears)` | writes GEARS and reads it back | OK, BAD_ARGUMENT (a gear too wide for its field), REFUSED |
| `pavett_calibrate(device)` | holds the sequencer in reset, then enables it with injection allowed and manual off | OK, REFUSED |
| `pavett_wait_lock(device, max_ref_cycles)` | polls STATUS every 4 reference cycles; the bound counts each status read as well as the waits | OK, CAL_FAIL (outranks lock), LOST (bound reached with lol set and lock low), TIMEOUT |
| `pavett_read_status(device, status)` | decodes STATUS and CODES | OK |
| `pavett_error_text(code)` | short text for a code | string |

| Code | Value | Meaning |
|---|---|---|
| PAVETT_OK | 0 | done |
| PAVETT_BAD_RATIO | 1 | N outside 6 to 9 |
| PAVETT_TIMEOUT | 2 | no lock within the bound |
| PAVETT_CAL_FAIL | 3 | STATUS.cal_fail set |
| PAVETT_BAD_ARGUMENT | 4 | NULL device or pointer, gear out of range, or an exception thrown by a callback |
| PAVETT_REFUSED | 5 | a written register did not read back, or ratio_error was set |
| PAVETT_LOST | 6 | lock lost (STATUS.lol set) and not regained within the bound |

## Documents

- `doc/datasheet.rst`: the datasheet, with figure tables generated by `tools/datasheet.py`.
- `doc/logic.rst`: the control logic, its registers, sequence and lock rules.
- `doc/flow.rst`: the logic's OpenROAD flow, its constraints and the routed results.
- `doc/bringup.rst`: the loop closed on stand-ins and the swap of each block to transistors.
- `doc/design_review.rst`: the review findings, their fixes and the run or test that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/jitter.rst`: the random-jitter estimate from the ISF and .noise through the model.
- `doc/regulator.rst`: the ring's regulator, its fins, gain budget, figures and area.
- `doc/phase_noise_check.rst`: the ISF method against a transient with injected noise.
- `doc/doubled_wire.rst`: every row at single and doubled wire load (generated by `tools/wire_table.py`).
- `doc/crossings.rst`: the blocks' shortest benches at the crossings of the specification's ranges.

## Packages

`requirements.txt` pins the Python packages that make installs into `build/venv`: numpy, pytest, cocotb 2.1, scipy and matplotlib (the plots).
