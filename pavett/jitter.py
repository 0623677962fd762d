import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise, measure, model, ring, spice

# OPERATING POINT
RATIO = 8
TARGET_HZ = RATIO * model.F_REF
FIT_BANDS = (1, 6)          # fine code 32, on both sides of 3.2 GHz at ss_hot
FIT_CODES = (16, 48)
BAND_TRIES = 3

# ISF TRANSIENT
T_STEP = 1e-12
KICKS = 32
KICK_CHARGE = 1e-15         # about 3% of a node's charge swing
KICK_EDGE = 2e-12
KICK_FLAT = 2e-12
SPACING = 2.5               # ring periods between kicks, plus 1/(2 KICKS) to walk the phase
LEAD = 6                    # free periods before the first kick
SKIP = 3                    # start-up periods left out of the fit
SETTLE = 1.0                # periods after a kick left out of the fit
GUARD = 10e-12              # crossings this close before a kick are left out
DRIFT_ORDER = 3             # the free-running period still drifts after the start
LINEARITY_STRIDE = 4        # the second run kicks every fourth phase at twice the charge
LINEARITY_LIMIT_PCT = 10.0
GRID = 64                   # uniform phase grid of the ISF tables

# NOISE AT BIAS POINTS
BIAS_POINTS = 24
L_PATH = 1e9                # DC path of every free node, open at the noise frequencies
NOISE_SWEEP = "dec 1 1e5 1e8"
WHITE_HZ = 1e8
FLICKER_HZ = (1e5, 1e6)
FLICKER_SPREAD = 0.1        # the 1/f fit must hold within 10% over FLICKER_HZ
SUM_TOLERANCE = 0.01
JOBS = 2

# PHASE NOISE AND LOOP
OFFSETS_HZ = np.geomspace(1e4, 1e9, 251)
REPORT_HZ = (1e6, 10e6)
# The inject state runs the integral path alone, 1/32 of a fine unit a cycle through the
# sigma-delta, well below the 1.7 MHz that the low gear reaches in track. The loop is left
# out (no H): a first-order loop of any bandwidth only scales the ring's share by |1 - H| <= 1,
# so the figure is an upper bound on it.
LOOP_BW_HZ = None
SILENT_DBC = -400.0
TABLE = "phase_noise.csv"
ROWS = {"rj_margin_ps": "random_jitter", "rj_stretch_margin_ps": "random_jitter_stretch"}

# Ring nodes in the order of their phase, one eighth of a period apart.
CORE = ("pos0", "neg1", "pos2", "neg3", "neg0", "pos1", "neg2", "pos3")
PAIRS = tuple((f"pos{k}", f"neg{k}") for k in range(4))
GROUPS = ("inverter_nmos", "inverter_pmos", "keeper_nmos", "keeper_pmos", "switches",
          "tap_buffers", "regulator", "neighbours")
GROUP_PATTERNS = (
    ("inverter_nmos", r"xring\.xstage\d\.nmn_"),
    ("inverter_pmos", r"xring\.xstage\d\.nmp_"),
    ("keeper_nmos", r"xring\.xstage\d\.nkn_"),
    ("keeper_pmos", r"xring\.xstage\d\.nkp_"),
    ("switches", r"xring\.x[bf]\d|r(band|fine)\d+$"),
    ("tap_buffers", r"xring\.xtap\d"),
    ("regulator", r"xldo\."),
)
FIXED_NODES = {"time", "vdd", "vdd_reg", "vdd_ring", "low", "0"}


class JitterError(ValueError):
    pass


def node_path(node):
    return f"xring.{node}"


# OPERATING POINT

