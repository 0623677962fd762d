import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import detector, measure, model, ring, spice
from .divider_bench import GATE_CLOCK, GATE_ENABLE, clock_lag, expected_cycles, gate_instants

# BENCH SETTINGS
F_REF = model.F_REF
T_REF = 1 / F_REF
R_SOURCE = 500              # reference source impedance
T_EDGE_REF = 40e-12
R_BRIDGE = 2000             # BUFx2 output at mid swing, as in the lock bench
T_EDGE_BRIDGE = 20e-12
T_STEP = 2e-12
STEPS = (T_STEP, 1.5e-12, 1e-12)     # retries after a 'timestep too small' abort
# A time point can land one rounding step short of a source's corner and stop the run with a
# time step too small, so breakpoints closer than 1 fs are merged.
OPTIONS = ".option method=trap rshunt=1e9 minbreak=1e-15"
START = 0.4e-9              # ring start-up from its initial condition
INJECTED = ("xring.pos0", "xring.neg0")

# RING TABLE
RING_PERIODS = 1            # measured ring cycles a setting, after one settling cycle
FINE_CODES = (32, 12, 52)   # fine-slope fit in the bands of N = 6 to 9

# INJECTION SWEEP
# A first run spaces its pulses by two ring periods plus a random share of a half period, so the
# crossing's offset walks over the whole half period. Evenly spaced pulses lock the walk to a
# few offsets, because each pulse moves the ring. A second run aims its pulses at offsets
# within half the pulse width of the centre and into the widest gaps that the first run left,
# predicted from the first run's table.
SWEEP_PERIODS = 2
FREE_PERIODS = 4            # free-running ring before the first pulse, for its period
SWEEP_SEED = 1
COVER_PULSES = 12
CENTRE_PULSES = 10
GAP_PULSES = 4
CENTRE_SPAN = 0.5           # share of the pulse width that the aimed offsets reach
# A dense table keeps its points within DENSE_GAP of each other out to DENSE_SPAN pulse widths
# either side of the centre, and within OUTER_GAP over the rest of the half period, where the
# correction falls from its peak and sets the approach from a large error. A first run aims at
# every DENSE_STEP, and up to FILL_RUNS more aim into the gaps still too wide, each predicted
# from the table so far.
DENSE_STEP = 3e-12
DENSE_GAP = 1e-12
DENSE_SPAN = 1.0
OUTER_GAP = 4e-12
DENSE_PERIODS = 1.5         # ring periods from one aimed pulse to the next, at least
FILL_RUNS = 3
FILL_PULSES = 160
# Where the response falls with the offset, an aim's error grows with every pulse, because a
# pulse that corrects less than predicted leaves the next one further out. Where it rises
# steeply the ring pulls towards the pulse and the error shrinks, so each falling-side target
# follows one on the steep side, or an anchor pulse at the centre when those run out.
STEEP_SLOPE = 0.1
INJECTION_RATIOS = (6, 7, 8, 9)

# The runs at each N and the divider run go two at a time, because the dense tables take most
# of the bench's time.
JOBS = 2

# LOCKED RUN
LOCK_CYCLES = 6
LOCK_SETTLED = 2            # cycles left out at the start of the locked run
LOCK_PROBE = 1.6e-9         # a single pulse in the free run, for the pulse delay with the detector's load
LOCK_FIRST = 2.6e-9

# DIVIDER RUN
CLOCK_HZ = 3.2e9
RESET_CYCLES = 6            # the Johnson counter clears in five cycles under div_rst
# The gate acts 70 to 130 ps after the cnt_en source's edges, and a fifth of a period more
# puts it inside a ph0 high phase (0.29 to 0.79 of a period) and clear of both edges. The
# window of 12 periods then counts 13 ring cycles, odd, so the held count has cnt_ring high.
COUNT_CYCLES = 12
COUNT_PHASE = 0.2
# The logic reads the count two reference cycles after cnt_en falls. The window is long enough
# to see the count flip at the slow corner, and a count that survives it is given the window
# as its hold, marked as a bound.
HOLD_WINDOW = 30e-9
RING_BIT = "cnt_ring"
COUNT_BITS = [RING_BIT] + [f"cnt{k}" for k in range(9)]

# COUNT GATE
# The lock bench's logic moves cnt_en two bridge delays (adc_bridge and d_cosim, 5 ps each)
# after the ref_clk fall, and its output bridge starts the edge that level_source draws here.
LOGIC_DELAY = 10e-12


# DECK PIECES
def level_source(name, vdd, points):
    """A logic input through the bridge resistance: points of (time, 0 or 1)."""
    wave = [(0.0, points[0][1])]
    for time, level in points[1:]:
        wave += [(time, wave[-1][1]), (time + T_EDGE_BRIDGE, level)]
    text = " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in wave)
    return [f"V{name} src_{name} 0 PWL({text})", f"R{name} src_{name} {name} {R_BRIDGE}"]


# the ring bench holds the injection gate and the retime data low; these runs drive both
HELD = ("xinjgen", "rinj", "xretime")
DRIVEN = ["Xinjgen ref_clk inj_en inj_pulse vdd_ring 0 injgen",
          "Xretime div_raw ph0 div_clk vdd 0 retime"]


def ring_with_neighbours(corner, band, fine):
    """The ring bench's circuit, with the injection generator and retime flop driven from here."""
    lines = ring.deck_lines(corner, band, fine)[1:]
    kept = [line for line in lines if not line.split() or line.split()[0].lower() not in HELD]
    if len(lines) - len(kept) != 2:
        raise spice.SimulationError("the ring deck no longer holds exactly one injection input "
                                    "and one retime flop to replace")
    return kept + DRIVEN


def with_mismatch(corner, body, seed):
    """The body with the detection-path threshold offsets of a seed, unchanged without one.

    The offsets are the ones that the detector bench and the lock run's loop deck give the
    same seed. The cells are written out in place of their include, because each mismatched
    instance becomes its own copy of its cell.
    """
    if seed is None:
        return list(body)
    include = f".include {corner.netlist}"
    if body.count(include) != 1:
        raise spice.SimulationError("the deck does not include the cells exactly once, so the "
                                    "mismatch seed has no place to go")
    cells = Path(corner.netlist).read_text()
    offsets = detector.detection_offsets(cells, seed)
    index = body.index(include)
    return body[:index] + [detector.circuit_text(cells, body[index + 1:], offsets)]


