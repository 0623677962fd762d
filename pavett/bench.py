import argparse
import copy
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, cosim, detector, measure, model, ring, spice

# LOOP SETTINGS
F_REF = 400e6
T_REF = 1 / F_REF
N = 8
F_TARGET = N * F_REF
FRAC = 10
# The run writes no GEARS, so the logic keeps its reset gears, and the model's inject
# integral takes the step of the same ki_low.
GEARS = cosim.reset_gears()
INJECT_STEP = round(cosim.inject_step_units(GEARS["ki_low"]) * (1 << FRAC))   # fraction LSBs
# The ring is preset faster than the balance. A slow ring drifts against the injection at
# the start error, where the pulse's correction beyond its width only just exceeds the
# drift, and there 100 ppm of ring frequency moved the model's approach by 12 to 31 ps (tt);
# a fast ring drifts with it, and the same 100 ppm moves the approach by under 2 ps.
START_ERROR = 42e-12
PRESET_AWAY = -0.52         # fine units from the balance, negative is faster
HELD_WINDOW = 3e-12         # about the run's final mean
STEP = 10e-12
# The step comes once the model's approach has settled, so that the BEFORE cycles ahead of
# it hold no approach: from there every BEFORE-cycle mean stays within STEP_SETTLED of its
# end. The run goes on for AFTER_STEP cycles: at ff_cold, where one fine unit is 0.07%, the
# integral took 27 of them to bring early back to both values after the step (26 in all
# left early at one value through the last 8), and the sideband search reads the last
# SPUR_CYCLES.
STEP_SETTLED = 1e-12
STEP_EARLIEST = 14
STEP_LATEST = 30
AFTER_STEP = 46
STEP_CYCLE = 20             # when no model chooses it
CYCLES = STEP_CYCLE + AFTER_STEP
RESPONSE = 16               # cycles of the step response compared with the model
BEFORE = 4                  # cycles before the step whose mean is removed
LAST = 8
SPUR_CYCLES = 16
DIV_RESET = 2.5e-9          # enable write of the preset, which ends the divider reset
PRESET_SETTLE = 1e-9        # ring settling after the preset codes arrive
PRERUN_PROBE = 9.2e-9       # 18 ring periods after the settling, for the model's ring to 20 ppm

# BENCH ENVIRONMENT
R_SOURCE = 500              # reference source impedance
T_EDGE_REF = 40e-12
R_BRIDGE = 2000             # BUFx2 output at mid swing, tt (1.8 kOhm nmos, 2.3 kOhm pmos)
T_EDGE_BRIDGE = 20e-12
C_LOAD = 20e-15
T_STEP = 2e-12             # 150 points a cycle at 3.2 GHz
T_STEP_RETRY = 1.5e-12      # after a 'timestep too small' abort, seen at ff_cold
T_LOGIC = 5e-12             # bridge and logic delays; shorter than the time step, they trip aborts

BANDS = [f"band{k}" for k in range(6)]
FINES = [f"fine{k}" for k in range(63)]
COUNT = ["cnt_ring"] + [f"cnt{k}" for k in range(9)]     # cnt[0] to cnt[9]
CTRL_IN = ["ref_clk", "early"] + COUNT[::-1]
CTRL_OUT = ([f"band{k}" for k in range(5, -1, -1)] + [f"fine{k}" for k in range(62, -1, -1)]
            + ["inj_en", "n_sel1", "n_sel0", "div_rst", "cnt_en", "lock", "lol"])
CTRL_SOURCES = ["bench/lock_top.sv"] + [f"rtl/{name}.sv" for name in (
    "fine_decoder", "loop_filter", "count_window", "band_search", "lock_detect", "ctrl_regs",
    "sequencer", "ctrl_top")]
SUPPLIES = [f"vdd_{block}" for block in spice.SUPPLIES]
RING_IC = {"xring.pos0": 0.0, "xring.neg0": 1.0, "xring.pos1": 1.0, "xring.neg1": 0.0,
           "xring.pos2": 0.0, "xring.neg2": 1.0, "xring.pos3": 1.0, "xring.neg3": 0.0}
INJECTED = ("xring.pos0", "xring.neg0")
BBPD_REF = "xbbpd.rep_edge"

# 1 GOhm from every node keeps the floating dynamic nodes (TSPC, latch, the injection-gate
# dummy) from making the matrix singular. Its 0.7 nA matches the divider count chain's own
# leakage at ss_hot, so a held count can decay here, which the manual inject state never reads.
OPTIONS = ".option method=trap rshunt=1e9 minbreak=1e-15"   # minbreak: with the regulator in the loop a
                                                            # reference edge stalled at a 1.9e-24 s step at tt and ss_hot

BEHAVIOURAL = Path(__file__).resolve().parent.parent / "bench/behavioural"


@dataclass(frozen=True)
class Plan:
    step_cycle: int = STEP_CYCLE
    cycles: int = CYCLES

    def __post_init__(self):
        if not 1 + BEFORE <= self.step_cycle <= self.cycles - max(RESPONSE, SPUR_CYCLES):
            raise ValueError(f"a step at cycle {self.step_cycle} leaves no room in "
                             f"{self.cycles} cycles")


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