def operating_point(corner, folder, log=print):
    """Band and fine code that put the free-running ring nearest 3.2 GHz, and its frequency.

    Two bands at fine code 32 give the band on a straight line of period against band, two
    fine codes in that band the fine slope, and a last run measures the chosen setting. A band
    that needs a fine code off its range is moved and measured again, at most BAND_TRIES times.
    Schematic, with the ring's real loads.
    """
    folder = Path(folder)
    low, high = FIT_BANDS
    f_low, f_high = ring.frequencies(corner, [(low, model.FINE_MID), (high, model.FINE_MID)],
                                     folder / "bands")
    if not f_high < f_low:
        raise JitterError(f"the ring is not slower in band {high} than in band {low}")
    points = {low: 1 / f_low, high: 1 / f_high}
    band = band_towards(points, 1 / TARGET_HZ)

    for _ in range(BAND_TRIES):
        codes = [(band, code) for code in FIT_CODES]
        periods = [1 / value for value in ring.frequencies(corner, codes, folder / f"fine{band}")]
        per_unit = characterise.fine_slope(FIT_CODES, periods)
        centre = 1 / np.polyval(np.polyfit(np.array(FIT_CODES) - model.FINE_MID, periods, 1), 0)
        points[band] = 1 / centre
        code = model.FINE_MID + (1 - centre / TARGET_HZ) / per_unit
        if 1 <= code <= model.FINE_MAX - 1:
            break
        following = band_towards(points, 1 / TARGET_HZ)
        if following == band:
            break
        band = following
    else:
        raise JitterError(f"no band within {BAND_TRIES} tries reaches {TARGET_HZ / 1e9:g} GHz "
                          "inside its fine range")
    fine = characterise.code_for(centre, per_unit, TARGET_HZ)
    f_hz = ring.frequency(corner, band, fine, folder / "chosen")
    log(f"operating point: band {band} fine {fine}, ring {f_hz / 1e9:.4f} GHz free-running "
        f"(bands {low} and {high} at fine {model.FINE_MID}: {f_low / 1e9:.4f} and "
        f"{f_high / 1e9:.4f} GHz, {100 * per_unit:.3f}% a fine unit)")
    return {"band": band, "fine": fine, "f_hz": f_hz, "fine_per_unit": per_unit}


def band_towards(points, period):
    """Band whose period at fine code 32 lies nearest period, on the line through the two
    measured bands nearest to it."""
    (b0, t0), (b1, t1) = sorted(points.items(), key=lambda item: abs(item[1] - period))[:2]
    if not (t1 - t0) * (b1 - b0) > 0:
        raise JitterError(f"the ring period does not grow from band {b0} to band {b1}")
    return int(min(max(round(b0 + (period - t0) * (b1 - b0) / (t1 - t0)), 0), 63))


# ISF

@dataclass
class Isf:
    """Impulse sensitivity of each ring node.

    Values are seconds that the ring's crossings move earlier per coulomb pushed into the
    node, on phase (0 to 1 of the period from the rising zero crossing of pos0 - neg0).
    """
    phase: np.ndarray
    by_node: dict
    period_s: float
    delay: dict
    kick_phase: np.ndarray
    kick_isf: np.ndarray
    linearity_pct: float = math.nan
    residual_s: float = math.nan

    def at(self, node, phase):
        """ISF of a node at any phase, by periodic interpolation of the kicked node's table."""
        if node not in self.delay:
            raise JitterError(f"no ISF for node {node}")
        return periodic(self.kick_phase, self.kick_isf, np.asarray(phase) - self.delay[node])


def periodic(phase, values, at):
    phase = np.asarray(phase, dtype=float)
    order = np.argsort(phase % 1)
    return np.interp(np.asarray(at, dtype=float) % 1, phase[order] % 1,
                     np.asarray(values, dtype=float)[order], period=1.0)


def kick_times(first, period, count, stride=1):
    step = (SPACING + stride / (2 * KICKS)) * period
    return first + step * np.arange(count)


