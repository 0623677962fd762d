import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import characterise, cosim, model, spice

RATIOS = model.RATIOS
COLD_START = [f"cold_start_n{n}" for n in RATIOS]
RELOCK = [f"relock_n{n}" for n in RATIOS]

# BANDWIDTH SWEEPS
# The tracking bandwidth is that of the bang-bang loop in manual track without injection, both
# paths in low gear: divided-edge phase against reference phase. A bang-bang loop follows a
# smaller swing further, so it is swept at each swing below and the largest -3 dB point counts.
# Each frequency runs for TRACK_CYCLES cycles in one record, which averages the sigma-delta's
# pattern coherently. A coarse grid finds the crossing and a second sweep fills the span around
# it in steps of about 5%.
TRACK_AMPLITUDES_S = (2e-12, 5e-12, 20e-12)
TRACK_HZ = [0.5e6, 0.75e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 6e6, 8e6, 12e6, 16e6, 24e6, 32e6, 48e6]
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
HALF_POWER = 1 / math.sqrt(2)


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


def largest(figures):
    """(key, value) of the largest value of a dict; the first such key when values tie."""
    if not figures:
        raise ValueError("no figures")
    for key, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"figure {key} is {value!r}")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


def worst_lock_us(results, names, limit_us):
    """Longest lock time over the cases, in us.

    A case that never locked counts as limit_us, the length of its run, which is a lower bound.
    """
    worst, missed = None, []
    for name in names:
        if name not in results:
            raise ValueError(f"no result for case {name}")
        entry = results[name]
        if entry.get("error"):
            raise ValueError(f"case {name} stopped: {entry['error']}")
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


# BENCH
def run(corner, folder, log, command):
    """Block figures from the schematic at the corner, then the loop's figures from the model."""
    folder = Path(folder)
    params = characterise.characterise(corner, folder, log, command)
    model.CornerParams.from_json(params)
    path = folder / f"corner_{corner.name}.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    log(f"corner parameters written to {path}")

    figures = {}
    for n in characterise.INJECTION_RATIOS:
        table = params["injection_by_n"][str(n)]
        figures[f"beta_n{n}"] = table["beta"]
        figures[f"pulse_width_ps_n{n}"] = table["pulse_width_s"] * 1e12
        figures[f"pulse_share_n{n}"] = table["pulse_width_s"] / (2 * table["half_period_s"])
    figures["detector_offset_ps"] = params["detector_offset_s"] * 1e12
    figures["divider_latency_ps"] = params["divider_latency_s"] * 1e12
    figures["count_hold_ns"] = params["count_hold_s"] * 1e9

    cases = cosim.run_cases(path, COLD_START + RELOCK, folder / "cases")
    for name in COLD_START + RELOCK:
        entry = cases.get(name, {})
        log(f"{name}: lock after {entry.get('lock_cycles')} cycles, "
            f"{entry.get('checks_failed')} failed checks {entry.get('failed', [])}")
    cycles_cold = cosim.COLD_START_CYCLES + 400
    cycles_relock = cosim.RELOCK_CYCLES + 400
    figures["coldstart_us"], missed = worst_lock_us(cases, COLD_START, cycles_cold * model.T_REF * 1e6)
    for name in missed:
        log(f"{name} did not lock; its run length stands as the figure")
    figures["relock_us"], missed = worst_lock_us(cases, RELOCK, cycles_relock * model.T_REF * 1e6)
    for name in missed:
        log(f"{name} did not lock; its run length stands as the figure")
    figures["case_failures"] = sum(int(cases[name].get("checks_failed", 1)) for name in
                                   COLD_START + RELOCK)

    # tracking bandwidth, largest over swings and N
    tracking = {}
    for n in RATIOS:
        for amplitude in TRACK_AMPLITUDES_S:
            swing = f"{amplitude * 1e12:g}ps"
            points = {}
            grid = TRACK_HZ
            for stage in ("coarse", "fine"):
                if grid:
                    points.update(zip(grid, cosim.sweep_bandwidth(
                        path, "track", grid, amplitude, folder / f"sweep_track_n{n}_{swing}_{stage}",
                        n=n, settle=TRACK_SETTLE, least_cycles=TRACK_CYCLES)))
                grid = refined_hz(TRACK_HZ, [points[f] for f in TRACK_HZ])
            frequencies = sorted(points)
            gains = [points[f] for f in frequencies]
            log(f"track phase gains at N = {n}, {swing}: " + ", ".join(
                f"{f / 1e6:.3g} MHz {20 * math.log10(g):.2f} dB" for f, g in zip(frequencies, gains)))
            value, bounded = bandwidth_hz(frequencies, gains)
            if bounded:
                log(f"track at N = {n}, {swing}: the gain stayed above -3 dB up to {value / 1e6:g} MHz, "
                    "a lower bound")
            tracking[(n, amplitude)] = value / 1e6
            figures[f"track_bw_mhz_n{n}_{swing}"] = value / 1e6
        figures[f"track_bw_mhz_n{n}"] = max(tracking[(n, a)] for a in TRACK_AMPLITUDES_S)
    (n_worst, amplitude_worst), figures["track_bw_mhz"] = largest(tracking)
    figures["track_bw_n"] = n_worst
    figures["track_amplitude_ps"] = amplitude_worst * 1e12
    log(f"tracking bandwidth {figures['track_bw_mhz']:.3f} MHz at N = {n_worst}, "
        f"{amplitude_worst * 1e12:g} ps")

    # jitter transfer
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
    figures["jtbw_mhz"] = max(figures[f"jtbw_mhz_n{n}"] for n in RATIOS)
    figures["jtbw_amplitude_ps"] = INJECT_AMPLITUDE_S * 1e12
    for n in characterise.INJECTION_RATIOS:
        figures[f"injection_bw_mhz_n{n}"] = model.injection_bandwidth_hz(figures[f"beta_n{n}"]) / 1e6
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
