import argparse
import json
import math
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice

# LOOP SETTINGS
F_REF = 400e6
T_REF = 1 / F_REF
N = 8
N_SEL = N - 6
F_TARGET = N * F_REF
FRAC = 10
KI = 3                      # low-gear integral step, 1/128 of a fine unit
CYCLES = 48
STEP_CYCLE = 20
STEP = 40e-12
LAST = 8
START_ERROR = 50e-12
HELD_LIMIT = 25e-12
DIV_RESET = 2.5e-9          # divider reset after power-on, as lock_ctrl holds it

# BENCH ENVIRONMENT
R_SOURCE = 500              # reference source impedance
T_EDGE_REF = 40e-12
R_BRIDGE = 2000             # BUFx2 output at mid swing, tt (1.8 kOhm nmos, 2.3 kOhm pmos)
T_EDGE_BRIDGE = 20e-12
C_LOAD = 20e-15
T_STEP = 2e-12             # 150 points a cycle at 3.2 GHz; the ring search uses the same step

BANDS = [f"band{k}" for k in range(6)]
FINES = [f"fine{k}" for k in range(63)]
CTRL_OUT = ([f"band{k}" for k in range(5, -1, -1)] + [f"fine{k}" for k in range(62, -1, -1)]
            + ["inj_en", "n_sel1", "n_sel0", "div_rst", "cnt_en"])
SUPPLIES = [f"vdd_{block}" for block in spice.BLOCKS]
RING_IC = {"xring.pos0": 0.0, "xring.neg0": 1.0, "xring.pos1": 1.0, "xring.neg1": 0.0,
           "xring.pos2": 0.0, "xring.neg2": 1.0, "xring.pos3": 1.0, "xring.neg3": 0.0}
INJECTED = ("xring.pos0", "xring.neg0")
BBPD_REF = "xbbpd.rep_edge"

# 1 GOhm from every node keeps the floating dynamic nodes (TSPC, latch, the injection-gate
# dummy) from making the matrix singular; its 0.7 nA is far below any node's current.
OPTIONS = ".option method=trap rshunt=1e9"

BEHAVIOURAL = Path(__file__).resolve().parent.parent / "bench/behavioural"


@dataclass
class Codes:
    band: int
    fine: int
    frac: float             # fraction of a fine unit, 0 <= frac < 1

    @property
    def start(self):
        return (self.fine << FRAC) + int(round(self.frac * (1 << FRAC)))


def code_levels(vdd, band, fine):
    levels = {name: vdd * (band >> k & 1) for k, name in enumerate(BANDS)}
    levels.update({name: vdd * (k < fine) for k, name in enumerate(FINES)})
    return levels


def netlist_lines(corner, behavioural=()):
    # ngspice keeps the first definition of a subcircuit, so stand-ins go ahead of the cells
    lines = [f".include {corner.header}"]
    lines += [f".include {BEHAVIOURAL / (block + '.sp')}" for block in behavioural]
    lines.append(f".include {corner.netlist}")
    lines.append(f".include {spice.ROOT / 'circuits/pavett.sp'}")
    return lines


def initial_conditions(prefix, vdd):
    return ".ic " + " ".join(f"v({prefix}{node})={level * vdd:.4f}"
                             for node, level in RING_IC.items())


