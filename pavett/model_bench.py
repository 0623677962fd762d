import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import characterise, cosim, model, spice

RATIOS = model.RATIOS
SEEDS = (1, 2, 3)
# The ring at its nominal scale, then scaled to the largest search residue at each N
COLD_START = ([f"cold_start_n{n}" for n in RATIOS]
              + [f"cold_start_worst_n{n}_s{seed}" for n in RATIOS for seed in SEEDS])
RELOCK = ([f"relock_n{n}" for n in RATIOS]
          + [f"relock_worst_n{n}_s{seed}" for n in RATIOS for seed in SEEDS])
COMMITTED = cosim.ROOT / "tests" / "cases"

# CORNER FILE TOLERANCES
# Runs are deterministic, so a rerun of the same circuits leaves no difference at all. Each
# tolerance is a change that the logic or a row begins to notice.
TOLERANCES = {
    "band": 1e-3,         # relative, half the narrowest hold range (0.20% at ff_cold)
    "fine": 0.02,         # relative, 0.4 unit of the logic's band step of 21 units
    "beta": 0.01,         # about 1.2 MHz of jitter-transfer bandwidth near beta = 0.4
    "offset": 0.5e-12,    # a quarter of the detector's 2 ps share of the static phase error
    "hold": 2.5e-9,       # one reference cycle, the step in which the model applies the hold
    "restart": 0.5,       # ring cycles: any change of the restart edge fails
}

# BANDWIDTH SWEEPS
# The tracking bandwidth is that of the bang-bang loop in manual track without injection, both
# paths in low gear: divided-edge phase against reference phase. A bang-bang loop follows a
# smaller swing further, so it is swept at each swing below and the largest -3 dB point counts.
# Each frequency runs for TRACK_CYCLES cycles in one record, which averages the sigma-delta's
# pattern coherently. A coarse grid finds the crossing and a second sweep fills the span around
# it in steps of about 5%. The peaking is the largest gain of each sweep.
# The proportional slew of the low gear follows a 20 ps swing only up to about 0.1 MHz at ff_cold,
# and the reach falls as one over the swing. A swing's grid therefore starts at the last point at
# or under TRACK_START_HZ x 2 ps / swing, because the lowest points take the longest records.
TRACK_AMPLITUDES_S = (2e-12, 5e-12, 20e-12)
TRACK_START_HZ = 0.3e6
TRACK_HZ = [0.05e6, 0.1e6, 0.2e6, 0.3e6, 0.5e6, 0.75e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 6e6, 8e6, 12e6, 16e6, 24e6, 32e6, 48e6]
TRACK_CYCLES = 1600
TRACK_SETTLE = 800
TRACK_REFINE_STEP = 1.05
# The jitter transfer is divided-edge phase against reference phase with a 5 ps swing. That
# keeps the crossing in the linear part of the injection response, where the bandwidth is
# highest, and well above the edge movement of the sigma-delta's dither, which blurs a swing of
# 1 or 2 ps. Each frequency is swept four times in a row and the gains are averaged in power,
# because the dither scatters a single reading by about 1 dB.
INJECT_AMPLITUDE_S = 5e-12
REPEATS = 4
INJECT_HZ = [2e6, 5e6, 10e6, 15e6, 20e6, 25e6, 30e6, 35e6, 40e6, 50e6, 60e6, 80e6, 100e6,
             150e6]
# The -3 dB point is resolved by a second sweep between the two grid points around it, every
# 0.5 MHz with eight repeats, and a straight line of gain in dB on frequency fitted to those
# points and the two grid points. The line averages the dither's scatter over all of them.
REFINE_STEP_HZ = 0.5e6
REFINE_REPEATS = 8
HALF_POWER = 1 / math.sqrt(2)
# Sidebands and time-interval error come from a record of the locked loop, long enough to
# resolve 0.1 MHz and to hold many periods of the sigma-delta's pattern.
SPECTRUM_CYCLES = 4096


