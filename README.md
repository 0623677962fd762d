# Pavett

Pavett is a sub-harmonically injection-locked clock multiplier for the PHY of a wide stacked-memory interface. It takes a 400 MHz reference and gives 2.4 to 3.6 GHz (N = 6 to 9, 3.2 GHz at N = 8) on the ASAP7 predictive FinFET kit at 0.7 V. A digitally tuned four-stage pseudo-differential ring is first phase-locked by a bang-bang loop. Each reference edge is then narrowed into a short pulse that shorts the two nodes of ring stage 0, so the reference sets the ring's phase once per reference period and the loop only keeps the ring's free-running frequency centred.

The analog blocks are hand-written SPICE subcircuits in `circuits/`, the logic is SystemVerilog in `rtl/`, and the benches and measurements are Python in `pavett/`. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
 ref_in ─► refbuf ──ref_clk──┬──────────────► injgen ──inj_pulse──► ring ──ph2──► outbuf ─► clk_out
                             │                                       ▲  │
                             │                   band[5:0], fine[62:0]  │ ph0 (injected phase)
                             │                                       │  ├──► divider ──div_raw──┐
                             ├──► bbpd ◄──────── div_clk ──────┐     │  └──► retime ◄───────────┘
                             │     │ early                     └─────┼────────┘
                             └──► ctrl (loop filter) ────────────────┘
```

| Block | Function | Devices |
|---|---|---|
| refbuf | squares the reference (500 Ohm source, 40 ps edges) | 4 |
| injgen | NAND of ref_clk, inj_en and its inverted delay, 36 ps pulse at tt | 14 |
| ring | four stages with cross-coupled keepers, 64 binary bands, 63 thermometer fine loads, injection device, tap buffers and dummy loads | 174 |
| divider | TSPC Johnson counter, N = 6 to 9, with a ring-cycle pair count for the band search | 185 |
| retime | TSPC flop clocked by the injected phase | 12 |
| bbpd | symmetric StrongARM race latch with a holding latch, and replicas of the injgen gate, tap buffer and retime flop on its reference input | 51 |
| outbuf | inverter chain into 20 fF | 6 |
| ctrl | loop filter: bang-bang proportional and integral paths in two gears, 10 fractional bits and a first-order sigma-delta on one fine unit | logic |

## Results

Every figure below comes from the schematic, in the CI run of `signoff run signoff/pavett.toml` at commit fc8fc9c (bench `lock`, one transistor lock run a corner). The specification's rows are judged by signoff. The other lines are printed by the same runs for the design review.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Cycles held at the end (lock_typical, lock_corners) | at least 16 | 23 | 24 | 18 |
| Start error at the detector inputs (lock_start) | at least 40 ps | 50.5 ps | 49.5 ps | 50.5 ps |
| Static phase error, last 8 cycles (phase_error) | at most 10 ps | 1.4 ps | 5.3 ps | 0.7 ps |
| Reference spur at the output buffer (ref_spur) | at most -32 dBc | -62.8 dBc | -58.1 dBc | -51.7 dBc |
| Analog power in lock (power_analog) | at most 6 mW at tt | 1.164 mW | 0.692 mW | 1.929 mW |
| Injection pulse width | 25 to 50 ps at tt | 36.4 ps | 53.3 ps | 25.7 ps |
| epsilon, ring crossing minus pulse centre | | -1.3 ps | -2.0 ps | -1.4 ps |
| Share of early = 1, last 8 cycles | | 1.00 | 1.00 | 0.88 |
| Share of early = 1, 4 cycles after the step | | 1.00 | 1.00 | 1.00 |
| Start codes (band, fine) | | 17, 41.37 | 3, 23.40 | 42, 30.64 |
| CPU time of the bench | 21 min | 27.0 min | 26.3 min | 28.1 min |

Analog power at tt by block: ring with tap buffers 1.107 mW, outbuf 0.041 mW, divider 0.012 mW, bbpd 0.002 mW, retime 0.001 mW, injgen 0.0006 mW, refbuf 0.0003 mW. The logic's power comes from the flow, which is not built yet, so the total-power goal is open.

The CPU time misses its 21-minute budget and is listed in `signoff/pending`. The three corners ran side by side on one 8-core machine. A standalone tt run without the ring search took 17.5 minutes, so part of the excess is machine load. The model comparison (model_agreement), the oscillator, DNL, jitter, model, logic and flow rows wait for parts that are not built yet, each with its row in `signoff/pending`.

![Lock transient at tt](doc/lock_transient.png)

The plot is drawn by `tools/plot_lock.py` from the tt run above. The top panel shows the divided edge settling onto the reference edge at the detector inputs, and again after the 40 ps step, with the band of the phase-error limit shaded. The middle panel shows the injection pulse shorting the two stage-0 nodes at their crossing in cycle 46. The bottom panel shows the fine line at the start code dithered by the sigma-delta. In the ss_hot and tt runs early stayed at 1 over the last 8 cycles, so the bang-bang loop was still correcting in one direction when the run ended. The integral path moves the code by at most 0.375 LSB in 48 cycles, so the static phase error of this run is set by injection and the replica match.

## Sign-off

`signoff` is the sign-off command this project needs (it is installed on the project's machines, `signoff help`). `signoff run signoff/pavett.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met and every part of the specification that is not built yet, each with its reason.

