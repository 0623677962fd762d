# Pavett

Pavett is a sub-harmonically injection-locked clock multiplier for the PHY of a wide stacked-memory interface. It takes a 400 MHz reference and gives 2.4 to 3.6 GHz (N = 6 to 9, 3.2 GHz at N = 8) on the ASAP7 predictive FinFET kit at 0.7 V. A digitally tuned four-stage pseudo-differential ring is first phase-locked by a bang-bang loop. Each reference edge is then narrowed into a short pulse that shorts the two nodes of ring stage 0, so the reference sets the ring's phase once per reference period and the loop only keeps the ring's free-running frequency centred.

The analog blocks are hand-written SPICE subcircuits in `circuits/`, the logic is SystemVerilog in `rtl/`, and the benches and measurements are Python in `pavett/`. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
 ref_in ─► refbuf ─┬───────────────────────► injgen ── inj_pulse ──┐
                   │ ref_clk                                         ▼
                   ├─► bbpd (replica path) ◄── div_clk ──┐       ring ── ph0 (injected) ─┬─► divider ── div_raw ─┐
                   │      │ early                        │        ▲   └─ ph2 ─► outbuf ─► clk_out │                       │
                   │      ▼                              │        │ band[5:0], fine[62:0]          └─► retime ◄────────────┘
                   └─► ctrl (loop filter) ───────────────┼────────┘                                        │
                                                         └─────────────────────────────────────────────────┘ div_clk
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

RESULTS_TABLE

## Sign-off

`signoff` is the sign-off command this project needs (it is installed on the project's machines, `signoff help`). `signoff run signoff/pavett.toml` runs every bench at the corners of the specification and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row that is not met and every part of the specification that is not built yet, each with its reason.

The configuration is `signoff/pavett.toml`. It includes `signoff/pavett.limits.toml`, which is an exact copy of the locked limits, and reads the wire load `{cwire}` from `circuits/wireload.sp`.

## Running

| Command | What it does |
|---|---|
| `make check` | the test command: lints and compiles the RTL, runs the pytest suite, then `signoff run signoff/pavett.toml` |
| `make lock` | the transistor lock run at tt, as signoff runs it (`signoff sim ... lock --corner tt`) |
| `make lock-behavioural` | the same loop with every block but the ring as an XSPICE stand-in, for debugging |
| `make plots` | redraws the lock-transient plot from the last `make lock` |

`.ci/run` installs the Python packages in `requirements.txt` and runs `make check`. It needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13, Verilator 5 and the ASAP7 kit under `$PDK_ROOT`, which the machine image carries.

## The lock run

The lock bench (`python3 -m pavett.bench lock`, bench `lock` of the configuration) works at the corner that signoff hands it:

1. It measures the ring with its real loads at fine code 32 over a binary search of the bands, then at fine codes 24, 40 and the two codes around 3.2 GHz, and takes the band, fine code and fraction that put the free-running ring at 3.2 GHz.
2. It compiles the logic with those start codes and runs the whole loop for 6 ns with the reference held low, to find when the free-running divided edge reaches the detector.
3. It runs the whole transistor loop in the inject state, with the logic in d_cosim under Icarus and its codes reaching the ring through bridges with 20 ps edges and 2 kOhm (a kit BUFx2 output at mid swing). The first reference edge is placed 50 ps ahead of the free-running divided edge at the detector. The run lasts 48 reference cycles, with a 40 ps reference step at cycle 20.
4. The last 8 cycles give the static phase error, the spur at the output buffer and the power.

A cycle is held when the divided period holds exactly 8 rising ph0 edges and the detector-input error is under 25 ps. The phase error is taken between the replica reference (`rep_edge`) and div_clk, the two nodes in front of the detector's matched input inverters. epsilon is the mean offset of the stage-0 differential crossing from the injection pulse centre over the last 8 cycles.

Random jitter and phase noise are not estimated yet. ngspice's devices are silent in transient, so the lock run's edge spread is not random jitter and is not given as such.