# FIGURES
def bandwidth_hz(frequencies_hz, gains):
    """First frequency where the gain falls through 1/sqrt(2), interpolated in dB on log frequency.

    Returns (frequency, bounded): bounded is True when the gain never fell that low, and the
    frequency is then the highest one swept, a lower bound.
    """
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise ValueError("frequencies and gains must be 1-D and of one length, at least 2")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive and finite")
    if gains[0] < HALF_POWER:
        raise ValueError(f"the gain is {gains[0]:.3f} already at {frequencies[0]:g} Hz, "
                         "so the loop does not follow the reference")
    below = np.flatnonzero(gains < HALF_POWER)
    if below.size == 0:
        return float(frequencies[-1]), True
    k = below[0]
    level = 20 * np.log10(gains[k - 1:k + 1])
    share = (20 * math.log10(HALF_POWER) - level[0]) / (level[1] - level[0])
    logs = np.log10(frequencies[k - 1:k + 1])
    return float(10 ** (logs[0] + share * (logs[1] - logs[0]))), False


def track_grid(amplitude_s, grid=TRACK_HZ, start_hz=TRACK_START_HZ):
    """The grid from the last point at or under start_hz x 2 ps / amplitude_s on."""
    if not (isinstance(amplitude_s, (int, float)) and math.isfinite(amplitude_s) and amplitude_s > 0):
        raise ValueError(f"the swing must be positive and finite, got {amplitude_s!r}")
    if not grid or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise ValueError("the grid must be increasing and not empty")
    start = start_hz * 2e-12 / amplitude_s
    under = [index for index, frequency in enumerate(grid) if frequency <= start * (1 + 1e-9)]
    return list(grid[under[-1] if under else 0:])


def peak_db(frequencies_hz, gains):
    """(frequency, gain in dB) of the largest gain of a sweep."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 1:
        raise ValueError("frequencies and gains must be 1-D, of one length and not empty")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive and finite")
    k = int(np.argmax(gains))
    return float(frequencies[k]), float(20 * math.log10(gains[k]))


def averaged_gains(gains, repeats):
    """Power average of each run of repeats consecutive gains."""
    gains = np.asarray(gains, dtype=float)
    if repeats < 1 or gains.ndim != 1 or gains.size == 0 or gains.size % repeats:
        raise ValueError(f"{gains.size} gains do not split into runs of {repeats}")
    return np.sqrt(np.mean(gains.reshape(-1, repeats) ** 2, axis=1))


def refined_hz(frequencies_hz, gains, step=TRACK_REFINE_STEP):
    """Frequencies strictly between the two grid points around the first -3 dB crossing,
    spaced by at most the factor step, or none when the gain never fell that low."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise ValueError("frequencies and gains must be 1-D and of one length, at least 2")
    if not step > 1:
        raise ValueError(f"the step must exceed 1, got {step}")
    below = np.flatnonzero(gains < HALF_POWER)
    if below.size == 0 or below[0] == 0:
        return []
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    count = math.ceil(math.log(high / low) / math.log(step))
    return [float(value) for value in np.geomspace(low, high, count + 1)[1:-1]]


def bracket_hz(frequencies_hz, gains):
    """The two grid frequencies around the first fall through -3 dB, None when it never falls."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise ValueError("frequencies and gains must be 1-D and of one length, at least 2")
    below = np.flatnonzero(gains < HALF_POWER)
    if below.size == 0:
        return None
    if below[0] == 0:
        raise ValueError(f"the gain is below -3 dB already at {frequencies[0]:g} Hz")
    return float(frequencies[below[0] - 1]), float(frequencies[below[0]])


def refine_steps(low, high, step=REFINE_STEP_HZ):
    """Multiples of step strictly between low and high."""
    if not (0 < low < high and step > 0):
        raise ValueError("the span must be positive and increasing, the step positive")
    first = math.floor(low / step + 1e-9) + 1
    last = math.ceil(high / step - 1e-9) - 1
    return [k * step for k in range(first, last + 1)]


def fitted_crossing_hz(frequencies_hz, gains, weights=None):
    """-3 dB point of a straight line of gain in dB on frequency, and its standard error.

    The line is fitted by least squares, each point weighted by its repeat count."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    weights = np.ones_like(frequencies) if weights is None else np.asarray(weights, dtype=float)
    if (frequencies.ndim != 1 or frequencies.shape != gains.shape
            or weights.shape != frequencies.shape or frequencies.size < 3):
        raise ValueError("frequencies, gains and weights must be 1-D and of one length, at least 3")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0) and np.all(weights > 0)):
        raise ValueError("gains must be positive and finite, weights positive")
    level = 20 * np.log10(gains)
    design = np.column_stack([np.ones_like(frequencies), frequencies])
    root = np.sqrt(weights)
    coefficients, _, _, _ = np.linalg.lstsq(design * root[:, None], level * root, rcond=None)
    intercept, slope = coefficients
    if not slope < 0:
        raise ValueError("the fitted gain does not fall with frequency")
    target = 20 * math.log10(HALF_POWER)
    crossing = (target - intercept) / slope
    residual = level - design @ coefficients
    dof = frequencies.size - 2
    variance = float(np.sum(weights * residual ** 2) / dof)
    covariance = variance * np.linalg.inv((design * weights[:, None]).T @ design)
    gradient = np.array([-1 / slope, -(target - intercept) / slope ** 2])
    error = math.sqrt(max(float(gradient @ covariance @ gradient), 0.0))
    return float(crossing), error