def reference_lines(vdd, rises, high):
    """Reference edges through the source impedance, each high for high or half the gap to the next."""
    points = [(0.0, 0.0)]
    for rise, following in zip(rises, list(rises[1:]) + [math.inf]):
        width = min(high, (following - rise) / 2)
        points += [(rise, 0.0), (rise + T_EDGE_REF, vdd), (rise + width, vdd),
                   (rise + width + T_EDGE_REF, 0.0)]
    wave = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    return [f"Vref ref_src 0 PWL({wave})", f"Rref ref_src ref_in {R_SOURCE}",
            "Xrefbuf ref_in ref_clk vdd 0 refbuf"]


def deck(title, body, tstop, probes, step=T_STEP):
    analysis = [OPTIONS, f".tran {step} {tstop}", ".control", "run", "set wr_singlescale",
                "set wr_vecnames", "wrdata wave.txt " + " ".join(probes), spice.end_marker(),
                ".endc", ".end"]
    lines = [title] + list(body) + analysis
    return "\n".join(lines) + "\n"


def simulate(folder, name, body, tstop, probes):
    """One transient, rerun at a smaller step after a numerical abort.

    A code line (band0) stalls the solver now and then at ff_cold at the 2 ps step.
    """
    for step in STEPS:
        try:
            spice.run(deck(f"Pavett characterisation: {name}", body, tstop, probes, step),
                      folder, name, tstop)
        except spice.SimulationError:
            log = Path(folder) / f"{name}.log"
            if step == STEPS[-1] or "timestep too small" not in log.read_text(errors="replace").lower():
                raise
            log.rename(log.with_name(f"{name}_abort_{step * 1e12:g}ps.log"))
            continue
        return measure.read_table(Path(folder) / "wave.txt")