def kick_source(times, charge, node="pos0"):
    """Trapezoid current pulses into one ring node, each carrying charge."""
    level = charge / (KICK_EDGE + KICK_FLAT)
    points = [(0.0, 0.0)]
    for centre in times:
        start = centre - KICK_FLAT / 2 - KICK_EDGE
        points += [(start, 0.0), (start + KICK_EDGE, level),
                   (start + KICK_EDGE + KICK_FLAT, level),
                   (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    wave = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return [f"Ikick 0 {node_path(node)} PWL({wave})"]


def ring_body(corner, band, fine):
    """The ring deck's circuit with its initial condition, without the analysis."""
    lines = ring.deck_lines(corner, band, fine)
    return [line for line in lines[1:] if not line.lower().startswith(".option")]


def probes():
    return [f"v({node_path(n)})" for pair in PAIRS for n in pair]


def transient(title, body, tstop, folder, name, extra=(), tstart=0.0, save="probes"):
    vectors = "all" if save == "all" else " ".join(probes())
    analysis = [".option method=trap rshunt=1e9 minbreak=1e-15",
                f".tran {T_STEP} {tstop} {tstart}", ".control", "run", "set wr_singlescale",
                "set wr_vecnames", f"wrdata {name}.txt {vectors}", spice.end_marker(), ".endc",
                ".end"]
    deck = "\n".join([title] + list(body) + list(extra) + analysis) + "\n"
    spice.run(deck, folder, name, tstop)
    return Path(folder) / f"{name}.txt"


def kick_run(corner, band, fine, period, charge, times, folder, name):
    tstop = times[-1] + (SPACING + 1) * period
    path = transient(f"Pavett ring ISF kicks of {charge:.3g} C at band {band} fine {fine}",
                     ring_body(corner, band, fine), tstop, folder, name,
                     kick_source(times, charge))
    return measure.read_table(path)


def crossing_classes(table):
    """Zero crossings of each stage's differential voltage, rising and falling, stage 0 first."""
    t = table["time"]
    classes = []
    for pos, neg in PAIRS:
        difference = column(table, node_path(pos)) - column(table, node_path(neg))
        classes.append(measure.crossings(t, difference, 0.0, "rise"))
        classes.append(measure.crossings(t, difference, 0.0, "fall"))
    return classes


def column(table, node):
    key = f"v({node})"
    if key not in table:
        raise JitterError(f"no vector {key} in the waveform table")
    return table[key]


def kick_shifts(classes, kicks, period, start, settle=SETTLE, guard=GUARD):
    """Delay of the ring's crossing grid across each kick, and the phase at which it came.

    Every crossing class c sits on t = t0_c + m T + a_s + b_c + d(t), where s counts the kicks
    before the crossing and d is a cubic in time for the slow drift of the free-running period.
    One least-squares fit gives the segment offsets a_s, the class offsets b_c (b of the first
    class is zero) and the drift. Crossings before start, within guard before a kick or within
    settle periods after it are left out. Returns (delays, phases, residual rms, period).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must be increasing, at least one")
    rows, values, segments, times = [], [], [], []
    for c, edges in enumerate(classes):
        edges = np.asarray(edges, dtype=float)
        keep = edges >= start
        for k in kicks:
            keep &= ~((edges > k - guard) & (edges < k + settle * period))
        edges = edges[keep]
        if edges.size == 0:
            raise JitterError(f"crossing class {c} has no crossing in the fit")
        m = np.round((edges - edges[0]) / period)
        rows.append(np.full(edges.size, c))
        values.append(edges - edges[0] - m * period)
        segments.append(np.searchsorted(kicks, edges))
        times.append(edges)
        if c == 0:
            origin = edges[0]
    rows, values = np.concatenate(rows), np.concatenate(values)
    segments, times = np.concatenate(segments), np.concatenate(times)
    count = kicks.size + 1
    found = np.bincount(segments, minlength=count)
    if np.any(found < 4):
        raise JitterError(f"segment {int(np.argmin(found))} between kicks holds "
                          f"{int(found.min())} crossings, 4 are needed")
    span = (times - times.min()) / (times.max() - times.min())
    matrix = np.zeros((values.size, count + len(classes) - 1 + DRIFT_ORDER))
    matrix[np.arange(values.size), segments] = 1.0
    for c in range(1, len(classes)):
        matrix[rows == c, count + c - 1] = 1.0
    for power in range(1, DRIFT_ORDER + 1):
        matrix[:, -power] = span ** power
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    offsets = solution[:count]
    drift = np.polynomial.Polynomial(np.concatenate([[0.0], solution[::-1][:DRIFT_ORDER]]))
    scale = times.max() - times.min()
    slope = drift.deriv()

    kick_span = (kicks - times.min()) / scale
    delays = np.diff(offsets)
    phases = ((kicks - origin - offsets[:-1] - drift(kick_span)) / period) % 1
    true_period = float(period * (1 + slope(0.5) / scale))
    return delays, phases, float(np.sqrt(np.mean(residual ** 2))), true_period


def node_delays(table, period):
    """Delay of each ring node's rising mid-swing crossing after pos0's, in periods."""
    t = table["time"]
    half = 0.5 * (column(table, node_path("pos0")).max() + column(table, node_path("pos0")).min())
    reference = measure.crossings(t, column(table, node_path("pos0")), half, "rise")[-1]
    delays = {}
    for node in CORE:
        rises = measure.crossings(t, column(table, node_path(node)), half, "rise")
        delays[node] = float(((rises[-1] - reference) / period) % 1)
    return delays


def isf_from_runs(main, second, period, charge, kicks, second_kicks):
    """ISF of pos0 from the kick run, and the linearity against the run at twice the charge."""
    start = SKIP * period
    delays, phases, residual, true_period = kick_shifts(crossing_classes(main), kicks, period,
                                                        start)
    values = -delays / charge
    twice, twice_phases, _, _ = kick_shifts(crossing_classes(second), second_kicks, period, start)
    expected = periodic(phases, values, twice_phases)
    measured = -twice / (2 * charge)
    linearity = 100 * math.sqrt(np.mean((measured - expected) ** 2) / np.mean(values ** 2))
    node_delay = node_delays(main, true_period)
    grid = np.arange(GRID) / GRID
    isf = Isf(phase=grid, by_node={}, period_s=true_period, delay=node_delay,
              kick_phase=phases, kick_isf=values, linearity_pct=linearity, residual_s=residual)
    isf.by_node = {node: isf.at(node, grid) for node in CORE}
    return isf


def isf_runs(period_s):
    """The two kick transients, as (name, charge, kick times) in the order they should start."""
    first = LEAD * period_s + 0.3 * period_s
    return [("kicks", KICK_CHARGE, kick_times(first, period_s, KICKS)),
            ("kicks_twice", 2 * KICK_CHARGE,
             kick_times(first, period_s, KICKS // LINEARITY_STRIDE, LINEARITY_STRIDE))]


def measure_isf(corner, band, fine, folder, log=print, period_s=None, jobs=JOBS):
    """ISF of every ring node from charge kicks into pos0 (schematic).

    The other nodes' ISFs are pos0's shifted by their measured delay, because the ring's eight
    nodes carry the same stage and nearly the same loads.
    """
    folder = Path(folder)
    if period_s is None:
        period_s = 1 / ring.frequency(corner, band, fine, folder / "free")
    runs = isf_runs(period_s)
    tables = spice.map_jobs(lambda run: kick_run(corner, band, fine, period_s, run[1], run[2], folder, run[0]),
                            runs, jobs)
    isf = isf_from_runs(tables[0], tables[1], period_s, KICK_CHARGE, runs[0][2], runs[1][2])
    report_isf(isf, log)
    return isf


def report_isf(isf, log):
    values = isf.kick_isf
    log(f"ISF of pos0 from {values.size} kicks of {KICK_CHARGE * 1e15:g} fC: "
        f"{values.max() * 1e-3:.1f} to {values.min() * 1e-3:.1f} ps/fC, mean "
        f"{values.mean() * 1e-3:.2f} ps/fC, fit residual {isf.residual_s * 1e15:.1f} fs, "
        f"linearity at twice the charge {isf.linearity_pct:.1f}%, period "
        f"{isf.period_s * 1e12:.2f} ps")
    log("node delays (periods): " + ", ".join(f"{n} {d:.3f}" for n, d in isf.delay.items()))


# DEVICE NOISE AT BIAS POINTS

@dataclass
class Noise:
    """Noise current into each held ring node, by device group, at phases through the cycle.

    white is the one-sided PSD in A^2/Hz read at WHITE_HZ, flicker the coefficient K in A^2
    of K/f, both shaped (node, group, phase). The device tables keep each device's own values.
    """
    phase: np.ndarray
    nodes: tuple
    groups: tuple
    white: np.ndarray
    flicker: np.ndarray
    device_flicker: dict = field(default_factory=dict)
    flicker_spread: float = 0.0

    @property
    def white_mean(self):
        return self.white.mean(axis=2)


def read_wide(path):
    """Columns of a wrdata table that may repeat a name, first occurrence kept."""
    path = Path(path)
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    if not names or data.shape[1] != len(names) or data.shape[0] == 0:
        raise JitterError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def free_run(corner, band, fine, period, folder):
    """Every node voltage over two periods of the free-running ring, after LEAD periods."""
    start = LEAD * period
    path = transient(f"Pavett ring bias waveforms at band {band} fine {fine}",
                     ring_body(corner, band, fine), start + 2.2 * period, folder, "bias",
                     tstart=start, save="all")
    return read_wide(path)


def bias_points(table, period, count=BIAS_POINTS):
    """Node voltages at count phases of one period, phase 0 at pos0 - neg0 rising through zero."""
    t = table["time"]
    difference = table["xring.pos0"] - table["xring.neg0"]
    reference = measure.crossings(t, difference, 0.0, "rise")[0]
    if reference + period > t[-1]:
        raise JitterError("the bias waveforms hold less than a period after the reference")
    times = reference + period * np.arange(count) / count
    nodes = [n for n in table if "#" not in n and n not in FIXED_NODES
             and not n.startswith("src_") and not n.startswith("v(")]
    missing = [n for n in CORE if node_path(n) not in nodes]
    if missing:
        raise JitterError("no bias waveform of " + ", ".join(missing))
    return [{n: float(np.interp(time, t, table[n])) for n in nodes} for time in times]


def noise_deck(body, point, title):
    """The ring with its core nodes held at one bias point and every other node on a large inductor.

    Each holding source's current reaches the noise analysis as a voltage through a 1-ohm CCVS.
    """
    lines = [title] + [line for line in body if not line.lower().startswith(".ic")]
    lines.append("* BIAS")
    free = sorted(n for n in point if n not in {node_path(c) for c in CORE})
    for node in CORE:
        lines += [f"Vhold_{node} {node_path(node)} 0 {point[node_path(node)]:.6f}",
                  f"Hsense_{node} sense_{node} 0 Vhold_{node} 1"]
    for index, node in enumerate(free):
        lines += [f"Lpath{index} {node} path{index} {L_PATH:g}",
                  f"Vpath{index} path{index} 0 {point[node]:.6f}"]
    lines += ["Vac acin 0 0 ac 1", "Racin acin 0 1k", ".option rshunt=1e9",
              ".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op"]
    for index, node in enumerate(CORE):
        lines += [f"noise v(sense_{node}) Vac {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{node}.txt all"]
    lines += ["echo pavett_noise_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_noise_deck(deck, folder):
    folder = spice.prepare(folder)
    (folder / "noise.sp").write_text(deck)
    log = folder / "noise.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "pavett_noise_done" not in text:
        raise spice.SimulationError(f"{folder}/noise.sp did not finish, see {log}")
    for pattern in ("Error", "singular", "Too many iterations"):
        if pattern in text:
            raise spice.SimulationError(f"{folder}/noise.sp: '{pattern}' in {log}")
    return {node: read_wide(folder / f"noise_{node}.txt") for node in CORE}


def device_name(vector):
    """Instance path of a noise vector onoise_<type>.<path> or onoise_<name>."""
    name = vector[len("onoise_"):]
    if re.match(r"^[a-z]\.", name):
        name = name[2:]
    return name


def group_of(device):
    for group, pattern in GROUP_PATTERNS:
        if re.search(pattern, device):
            return group
    return "neighbours"


def split_noise(table):
    """White PSD at WHITE_HZ and flicker coefficient of every device, from one noise table.

    The devices' totals must add up to the analysis' output noise.
    """
    frequency = table.get("frequency")
    if frequency is None or "onoise_spectrum" not in table:
        raise JitterError("the noise table holds no frequency or onoise_spectrum")

    def at(vector, hz):
        index = np.flatnonzero(np.isclose(frequency, hz, rtol=1e-6))
        if index.size != 1:
            raise JitterError(f"the noise table has no point at {hz:g} Hz")
        return float(vector[index[0]])

    devices = sorted({name[:-len("_1overf")] for name in table
                      if name.startswith("onoise_") and name.endswith("_1overf")
                      and name[:-len("_1overf")] in table})
    if not devices:
        raise JitterError("the noise table holds no device contributions")
    total = sum(table[name] for name in devices)
    output = table["onoise_spectrum"]
    if np.any(np.abs(total - output) > SUM_TOLERANCE * output):
        raise JitterError("the devices' noise does not add up to the output noise")
    white, flicker = {}, {}
    for name in devices:
        flicker_psd = table[f"{name}_1overf"]
        device = device_name(name)
        white[device] = at(table[name], WHITE_HZ) - at(flicker_psd, WHITE_HZ)
        flicker[device] = at(flicker_psd, FLICKER_HZ[-1]) * FLICKER_HZ[-1]
    coefficients = [sum(at(table[f"{name}_1overf"], hz) for name in devices) * hz
                    for hz in FLICKER_HZ]
    spread = (max(coefficients) - min(coefficients)) / max(max(coefficients), 1e-300)
    return white, flicker, spread


def measure_noise(corner, band, fine, folder, log=print, period_s=None, count=BIAS_POINTS,
                  jobs=JOBS):
    """Device noise current into each ring node at count phases of the cycle (schematic).

    BSIM-CMG's default noise parameters act, because the ASAP7 cards set none.
    """
    folder = Path(folder)
    if period_s is None:
        period_s = 1 / ring.frequency(corner, band, fine, folder / "free")
    table = free_run(corner, band, fine, period_s, folder)
    points = bias_points(table, period_s, count)
    body = ring_body(corner, band, fine)

    def one(index):
        deck = noise_deck(body, points[index],
                          f"Pavett ring noise at phase {index}/{count}, band {band} fine {fine}")
        return run_noise_deck(deck, folder / f"bias{index:02d}")

    tables = spice.map_jobs(one, range(count), jobs)
    noise = noise_from_tables(tables, count)
    log(f"noise at {count} bias points: flicker within {100 * noise.flicker_spread:.1f}% of 1/f "
        f"from {FLICKER_HZ[0]:g} to {FLICKER_HZ[-1]:g} Hz")
    return noise


def noise_from_tables(tables, count):
    white = np.zeros((len(CORE), len(GROUPS), count))
    flicker = np.zeros_like(white)
    device_flicker, spread = {}, 0.0
    for j, by_node in enumerate(tables):
        for n, node in enumerate(CORE):
            devices_white, devices_flicker, worst = split_noise(by_node[node])
            spread = max(spread, worst)
            for device, value in devices_white.items():
                g = GROUPS.index(group_of(device))
                white[n, g, j] += value
                flicker[n, g, j] += devices_flicker[device]
                if devices_flicker[device] > 0:
                    device_flicker.setdefault((node, device), np.zeros(count))[j] = \
                        devices_flicker[device]
    if spread > FLICKER_SPREAD:
        raise JitterError(f"the flicker noise departs from 1/f by {100 * spread:.0f}% of the "
                          "output over the fit frequencies")
    return Noise(phase=np.arange(count) / count, nodes=CORE, groups=GROUPS, white=white,
                 flicker=flicker, device_flicker=device_flicker, flicker_spread=spread)


# PHASE NOISE

def _offsets(offset_hz):
    offset = np.asarray(offset_hz, dtype=float)
    if np.any(~np.isfinite(offset)) or np.any(offset <= 0):
        raise JitterError("offsets must be positive and finite")
    return offset


def _decibels(level):
    return 10 * np.log10(np.maximum(level, 1e-300))


def white_phase_noise_dbc(offset_hz, isf, white_psd_per_node, period_s):
    """SSB phase noise L(f) in dBc/Hz from stationary white current noise into each node.

    L(f) = f0^2 / (2 f^2) * sum over nodes of mean(h^2) * S, with h the ISF in s/C and S the
    one-sided PSD in A^2/Hz. isf is an Isf or a mapping of node to ISF on a uniform phase grid;
    white_psd_per_node a mapping of node to PSD or one PSD for every node.
    """
    offset = _offsets(offset_hz)
    by_node = isf.by_node if isinstance(isf, Isf) else isf
    if not by_node:
        raise JitterError("no ISF given")
    f0 = 1 / float(period_s)
    total = 0.0
    for node, values in by_node.items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise JitterError(f"the ISF of {node} is not a finite table")
        psd = white_psd_per_node if np.isscalar(white_psd_per_node) else white_psd_per_node[node]
        psd = float(psd)
        if not (math.isfinite(psd) and psd >= 0):
            raise JitterError(f"the white PSD of {node} is not a finite, non-negative number")
        total += np.mean(values ** 2) * psd
    return _decibels(f0 ** 2 * total / (2 * offset ** 2))


def ring_phase_noise(offset_hz, isf, noise):
    """Free-running ring's L(f) in dBc/Hz for each group and kind, from cyclostationary noise.

    White noise gives f0^2 / (2 f^2) * sum over nodes of mean(h^2 S) over the cycle; flicker
    gives f0^2 / (2 f^3) * sum over nodes and devices of mean(h sqrt(K))^2, the ISF's effective
    DC part, each device's flicker taken as one source modulated through the cycle.
    Returns {(group, kind): linear level} and the total in dBc/Hz.
    """
    offset = _offsets(offset_hz)
    f0 = 1 / isf.period_s
    levels = {}
    for g, group in enumerate(noise.groups):
        white = 0.0
        for n, node in enumerate(noise.nodes):
            h = isf.at(node, noise.phase)
            white += np.mean(h ** 2 * noise.white[n, g])
        levels[(group, "white")] = f0 ** 2 * white / (2 * offset ** 2)
        levels[(group, "flicker")] = np.zeros_like(offset)
    flicker = {group: 0.0 for group in noise.groups}
    for (node, device), coefficients in noise.device_flicker.items():
        h = isf.at(node, noise.phase)
        flicker[group_of(device)] += np.mean(h * np.sqrt(coefficients)) ** 2
    for group, value in flicker.items():
        levels[(group, "flicker")] = f0 ** 2 * value / (2 * offset ** 3)
    total = sum(levels.values())
    return levels, _decibels(total)


def locked_noise(offset_hz, ring_dbc, beta, n=RATIO):
    """Locked output L(f) by the s-ILPLL expression: total, the ring's share, the reference's."""
    bandwidth = model.injection_bandwidth_hz(beta)
    table = (np.asarray(offset_hz), np.asarray(ring_dbc))
    total = model.ilpll_phase_noise_dbc(offset_hz, n, table, bandwidth, LOOP_BW_HZ)
    ring_part = model.ilpll_phase_noise_dbc(offset_hz, n, table, bandwidth, LOOP_BW_HZ,
                                            reference_dbc=SILENT_DBC)
    reference = model.ilpll_phase_noise_dbc(offset_hz, n, lambda f: SILENT_DBC, bandwidth,
                                            LOOP_BW_HZ)
    return bandwidth, total, ring_part, reference


def level_at(offset_hz, dbc, hz):
    return float(np.interp(math.log10(hz), np.log10(offset_hz), dbc))


# FILES

def write_table(path, run, offset_hz, levels, ring_dbc, locked):
    columns = {"offset_hz": offset_hz, "ring_total_dbc": ring_dbc}
    for (group, kind), level in levels.items():
        columns[f"ring_{group}_{kind}_dbc"] = _decibels(level)
    columns.update(locked_total_dbc=locked[0], locked_ring_dbc=locked[1],
                   locked_reference_dbc=locked[2])
    with open(path, "w", newline="") as handle:
        handle.write(f"# {run}\n")
        out = csv.writer(handle)
        out.writerow(list(columns))
        for k in range(len(offset_hz)):
            out.writerow([f"{offset_hz[k]:.6e}"] + [f"{columns[name][k]:.4f}"
                                                    for name in list(columns)[1:]])


def read_table(path):
    """Run line and columns of a phase-noise table that the bench wrote."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise JitterError(f"{path}: no run line and header")
    run = lines[0][2:]
    rows = list(csv.reader(lines[1:]))
    names = rows[0]
    if names[:2] != ["offset_hz", "ring_total_dbc"] or "locked_total_dbc" not in names:
        raise JitterError(f"{path}: not a phase-noise table (header {names[:3]})")
    values = []
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(names):
            raise JitterError(f"{path}:{number}: {len(row)} fields, {len(names)} expected")
        try:
            values.append([float(item) for item in row])
        except ValueError:
            raise JitterError(f"{path}:{number}: a field that is not a number") from None
    data = np.array(values)
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise JitterError(f"{path}: offsets must increase over at least two rows")
    return run, {name: data[:, k] for k, name in enumerate(names)}


def limits(path=spice.LIMITS):
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return {figure: rows[name]["max"] for figure, name in ROWS.items()}
    except KeyError as error:
        raise JitterError(f"no row or limit {error} in {path}") from None


# BENCH

def run_bench(corner, folder, log, command):
    folder = Path(folder)
    point = operating_point(corner, folder / "operating_point", log)
    band, fine, period = point["band"], point["fine"], 1 / point["f_hz"]

    # Both ngspice slots take the kick runs first. The short run's slot then takes the noise
    # runs one at a time, and the injection sweep follows in whichever slot frees first.
    isf_folder = folder / "isf"
    runs = isf_runs(period)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        kicks = [pool.submit(kick_run, corner, band, fine, period, charge, times, isf_folder, name)
                 for name, charge, times in runs]
        noise = pool.submit(measure_noise, corner, band, fine, folder / "noise", log, period,
                            BIAS_POINTS, 1)
        injection = pool.submit(characterise.injection_response, corner, band, fine,
                                folder / "injection", period, log)
        tables = [future.result() for future in kicks]
        noise, table = noise.result(), injection.result()
    isf = isf_from_runs(tables[0], tables[1], period, KICK_CHARGE, runs[0][2], runs[1][2])
    report_isf(isf, log)
    beta = model.fit_beta(table["offset_s"], table["correction_s"], table["pulse_width_s"])
    if isf.linearity_pct > LINEARITY_LIMIT_PCT:
        raise JitterError(f"the ISF at twice the charge differs by {isf.linearity_pct:.1f}% "
                          f"(limit {LINEARITY_LIMIT_PCT:g}%), the kicks are not small")

    log("white noise into pos0, cycle mean (A^2/Hz): " + ", ".join(
        f"{group} {noise.white_mean[0, g]:.3g}" for g, group in enumerate(GROUPS)))
    levels, ring_dbc = ring_phase_noise(OFFSETS_HZ, isf, noise)
    bandwidth, total, ring_part, reference = locked_noise(OFFSETS_HZ, ring_dbc, beta)
    f_out = RATIO * model.F_REF
    rj = model.rms_jitter_s(OFFSETS_HZ, total, f_out)
    rj_ring = model.rms_jitter_s(OFFSETS_HZ, ring_part, f_out)
    rj_reference = model.rms_jitter_s(OFFSETS_HZ, reference, f_out)
    for (group, kind), level in sorted(levels.items(), key=lambda item: -item[1][0]):
        log(f"ring {group} {kind}: {level_at(OFFSETS_HZ, _decibels(level), 1e6):.1f} dBc/Hz "
            "at 1 MHz")

    run = (f"schematic, {command} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
           f"band {band} fine {fine}: estimate from ISF and .noise through the model")
    write_table(folder / TABLE, run, OFFSETS_HZ, levels, ring_dbc, (total, ring_part, reference))
    log(f"phase-noise table written to {folder / TABLE}")

    figures = {
        "band": band, "fine": fine, "ring_ghz": 1e-9 / isf.period_s,
        "isf_kicks": int(isf.kick_isf.size), "isf_linearity_pct": isf.linearity_pct,
        "isf_residual_fs": isf.residual_s * 1e15, "bias_points": int(noise.phase.size),
        "ring_pn_1mhz_dbc": level_at(OFFSETS_HZ, ring_dbc, REPORT_HZ[0]),
        "ring_pn_10mhz_dbc": level_at(OFFSETS_HZ, ring_dbc, REPORT_HZ[1]),
        "beta": beta, "injection_bw_mhz": bandwidth / 1e6,
        "pn_1mhz_dbc": level_at(OFFSETS_HZ, total, REPORT_HZ[0]),
        "pn_10mhz_dbc": level_at(OFFSETS_HZ, total, REPORT_HZ[1]),
        "rj_ps": rj * 1e12, "rj_ring_ps": rj_ring * 1e12, "rj_reference_ps": rj_reference * 1e12,
    }
    for name, limit in limits().items():
        figures[name] = limit - figures["rj_ps"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.jitter")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/jitter", help="run folder outside signoff")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        command = "python3 -m pavett.jitter " + (f"--corner {args.corner}" if args.corner
                                                 else "under signoff")
        log(f"schematic runs at {corner.name}; random jitter and phase noise are estimates from "
            "the ISF and .noise (BSIM-CMG default noise parameters) through the model")
        figures = run_bench(corner, corner.folder, log, command)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"jitter bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