def largest(figures):
    """(key, value) of the largest value of a dict; the first such key when values tie."""
    if not figures:
        raise ValueError("no figures")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"figure {key} is {value!r}")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def finished_case(results, name):
    """The result of a case that ran to its end; a missing or stopped case is an error."""
    if name not in results:
        raise ValueError(f"no result for case {name}")
    entry = results[name]
    if entry.get("error"):
        raise ValueError(f"case {name} stopped: {entry['error']}")
    return entry


def worst_lock_us(results, names, limit_us):
    """Longest lock time over the cases, in us.

    A case that never locked counts as limit_us, the length of its run, which is a lower bound.
    """
    worst, missed = None, []
    for name in names:
        entry = finished_case(results, name)
        cycles = entry.get("lock_cycles")
        if cycles is None:
            missed.append(name)
            value = limit_us
        else:
            if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
                raise ValueError(f"case {name} has a lock time of {cycles!r} cycles")
            value = cycles * model.T_REF * 1e6
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise ValueError("no cases")
    return worst, missed


def hold_figures(params):
    """Hold range in percent at each N and direction, and the smallest of them."""
    figures = {}
    for n in RATIOS:
        slow, fast = model.hold_range(params, n)
        figures[f"hold_range_pct_n{n}_slow"] = slow * 100
        figures[f"hold_range_pct_n{n}_fast"] = fast * 100
    figures["hold_range_pct"] = min(figures.values())
    return figures


def corner_file_drift(measured, committed):
    """Differences of a measured corner from a committed one.

    Returns the parts in their own units (band and fine slope relative, worst band; beta
    absolute, worst measured N; detector offset, worst measured N, and count hold in seconds;
    restart in ring cycles, worst N) and the largest part over its tolerance."""
    parts = {
        "band": float(np.max(np.abs(measured.band_hz / committed.band_hz - 1))),
        "fine": float(np.max(np.abs(measured.fine_per_unit / committed.fine_per_unit - 1))),
        "offset": abs(measured.detector_offset_s - committed.detector_offset_s),
        "hold": abs(measured.count_hold_s - committed.count_hold_s),
    }
    if measured.detector_offset_by_n:
        missing = sorted(set(measured.detector_offset_by_n) - set(committed.detector_offset_by_n))
        if missing:
            raise ValueError(f"the committed corner has no detector offset at N = {missing}")
        parts["offset"] = max([parts["offset"]] + [
            abs(value - committed.detector_offset_by_n[n])
            for n, value in measured.detector_offset_by_n.items()])
    if measured.injection_by_n:
        missing = sorted(set(measured.injection_by_n) - set(committed.injection_by_n))
        if missing:
            raise ValueError(f"the committed corner has no injection table at N = {missing}")
        parts["beta"] = max(abs(table.beta - committed.injection_by_n[n].beta)
                            for n, table in measured.injection_by_n.items())
    else:
        parts["beta"] = abs(measured.injection.beta - committed.injection.beta)
    if not measured.restart_cycles:
        raise ValueError("the measured corner has no restart cycles")
    missing = sorted(set(measured.restart_cycles) - set(committed.restart_cycles))
    if missing:
        raise ValueError(f"the committed corner has no restart cycles at N = {missing}")
    parts["restart"] = max(abs(cycles - committed.restart_cycles[n])
                           for n, cycles in measured.restart_cycles.items())
    for name, value in parts.items():
        if not math.isfinite(value):
            raise ValueError(f"the {name} difference is not finite")
    return parts, max(value / TOLERANCES[name] for name, value in parts.items())


