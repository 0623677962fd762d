import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from itertools import product
from pathlib import Path

import numpy as np

from . import measure, ring, spice

# SETTINGS
F_TARGET = 3.2e9
FINE_CENTRE = 32
CODES = 64
SEEDS = 3
# Three measured periods a code on every tap edge, at the ring bench's 2 ps step. Against a
# 1 ps step with reltol 1e-4, the DNL of seed 1 at tt moved by at most 0.029 LSB (0.011 rms).
PERIODS = 3
# At ff_cold every 64-code transient aborted (timestep too small) while the sequencer's gate
# and bridge delays were shorter than the time step, so they are raised for these runs.
LOGIC_DELAY = 5e-12
SEARCH_BANDS = (0, 21, 42, 63)
SEARCH_PERIODS = 2
SEARCH_ROUNDS = 4
ROWS = {"dnl_lsb": "fine_dnl", "reversals": "fine_reversals"}
TAPS = [f"v(ph{k})" for k in range(8)]


# DNL FROM A PERIOD STAIRCASE

def _periods(periods):
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or periods.size < 3:
        raise ValueError(f"a staircase needs at least 3 periods in a 1-D array, got shape "
                         f"{periods.shape}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("a period is not a positive finite number")
    return periods


def step_dnl(periods):
    """DNL in LSB of each step, code k to k + 1, against the mean step of the staircase."""
    periods = _periods(periods)
    mean = (periods[-1] - periods[0]) / (periods.size - 1)
    if not mean > 0:
        raise ValueError("the period does not rise from the first code to the last")
    return np.diff(periods) / mean - 1


def reversals(periods):
    """Steps that lower the period instead of raising it."""
    return int(np.count_nonzero(np.diff(_periods(periods)) < 0))


def summary(runs):
    """Worst step over the seeds and the reversals summed over them.

    runs maps each seed to its periods, fine code 0 first. A tie keeps the first seed given.
    """
    if not runs:
        raise ValueError("no seed to summarise")
    worst, total, lsb = None, 0, []
    for seed, periods in runs.items():
        dnl = step_dnl(periods)
        code = int(np.argmax(np.abs(dnl)))
        if worst is None or abs(dnl[code]) > abs(worst[0]):
            worst = (float(dnl[code]), seed, code)
        total += reversals(periods)
        periods = np.asarray(periods, dtype=float)
        lsb.append((periods[-1] - periods[0]) / (periods.size - 1) / np.mean(periods))
    return {"dnl_lsb": abs(worst[0]), "worst_dnl": worst[0], "worst_seed": worst[1],
            "worst_code": worst[2], "reversals": total, "lsb_pct": 100 * float(np.mean(lsb))}


def limits(path=spice.LIMITS):
    """Upper limits of the rows that this bench's figures answer, from the locked limits."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for figure, row in ROWS.items():
        if row not in rows or "max" not in rows[row]:
            raise ValueError(f"row {row} with a max is missing from {path}")
        found[figure] = float(rows[row]["max"])
    return found


# RUNS

@contextmanager
def tolerance(reltol=None):
    """Run the ring bench at another relative tolerance, for the accuracy check."""
    saved = ring.OPTIONS
    if reltol is not None:
        ring.OPTIONS = f"{ring.OPTIONS} reltol={reltol}"
    try:
        yield
    finally:
        ring.OPTIONS = saved


def nearest_band(bands, frequencies):
    """Band whose frequency at the centre fine code lies nearest the target, in ratio."""
    error = [abs(np.log(f / F_TARGET)) for f in frequencies]
    return bands[int(np.argmin(error))]


def estimate_band(bands, frequencies):
    """Band where the period, linear in the band code between the points, meets the target."""
    periods = 1 / np.asarray(frequencies, dtype=float)
    if np.any(np.diff(periods) <= 0):
        raise spice.SimulationError("the ring does not slow down from band to band: "
                                    + ", ".join(f"{f / 1e9:.3f} GHz" for f in frequencies))
    return int(round(float(np.interp(1 / F_TARGET, periods, bands))))


def find_band(corner, folder, log, step=None):
    """Band that puts the centre fine code nearest 3.2 GHz, without mismatch."""
    bands = list(SEARCH_BANDS)
    found = ring.frequencies(corner, [(b, FINE_CENTRE) for b in bands], folder / "search0",
                             SEARCH_PERIODS, step=step)
    log("band search: " + ", ".join(f"{b} {f / 1e9:.4f} GHz" for b, f in zip(bands, found)))
    measured = dict(zip(bands, found))
    guess = estimate_band(bands, found)
    for attempt in range(1, SEARCH_ROUNDS + 1):
        trial = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 63 and b not in measured]
        if trial:
            found = ring.frequencies(corner, [(b, FINE_CENTRE) for b in trial],
                                     folder / f"search{attempt}", SEARCH_PERIODS, step=step)
            measured.update(zip(trial, found))
            log("band search: " + ", ".join(f"{b} {f / 1e9:.4f} GHz"
                                             for b, f in zip(trial, found)))
        ordered = sorted(measured)
        best = nearest_band(ordered, [measured[b] for b in ordered])
        neighbours = [b for b in (best - 1, best + 1) if 0 <= b <= 63]
        if all(b in measured for b in neighbours):
            return best, measured[best]
        guess = best
    raise spice.SimulationError(f"band search did not settle in {SEARCH_ROUNDS} rounds")


def tap_periods(table, vdd, count, periods):
    """Mean ring period in each measuring window, from both edges of all eight taps.

    A window runs between the ph0 falls that open and close the sequencer's gate, so it
    holds `periods` edges of each kind on each tap, after the settling cycle and before
    the next code change. The mean spacing of each edge set is averaged.
    """
    if periods < 2:
        raise ValueError("at least 2 measured periods are needed for the edge spacing")
    for name in TAPS + ["v(gate)"]:
        if name not in table:
            raise ValueError(f"no vector {name} in the waveform table")
    t = table["time"]
    half = vdd / 2
    opens = measure.crossings(t, table["v(gate)"], half, "rise")
    closes = measure.crossings(t, table["v(gate)"], half, "fall")
    if len(opens) != count or len(closes) != count:
        raise ValueError(f"{len(opens)} measuring windows opened and {len(closes)} closed, "
                         f"{count} expected")
    falls = measure.crossings(t, table["v(ph0)"], half, "fall")
    windows = []
    for k, (start, stop) in enumerate(zip(opens, closes)):
        first, last = falls[falls < start], falls[falls < stop]
        if not stop > start or first.size == 0 or last.size - first.size != periods:
            raise ValueError(f"measuring window {k} does not hold {periods} ph0 cycles")
        # The bounds sit a sixteenth of a period early, halfway between two groups of tap
        # edges, because the ph4 rise coincides with the ph0 fall.
        margin = (last[-1] - first[-1]) / periods / 16
        windows.append((first[-1] - margin, last[-1] - margin))

    result = np.zeros((count, 2 * len(TAPS)))
    for column, (name, edge) in enumerate(product(TAPS, ("rise", "fall"))):
        edges = measure.crossings(t, table[name], half, edge)
        for k, (start, stop) in enumerate(windows):
            inside = edges[(edges >= start) & (edges < stop)]
            if inside.size != periods:
                raise ValueError(f"measuring window {k} holds {inside.size} {edge} edges of "
                                 f"{name}, {periods} expected")
            result[k, column] = (inside[-1] - inside[0]) / (periods - 1)
    return result.mean(axis=1)


def run_taps(corner, settings, folder, mismatch=None, step=None):
    """Periods of one stepped ring transient, rerun at half the step after a numerical abort."""
    step = step or ring.T_STEP
    for attempt in range(ring.RETRIES + 1):
        try:
            return _run_taps(corner, settings, folder, mismatch, step)
        except ring.NumericalAbort:
            if attempt == ring.RETRIES:
                raise
            log = Path(folder) / "ring.log"
            log.rename(log.with_name(f"ring_abort{attempt}.log"))
            step /= 2


def _run_taps(corner, settings, folder, mismatch, step):
    folder = spice.prepare(folder)
    deck, tables, tstop = ring.stepped_deck(corner, settings, PERIODS, mismatch, step=step,
                                            logic_delay=LOGIC_DELAY, probes=TAPS)
    for index, table in enumerate(tables):
        (folder / ring.sequence_file(index)).write_text(table)
    (folder / "ring.sp").write_text(deck)
    log = folder / "ring.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if re.search("timestep too small", text, re.IGNORECASE):
        raise ring.NumericalAbort(f"{folder}/ring.sp: timestep too small at a {step:g} s step")
    if result.returncode != 0:
        raise spice.SimulationError(f"{folder}/ring.sp: ngspice exit code {result.returncode}")
    if re.search("error", text, re.IGNORECASE):
        raise spice.SimulationError(f"{folder}/ring.sp: an error is reported in {log}")
    if "condition met" not in text:
        raise spice.SimulationError(f"{folder}/ring.sp: the sequence did not finish within "
                                    f"{tstop:g} s, see {log}")
    return list(tap_periods(measure.read_table(folder / "ring.txt"), corner.vdd, len(settings),
                            PERIODS))


def staircase(corner, band, seed, folder, step=None):
    """Ring period at every fine code of one band, one mismatch seed, in one transient."""
    settings = [(band, fine) for fine in range(CODES)]
    return run_taps(corner, settings, folder / f"seed{seed}", seed, step)


def dnl(corner, folder, seeds, band=None, jobs=1, log=print, step=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f_centre = None
    if band is None:
        band, f_centre = find_band(corner, folder, log, step)
    log(f"band {band}" + (f": {f_centre / 1e9:.4f} GHz at fine {FINE_CENTRE} without mismatch"
                          if f_centre else ""))

    def attempt(seed):
        try:
            return staircase(corner, band, seed, folder, step)
        except (spice.SimulationError, ValueError) as error:
            log(f"seed {seed} failed: {error}")
            return str(error)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = dict(zip(seeds, pool.map(attempt, seeds)))
    failed = {seed: text for seed, text in outcomes.items() if isinstance(text, str)}
    runs = {seed: values for seed, values in outcomes.items() if seed not in failed}
    record = {"corner": corner.name, "source": "schematic", "band": band, "seeds": list(seeds),
              "step_s": step or ring.T_STEP, "options": ring.OPTIONS,
              "periods_s": {str(seed): list(values) for seed, values in runs.items()},
              "failed": {str(seed): text for seed, text in failed.items()}}
    (folder / "dnl.json").write_text(json.dumps(record, indent=1) + "\n")
    if failed:
        raise spice.SimulationError(f"seeds {sorted(failed)} failed, see {folder / 'dnl.json'}")

    figures = summary(runs)
    for seed, values in runs.items():
        dnl_seed = step_dnl(values)
        log(f"seed {seed}: worst DNL {dnl_seed[np.argmax(np.abs(dnl_seed))]:+.3f} LSB, "
            f"{reversals(values)} reversals, {1e-9 / values[0]:.4f} to {1e-9 / values[-1]:.4f} GHz")

    # worst_code is the lower code of the worst step
    bound = limits()
    figures = {"band": band, **({"f_centre_ghz": f_centre / 1e9} if f_centre else {}), **figures,
               "dnl_margin_lsb": bound["dnl_lsb"] - figures["dnl_lsb"],
               "reversal_margin": bound["reversals"] - figures["reversals"]}
    record["figures"] = figures
    (folder / "dnl.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.dnl")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/dnl", help="run folder outside signoff")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds 1 to this")
    parser.add_argument("--jobs", type=int, default=1, help="seeds run side by side")
    parser.add_argument("--band", type=int, help="skip the band search")
    parser.add_argument("--step", type=float, help="time step in place of the ring bench's")
    parser.add_argument("--reltol", type=float, help="ngspice reltol, for the accuracy check")
    args = parser.parse_args(argv)

    if args.seeds < 1:
        parser.error("--seeds must be at least 1")
    log = lambda text: print(text, file=sys.stderr, flush=True)
    try:
        corner = spice.bench_corner(args.corner, args.folder)
        with tolerance(args.reltol):
            figures = dnl(corner, corner.folder, list(range(1, args.seeds + 1)), args.band, args.jobs,
                          log, args.step)
    except (spice.SimulationError, ValueError) as error:
        print(f"dnl bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