# RING CHARACTERISATION
def ring_deck(corner, band, fine, tstop, behavioural=()):
    vdd = corner.vdd
    lines = [f"Pavett ring at band {band} fine {fine}"] + netlist_lines(corner, behavioural)
    lines += [f"Vsupply vdd 0 {vdd}", "Vlow low 0 0"]
    for name, level in code_levels(vdd, band, fine).items():
        lines += [f"V{name} src_{name} 0 {level}", f"R{name} src_{name} {name} {R_BRIDGE}"]
    lines += [f"Vn_sel0 n_sel0 0 {vdd * (N_SEL & 1)}", f"Vn_sel1 n_sel1 0 {vdd * (N_SEL >> 1)}",
              f"Vdiv_rst src_div_rst 0 PWL(0 {vdd} {DIV_RESET:.4e} {vdd} "
              f"{DIV_RESET + T_EDGE_BRIDGE:.4e} 0)",
              f"Rdiv_rst src_div_rst div_rst {R_BRIDGE}"]
    lines += [
        "Xinjgen low low inj_pulse vdd 0 injgen",
        "Xring " + " ".join(BANDS + FINES) + " inj_pulse " + " ".join(f"ph{k}" for k in range(8))
        + " vdd 0 ring",
        "Xdivider ph0 n_sel0 n_sel1 div_rst low div_raw " + " ".join(f"cnt{k}" for k in range(9))
        + " vdd 0 divider",
        "Xretime div_raw ph0 div_clk vdd 0 retime",
        "Xoutbuf ph2 clk_out vdd 0 outbuf",
        f"Cload clk_out 0 {C_LOAD}",
        initial_conditions("", vdd),
        OPTIONS,
        f".tran {T_STEP} {tstop} uic",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata ring.txt v(ph0)", spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(corner, band, fine, folder, behavioural=()):
    # 1.6 ns after settling holds two periods at the slowest band the search visits
    settle, tstop = 0.6e-9, 2.2e-9
    spice.run(ring_deck(corner, band, fine, tstop, behavioural), folder, "ring", tstop)
    table = measure.read_table(Path(folder) / "ring.txt")
    edges = [measure.crossings(table["time"], table["v(ph0)"], corner.vdd / 2, edge)
             for edge in ("rise", "fall")]
    return 1 / measure.mean_period(*(e[e > settle] for e in edges))


def find_codes(corner, folder, log, behavioural=()):
    """Band by binary search at mid-scale fine, then the fine code and fraction for 3.2 GHz."""
    cache = {}

    def frequency(band, fine):
        if (band, fine) not in cache:
            cache[band, fine] = ring_frequency(corner, band, fine, Path(folder) / f"b{band}f{fine}",
                                               behavioural)
            log(f"ring band {band} fine {fine}: {cache[band, fine] / 1e9:.4f} GHz")
        return cache[band, fine]

    band = 0
    for bit in range(5, -1, -1):
        trial = band | 1 << bit
        if frequency(trial, 32) >= F_TARGET:
            band = trial
    if band < 63 and abs(frequency(band + 1, 32) - F_TARGET) < abs(frequency(band, 32) - F_TARGET):
        band += 1

    low, high = 32, 40
    slope = (frequency(band, high) - frequency(band, low)) / (high - low)
    if slope >= 0:
        raise spice.SimulationError(f"fine code does not lower the frequency in band {band}")
    estimate = 32 + (F_TARGET - frequency(band, 32)) / slope
    fine = min(max(int(math.floor(estimate)), 1), 61)
    f_below, f_above = frequency(band, fine), frequency(band, fine + 1)
    frac = (f_below - F_TARGET) / (f_below - f_above)
    if not 0 <= frac < 1:
        fine = min(max(fine + int(math.floor(frac)), 1), 61)
        f_below, f_above = frequency(band, fine), frequency(band, fine + 1)
        frac = (f_below - F_TARGET) / (f_below - f_above)
    if not -0.05 <= frac <= 1.05:
        raise spice.SimulationError(f"3.2 GHz is out of reach of fine codes {fine} and {fine + 1} "
                                    f"in band {band}")
    frac = min(max(frac, 0.0), 1 - 2 ** -FRAC)
    unit = (f_below - f_above) / F_TARGET
    log(f"codes: band {band}, fine {fine} + {frac:.3f}, one fine unit {100 * unit:.3f}%")
    return Codes(band, fine, frac), unit


# CLOSED LOOP
def reference_pwl(vdd, t_first, cycles):
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = t_first + k * T_REF + (STEP if k >= STEP_CYCLE else 0.0)
        points += [(rise, 0.0), (rise + T_EDGE_REF, vdd),
                   (rise + T_REF / 2, vdd), (rise + T_REF / 2 + T_EDGE_REF, 0.0)]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def compile_ctrl(codes, folder):
    out = Path(folder) / "lock_ctrl.vvp"
    command = ["iverilog", "-g2012", "-o", str(out),
               f"-Plock_ctrl.BAND={codes.band}", f"-Plock_ctrl.N_SEL={N_SEL}",
               f"-Plock_ctrl.KI={KI}", f"-Plock_ctrl.FRAC={FRAC}",
               f"-Plock_ctrl.START={codes.start}"]
    command += [str(spice.ROOT / "rtl" / name)
                for name in ("lock_ctrl.sv", "loop_filter.sv", "fine_decoder.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    return out


def loop_deck(corner, ctrl, reference, tstop, probes, behavioural=()):
    vdd = corner.vdd
    ports = (["ref_in", "inj_en", "n_sel0", "n_sel1", "div_rst", "cnt_en"] + BANDS + FINES
             + ["ref_clk", "early", "div_clk", "clk_out"] + [f"cnt{k}" for k in range(9)]
             + SUPPLIES + ["0"])
    lines = ["Pavett closed loop on transistors"] + netlist_lines(corner, behavioural)
    lines += [f"V{name} {name} 0 {vdd}" for name in SUPPLIES]
    lines += [f"Vref ref_src 0 PWL({reference})", f"Rref ref_src ref_in {R_SOURCE}"]
    lines.append("Xloop " + " ".join(ports) + " pavett")
    lines.append(f"Cload clk_out 0 {C_LOAD}")
    lines += [
        "* LOGIC IN D_COSIM",
        "ain [ref_clk early] [d_ref d_early] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=1e-12 fall_delay=1e-12",
        "actrl [d_ref d_early] [" + " ".join(f"d_{name}" for name in CTRL_OUT) + "] null ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{ctrl}"] delay=1e-12',
        "aout [" + " ".join(f"d_{name}" for name in CTRL_OUT) + "] ["
        + " ".join(f"g_{name}" for name in CTRL_OUT) + "] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} "
        f"t_rise={T_EDGE_BRIDGE} t_fall={T_EDGE_BRIDGE}"]
    lines += [f"R{name} g_{name} {name} {R_BRIDGE}" for name in CTRL_OUT]
    lines += [initial_conditions("xloop.", vdd), OPTIONS,
              f".tran {T_STEP} {tstop} uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt " + " ".join(probes), spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_probes(codes):
    probes = ["v(ref_in)", "v(ref_clk)", "v(div_clk)", f"v(xloop.{BBPD_REF})", "v(early)",
              "v(xloop.ph0)", "v(xloop.inj_pulse)", "v(clk_out)",
              f"v(xloop.{INJECTED[0]})", f"v(xloop.{INJECTED[1]})", f"v(fine{codes.fine})"]
    probes += [f"i(v{name})" for name in SUPPLIES]
    return probes


def probe(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise spice.SimulationError(f"no vector {name} in the waveform table")


def first_reference_edge(corner, codes, ctrl, folder, behavioural, log):
    """Place the first reference edge from the free-running divided edges of a short run.

    The reference stays low until one edge at 5.2 ns, which gives the path to the detector.
    """
    tstop = 6e-9
    probe_edge = 5.2e-9
    reference = f"0 0 {probe_edge:.5e} 0 {probe_edge + T_EDGE_REF:.5e} {corner.vdd}"
    deck = loop_deck(corner, ctrl, reference, tstop, loop_probes(codes), behavioural)
    spice.run(deck, folder, "prerun", tstop)
    table = measure.read_table(Path(folder) / "loop.txt")
    t = table["time"]
    half = corner.vdd / 2
    div = measure.crossings(t, probe(table, "v(div_clk)"), half, "rise")
    div = div[(div > DIV_RESET) & (div < probe_edge)]
    ring = measure.crossings(t, probe(table, "v(xloop.ph0)"), half, "rise")
    ring = ring[(ring > probe_edge - T_REF) & (ring < probe_edge)]
    ref_det = measure.crossings(t, probe(table, f"v(xloop.{BBPD_REF})"), half, "rise")
    if len(div) < 1 or len(ring) < 3 or len(ref_det) < 1:
        raise spice.SimulationError("the pre-run gave too few edges to place the reference")
    ring_period, _ = measure.period_stats(ring)
    path = ref_det[0] - probe_edge
    divided = div[-1] + N * ring_period
    while divided - START_ERROR - path < 7e-9:
        divided += N * ring_period
    log(f"pre-run: ring {1e-9 / ring_period:.4f} GHz, reference path to the detector "
        f"{path * 1e12:.1f} ps")
    return divided - START_ERROR - path


def analyse(corner, table, t_first, codes, log):
    t = table["time"]
    half = corner.vdd / 2
    ref = measure.crossings(t, probe(table, f"v(xloop.{BBPD_REF})"), half, "rise")
    div = measure.crossings(t, probe(table, "v(div_clk)"), half, "rise")
    ring = measure.crossings(t, probe(table, "v(xloop.ph0)"), half, "rise")
    ref = ref[ref > t_first]
    if len(ref) < CYCLES:
        raise spice.SimulationError(f"only {len(ref)} reference edges reached the detector")
    ref = ref[:CYCLES]
    errors = measure.phase_errors(ref, div, T_REF / 4)
    flags = measure.held_flags(ref, div, ring, N, HELD_LIMIT)

    before = ring[ring < t_first]
    before = before[before > t_first - T_REF]
    free_period, _ = measure.period_stats(before)
    earlier = div[div < ref[0] - T_REF / 4]
    if len(earlier) == 0:
        raise spice.SimulationError("no free-running divided edge before the first reference edge")
    last_div = earlier[-1]
    start_error = last_div + N * free_period - ref[0]

    t0 = ref[CYCLES - LAST] - T_REF / 2
    t1 = t0 + LAST * T_REF
    spur = measure.spur_dbc(t, probe(table, "v(clk_out)"), t0, t1, F_TARGET, F_REF)
    powers = {name[4:]: measure.average_power(t, probe(table, f"i(v{name})"), corner.vdd, t0, t1)
              for name in SUPPLIES}

    pulse = probe(table, "v(xloop.inj_pulse)")
    widths = measure.pulse_widths(t, pulse, half)
    centres = measure.pulse_centres(t, pulse, half)
    differential = probe(table, f"v(xloop.{INJECTED[0]})") - probe(table, f"v(xloop.{INJECTED[1]})")
    cross = np.sort(np.concatenate([measure.crossings(t, differential, 0.0, "rise"),
                                    measure.crossings(t, differential, 0.0, "fall")]))
    window = (centres > t0) & (centres < t1)
    offsets = [cross[np.argmin(np.abs(cross - c))] - c for c in centres[window]]
    if not offsets:
        raise spice.SimulationError("no injection pulse in the last cycles")

    # early as the logic samples it, at the falling edge of ref_clk
    falls = measure.crossings(t, probe(table, "v(ref_clk)"), half, "fall")
    falls = falls[falls > ref[0]][:CYCLES]
    early = np.interp(falls, t, probe(table, "v(early)")) > half
    dither = np.interp(falls + T_REF / 4, t, probe(table, f"v(fine{codes.fine})")) > half

    response = errors[STEP_CYCLE - 4:STEP_CYCLE + 16] - np.mean(errors[STEP_CYCLE - 4:STEP_CYCLE])
    record = {"t_first": t_first, "reference_edges": ref.tolist(), "errors": errors.tolist(),
              "held": flags.tolist(), "early": early.tolist(), "dither": dither.tolist(),
              "fine_line": codes.fine, "window": [t0, t1]}
    figures = {
        "held_cycles": measure.held_at_end(flags),
        "start_error_ps": start_error * 1e12,
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": abs(measure.static_phase_error(errors, LAST)) * 1e12,
        "phase_error_signed_ps": measure.static_phase_error(errors, LAST) * 1e12,
        "spur_dbc": spur,
        "power_mw": sum(powers.values()) * 1e3,
        "pulse_width_ps": float(np.mean(widths[(centres > t0) & (centres < t1)])) * 1e12,
        "epsilon_ps": float(np.mean(offsets)) * 1e12,
        "early_share_last": float(np.mean(early[-LAST:])),
        "early_after_step": float(np.mean(early[STEP_CYCLE:STEP_CYCLE + 4])),
        "fine_high_share": float(np.mean(dither)),
        "band": codes.band,
        "fine_start": codes.fine + codes.frac,
    }
    figures.update({f"power_{name}_mw": value * 1e3 + 0.0 for name, value in powers.items()})
    log("cycle errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    log("held flags: " + "".join("1" if f else "0" for f in flags))
    log("early at the falling edges: " + "".join("1" if e else "0" for e in early))
    log(f"fine line {codes.fine} a quarter period later: " + "".join("1" if d else "0" for d in dither))
    log("step response (ps, pre-step mean removed): "
        + " ".join(f"{e * 1e12:.1f}" for e in response))
    return figures, record


def lock(corner, behavioural=(), codes=None):
    folder = Path(corner.folder)

    def log(text):
        print(f"# {text}", flush=True)

    if codes is None:
        codes, _ = find_codes(corner, folder / "ring", log, behavioural)
    ctrl = compile_ctrl(codes, folder)
    t_first = first_reference_edge(corner, codes, ctrl, folder / "prerun", behavioural, log)
    tstop = t_first + CYCLES * T_REF + STEP + 0.2e-9
    reference = reference_pwl(corner.vdd, t_first, CYCLES)
    deck = loop_deck(corner, ctrl, reference, tstop, loop_probes(codes), behavioural)
    spice.run(deck, folder / "loop", "loop", tstop)
    table = measure.read_table(folder / "loop" / "loop.txt")
    figures, record = analyse(corner, table, t_first, codes, log)
    record["figures"] = figures
    record["corner"] = corner.name
    (folder / "loop" / "lock.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.bench")
    parser.add_argument("bench", choices=["lock"])
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/bench", help="run folder outside signoff")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by their stand-ins in the loop")
    parser.add_argument("--codes", help="band,fine,frac: skip the ring search")
    args = parser.parse_args(argv)

    if args.corner:
        corner = spice.corner_standalone(args.corner, Path(args.folder) / args.corner)
    else:
        corner = spice.corner_from_environment()
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    codes = None
    if args.codes:
        band, fine, frac = args.codes.split(",")
        codes = Codes(int(band), int(fine), float(frac))
    try:
        figures = lock(corner, behavioural, codes)
    except (spice.SimulationError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