def corner_file_figures(measured, corner_name, log, folder=COMMITTED):
    """The drift figures against the committed corner file, none when it can't be read.

    With no figure printed the row fails, as it must for a missing or garbled file."""
    path = Path(folder) / f"corner_{corner_name}.json"
    try:
        committed = model.CornerParams.load(path)
        if committed.corner != corner_name:
            raise ValueError(f"{path} is the file of corner {committed.corner}")
        parts, delta = corner_file_drift(measured, committed)
    except ValueError as error:
        log(f"no comparison with the committed corner file: {error}")
        return {}
    log(f"against {path}: " + ", ".join(
        f"{name} {value / TOLERANCES[name]:.3g} of its tolerance" for name, value in parts.items()))
    return {"corner_file_delta": delta,
            "corner_file_band_pct": parts["band"] * 100,
            "corner_file_fine_pct": parts["fine"] * 100,
            "corner_file_beta": parts["beta"],
            "corner_file_offset_ps": parts["offset"] * 1e12,
            "corner_file_hold_ns": parts["hold"] * 1e9,
            "corner_file_restart_cycles": parts["restart"]}


def case_figures(cases, log):
    """Lock times, acquire settling and failed checks over the model-bench cases."""
    figures = {}
    for name in COLD_START + RELOCK:
        entry = cases.get(name, {})
        residue = entry.get("residue_units")
        ring = ("nominal ring" if residue is None else
                f"ring scaled by {entry.get('scale'):.4f}, search residue {residue:.1f} units")
        log(f"{name}: {ring}, lock after {entry.get('lock_cycles')} cycles, acquire settled after "
            f"{entry.get('acquire_cycles')} of {entry.get('acquire_slot')}, "
            f"{entry.get('checks_failed')} failed checks {entry.get('failed', [])}"
            + (f", stopped: {entry['error']}" if entry.get("error") else ""))
    cycles_cold = cosim.COLD_START_CYCLES + 400
    cycles_relock = cosim.RELOCK_CYCLES + 400
    figures["coldstart_us"], missed = worst_lock_us(cases, COLD_START, cycles_cold * model.T_REF * 1e6)
    for name in missed:
        log(f"{name} did not lock; its run length stands as the figure")
    figures["relock_us"], missed = worst_lock_us(cases, RELOCK, cycles_relock * model.T_REF * 1e6)
    for name in missed:
        log(f"{name} did not lock; its run length stands as the figure")
    slot = cosim.acquire_slot()
    settles = worst_settle(cases, COLD_START + RELOCK, slot)
    for name, value in settles.items():
        figures[f"acquire_cycles_{name}"] = value
    figures["acquire_cycles"] = max(settles.values())
    figures["acquire_slot_cycles"] = slot
    figures["case_count"] = len(COLD_START + RELOCK)
    figures["case_failures"] = case_failures(cases, COLD_START + RELOCK)
    return figures


def worst_settle(cases, names, slot):
    """Acquire settle cycles of each case; a case that never settled counts as one past its slot."""
    settles = {}
    for name in names:
        entry = finished_case(cases, name)
        if "acquire_cycles" not in entry:
            raise ValueError(f"case {name} has no acquire settling")
        cycles = entry["acquire_cycles"]
        if cycles is None:
            cycles = slot + 1
        elif isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
            raise ValueError(f"case {name} settled after {cycles!r} cycles")
        settles[name] = cycles
    if not settles:
        raise ValueError("no cases")
    return settles


def case_failures(cases, names):
    """Failed checks over the cases; a missing case or one without a count counts one."""
    total = 0
    for name in names:
        failed = cases.get(name, {}).get("checks_failed")
        if isinstance(failed, bool) or not isinstance(failed, int) or failed < 0:
            failed = 1
        total += failed
    return total