The configuration is `signoff/pavett.toml`. It includes `signoff/pavett.limits.toml`, which is an exact copy of the locked limits, and reads the wire load `{cwire}` from `circuits/wireload.sp`.

## Running

| Command | What it does |
|---|---|
| `make check` | the test command: lints and compiles the RTL, runs the pytest suite, then `signoff run signoff/pavett.toml` |
| `make lock` | the transistor lock run at tt, as signoff runs it (`signoff sim ... lock --corner tt`); it exits non-zero while model_agreement has no figure |
| `make lock-behavioural` | the same loop with every block but the ring as an XSPICE stand-in, for debugging |
| `make plots` | redraws the lock-transient plot from the last `make lock` |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make check`. It needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Verilator 5 and the ASAP7 kit under `$PDK_ROOT`, which the machine image carries.

## The lock run

The lock bench (`python3 -m pavett.bench lock`, bench `lock` of the configuration) works at the corner that signoff hands it:

1. It measures the ring with its real loads at fine code 32 over a binary search of the bands, then at fine code 40 and at the two codes around 3.2 GHz, and takes the band, fine code and fraction that put the free-running ring at 3.2 GHz.
2. It compiles the logic with those start codes and runs the whole loop for 6 ns with the reference held low, to find when the free-running divided edge reaches the detector.
3. It runs the whole transistor loop in the inject state, with the logic in d_cosim under Icarus and its codes reaching the ring through bridges with 20 ps edges and 2 kOhm (a kit BUFx2 output at mid swing). The first reference edge is placed 50 ps ahead of the free-running divided edge at the detector. The run lasts 48 reference cycles, with a 40 ps reference step at cycle 20.
4. The last 8 cycles give the static phase error, the spur at the output buffer and the power.

A cycle is held when the divided period holds exactly 8 rising ph0 edges and the detector-input error is under 25 ps. The phase error is taken between the replica reference (`rep_edge`) and div_clk, the two nodes in front of the detector's matched input inverters. epsilon is the mean offset of the stage-0 differential crossing from the injection pulse centre over the last 8 cycles.

Random jitter and phase noise are not estimated yet. ngspice's devices are silent in transient, so the lock run's edge spread is not random jitter and is not given as such.

## Logic in the lock run

`rtl/lock_ctrl.sv` is the logic as it runs in the lock deck until the sequencer exists: it holds the loop filter in the inject state (proportional path off, integral step 1/128 of a fine unit, sigma-delta on), sets the band and n_sel from its parameters and holds div_rst for the first 2.5 ns so that the Johnson divider starts from a known state. d_cosim with Icarus hangs on a port wider than 32 bits, so its 74 outputs are split over three ports of at most 32 bits, in the same order as the single SPICE node list.

## Documents

- `doc/bringup.rst`: the loop closed on stand-ins and the swap of each block to transistors.
- `doc/design_review.rst`: the review findings, their fixes and the run or test that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.

## Packages

`requirements.txt` pins the Python packages that CI installs (numpy, pytest). `tools/plot_lock.py` also needs matplotlib, which CI does not install.