def initial_conditions(prefix, corner):
    """The ring's nodes apart at the regulated supply, and the regulator at its operating point."""
    ring_supply = spice.regulator_point(corner)["out"]
    regulator = (spice.regulator_conditions(corner) if not prefix else
                 spice.regulator_conditions(corner, ldo=f"{prefix}xldo.", vref=f"{prefix}ldo_vref"))
    return (".ic " + " ".join(f"v({prefix}{node})={level * ring_supply:.4f}"
                              for node, level in RING_IC.items()) + " " + regulator)


# RING CHARACTERISATION
def ring_deck(corner, band, fine, tstop, behavioural=()):
    vdd = corner.vdd
    lines = [f"Pavett ring at band {band} fine {fine}"] + netlist_lines(corner, behavioural)
    lines += [f"Vsupply vdd 0 {vdd}", "Vlow low 0 0"]
    for name, level in code_levels(vdd, band, fine).items():
        lines += [f"V{name} src_{name} 0 {level}", f"R{name} src_{name} {name} {R_BRIDGE}"]
    lines += detector.select_lines(vdd, N)
    lines += [f"Vdiv_rst src_div_rst 0 PWL(0 {vdd} {DIV_RESET:.4e} {vdd} "
              f"{DIV_RESET + T_EDGE_BRIDGE:.4e} 0)",
              f"Rdiv_rst src_div_rst div_rst {R_BRIDGE}"]
    lines += [
        "Xinjgen low low inj_pulse vdd_ring 0 injgen",
        spice.regulator(),
        "Xring " + " ".join(BANDS + FINES) + " inj_pulse " + " ".join(f"ph{k}" for k in range(8))
        + " vdd_ring 0 ring",
        "Xdivider ph0 n_sel0 n_sel1 div_rst low div_raw " + " ".join(COUNT) + " vdd 0 divider",
        "Xretime div_raw ph0 div_clk vdd 0 retime",
        "Xoutbuf ph2 clk_out vdd 0 outbuf",
        f"Cload clk_out 0 {C_LOAD}",
        initial_conditions("", corner),
        OPTIONS,
        f".tran {T_STEP} {tstop}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata ring.txt v(ph0)", spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(corner, band, fine, folder, behavioural=()):
    if not behavioural:
        return ring.frequency(corner, band, fine, folder)

    # 1.6 ns after settling holds two periods at the slowest band the search visits
    settle, tstop = 0.6e-9, 2.2e-9
    spice.run(ring_deck(corner, band, fine, tstop, behavioural), folder, "ring", tstop)
    table = measure.read_table(Path(folder) / "ring.txt")
    edges = [measure.crossings(table["time"], table["v(ph0)"], corner.vdd / 2, edge)
             for edge in ("rise", "fall")]
    return 1 / measure.mean_period(*(e[e > settle] for e in edges))


def find_codes(corner, folder, log, behavioural=(), cache=None):
    """Band by binary search at mid-scale fine, then the fine code and fraction for 3.2 GHz.

    cache collects the measured frequencies by (band, fine).
    """
    cache = {} if cache is None else cache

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


def code_position(codes, unit, f_free, goal):
    """Fine code, with its fraction, at which the loop's own ring runs at the goal frequency.

    f_free is the free-running frequency that the pre-run of the whole loop measures at the
    whole fine code, and unit is one fine unit as a share of N times the reference, from the
    ring search.
    """
    for name, value in (("free-running frequency", f_free), ("goal", goal)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} is not a frequency")
    if not (math.isfinite(unit) and unit > 0):
        raise ValueError(f"fine unit {unit} must be a positive share")
    below = F_TARGET * (1 + codes.frac * unit)
    per_unit = unit * F_TARGET / below
    return codes.fine + (1 - goal / f_free) / per_unit


def correct_preset(codes, unit, f_free, goal=F_TARGET, away=0.0):
    """Move the fraction so that the loop's own ring runs away fine units from the goal (slower when positive)."""
    position = code_position(codes, unit, f_free, goal) + away
    fine = min(max(int(math.floor(position)), 1), 61)
    frac = position - fine
    if not -0.05 <= frac <= 1.05:
        raise spice.SimulationError(f"the pre-run's {f_free / 1e9:.4f} GHz needs fine code "
                                    f"{position:.2f}, beyond the corrected range")
    return Codes(codes.band, fine, min(max(frac, 0.0), 1 - 2 ** -FRAC))


# CLOSED LOOP
def reference_pwl(vdd, t_first, plan=Plan()):
    points = [(0.0, 0.0)]
    for k in range(plan.cycles):
        rise = t_first + k * T_REF + (STEP if k >= plan.step_cycle else 0.0)
        points += [(rise, 0.0), (rise + T_EDGE_REF, vdd),
                   (rise + T_REF / 2, vdd), (rise + T_REF / 2 + T_EDGE_REF, 0.0)]
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def compile_ctrl(codes, folder):
    out = Path(folder) / "lock_top.vvp"
    parameters = {"BAND": codes.band, "FINE": codes.start >> FRAC,
                  "FRACTION": codes.start & ((1 << FRAC) - 1), "N": N,
                  "RELEASE_PS": round(DIV_RESET * 1e12)}
    command = ["iverilog", "-g2012", "-o", str(out)]
    command += [f"-Plock_top.{name}={value}" for name, value in parameters.items()]
    command += [str(spice.ROOT / name) for name in CTRL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    return out


def loop_deck(corner, ctrl, reference, tstop, probes, behavioural=(), seed=None, step=T_STEP):
    """The whole loop, with the detection-path mismatch of a seed when one is given."""
    vdd = corner.vdd
    ports = (["ref_in", "inj_en", "n_sel0", "n_sel1", "div_rst", "cnt_en"] + BANDS + FINES
             + ["ref_clk", "early", "div_clk", "clk_out"] + COUNT
             + ["ref_fast", "vdd_ring"] + SUPPLIES + ["0"])
    instance = "Xloop " + " ".join(ports) + " pavett"
    lines = ["Pavett closed loop on transistors"]
    if seed is None:
        lines += netlist_lines(corner, behavioural) + [instance]
    elif behavioural:
        raise spice.SimulationError("a mismatch seed needs every block on transistors")
    else:
        cells = corner.netlist.read_text() + "\n" + (spice.ROOT / "circuits/pavett.sp").read_text()
        offsets = detector.detection_offsets(cells, seed)
        lines += [f".include {corner.header}", detector.circuit_text(cells, [instance], offsets)]
    lines += [f"V{name} {name} 0 {vdd}" for name in SUPPLIES]
    # open, as the sequencer leaves it after the precharge, through a logic output
    lines += ["Vref_fast src_ref_fast 0 0", f"Rref_fast src_ref_fast ref_fast {R_BRIDGE}"]
    lines += [f"Vref ref_src 0 PWL({reference})", f"Rref ref_src ref_in {R_SOURCE}"]
    lines.append(f"Cload clk_out 0 {C_LOAD}")
    lines += [
        "* LOGIC IN D_COSIM",
        "ain [" + " ".join(CTRL_IN) + "] [" + " ".join(f"d_{name}" for name in CTRL_IN)
        + "] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={T_LOGIC} fall_delay={T_LOGIC}",
        "actrl [" + " ".join(f"d_{name}" for name in CTRL_IN) + "] ["
        + " ".join(f"d_{name}" for name in CTRL_OUT) + "] null ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{ctrl}"] delay={T_LOGIC}',
        "aout [" + " ".join(f"d_{name}" for name in CTRL_OUT) + "] ["
        + " ".join(f"g_{name}" for name in CTRL_OUT) + "] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} "
        f"t_rise={T_EDGE_BRIDGE} t_fall={T_EDGE_BRIDGE}"]
    lines += [f"R{name} g_{name} {name} {R_BRIDGE}" for name in CTRL_OUT]
    # The loop deck alone starts from its set voltages (uic): its operating point with the
    # logic's bridges did not converge at ss_hot. The regulator's start-up jump is over 4 ns
    # after time zero, before the first reference edge, and the pre-run in this same deck
    # measures the ring that the loop then runs.
    lines += [initial_conditions("xloop.", corner), OPTIONS,
              f".tran {step} {tstop} uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.txt " + " ".join(probes), spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_lines(codes):
    """Fine lines that read the code from one below the start to two above it.

    The integral path moves the code by well under one unit in a run, so these bound it.
    """
    return [codes.fine - 1, codes.fine, codes.fine + 1]


def read_codes(t, table, times, codes, half):
    levels = np.array([np.interp(times, t, probe(table, f"v(fine{line})")) > half
                       for line in code_lines(codes)])
    if np.any(levels[1:] & ~levels[:-1]):
        raise spice.SimulationError("the fine lines do not form a thermometer code")
    return codes.fine - 1 + levels.sum(axis=0)


def run_loop(deck, folder, name, tstop, log):
    """Run a loop deck, and once more at a finer step when the first aborts on its time step."""
    try:
        return spice.run(deck(T_STEP), folder, name, tstop)
    except spice.SimulationError:
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        # ngspice writes 'Timestep too small' from the transient and lower case elsewhere
        if "timestep too small" not in text.lower():
            raise
    log(f"{name}: time step too small at {T_STEP * 1e12:g} ps, run again at "
        f"{T_STEP_RETRY * 1e12:g} ps")
    return spice.run(deck(T_STEP_RETRY), folder, name, tstop)


def loop_probes(codes):
    probes = ["v(ref_in)", "v(ref_clk)", "v(div_clk)", f"v(xloop.{BBPD_REF})", "v(early)",
              "v(xloop.ph0)", "v(xloop.inj_pulse)", "v(clk_out)", "v(lock)", "v(lol)",
              f"v(xloop.{INJECTED[0]})", f"v(xloop.{INJECTED[1]})"]
    probes += [f"v(fine{line})" for line in code_lines(codes)]
    probes += [f"i(v{name})" for name in SUPPLIES]
    return probes


def probe(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise spice.SimulationError(f"no vector {name} in the waveform table")


def prerun(corner, codes, ctrl, folder, behavioural, log, seed=None):
    """Free-running ring frequency and the first reference edge, from a short run of the loop.

    The reference stays low until one edge at PRERUN_PROBE, which gives the path to the
    detector. The ring holds the whole fine code until then, because the logic moves on
    reference edges. The model's approach from the start error follows the ring's offset from
    the balance, where 100 ppm moves it by half, so the period is read over many cycles.
    """
    probe_edge = PRERUN_PROBE
    tstop = probe_edge + 0.8e-9
    reference = f"0 0 {probe_edge:.5e} 0 {probe_edge + T_EDGE_REF:.5e} {corner.vdd}"
    run_loop(lambda step: loop_deck(corner, ctrl, reference, tstop, loop_probes(codes),
                                    behavioural, seed, step), folder, "prerun", tstop, log)
    table = measure.read_table(Path(folder) / "loop.txt")
    t = table["time"]
    half = corner.vdd / 2
    div = measure.crossings(t, probe(table, "v(div_clk)"), half, "rise")
    div = div[(div > DIV_RESET) & (div < probe_edge)]
    # The codes reach the ring only as the divider leaves reset, and the band switch moves
    # the ring's phase by a few ps, so the period is taken from 1 ns later on.
    ring = measure.crossings(t, probe(table, "v(xloop.ph0)"), half, "rise")
    ring = ring[(ring > DIV_RESET + PRESET_SETTLE) & (ring < probe_edge)]
    ref_det = measure.crossings(t, probe(table, f"v(xloop.{BBPD_REF})"), half, "rise")
    ref_det = ref_det[ref_det > probe_edge]
    if len(div) < 1 or len(ring) < 3 or len(ref_det) < 1:
        raise spice.SimulationError("the pre-run gave too few edges to place the reference")
    ring_period, _ = measure.period_stats(ring)
    path = ref_det[0] - probe_edge
    divided = div[-1] + N * ring_period
    while divided - START_ERROR - path < 7e-9:
        divided += N * ring_period
    log(f"pre-run at fine {codes.fine}: ring {1e-9 / ring_period:.5f} GHz, reference path to "
        f"the detector {path * 1e12:.1f} ps")
    return divided - START_ERROR - path, 1 / ring_period


def lock_high(t, lock, ref, half):
    """Whether the lock output stays high through each cycle, from edge k to edge k+1."""
    lock = np.asarray(lock, dtype=float)
    high = np.zeros(len(ref) - 1, dtype=bool)
    for k in range(high.size):
        inside = (t > ref[k]) & (t <= ref[k + 1])
        if not np.any(inside):
            raise spice.SimulationError(f"no lock sample between reference edges {k} and {k + 1}")
        high[k] = bool(np.min(lock[inside]) > half)
    return high


def analyse(corner, table, t_first, codes, log, plan=Plan()):
    t = table["time"]
    half = corner.vdd / 2
    cycles, step_cycle = plan.cycles, plan.step_cycle
    ref = measure.crossings(t, probe(table, f"v(xloop.{BBPD_REF})"), half, "rise")
    div = measure.crossings(t, probe(table, "v(div_clk)"), half, "rise")
    ring = measure.crossings(t, probe(table, "v(xloop.ph0)"), half, "rise")
    ref = ref[ref > t_first]
    if len(ref) < cycles:
        raise spice.SimulationError(f"only {len(ref)} reference edges reached the detector")
    ref = ref[:cycles]
    errors = measure.phase_errors(ref, div, T_REF / 4)

    # HELD CYCLES
    # A cycle is held when the product's lock output stays high through it, exactly N ring
    # edges lie between its divided edges, no second divided edge falls in it, and the error
    # at its end lies within HELD_WINDOW of the mean of the last LAST cycles.
    final = measure.static_phase_error(errors, LAST)
    counted = measure.held_flags(ref, div, ring, N, T_REF / 4)
    bounds = np.searchsorted(div, np.append(ref - T_REF / 2, ref[-1] + T_REF / 2))
    single = np.diff(bounds) == 1
    locked = lock_high(t, probe(table, "v(lock)"), ref, half)
    near = np.abs(errors[1:] - final) <= HELD_WINDOW
    flags = counted & single[:-1] & single[1:] & locked & near
    lol = probe(table, "v(lol)")

    before = ring[ring < t_first]
    before = before[before > t_first - T_REF]
    free_period, _ = measure.period_stats(before)
    earlier = div[div < ref[0] - T_REF / 4]
    if len(earlier) == 0:
        raise spice.SimulationError("no free-running divided edge before the first reference edge")
    last_div = earlier[-1]
    start_error = last_div + N * free_period - ref[0]

    t0 = ref[cycles - LAST] - T_REF / 2
    t1 = t0 + LAST * T_REF
    clk_out = probe(table, "v(clk_out)")
    spur = measure.spur_dbc(t, clk_out, t0, t1, F_TARGET, F_REF)
    spur_start = ref[cycles - SPUR_CYCLES] - T_REF / 2
    worst, worst_offset = measure.worst_sideband(t, clk_out, spur_start,
                                                 spur_start + SPUR_CYCLES * T_REF, F_TARGET)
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
    falls = falls[falls > ref[0]][:cycles]
    early = np.interp(falls, t, probe(table, "v(early)")) > half
    # the code after each falling edge, once its bridges have settled
    fine_codes = read_codes(t, table, falls + T_REF / 4, codes, half)
    dither = fine_codes > codes.fine

    response = step_response(errors, step_cycle)
    record = {"t_first": t_first, "reference_edges": ref.tolist(), "errors": errors.tolist(),
              "held": flags.tolist(), "early": early.tolist(),
              "response": response.tolist(), "dither": dither.tolist(),
              "fine_codes": fine_codes.tolist(),
              "fine_line": codes.fine, "window": [t0, t1], "step": STEP, "step_cycle": step_cycle,
              "lock": locked.tolist(), "spur_window": [spur_start, spur_start + SPUR_CYCLES * T_REF]}
    figures = {
        "held_cycles": measure.held_at_end(flags),
        "lock_low_cycles": int(np.sum(~locked)),
        "lol_end": int(lol[-1] > half),
        "extra_divided_edges": int(np.sum(np.maximum(np.diff(bounds) - 1, 0))),
        "start_error_ps": start_error * 1e12,
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": abs(measure.static_phase_error(errors, LAST)) * 1e12,
        "phase_error_signed_ps": measure.static_phase_error(errors, LAST) * 1e12,
        "spur_dbc": spur,
        "spur_worst_dbc": worst,
        "spur_worst_offset_mhz": worst_offset / 1e6,
        "power_mw": sum(powers.values()) * 1e3,
        "pulse_width_ps": float(np.mean(widths[(centres > t0) & (centres < t1)])) * 1e12,
        "epsilon_ps": float(np.mean(offsets)) * 1e12,
        "early_share_last": float(np.mean(early[-LAST:])),
        "early_both": measure.both_values(early, LAST),
        "early_after_step_share": measure.signed_share(early[step_cycle:step_cycle + 4]),
        "fine_high_share": float(np.mean(dither)),
        "band": codes.band,
        "fine_start": codes.fine + codes.frac,
    }
    figures.update({f"power_{name}_mw": value * 1e3 + 0.0 for name, value in powers.items()})
    log("cycle errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    log("held flags: " + "".join("1" if f else "0" for f in flags))
    log("lock high: " + "".join("1" if f else "0" for f in locked))
    log("early at the falling edges: " + "".join("1" if e else "0" for e in early))
    log(f"fine line {codes.fine} a quarter period later: " + "".join("1" if d else "0" for d in dither))
    log("step response (ps, pre-step mean removed): "
        + " ".join(f"{e * 1e12:.1f}" for e in response))
    return figures, record


def step_response(errors, step_cycle=STEP_CYCLE):
    """Errors of the RESPONSE cycles from the step on, less the mean of the BEFORE cycles ahead of it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < step_cycle + RESPONSE:
        raise ValueError(f"{errors.size} cycle errors, {step_cycle + RESPONSE} are needed")
    span = errors[step_cycle - BEFORE:step_cycle + RESPONSE]
    if np.any(np.isnan(span)):
        raise ValueError("an unpaired edge (NaN) lies in the step response")
    return errors[step_cycle:step_cycle + RESPONSE] - np.mean(errors[step_cycle - BEFORE:step_cycle])


# MODEL
class InjectGear:
    """Integral path of the loop filter in the inject state, with its sigma-delta."""

    def __init__(self, codes):
        self.integ = codes.start
        self.accumulator = 0
        self.code = codes.fine

    def update(self, early):
        top = (64 << FRAC) - 1
        self.integ = min(self.integ + INJECT_STEP, top) if early else max(self.integ - INJECT_STEP, 0)
        total = self.accumulator + (self.integ & ((1 << FRAC) - 1))
        self.accumulator = total & ((1 << FRAC) - 1)
        self.code = min((self.integ >> FRAC) + (total >> FRAC), 63)
        return self.code


def model_params(corner, codes, unit, f_free, searched, injection, locked):
    """Corner parameters from this run's own benches (schematic) for the model of the loop.

    The run's band carries the pre-run's frequency at its whole fine code and the search's
    fine slope. The other bands never act in the comparison, and take the search's
    frequencies at fine code 32 by interpolation.
    """
    scale = 1 + unit * (model.FINE_MID - codes.fine)
    band_hz = 1 / (scale / f_free)
    slope = -unit / scale
    measured = {band: hz for (band, fine), hz in searched.items() if fine == model.FINE_MID}
    measured[codes.band] = band_hz
    bands = sorted(measured)
    periods = np.interp(np.arange(model.BAND_COUNT), bands, [1 / measured[b] for b in bands])
    frequencies = 1 / periods
    frequencies[codes.band] = band_hz
    keys = ("offset_s", "correction_s", "immediate_s", "pulse_width_s", "half_period_s", "beta")
    data = {
        "corner": corner.name,
        "source": f"schematic, lock bench at {corner.name}",
        "f_ref": F_REF,
        "band_hz": frequencies.tolist(),
        "fine_per_unit": model.fill_fine_slopes(frequencies, {codes.band: slope}).tolist(),
        "injection": {key: injection[key] for key in keys},
        # the injection table carries the crossing's own move, so the offset is the unmoved one
        "detector_offset_s": locked["detector_offset_unmoved_s"],
        # no count window opens in the comparison, so the hold time never acts
        "count_hold_s": (STEP_LATEST + AFTER_STEP) * T_REF,
        "divider_latency_s": locked["divider_latency_s"],
        "pulse_delay_s": injection["pulse_delay_s"],
    }
    return model.CornerParams.from_json(data)


def balance_frequency(params):
    """Free-running frequency at which the loop balances with injection on.

    There the detector's inputs are level, so the crossing sits the detector offset and its own
    move away from the pulse centre, and the ring's drift over a reference period equals the
    injection's correction there.
    """
    return N / (T_REF + model.balance_correction(params, N))


def model_errors(params, codes, start_error, fine_codes=None, plan=Plan(), step=STEP):
    """Detector-input error of each cycle of the model loop, with the run's start error and step.

    Without fine_codes the inject gear closes the loop. With them, the code after each falling
    reference edge of the transistor run is replayed, so that the comparison holds the ring
    and the injection to account rather than the phase of the sigma-delta's pattern. The model
    runs the whole response from the start error, and is never restarted from the run.
    The error of a cycle is the one that its decision sees: the crossing already carries the
    part of that cycle's correction that its own pulse makes.
    """
    if fine_codes is not None and len(fine_codes) < plan.cycles:
        raise ValueError(f"{len(fine_codes)} fine codes to replay, {plan.cycles} are needed")
    if fine_codes is None:
        gear = InjectGear(codes)

        def next_code(k, early):
            return gear.update(early)
    else:
        def next_code(k, early):
            return int(fine_codes[k])

    return model.respond(params, N, codes.band, codes.fine, start_error, plan.cycles, next_code,
                         step, plan.step_cycle)


def settled_from(errors, window=HELD_WINDOW):
    """First cycle from which every error stays within window of the mean of the last LAST."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= LAST or not np.all(np.isfinite(errors)):
        raise ValueError(f"{errors.size} errors, finite and more than {LAST}, are needed")
    outside = np.flatnonzero(np.abs(errors - np.mean(errors[-LAST:])) > window)
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def settled_mean_from(errors, window=STEP_SETTLED):
    """First cycle from which every BEFORE-cycle mean stays within window of the mean of the last LAST."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= LAST or not np.all(np.isfinite(errors)):
        raise ValueError(f"{errors.size} errors, finite and more than {LAST}, are needed")
    running = np.convolve(errors, np.ones(BEFORE) / BEFORE, mode="valid")
    outside = np.flatnonzero(np.abs(running - np.mean(errors[-LAST:])) > window)
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def choose_plan(params, codes, start_error):
    """Step cycle from the model's approach without a step, and the run's length from it."""
    approach = model_errors(params, codes, start_error, plan=Plan(STEP_LATEST, STEP_LATEST + AFTER_STEP),
                            step=0.0)
    step_cycle = min(max(settled_mean_from(approach) + BEFORE, STEP_EARLIEST), STEP_LATEST)
    return Plan(step_cycle, step_cycle + AFTER_STEP)


def approach_mismatch_pct(model_errors, transistor_errors, step_cycle, start_error):
    """Largest model error against the run's over the approach, as a share of the start error."""
    model_errors = np.asarray(model_errors, dtype=float)[:step_cycle]
    transistor_errors = np.asarray(transistor_errors, dtype=float)[:step_cycle]
    if model_errors.size != step_cycle or transistor_errors.size != step_cycle:
        raise ValueError(f"the approach needs {step_cycle} cycles of both responses")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("an approach holds a value that is not finite")
    if not (math.isfinite(start_error) and start_error > 0):
        raise ValueError(f"start error {start_error} must be positive")
    return float(np.max(np.abs(model_errors - transistor_errors)) / start_error * 100)


def step_window(errors, step_cycle=STEP_CYCLE):
    return np.asarray(errors, dtype=float)[step_cycle - BEFORE:step_cycle + RESPONSE]


def preset(corner, codes, unit, folder, behavioural, log, goal=None, seed=None, first=None):
    """Codes corrected by the pre-run, with the compiled logic and the first reference edge.

    goal(codes, f_free) gives the frequency of the loop's balance, N times the reference
    without it, and the preset is placed PRESET_AWAY fine units from the goal when one is
    given (slower when positive). Also returns the pre-run's offset from N times the reference at the starting
    codes, its frequency at the final whole code, and the preset's distance from the goal in
    fine units (None without a fine unit).
    """
    if first is None:
        ctrl = compile_ctrl(codes, folder)
        t_first, f_free = prerun(corner, codes, ctrl, folder / "prerun", behavioural, log, seed)
    else:
        ctrl, t_first, f_free = first
    offset = f_free / F_TARGET - 1
    if unit is None:
        log("preset not corrected: no fine unit from a ring search")
        return codes, ctrl, t_first, offset, f_free, None
    target = F_TARGET if goal is None else goal(codes, f_free)
    away = 0.0 if goal is None else PRESET_AWAY
    corrected = correct_preset(codes, unit, f_free, target, away)
    log(f"preset corrected by {corrected.fine + corrected.frac - codes.fine - codes.frac:+.3f} "
        f"fine units to {corrected.fine} + {corrected.frac:.3f}, {away:+g} units from "
        f"{target / 1e9:.5f} GHz")
    ctrl = compile_ctrl(corrected, folder)
    runs = {codes.fine: (codes, t_first, f_free, target)}
    for attempt in range(2):
        if corrected.fine == codes.fine:
            break
        if corrected.fine in runs:
            # Two whole codes that each put the preset in the other sit across a code
            # boundary within the fine step's own error. The code on the side of the offset
            # keeps its pre-run, and its fraction goes to that end, a little farther from
            # the balance than asked.
            lower, upper = sorted((codes.fine, corrected.fine))
            keep = lower if away <= 0 else upper
            codes, t_first, f_free, target = runs[keep]
            corrected = Codes(codes.band, keep, 1 - 2 ** -FRAC if keep == lower else 0.0)
            ctrl = compile_ctrl(corrected, folder)
            log(f"preset at the boundary of fine codes {lower} and {upper}, kept at "
                f"{corrected.fine} + {corrected.frac:.3f}")
            break
        # A new whole code changes the free-running edges that place the reference, and its
        # own frequency moves the fraction again. The pre-run holds the whole code, so a
        # second correction that keeps it needs no further pre-run.
        codes = corrected
        t_first, f_free = prerun(corner, codes, ctrl, folder / f"prerun_corrected{attempt}",
                                 behavioural, log, seed)
        if goal is not None:
            target = goal(codes, f_free)
        runs[codes.fine] = (codes, t_first, f_free, target)
        corrected = correct_preset(codes, unit, f_free, target, away)
        ctrl = compile_ctrl(corrected, folder)
        log(f"preset corrected again to {corrected.fine} + {corrected.frac:.3f}")
    if corrected.fine != codes.fine:
        raise spice.SimulationError("the preset's whole code moved at every correction")
    distance = corrected.fine + corrected.frac - code_position(corrected, unit, f_free, target)
    return corrected, ctrl, t_first, offset, f_free, distance


def lock(corner, behavioural=(), codes=None, unit=None, seed=None):
    folder = Path(corner.folder)

    def log(text):
        print(f"# {text}", flush=True)

    # DETECTION-PATH SEED
    if seed is None and not behavioural:
        if corner.name not in detector.WORST_SEED:
            raise ValueError(f"the detector bench names no worst seed at corner {corner.name}")
        seed = detector.WORST_SEED[corner.name]
    log(f"gears {GEARS}, inject integral {INJECT_STEP} of {1 << FRAC} a cycle, "
        f"detection-path seed {seed}")

    # BLOCK BENCHES
    searched = {}
    if codes is None:
        codes, unit = find_codes(corner, folder / "ring", log, behavioural, searched)
    compare = not behavioural
    if compare:
        for fine in (codes.fine, codes.fine + 1):
            if (codes.band, fine) not in searched:
                searched[codes.band, fine] = ring.frequency(corner, codes.band, fine,
                                                            folder / "ring" / f"b{codes.band}f{fine}")
        if unit is None:
            unit = (searched[codes.band, codes.fine] - searched[codes.band, codes.fine + 1]) / F_TARGET

    # The pre-run at the searched codes needs nothing from the injection runs, so it runs
    # beside them, and its log line follows theirs.
    def first_prerun():
        lines = []
        ctrl = compile_ctrl(codes, folder)
        t_first, f_free = prerun(corner, codes, ctrl, folder / "prerun", behavioural,
                                 lines.append, seed)
        return lines, (ctrl, t_first, f_free)

    def injection_runs():
        if not compare:
            log("no model comparison with behavioural blocks in the loop")
            return None, None
        injection = characterise.injection_response(
            corner, codes.band, codes.fine, folder / "injection",
            period_s=1 / searched[codes.band, codes.fine], log=log, seed=seed, dense=True)
        locked = characterise.locked_offsets(corner, codes.band, codes.fine, injection,
                                             folder / "locked", log, seed, N)
        return injection, locked

    (injection, locked), (lines, first) = spice.map_jobs(lambda job: job(),
                                                         [injection_runs, first_prerun], 2)
    for line in lines:
        log(line)

    # PRESET AND PREDICTION
    def balance(start, f_free):
        return balance_frequency(model_params(corner, start, unit, f_free, searched, injection,
                                              locked))

    codes, ctrl, t_first, offset, f_free, distance = preset(
        corner, codes, unit, folder, behavioural, log, balance if compare else None, seed, first)
    figures = {}
    plan = Plan()
    if compare:
        params = model_params(corner, codes, unit, f_free, searched, injection, locked)
        figures["detector_offset_ps"] = params.detector_offset_s * 1e12
        figures["balance_offset_pct"] = (balance_frequency(params) / F_TARGET - 1) * 100
        figures["preset_from_balance_units"] = distance
        log(f"preset {distance:+.3f} fine units from the balance")
        plan = choose_plan(params, codes, START_ERROR)
        predicted = model_errors(params, codes, START_ERROR, plan=plan)
        log(f"step of {STEP * 1e12:g} ps at cycle {plan.step_cycle}, {plan.cycles} cycles")
        log("model prediction (ps): " + " ".join(f"{e * 1e12:.1f}" for e in predicted))
        figures["step_cycle"] = plan.step_cycle
        figures["model_settling_cycles"] = settled_from(predicted[plan.step_cycle:])
        figures["model_held_cycles"] = plan.cycles - settled_from(predicted)

    # TRANSISTOR LOOP
    tstop = t_first + plan.cycles * T_REF + STEP + 0.2e-9
    reference = reference_pwl(corner.vdd, t_first, plan)
    run_loop(lambda step: loop_deck(corner, ctrl, reference, tstop, loop_probes(codes),
                                    behavioural, seed, step), folder / "loop", "loop", tstop, log)
    table = measure.read_table(folder / "loop" / "loop.txt")
    measured, record = analyse(corner, table, t_first, codes, log, plan)
    figures = {**measured, **figures, "prerun_offset_pct": offset * 100}
    if seed is not None:
        figures["mismatch_seed"] = seed

    # MODEL COMPARISON
    if compare:
        replayed = model_errors(params, codes, measured["start_error_ps"] * 1e-12,
                                record["fine_codes"], plan)
        approach = approach_mismatch_pct(replayed, record["errors"], plan.step_cycle,
                                         measured["start_error_ps"] * 1e-12)
        response = model.step_mismatch_pct(step_window(replayed, plan.step_cycle),
                                           step_window(record["errors"], plan.step_cycle),
                                           STEP, BEFORE)
        figures["approach_mismatch_pct"] = approach
        figures["step_response_mismatch_pct"] = response
        figures["step_mismatch_pct"] = max(approach, response)
        figures["beta"] = params.injection.beta
        log("model with the run's codes (ps): " + " ".join(f"{e * 1e12:.1f}" for e in replayed))
        log(f"model against the run: approach {approach:.1f}% of the start error, step response "
            f"{response:.1f}% of the step")
        record["model_errors"] = replayed.tolist()
        record["model_prediction"] = predicted.tolist()

    record["figures"] = figures
    record["corner"] = corner.name
    (folder / "loop" / "lock.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


# RESULTS TABLE
TABLE = [("held_cycles", "Held cycles", "{:d}"), ("phase_error_signed_ps", "Phase error (ps)", "{:+.2f}"),
         ("spur_dbc", "Spur (dBc)", "{:.1f}"), ("step_mismatch_pct", "Model agreement (%)", "{:.1f}"),
         ("early_both", "early_both", "{:d}"), ("power_mw", "Power (mW)", "{:.3f}"),
         ("cpu_minutes", "CPU minutes", "{:.1f}")]


def write_figures(corner, figures):
    record = {"corner": corner.name, "source": "schematic", "figures": figures}
    (Path(corner.folder) / "figures.json").write_text(json.dumps(record, indent=1) + "\n")


def results_table(folders):
    """Markdown table of the lock runs whose corner folders are given, one row a run."""
    if not folders:
        raise ValueError("no run folder given")
    rows = []
    for folder in folders:
        path = Path(folder) / "figures.json"
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        try:
            record = json.loads(path.read_text())
            figures = record["figures"]
            corner = record["corner"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path} is not a lock run's figures: {error}") from None
        if record.get("source") != "schematic":
            raise ValueError(f"{path} does not name its source")
        seed = figures.get("mismatch_seed")
        cells = [str(corner), "none" if seed is None else str(seed)]
        for name, _, form in TABLE:
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path} has no figure {name}")
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is {value}")
            cells.append(form.format(int(value) if form == "{:d}" else float(value)))
        rows.append(cells)
    header = ["Corner", "Seed"] + [title for _, title, _ in TABLE]
    lines = ["Lock runs of the schematic, with the detection-path mismatch of the named seed.", "",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["table"]:
        return table_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m pavett.bench")
    parser.add_argument("bench", choices=["lock"])
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/bench", help="run folder outside signoff")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks replaced by their stand-ins in the loop")
    parser.add_argument("--seed", type=int, help="detection-path mismatch seed of the loop decks")
    parser.add_argument("--codes", help="band,fine,frac[,unit]: skip the ring search, and "
                        "correct the preset when one fine unit (a share of 3.2 GHz) is given")
    args = parser.parse_args(argv)

    corner = spice.bench_corner(args.corner, args.folder)
    behavioural = tuple(name for name in args.behavioural.split(",") if name)
    codes = unit = None
    if args.codes:
        fields = args.codes.split(",")
        if len(fields) not in (3, 4):
            parser.error("--codes takes band,fine,frac or band,fine,frac,unit")
        codes = Codes(int(fields[0]), int(fields[1]), float(fields[2]))
        unit = float(fields[3]) if len(fields) == 4 else None
    try:
        figures = lock(corner, behavioural, codes, unit, args.seed)
    except (spice.SimulationError, detector.DetectorError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    write_figures(corner, figures)
    return 0


def table_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.bench table")
    parser.add_argument("folders", nargs="+", help="corner folders of lock runs")
    parser.add_argument("--out", required=True, help="Markdown file to write")
    args = parser.parse_args(argv)
    try:
        text = results_table(args.folders)
    except ValueError as error:
        print(f"lock table failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