def jitter_transfer_figures(path, folder, log):
    """-3 dB point of the jitter transfer at each N, from the coarse grid and the fine sweep."""
    figures = {}
    repeated = [frequency for frequency in INJECT_HZ for _ in range(REPEATS)]
    for n in RATIOS:
        gains = averaged_gains(cosim.sweep_bandwidth(path, "inject", repeated, INJECT_AMPLITUDE_S,
                                                     folder / f"sweep_inject_n{n}", n=n), REPEATS)
        log(f"inject phase gains at N = {n}, {INJECT_AMPLITUDE_S * 1e12:g} ps: " + ", ".join(
            f"{f / 1e6:g} MHz {20 * math.log10(g):.2f} dB" for f, g in zip(INJECT_HZ, gains)))
        value, bounded = bandwidth_hz(INJECT_HZ, gains)
        if bounded:
            log(f"inject at N = {n}: the gain stayed above -3 dB up to {value / 1e6:g} MHz, "
                "a lower bound")
            figures[f"jtbw_mhz_n{n}"] = value / 1e6
            continue
        low, high = bracket_hz(INJECT_HZ, gains)
        steps = refine_steps(low, high)
        fine = averaged_gains(cosim.sweep_bandwidth(
            path, "inject", [f for f in steps for _ in range(REFINE_REPEATS)], INJECT_AMPLITUDE_S,
            folder / f"sweep_inject_n{n}_fine", n=n), REFINE_REPEATS)
        points = [low] + steps + [high]
        levels = [gains[INJECT_HZ.index(low)]] + list(fine) + [gains[INJECT_HZ.index(high)]]
        weights = [REPEATS] + [REFINE_REPEATS] * len(steps) + [REPEATS]
        log(f"inject phase gains at N = {n} from {low / 1e6:g} to {high / 1e6:g} MHz: " + ", ".join(
            f"{f / 1e6:g} MHz {20 * math.log10(g):.2f} dB" for f, g in zip(points, levels)))
        crossing, error = fitted_crossing_hz(points, levels, weights)
        log(f"jitter transfer at N = {n}: {crossing / 1e6:.2f} MHz from a line through "
            f"{len(points)} points ({REFINE_REPEATS} repeats inside, {REPEATS} at the ends), "
            f"standard error {error / 1e6:.2f} MHz; interpolated on the grid {value / 1e6:.2f} MHz")
        figures[f"jtbw_mhz_n{n}"] = crossing / 1e6
        figures[f"jtbw_fit_error_mhz_n{n}"] = error / 1e6
        figures[f"jtbw_grid_mhz_n{n}"] = value / 1e6
    return figures


def spectrum_figures(path, n, folder, log):
    """Largest sideband, its offset and the peak-to-peak edge error of a locked record at N = n."""
    record = cosim.record_locked(path, n, folder, SPECTRUM_CYCLES)
    edges = model.edge_errors(record["error_s"], record["period_s"], n)
    rate = n * model.F_REF
    level, offset = model.largest_sideband(edges, rate, rate)
    codes = sorted(set(record["fine"]))
    log(f"locked record at N = {n}: largest sideband {level:.1f} dBc at {offset / 1e6:.2f} MHz, "
        f"edge error {np.ptp(edges) * 1e12:.2f} ps peak to peak, fine codes {codes}")
    return {f"spur_worst_dbc_n{n}": level, f"spur_worst_offset_mhz_n{n}": offset / 1e6,
            f"dj_pp_ps_n{n}": float(np.ptp(edges) * 1e12)}