def column(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise ValueError(f"no vector {name} in the waveform table")


def differential_crossings(table, pair):
    t = table["time"]
    v = column(table, f"v({pair[0]})") - column(table, f"v({pair[1]})")
    return measure.crossings(t, v, 0.0, "rise"), measure.crossings(t, v, 0.0, "fall")


def period_in(groups, t0, t1):
    """Mean ring period from the crossings of each node and polarity inside [t0, t1).

    Returns the period and the number of node-and-polarity periods that it rests on.
    """
    spans, count = 0.0, 0
    for edges in groups:
        inside = edges[(edges >= t0) & (edges < t1)]
        if inside.size >= 2:
            spans += inside[-1] - inside[0]
            count += inside.size - 1
    if count == 0:
        raise ValueError(f"no whole ring period inside [{t0:.4g}, {t1:.4g})")
    return spans / count, count


# RING TABLE
def fine_slope(codes, periods):
    """Relative frequency change per fine unit at code 32, from a straight line of period on code."""
    codes = np.asarray(codes, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if codes.size < 2 or codes.shape != periods.shape or np.unique(codes).size < 2:
        raise ValueError("a fine slope needs periods at two or more different codes")
    slope, intercept = np.polyfit(codes - model.FINE_MID, periods, 1)
    return float(-slope / intercept)


def code_for(band_hz, fine_per_unit, target_hz):
    """Whole fine code nearest to target_hz in a band, kept off the ends of the range."""
    code = model.FINE_MID + (1 - band_hz / target_hz) / fine_per_unit
    return int(min(max(round(code), 1), model.FINE_MAX - 1))


def band_for(band_hz, target_hz):
    return int(np.argmin(np.abs(np.asarray(band_hz) - target_hz)))


def ring_table(corner, folder, log):
    folder = Path(folder)
    settings = [(band, model.FINE_MID) for band in range(model.BAND_COUNT)]
    band_hz = ring.frequencies(corner, settings, folder / "bands", periods=RING_PERIODS)
    log(f"bands at fine {model.FINE_MID}: {band_hz[0] / 1e9:.3f} GHz (band 0) to "
        f"{band_hz[-1] / 1e9:.3f} GHz (band 63)")

    chosen = sorted({band_for(band_hz, n * F_REF) for n in model.RATIOS})
    settings = [(band, code) for band in chosen for code in FINE_CODES]
    fine_hz = ring.frequencies(corner, settings, folder / "fine", periods=RING_PERIODS)
    measured = {}
    for index, band in enumerate(chosen):
        chunk = fine_hz[index * len(FINE_CODES):(index + 1) * len(FINE_CODES)]
        measured[band] = fine_slope(FINE_CODES, [1 / value for value in chunk])
        log(f"band {band}: {100 * measured[band]:.4f}% a fine unit, fine {model.FINE_MID} "
            f"{chunk[0] / 1e9:.4f} GHz here against {band_hz[band] / 1e9:.4f} GHz in the band run")
    fine = model.fill_fine_slopes(band_hz, measured)
    return {"band_hz": list(band_hz), "fine_per_unit": fine.tolist(),
            "fine_measured": {str(band): value for band, value in measured.items()}}


# INJECTION RESPONSE
def wrap(value, period):
    return (value + period / 2) % period - period / 2


def crossing_phase(crossings, half):
    """Time of the crossing grid (spaced half) that fits the crossings best."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} crossing in a window, at least 2 are needed")
    index = np.round((crossings - crossings[0]) / half)
    return float(crossings[0] + np.mean(crossings - crossings[0] - index * half))


def pulse_corrections(crossings, centres, widths, half, start, end):
    """Offset of the unperturbed crossing from each pulse centre, the pulse's correction, and
    how far the pulse moved that crossing itself.

    Between pulses the ring runs free, so its crossings sit on a grid spaced half a period.
    The crossing nearest a pulse is left out of the windows around it, and the correction is
    how far the grid moved earlier across the pulse. That crossing clocks the divided edge
    of the same reference cycle, so its own move is what the detector sees at once: all of
    the correction for a crossing well after the pulse, none for one well before it.
    """
    crossings = np.asarray(crossings, dtype=float)
    offsets, corrections, immediates = [], [], []
    for k, (centre, width) in enumerate(zip(centres, widths)):
        before_start = start if k == 0 else centres[k - 1] + widths[k - 1] / 2 + half / 2
        after_end = end if k + 1 == len(centres) else centres[k + 1] - widths[k + 1]
        before = crossings[(crossings > before_start) & (crossings < centre - width)]
        after = crossings[(crossings > centre + width / 2 + half / 2) & (crossings < after_end)]
        phase_before = crossing_phase(before, half)
        phase_after = crossing_phase(after, half)
        offset = wrap(phase_before - centre, half)
        unperturbed = centre + offset
        nearest = crossings[np.argmin(np.abs(crossings - unperturbed))]
        offsets.append(offset)
        corrections.append(wrap(phase_before - phase_after, half))
        immediates.append(unperturbed - nearest)
    return np.array(offsets), np.array(corrections), np.array(immediates)


def response_table(offsets, corrections, half, immediates=None):
    """The points in order of offset, one for each offset; immediates follow when given."""
    order = np.argsort(offsets)
    keep = np.append(True, np.diff(offsets[order]) > 1e-15)
    columns = [offsets[order][keep], corrections[order][keep]]
    if immediates is not None:
        columns.append(np.asarray(immediates)[order][keep])
    return tuple(columns)


def injection_deck(corner, band, fine, rises, high):
    body = ring_with_neighbours(corner, band, fine)
    body += level_source("inj_en", corner.vdd, [(0.0, 1)])
    body += reference_lines(corner.vdd, rises, high)
    return body


def cover_rises(period, count, seed=SWEEP_SEED):
    steps = np.random.default_rng(seed).uniform(0, 1, count - 1)
    rises = [START + FREE_PERIODS * period]
    for step in steps:
        rises.append(rises[-1] + (SWEEP_PERIODS + step / 2) * period)
    return rises


def centre_targets(width, count):
    """Offsets at even steps out to CENTRE_SPAN of the pulse width, smallest first, both signs."""
    pairs = count // 2
    return [sign * CENTRE_SPAN * width * (k + 1) / pairs for k in range(pairs) for sign in (1, -1)]


def gap_targets(offsets, half, count):
    """Middles of the widest gaps between offsets on the circle of one half period, one at a time."""
    points = sorted(wrap(np.asarray(offsets, dtype=float), half).tolist())
    if not points:
        raise ValueError("no offsets to find gaps between")
    targets = []
    for _ in range(count):
        ends = points + [points[0] + half]
        widest = int(np.argmax(np.diff(ends)))
        middle = wrap((ends[widest] + ends[widest + 1]) / 2, half)
        targets.append(float(middle))
        points = sorted(points + [middle])
    return targets


def dense_targets(width, step=DENSE_STEP, span=DENSE_SPAN):
    """Offsets from -span to +span pulse widths at even steps of at most step, in order."""
    if not (width > 0 and step > 0 and span > 0):
        raise ValueError("the pulse width, step and span must be positive")
    count = math.ceil(2 * span * width / step)
    return np.linspace(-span * width, span * width, count + 1).tolist()


def table_gaps(offsets, low, high):
    """(start, end) of each gap between sorted offsets inside [low, high], ends included."""
    points = np.asarray(offsets, dtype=float)
    if points.ndim != 1 or not np.all(np.isfinite(points)):
        raise ValueError("offsets must be a 1-D list of finite values")
    if not low < high:
        raise ValueError("the span must have low below high")
    inside = np.sort(points[(points > low) & (points < high)])
    edges = np.concatenate(([low], inside, [high]))
    return list(zip(edges[:-1].tolist(), edges[1:].tolist()))


def fill_targets(offsets, low, high, gap=DENSE_GAP, count=FILL_PULSES):
    """Offsets that split the gaps wider than gap inside [low, high], widest gaps first, in order."""
    wide = sorted((pair for pair in table_gaps(offsets, low, high) if pair[1] - pair[0] > gap),
                  key=lambda pair: pair[0] - pair[1])
    targets = []
    for start, end in wide:
        pieces = math.ceil((end - start) / (0.9 * gap))
        targets += np.linspace(start, end, pieces + 1)[1:-1].tolist()
        if len(targets) >= count:
            break
    return sorted(targets[:count])


def aim_order(targets, slope, least=STEEP_SLOPE, anchor=0.0):
    """Targets ordered so that every one on a shallow or falling side of the response follows
    one where slope(offset) is at least least, or an anchor offset when those run out."""
    steep = sorted(target for target in targets if slope(target) >= least)
    shallow = sorted(target for target in targets if slope(target) < least)
    order = []
    while shallow or steep:
        order.append(steep.pop(0) if steep else anchor)
        if shallow:
            order.append(shallow.pop(0))
    return order


def table_slope(offsets, corrections, half):
    """Slope of the response against offset, from its table read on a 0.5 ps grid and
    averaged over 5 ps, because neighbouring points of a sparse table scatter."""
    grid = np.arange(-half / 2, half / 2, 0.5e-12)
    values = np.interp(grid, offsets, corrections, period=half)
    width = 10
    smooth = np.convolve(np.concatenate([values[-width:], values, values[:width]]),
                         np.ones(width) / width, mode="same")[width:-width]
    gradient = np.gradient(smooth, grid)

    def slope(offset):
        return float(np.interp(offset, grid, gradient, period=half))
    return slope


def largest_gap(offsets, low, high):
    return max(end - start for start, end in table_gaps(offsets, low, high))


def aimed_rises(grid, period, targets, predict, pulse_delay, first, periods=SWEEP_PERIODS,
                spacing=0.0):
    """Reference edges that put each pulse centre at a target offset from the ring's crossing grid.

    grid is the time of one unperturbed crossing, and predict(offset) the correction expected
    from a pulse at that offset, which moves the grid earlier for every later pulse. Pulses
    follow each other by periods ring periods or spacing, whichever is longer, at least.
    """
    half = period / 2
    rises, earliest = [], first + pulse_delay
    for target in targets:
        centre = grid - target + math.ceil((earliest - grid + target) / half) * half
        rises.append(centre - pulse_delay)
        grid -= predict(target)
        earliest = centre + max(periods * period, spacing)
    return rises


def dense_spacing(half, width):
    """Shortest pulse spacing that leaves two crossings clear of both pulses around them.

    The windows of pulse_corrections start half/2 after one pulse's end and stop one width
    before the next centre, so they hold two crossings at 2.5 half + 1.5 width, and a
    quarter of a half period more keeps a crossing off their ends."""
    return 2.75 * half + 1.5 * width


def aim_refit(targets, found, predicted, measured, centres, grid, half):
    """Crossing grid and half period that explain the misses of a run's aims.

    A pulse whose correction differs from its prediction moves every later aim by the
    difference, which the run measured. What is left of each miss grows with the time from
    the grid when the half period was read wrong, and starts at once when the grid was,
    so a straight line through it gives both. Returns (grid, half).
    """
    columns = [np.asarray(values, dtype=float)
               for values in (targets, found, predicted, measured, centres)]
    if len({column.size for column in columns}) != 1 or columns[0].size < 3:
        raise ValueError("a refit needs targets, offsets, predictions, corrections and centres "
                         "of one length, at least 3")
    targets, found, predicted, measured, centres = columns
    carried = np.concatenate(([0.0], np.cumsum(predicted - measured)[:-1]))
    left = wrap(found - targets - carried, half)
    slope, intercept = np.polyfit(centres - grid, left, 1)
    return grid + intercept, half * (1 + slope)


def sweep_run(corner, band, fine, folder, rises, period, seed=None, periods=SWEEP_PERIODS):
    body = injection_deck(corner, band, fine, rises, periods * period / 2)
    body = with_mismatch(corner, body + ["Vdiv_raw div_raw 0 0"], seed)
    probes = [f"v({INJECTED[0]})", f"v({INJECTED[1]})", "v(inj_pulse)", "v(ref_in)"]
    tstop = rises[-1] + SWEEP_PERIODS * period
    table = simulate(folder, "sweep", body, tstop, probes)
    return analyse_sweep(table, corner.vdd, rises)


def injection_response(corner, band, fine, folder, period_s=None, log=print,
                       cover=COVER_PULSES, centre=CENTRE_PULSES, gaps=GAP_PULSES, seed=None,
                       dense=False):
    """Injection's phase response of the ring at one setting, from transients of single pulses.

    Returns the table that CornerParams reads (offset_s, correction_s, immediate_s,
    pulse_width_s, half_period_s, beta), with the ring frequency and the pulse delay from the
    reference input. A dense table gives its largest gap within DENSE_SPAN pulse widths of
    the centre as largest_gap_s, and over the rest of the half period as outer_gap_s.
    Schematic figures at the corner handed over, with the detection-path mismatch of seed
    when one is given (the injection generator sets the pulse).
    """
    folder = Path(folder)
    if period_s is None:
        period_s = 1 / ring.frequency(corner, band, fine, folder / "free", periods=RING_PERIODS)
    first = sweep_run(corner, band, fine, folder / "cover", cover_rises(period_s, cover), period_s,
                      seed)
    half = first["half_period_s"]
    width = first["pulse_width_s"]
    runs = [first]
    offsets = np.array(first["offset_s"])
    corrections = np.array(first["correction_s"])
    immediates = np.array(first["immediate_s"])
    missed = 0.0

    aim_grid, aim_half = first["grid_s"], half

    def aim(name, targets, periods, interleave=False):
        nonlocal offsets, corrections, immediates, missed, aim_grid, aim_half
        table_offsets, table_corrections = offsets.copy(), corrections.copy()

        def predict(offset):
            return float(np.interp(offset, table_offsets, table_corrections, period=half))

        spacing = 0.0
        if interleave:
            targets = aim_order(targets, table_slope(table_offsets, table_corrections, half))
            spacing = dense_spacing(half, width)
        rises = aimed_rises(aim_grid, 2 * aim_half, targets, predict, first["pulse_delay_s"],
                            START + FREE_PERIODS * 2 * half, periods, spacing)
        result = sweep_run(corner, band, fine, folder / name, rises, 2 * half, seed, periods)
        runs.append(result)
        missed = max(missed, max(abs(wrap(found - target, half)) for found, target
                                 in zip(result["pulse_offsets_s"], targets)))
        if len(targets) >= 3:
            aim_grid, aim_half = aim_refit(targets, result["pulse_offsets_s"],
                                           [predict(target) for target in targets],
                                           result["pulse_corrections_s"],
                                           np.asarray(rises) + first["pulse_delay_s"],
                                           aim_grid, aim_half)
        offsets, corrections, immediates = response_table(
            np.concatenate([offsets, result["offset_s"]]),
            np.concatenate([corrections, result["correction_s"]]), half,
            np.concatenate([immediates, result["immediate_s"]]))

    if dense:
        aim("centre", dense_targets(width) + gap_targets(list(offsets), half, gaps), DENSE_PERIODS,
            True)
        reach = DENSE_SPAN * width
        for index in range(FILL_RUNS):
            targets = fill_targets(offsets, -reach, reach)
            for low, high in ((-half / 2, -reach), (reach, half / 2)):
                targets += fill_targets(offsets, low, high, OUTER_GAP)
            if not targets:
                break
            aim(f"fill{index + 1}", sorted(targets), DENSE_PERIODS, True)
    else:
        targets = centre_targets(width, centre)
        aim("centre", targets + gap_targets(list(offsets) + targets, half, gaps), SWEEP_PERIODS)
    pulses = [len(run["pulse_offsets_s"]) for run in runs]
    width = sum(run["pulse_width_s"] * count for run, count in zip(runs, pulses)) / sum(pulses)
    result = {"offset_s": offsets.tolist(), "correction_s": corrections.tolist(),
              "immediate_s": immediates.tolist(), "pulse_width_s": width, "half_period_s": half,
              "beta": model.fit_beta(offsets, corrections, width), "ring_hz": first["ring_hz"],
              "pulse_delay_s": first["pulse_delay_s"], "aim_missed_s": missed,
              "pulses": sum(pulses)}
    gap = ""
    if dense:
        reach = DENSE_SPAN * width
        result["largest_gap_s"] = largest_gap(offsets, -reach, reach)
        result["outer_gap_s"] = max(largest_gap(offsets, -half / 2, -reach),
                                    largest_gap(offsets, reach, half / 2))
        gap = (f", largest gap {result['largest_gap_s'] * 1e12:.2f} ps within one pulse width "
               f"and {result['outer_gap_s'] * 1e12:.2f} ps beyond")
    log(f"injection at band {band} fine {fine}"
        + ("" if seed is None else f" with mismatch seed {seed}") + f": ring "
        f"{result['ring_hz'] / 1e9:.4f} GHz, pulse "
        f"{width * 1e12:.1f} ps, beta {result['beta']:.3f}, largest correction "
        f"{max(corrections) * 1e12:.2f} / {min(corrections) * 1e12:.2f} ps, {sum(pulses)} pulses "
        f"aimed within {missed * 1e12:.2f} ps{gap}")
    return result


def analyse_sweep(table, vdd, references):
    """Offsets and corrections of a sweep run whose reference edges start at references.

    The pulse delay runs from the start of the source's edge to the pulse centre, the time
    that a deck sets, rather than from the reference input's mid-swing.
    """
    first = references[0]
    t = table["time"]
    pulse = column(table, "v(inj_pulse)")
    centres = measure.pulse_centres(t, pulse, vdd / 2)
    widths = measure.pulse_widths(t, pulse, vdd / 2)
    rises, falls = differential_crossings(table, INJECTED)
    period, count = period_in([rises, falls], START + (first - START) / 4, centres[0] - widths[0])
    if count < 4:
        raise ValueError(f"{count} free-running periods before the first pulse, 4 are needed")
    half = period / 2
    crossings = np.sort(np.concatenate([rises, falls]))
    free = START + (first - START) / 4
    pulse_offsets, pulse_moves, pulse_immediates = pulse_corrections(
        crossings, centres, widths, half, free, float(t[-1]))
    offsets, corrections, immediates = response_table(pulse_offsets, pulse_moves, half,
                                                      pulse_immediates)
    if centres.size != len(references):
        raise ValueError(f"{centres.size} injection pulses for {len(references)} reference edges")
    delays = centres - np.asarray(references)
    width = float(np.mean(widths))
    grid = crossing_phase(crossings[(crossings > free) & (crossings < centres[0] - widths[0])], half)
    return {"offset_s": offsets.tolist(), "correction_s": corrections.tolist(),
            "immediate_s": immediates.tolist(),
            "pulse_offsets_s": pulse_offsets.tolist(), "pulse_corrections_s": pulse_moves.tolist(),
            "grid_s": grid,
            "pulse_width_s": width, "half_period_s": half,
            "ring_hz": 1 / period, "pulse_delay_s": float(np.mean(delays))}


# LOCKED RUN
def lock_body(corner, band, fine, rises, divided_rises, pulse_delay, half, seed=None, n=8):
    divided = [(0.0, 0)]
    for rise in divided_rises:
        divided += [(rise + pulse_delay - half, 1), (rise + T_REF / 2, 0)]
    body = injection_deck(corner, band, fine, rises, T_REF / 2)
    body += level_source("div_raw", corner.vdd, divided)
    body += detector.select_lines(corner.vdd, n)
    body += ["Xbbpd ref_clk div_clk early n_sel0 n_sel1 vdd_ring vdd 0 bbpd", "Cearly early 0 {cwire}"]
    return with_mismatch(corner, body, seed)


LOCK_PROBES = [f"v({INJECTED[0]})", f"v({INJECTED[1]})", "v(inj_pulse)", "v(ref_in)",
               "v(ref_clk)", "v(div_clk)", "v(xbbpd.rep_edge)", "v(early)", "v(ph0)"]


def settled_offset(injection, drift):
    """Crossing offset at which one pulse cancels the ring's drift over a reference period."""
    offsets = np.asarray(injection["offset_s"])
    corrections = np.asarray(injection["correction_s"])
    low, high = int(np.argmin(corrections)), int(np.argmax(corrections))
    if not low < high:
        raise ValueError("the injection response does not rise through the pulse centre")
    return float(np.interp(drift, corrections[low:high + 1], offsets[low:high + 1]))


def locked_offsets(corner, band, fine, injection, folder, log=print, seed=None, n=8):
    """Detector offset and divider latency with the ring injection-locked at ratio n.

    A first run has one pulse at LOCK_PROBE (later for a slower ring), for the pulse delay
    with the detector on ref_clk and the ring's phase after it. The second run repeats that
    pulse and then places the reference so that the rising crossing of the injected stage, the
    one that clocks the divided path, starts at the offset where the injection balances the
    ring's drift. div_raw comes
    from a source half a ring period ahead of that crossing, in place of the divider's counter.
    Both runs carry the detection-path mismatch of seed when one is given.
    """
    folder = Path(folder)
    # a slower ring at N = 6 and 7 needs a later probe for four free periods ahead of it
    probe = LOCK_PROBE * max(1.0, 8 / n)
    start = LOCK_FIRST - LOCK_PROBE + probe
    pre = simulate(folder / "free", "free",
                   lock_body(corner, band, fine, [probe], [], 0.0, 0.0, seed, n), start, LOCK_PROBES)
    t = pre["time"]
    pulse = column(pre, "v(inj_pulse)")
    centre = measure.pulse_centres(t, pulse, corner.vdd / 2)[0]
    width = measure.pulse_widths(t, pulse, corner.vdd / 2)[0]
    pulse_delay = centre - probe
    rises, falls = differential_crossings(pre, INJECTED)
    period, count = period_in([rises, falls], 1.5 * START, centre - width)
    if count < 4:
        raise ValueError(f"{count} free-running periods before the probe pulse, 4 are needed")
    grid = crossing_phase(rises[rises > centre + width / 2 + period / 4], period)

    drift = n * period - T_REF
    offset = settled_offset(injection, drift)
    aim = grid - offset + math.ceil((start + pulse_delay - grid + offset) / period) * period
    first = aim - pulse_delay
    references = [first + k * T_REF for k in range(LOCK_CYCLES)]
    tstop = first + LOCK_CYCLES * T_REF
    table = simulate(folder / "locked", "locked",
                     lock_body(corner, band, fine, [probe] + references, references,
                               pulse_delay, period / 2, seed, n),
                     tstop, LOCK_PROBES)
    result = analyse_locked(table, corner.vdd, period, first)
    result.update(pulse_delay_s=pulse_delay, aimed_offset_s=offset, drift_s=drift,
                  gate_frame=gate_frame(table, corner.vdd, first))
    log(f"locked at band {band} fine {fine}"
        + ("" if seed is None else f" with mismatch seed {seed}") + ": detector offset "
        f"{result['detector_offset_s'] * 1e12:.2f} ps, crossing offset "
        f"{result['offset_s'] * 1e12:.2f} ps (aimed at {offset * 1e12:.2f} ps for a drift of "
        f"{drift * 1e12:.2f} ps), divider latency {result['divider_latency_s'] * 1e12:.1f} ps, "
        "early " + "".join(map(str, result["early"])))
    return result


def analyse_locked(table, vdd, period, first):
    t = table["time"]
    pulse = column(table, "v(inj_pulse)")
    centres = measure.pulse_centres(t, pulse, vdd / 2)
    widths = measure.pulse_widths(t, pulse, vdd / 2)
    if centres.size != LOCK_CYCLES + 1:
        raise ValueError(f"{centres.size} injection pulses in the locked run, {LOCK_CYCLES + 1} "
                         "expected with the probe pulse")
    rises, falls = differential_crossings(table, INJECTED)
    crossings = np.sort(np.concatenate([rises, falls]))
    half = period / 2
    offsets, corrections, immediates = pulse_corrections(crossings, centres, widths, half,
                                                         1.5 * START, float(t[-1]))
    centres, offsets, corrections = centres[1:], offsets[1:], corrections[1:]
    immediates = immediates[1:]
    reference = measure.crossings(t, column(table, "v(xbbpd.rep_edge)"), vdd / 2, "rise")
    reference = reference[reference > first]
    divided = measure.crossings(t, column(table, "v(div_clk)"), vdd / 2, "rise")
    if reference.size < LOCK_CYCLES:
        raise ValueError(f"{reference.size} reference edges reached the detector, "
                         f"{LOCK_CYCLES} expected")
    errors = measure.phase_errors(reference[:LOCK_CYCLES], divided, T_REF / 4)
    keep = slice(LOCK_SETTLED, LOCK_CYCLES)
    if np.any(np.isnan(errors[keep])):
        raise ValueError("a settled cycle of the locked run has no divided edge")
    actual = np.array([rises[np.argmin(np.abs(rises - centre))] - centre for centre in centres])
    latency = []
    for edge in divided[divided > first]:
        before = rises[rises < edge]
        if before.size:
            latency.append(edge - before[-1])
    falls_ref = measure.crossings(t, column(table, "v(ref_clk)"), vdd / 2, "fall")
    falls_ref = falls_ref[falls_ref > first]
    early = (np.interp(falls_ref, t, column(table, "v(early)")) > vdd / 2).astype(int)
    return {
        "detector_offset_s": float(np.mean(errors[keep] - offsets[keep])),
        "detector_offset_unmoved_s": float(np.mean(errors[keep] + immediates[keep] - offsets[keep])),
        "immediate_s": float(np.mean(immediates[keep])),
        "epsilon_s": float(np.mean(actual[keep])),
        "offset_s": float(np.mean(offsets[keep])),
        "correction_s": float(np.mean(corrections[keep])),
        "error_s": float(np.mean(errors[keep])),
        "divider_latency_s": float(np.median(latency)),
        "early": early.tolist(),
    }


# DIVIDER RUN
def divider_body(corner, blocks, count_start, count_stop, clock_stop):
    period = 1 / CLOCK_HZ
    points = [(0.0, 0.0)]
    time = period / 4
    while time < clock_stop:
        points += [(time, 0.0), (time + T_EDGE_BRIDGE, corner.vdd),
                   (time + period / 2, corner.vdd), (time + period / 2 + T_EDGE_BRIDGE, 0.0)]
        time += period
    clock = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
    reset, select0, select1 = [(0.0, 1)], [(0.0, 0)], [(0.0, 0)]
    for start, release, n in blocks:
        reset += [(start, 1), (release, 0)]
        select0.append((start, (n - 6) & 1))
        select1.append((start, (n - 6) >> 1))
    body = [f".include {corner.header}", f".include {corner.netlist}",
            f"Vsupply vdd 0 {corner.vdd}", f"Vclock clock_src 0 PWL({clock})",
            "* the clock reaches ph0 through a copy of the ring's tap buffer, on the regulator's",
            "* output voltage as the tap buffer is",
            f"Vtap vdd_tap 0 {spice.regulator_point(corner)['out']:.5f}",
            "Nclk_n ph0 clock_b 0 0 nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}",
            "Nclk_p ph0 clock_b vdd_tap vdd_tap pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}",
            "Nclkb_n clock_b clock_src 0 0 nmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}",
            "Nclkb_p clock_b clock_src vdd_tap vdd_tap pmos_rvt l=20n nfin=2 asej={2*jct_area_fin} adej={2*jct_area_fin} psej={2*jct_perim_fin} pdej={2*jct_perim_fin}",
            "Cph0 ph0 0 {cwire}", "Cclock_b clock_b 0 {cwire}"]
    body += level_source("div_rst", corner.vdd, reset)
    body += level_source("n_sel0", corner.vdd, select0)
    body += level_source("n_sel1", corner.vdd, select1)
    body += level_source("cnt_en", corner.vdd, [(0.0, 0), (count_start, 1), (count_stop, 0)])
    body += ["Xdivider ph0 n_sel0 n_sel1 div_rst cnt_en div_raw cnt_ring "
             + " ".join(f"cnt{k}" for k in range(9)) + " vdd 0 divider",
             "Xretime div_raw ph0 div_clk vdd 0 retime"]
    return body


def divider_timing(corner, folder, log=print):
    """Ring edges from div_rst falling to the first divided edge at each N, and the count's hold time.

    The clock stops once the count window closes, so only leakage acts on the held count.
    """
    period = 1 / CLOCK_HZ
    blocks, time = [], period
    for n in model.RATIOS:
        release = time + RESET_CYCLES * period + period / 2
        blocks.append((time, release, n))
        time = release + (n / 2 + 4) * period
    count_start = time + (3 + COUNT_PHASE) * period
    count_stop = count_start + COUNT_CYCLES * period
    clock_stop = count_stop + 2 * period
    body = divider_body(corner, blocks, count_start, count_stop, clock_stop)
    probes = (["v(ph0)", "v(div_clk)", "v(div_rst)", "v(cnt_en)", GATE_ENABLE, GATE_CLOCK]
              + [f"v({name})" for name in COUNT_BITS])
    table = simulate(folder, "divider", body, count_stop + HOLD_WINDOW, probes)
    result = analyse_divider(table, corner.vdd, blocks, count_stop, clock_stop)
    result["gate"] = gate_delays(table, corner.vdd, count_start, count_stop)
    log("divider restart (ring edges to the first divided edge): "
        + ", ".join(f"N = {n}: {m}" for n, m in result["restart_cycles"].items())
        + f"; count {result['count']} ring cycles in a window of {COUNT_CYCLES}, held "
        + (f"{result['count_hold_s'] * 1e9:.1f} ns" if not result["count_hold_bound"]
           else f"to the end of the {HOLD_WINDOW * 1e9:g} ns window"))
    return result


def analyse_divider(table, vdd, blocks, count_stop, clock_stop):
    t = table["time"]
    clock = measure.crossings(t, column(table, "v(ph0)"), vdd / 2, "rise")
    divided = measure.crossings(t, column(table, "v(div_clk)"), vdd / 2, "rise")
    releases = measure.crossings(t, column(table, "v(div_rst)"), vdd / 2, "fall")
    restart = {}
    for index, (start, release, n) in enumerate(blocks):
        end = blocks[index + 1][0] if index + 1 < len(blocks) else count_stop
        moment = releases[np.argmin(np.abs(releases - release))]
        edges = divided[(divided > moment) & (divided < end)]
        if edges.size < 1:
            raise ValueError(f"N = {n}: no divided edge after the restart")
        first = np.searchsorted(clock, moment)
        restart[n] = int(np.searchsorted(clock, edges[0]) - first)

    # ten bits, cnt_ring the lowest
    read = clock_stop + 1e-9
    levels = [column(table, f"v({name})") for name in COUNT_BITS]
    bits = [int(np.interp(read, t, level) > vdd / 2) for level in levels]
    count = sum(bit << k for k, bit in enumerate(bits))
    opens, closes, _, _ = gate_instants(table, vdd)
    clock_falls = measure.crossings(t, column(table, "v(ph0)"), vdd / 2, "fall")
    low, high = expected_cycles(clock, clock_falls, opens[0], closes[-1])
    if not low <= count <= high:
        raise ValueError(f"count of {count} ring cycles in a window of "
                         + (f"{low}" if low == high else f"{low} to {high}"))
    flips = []
    for level, bit in zip(levels, bits):
        late = t > read
        changed = np.flatnonzero((level[late] > vdd / 2) != bool(bit))
        if changed.size:
            flips.append(t[late][changed[0]])
    falls = measure.crossings(t, column(table, "v(cnt_en)"), vdd / 2, "fall")
    closed = falls[np.argmin(np.abs(falls - count_stop))]
    hold = (min(flips) if flips else float(t[-1])) - closed
    return {"restart_cycles": restart, "count": count, "count_hold_s": float(hold),
            "count_hold_bound": not flips}


# COUNT GATE
def _edge_near(edges, when, span, name):
    found = edges[(edges >= when) & (edges < when + span)]
    if found.size != 1:
        raise ValueError(f"{found.size} {name} edges in the {span * 1e12:.0f} ps after "
                         f"{when * 1e9:.4f} ns, one expected")
    return float(found[0])


def gate_delays(table, vdd, count_start, count_stop):
    """Count-gate instants on the ph0 time scale, after the start of each cnt_en source edge.

    An opening is judged against ph0 falls and a closing against ph0 rises, the edges at
    which a window edge clips a gck pulse.
    """
    opens, closes, to_fall, to_rise = gate_instants(table, vdd)
    opened = _edge_near(opens, count_start, 0.4e-9, "gate opening")
    closed = _edge_near(closes, count_stop, 0.4e-9, "gate closing")
    return {"open_s": opened - count_start, "close_s": closed - count_stop,
            "clock_fall_s": to_fall, "clock_rise_s": to_rise}


def gate_frame(table, vdd, first):
    """Where the logic's falling ref_clk edge and the ring's ph0 edges sit in the model's frame.

    The model times everything from the reference edge at the detector (rep_edge), with the
    ring edges on the divided edges (div_clk). reference_shift_s is the ref_clk fall less half
    a reference period after rep_edge, and ring_to_divided_s the ph0 rise to div_clk.
    """
    t = table["time"]
    half = vdd / 2
    ring_rises = measure.crossings(t, column(table, "v(ph0)"), half, "rise")
    ring_falls = measure.crossings(t, column(table, "v(ph0)"), half, "fall")
    ring_rises, ring_falls = ring_rises[ring_rises > first], ring_falls[ring_falls > first]
    period = measure.period_stats(ring_rises)[0]
    detector = measure.crossings(t, column(table, "v(xbbpd.rep_edge)"), half, "rise")
    falls = measure.crossings(t, column(table, "v(ref_clk)"), half, "fall")
    divided = measure.crossings(t, column(table, "v(div_clk)"), half, "rise")
    shift = clock_lag(falls[falls > first], detector, T_REF) - T_REF / 2
    return {"reference_shift_s": shift,
            "ring_to_divided_s": clock_lag(divided[divided > first], ring_rises, period),
            "ring_duty": clock_lag(ring_falls, ring_rises, period) / period}


def count_gate(delays, frame):
    """Count gate after the falling reference edge, in the model's frame, closing and opening."""
    common = frame["reference_shift_s"] + LOGIC_DELAY + frame["ring_to_divided_s"]
    return {"close_s": common + delays["close_s"], "open_s": common + delays["open_s"],
            "ring_duty": frame["ring_duty"]}


def gate_distances(gate, f_ref=F_REF, ratios=model.RATIOS):
    """Distance of the count gate from the ring edge that can clip a pulse, locked at each N.

    The loop balances with the divided edge on the reference edge (error 0), so ring rises
    sit a whole number of ring periods from it. A closing is judged against rises and an
    opening against falls, ring_duty of a period later.
    """
    distances = {}
    for n in ratios:
        period = 1 / (n * f_ref)
        sides = {}
        for side, shift in (("close", 0.0), ("open", gate["ring_duty"])):
            phase = (0.5 / f_ref + gate[f"{side}_s"]) / period - shift
            sides[side] = abs(phase - round(phase)) * period
        nearest = min(sides.values())
        distances[n] = {"close_s": sides["close"], "open_s": sides["open"],
                        "distance_s": nearest, "share": nearest * n * f_ref}
    return distances


# CORNER PARAMETERS
def characterise(corner, folder, log=print, command="python3 -m pavett.characterise"):
    """Every block measurement that the model needs, at the corner handed over (schematic)."""
    folder = Path(folder)
    frequencies = ring_table(corner, folder / "ring", log)
    band_hz, fine = frequencies["band_hz"], frequencies["fine_per_unit"]
    seed = detector.WORST_SEED[corner.name]
    log(f"injection and locked runs with the detection-path mismatch of seed {seed}")
    settings = {}
    for n in INJECTION_RATIOS:
        band = band_for(band_hz, n * F_REF)
        settings[n] = (band, code_for(band_hz[band], fine[band], n * F_REF))

    def ratio_runs(n):
        band, code = settings[n]
        period = (1 - fine[band] * (code - model.FINE_MID)) / band_hz[band]
        table = injection_response(corner, band, code, folder / f"injection_n{n}", period, log,
                                   seed=seed, dense=True)
        return table, locked_offsets(corner, band, code, table, folder / f"locked_n{n}", log,
                                     seed, n)

    # N = 6 has the slowest ring and the longest runs, so it starts first and the divider last
    jobs = [lambda n=n: ratio_runs(n) for n in INJECTION_RATIOS]
    jobs.append(lambda: divider_timing(corner, folder / "divider", log))
    *results, divider = spice.map_jobs(lambda job: job(), jobs, JOBS)
    by_n = {n: result[0] for n, result in zip(INJECTION_RATIOS, results)}
    locked_by_n = {n: result[1] for n, result in zip(INJECTION_RATIOS, results)}
    for n, table in by_n.items():
        log(f"beta at N = {n}: {table['beta']:.3f} (injection bandwidth "
            f"{model.injection_bandwidth_hz(table['beta']) / 1e6:.1f} MHz), detector offset "
            f"{locked_by_n[n]['detector_offset_s'] * 1e12:.2f} ps against the moved crossing, "
            f"{locked_by_n[n]['detector_offset_unmoved_s'] * 1e12:.2f} ps against the unmoved one")
    locked = locked_by_n[8]
    gate = count_gate(divider["gate"], locked["gate_frame"])
    distances = gate_distances(gate)
    log(f"count gate {gate['close_s'] * 1e12:.1f} ps (closing) and {gate['open_s'] * 1e12:.1f} ps "
        f"(opening) after the falling reference edge, ph0 duty {gate['ring_duty']:.3f}")
    for n, distance in distances.items():
        log(f"count gate at N = {n}: {distance['close_s'] * 1e12:.1f} ps from a ring rise "
            f"(closing), {distance['open_s'] * 1e12:.1f} ps from a ring fall (opening), nearest "
            f"{distance['distance_s'] * 1e12:.1f} ps, {distance['share']:.3f} of a period")
    keys = ("offset_s", "correction_s", "immediate_s", "pulse_width_s", "half_period_s", "beta")
    return {
        "corner": corner.name,
        "source": (f"schematic, {command} at {corner.name} "
                   f"({corner.vdd:g} V, {corner.temp:g} C)"),
        "f_ref": F_REF,
        "band_hz": band_hz,
        "fine_per_unit": fine,
        "injection": {key: by_n[8][key] for key in keys},
        "injection_by_n": {str(n): {key: table[key] for key in keys} for n, table in by_n.items()},
        "detector_offset_s": locked["detector_offset_s"],
        "detector_offset_by_n": {str(n): result["detector_offset_unmoved_s"]
                                 for n, result in locked_by_n.items()},
        "mismatch_seed": seed,
        "count_hold_s": divider["count_hold_s"],
        "divider_latency_s": locked["divider_latency_s"],
        "pulse_delay_s": locked["pulse_delay_s"],
        "restart_cycles": {str(n): m for n, m in divider["restart_cycles"].items()},
        "count_hold_bound": divider["count_hold_bound"],
        "count_gate_s": gate["close_s"],
        "count_gate": {
            "open_s": gate["open_s"], "ring_duty": gate["ring_duty"],
            "logic_delay_s": LOGIC_DELAY,
            **{f"enable_{key}": value for key, value in divider["gate"].items()},
            **locked["gate_frame"],
            "distance_s": {str(n): d["distance_s"] for n, d in distances.items()},
            "share": {str(n): d["share"] for n, d in distances.items()}},
        "fine_measured": frequencies["fine_measured"],
        "settings": {str(n): list(setting) for n, setting in settings.items()},
        "ring_hz_by_n": {str(n): table["ring_hz"] for n, table in by_n.items()},
        "injection_pulses_by_n": {str(n): table["pulses"] for n, table in by_n.items()},
        "largest_gap_s_by_n": {str(n): table["largest_gap_s"] for n, table in by_n.items()},
        "outer_gap_s_by_n": {str(n): table["outer_gap_s"] for n, table in by_n.items()},
        "locked": {key: locked[key] for key in ("epsilon_s", "offset_s", "correction_s", "error_s",
                                                "aimed_offset_s", "drift_s", "pulse_delay_s")},
    }


def circuits_commit(root=spice.ROOT):
    """Short hash of the last commit that touched circuits/, which must hold no other change."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise ValueError(f"git {args[0]} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    if git("status", "--porcelain", "--", "circuits"):
        raise ValueError("circuits/ has uncommitted changes, so no commit names the schematics")
    commit = git("log", "-1", "--format=%h", "--", "circuits")
    if not commit:
        raise ValueError("no commit holds circuits/")
    return commit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.characterise")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/characterise", help="run folder outside signoff")
    parser.add_argument("--write", help="corner file to write, such as tests/cases/corner_tt.json")
    args = parser.parse_args(argv)

    try:
        # a corner file names the commit of the schematics it was measured on
        commit = circuits_commit() if args.write else None
        corner = spice.bench_corner(args.corner, args.folder)
        params = characterise(corner, corner.folder, lambda text: print(f"# {text}", flush=True))
        if commit is not None:
            if circuits_commit() != commit:
                raise ValueError("circuits/ changed during the run")
            params["source"] += f", circuits at commit {commit}"
        model.CornerParams.from_json(params)
    except (spice.SimulationError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    path = Path(args.write) if args.write else Path(corner.folder) / f"corner_{corner.name}.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"# corner parameters written to {path}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
