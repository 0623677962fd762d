import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, ring, spice
from .divider_bench import STEPS, simulate

# BENCH SETTINGS
BANDS = (0, 32, 63)
FINE = 32
LATCHED = (1, 0, 1, 0)      # level of both nodes of stages 0 to 3
SWING = 0.8                 # differential swing of stage 0, share of vdd
TOLERANCE = 0.01            # period within 1% of the last one
CONFIRM = 3                 # good cycles that must follow the start

# A run long enough for the start and its confirming cycles at the slow corner comes
# first. Only a ring that has not shown its start by then gets the long run, which
# reaches past the 5 ns start-time bound, so a ring that never starts reads as a late start.
SHORT = {0: 2e-9, 32: 5e-9, 63: 8e-9}
LONG = 12e-9


def latched_conditions(vdd):
    levels = []
    for stage, level in enumerate(LATCHED):
        levels += [f"v(xring.pos{stage})={level * vdd:.4f}", f"v(xring.neg{stage})={level * vdd:.4f}"]
    return ".ic " + " ".join(levels)


def deck(corner, band, tstop, step=STEPS[0]):
    lines = ring.deck_lines(corner, band, FINE)
    conditions = [k for k, line in enumerate(lines) if line.lower().startswith(".ic ")]
    if len(conditions) != 1:
        raise spice.SimulationError(f"the ring deck holds {len(conditions)} .ic lines, 1 expected")
    lines[conditions[0]] = latched_conditions(corner.vdd)
    lines[0] = f"Pavett ring start-up from the latched state at band {band} fine {FINE}"
    lines += [f".tran {step} {tstop} uic", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata start.txt v(xring.pos0) v(xring.neg0)",
              spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def start_time(t, differential, vdd, swing=SWING, tolerance=TOLERANCE, confirm=CONFIRM):
    """End of the first cycle from which every cycle has full swing and a settled period.

    Cycles run between rising zero crossings of the differential voltage. A cycle is
    good when its peaks reach swing * vdd on both sides and its period lies within
    tolerance of the last period of the run. Returns None when fewer than confirm good
    cycles follow the start, which means the ring has not shown a start in this run.
    """
    t, differential = measure._signal(t, differential, "differential")
    vdd = measure._positive(vdd, "vdd")
    high = differential >= 0
    index = np.flatnonzero(~high[:-1] & high[1:])
    if index.size < confirm + 2:
        return None
    rises = measure.crossings(t, differential, 0.0, "rise")
    periods = np.diff(rises)
    final = periods[-1]
    good = []
    for k in range(periods.size):
        inside = slice(index[k] + 1, index[k + 1] + 1)
        cycle = differential[inside]
        good.append(abs(periods[k] - final) <= tolerance * final
                    and cycle.max() >= swing * vdd and -cycle.min() >= swing * vdd)
    good = np.array(good)
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if good.size - first < confirm + 1:
        return None
    return float(rises[first + 1])


def worst(starts):
    """Latest start over the bands, in seconds; a band that did not start is given as None."""
    if not starts:
        raise ValueError("no band was run")
    if any(value is None for value in starts.values()):
        return None
    return max(starts.values())


# BENCH
# The start times come from the netlists that signoff hands over, which are the schematics
# in this configuration. A noiseless transient has no kick of its own, so the ring leaves
# the latched state through the small asymmetries of its real loads.

def run_band(corner, band, folder, log):
    for tstop in (SHORT[band], LONG):
        run_folder = Path(folder) / f"band{band}_{round(tstop * 1e9)}ns"
        simulate(lambda step: deck(corner, band, tstop, step), run_folder, "start", tstop, log)
        table = measure.read_table(run_folder / "start.txt")
        for name in ("time", "v(xring.pos0)", "v(xring.neg0)"):
            if name not in table:
                raise ValueError(f"no vector {name} in {run_folder / 'start.txt'}")
        differential = table["v(xring.pos0)"] - table["v(xring.neg0)"]
        start = start_time(table["time"], differential, corner.vdd)
        if start is not None:
            log(f"band {band}: started at {start * 1e9:.3f} ns in a {tstop * 1e9:.0f} ns run")
            return start
        log(f"band {band}: no start shown within {tstop * 1e9:.0f} ns")
    return None


def startup_bench(corner, log):
    starts = {band: run_band(corner, band, corner.folder, log) for band in BANDS}
    latest = worst(starts)
    figures = {"start_ns": (LONG if latest is None else latest) * 1e9,
               "started": int(latest is not None)}
    for band, start in starts.items():
        figures[f"start_band{band}_ns"] = (LONG if start is None else start) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.startup")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/startup", help="run folder outside signoff")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        figures = startup_bench(corner, log)
    except (spice.SimulationError, ValueError) as error:
        print(f"start-up bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