# BENCH
def run(corner, folder, log, command):
    """Block figures from the schematic at the corner, then the loop's figures from the model."""
    folder = Path(folder)
    params = characterise.characterise(corner, folder, log, command)
    measured = model.CornerParams.from_json(params)
    path = folder / f"corner_{corner.name}.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    log(f"corner parameters written to {path}")

    figures = {}
    for n in characterise.INJECTION_RATIOS:
        table = params["injection_by_n"][str(n)]
        figures[f"beta_n{n}"] = table["beta"]
        figures[f"pulse_width_ps_n{n}"] = table["pulse_width_s"] * 1e12
        figures[f"pulse_share_n{n}"] = table["pulse_width_s"] / (2 * table["half_period_s"])
        figures[f"table_points_n{n}"] = len(table["offset_s"])
        figures[f"table_gap_ps_n{n}"] = params["largest_gap_s_by_n"][str(n)] * 1e12
        figures[f"detector_offset_ps_n{n}"] = params["detector_offset_by_n"][str(n)] * 1e12
    figures["table_gap_ps"] = max(figures[f"table_gap_ps_n{n}"] for n in characterise.INJECTION_RATIOS)
    figures["mismatch_seed"] = params["mismatch_seed"]
    figures["detector_offset_ps"] = params["detector_offset_s"] * 1e12
    figures["divider_latency_ps"] = params["divider_latency_s"] * 1e12
    figures["count_hold_ns"] = params["count_hold_s"] * 1e9
    figures.update(hold_figures(measured))
    figures.update(corner_file_figures(measured, corner.name, log))

    cases = cosim.run_cases(path, COLD_START + RELOCK, folder / "cases")
    figures.update(case_figures(cases, log))

    # tracking bandwidth, largest over swings and N
    # The swings run from the smallest up. The bandwidth falls as the swing grows, so a larger
    # swing gets its fine pass only when its coarse grid leaves room above the largest so far,
    # and the swings stop at the first whose coarse grid falls through -3 dB below it.
    tracking = {}
    peaks = {}
    for n in RATIOS:
        for amplitude in TRACK_AMPLITUDES_S:
            swing = f"{amplitude * 1e12:g}ps"
            coarse = track_grid(amplitude)
            points = dict(zip(coarse, cosim.sweep_bandwidth(
                path, "track", coarse, amplitude, folder / f"sweep_track_n{n}_{swing}_coarse",
                n=n, settle=TRACK_SETTLE, least_cycles=TRACK_CYCLES)))
            gains = [points[f] for f in coarse]
            above = bracket_hz(coarse, gains)
            known = [value for (m, _), value in tracking.items() if m == n]
            needed = not known or above is None or above[1] / 1e6 > max(known)
            grid = refined_hz(coarse, gains) if needed else []
            if grid:
                points.update(zip(grid, cosim.sweep_bandwidth(
                    path, "track", grid, amplitude, folder / f"sweep_track_n{n}_{swing}_fine",
                    n=n, settle=TRACK_SETTLE, least_cycles=TRACK_CYCLES)))
            frequencies = sorted(points)
            gains = [points[f] for f in frequencies]
            log(f"track phase gains at N = {n}, {swing}: " + ", ".join(
                f"{f / 1e6:.3g} MHz {20 * math.log10(g):.2f} dB" for f, g in zip(frequencies, gains)))
            value, bounded = bandwidth_hz(frequencies, gains)
            if bounded:
                log(f"track at N = {n}, {swing}: the gain stayed above -3 dB up to {value / 1e6:g} MHz, "
                    "a lower bound")
            at, peak = peak_db(frequencies, gains)
            log(f"track peaking at N = {n}, {swing}: {peak:+.2f} dB at {at / 1e6:.3g} MHz")
            tracking[(n, amplitude)] = value / 1e6
            peaks[(n, amplitude)] = peak
            figures[f"track_bw_mhz_n{n}_{swing}"] = value / 1e6
            if not needed:
                log(f"track at N = {n}: {swing} falls through -3 dB by {above[1] / 1e6:g} MHz, below "
                    f"{max(known):.3f} MHz at a smaller swing, so no fine pass and no larger swing")
                break
        figures[f"track_bw_mhz_n{n}"] = max(value for (m, _), value in tracking.items() if m == n)
    (n_worst, amplitude_worst), figures["track_bw_mhz"] = largest(tracking)
    figures["track_bw_n"] = n_worst
    figures["track_amplitude_ps"] = amplitude_worst * 1e12
    log(f"tracking bandwidth {figures['track_bw_mhz']:.3f} MHz at N = {n_worst}, "
        f"{amplitude_worst * 1e12:g} ps")
    (n_peak, amplitude_peak), figures["track_peak_db"] = largest(peaks)
    log(f"largest track peaking {figures['track_peak_db']:+.2f} dB at N = {n_peak}, {amplitude_peak * 1e12:g} ps")

    # jitter transfer
    figures.update(jitter_transfer_figures(path, folder, log))
    figures["jtbw_mhz"] = max(figures[f"jtbw_mhz_n{n}"] for n in RATIOS)
    figures["jtbw_amplitude_ps"] = INJECT_AMPLITUDE_S * 1e12
    for n in characterise.INJECTION_RATIOS:
        figures[f"injection_bw_mhz_n{n}"] = model.injection_bandwidth_hz(figures[f"beta_n{n}"]) / 1e6

    # sidebands of the locked loop
    spurs, offsets = {}, {}
    for n in RATIOS:
        figures.update(spectrum_figures(path, n, folder / f"locked_n{n}", log))
        spurs[n] = figures[f"spur_worst_dbc_n{n}"]
    n_worst, figures["spur_worst_dbc"] = largest(spurs)
    figures["spur_worst_offset_mhz"] = figures[f"spur_worst_offset_mhz_n{n_worst}"]
    figures["spur_worst_n"] = n_worst
    figures["dj_pp_ps"] = max(figures[f"dj_pp_ps_n{n}"] for n in RATIOS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.model_bench")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/model_bench", help="run folder outside signoff")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        command = ("python3 -m pavett.model_bench " +
                   (f"--corner {args.corner}" if args.corner else "under signoff"))
        figures = run(corner, corner.folder, log, command)
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
