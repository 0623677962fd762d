import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from . import ring, spice

# SETTINGS
BANDS = 64
FINE_ENDS = (0, 63)
FINE_STEPS = FINE_ENDS[1] - FINE_ENDS[0]
PERIODS = 2
RUNS = 4                    # transients a corner, each with its own start-up
WINDOW = (2.4e9, 3.6e9)     # output range for N = 6 to 9
TABLE = "tuning.csv"
ROWS = {"fmin_ghz": "fmin", "fmax_ghz": "fmax", "overlap_pct": "band_overlap"}


def settings():
    """Every band at both fine ends, in an order that changes one code group at a time."""
    order = []
    for band in range(BANDS):
        ends = FINE_ENDS if band % 2 == 0 else FINE_ENDS[::-1]
        order += [(band, fine) for fine in ends]
    return order


# TUNING TABLE

def band_table(points):
    """Fastest and slowest frequency of each band from (band, fine, hz) points.

    Every band 0 to 63 must appear with fine codes 0 and 63 exactly once, and a higher
    fine code must give a lower frequency.
    """
    table = {}
    for band, fine, hz in points:
        if not (isinstance(hz, (int, float)) and math.isfinite(hz) and hz > 0):
            raise ValueError(f"band {band} fine {fine}: {hz!r} is not a frequency")
        if fine not in FINE_ENDS or not 0 <= band < BANDS:
            raise ValueError(f"band {band} fine {fine} is not a setting of the tuning table")
        entry = table.setdefault(band, {})
        if fine in entry:
            raise ValueError(f"band {band} fine {fine} appears twice")
        entry[fine] = float(hz)
    missing = [f"{band}/{fine}" for band in range(BANDS) for fine in FINE_ENDS
               if fine not in table.get(band, {})]
    if missing:
        raise ValueError("no frequency for band/fine " + ", ".join(missing[:8])
                         + (" ..." if len(missing) > 8 else ""))
    result = []
    for band in range(BANDS):
        fast, slow = table[band][FINE_ENDS[0]], table[band][FINE_ENDS[1]]
        if not fast > slow:
            raise ValueError(f"band {band}: fine code 63 ({slow / 1e9:.4f} GHz) is not slower "
                             f"than fine code 0 ({fast / 1e9:.4f} GHz)")
        result.append((fast, slow))
    return result


def worst_overlap(table):
    """Least overlap of adjacent bands, in % of the narrower band's fine range, and its pair.

    A gap between two bands gives a negative overlap. On a tie the first pair is kept.
    """
    if len(table) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = None
    for band in range(len(table) - 1):
        (fast_a, slow_a), (fast_b, slow_b) = table[band], table[band + 1]
        shared = min(fast_a, fast_b) - max(slow_a, slow_b)
        narrower = min(fast_a - slow_a, fast_b - slow_b)
        pct = 100 * shared / narrower
        if worst is None or pct < worst[0]:
            worst = (pct, band, band + 1)
    return worst


def span(table):
    return min(slow for _, slow in table), max(fast for fast, _ in table)


def bands_used(table, window=WINDOW):
    """Bands whose fine range reaches into the output window."""
    low, high = window
    used = [band for band, (fast, slow) in enumerate(table) if fast >= low and slow <= high]
    if not used:
        raise ValueError(f"no band reaches {low / 1e9:g} to {high / 1e9:g} GHz")
    return used


def fine_unit_pct(table, bands):
    """Largest mean fine step over the given bands, in % of the band's mid frequency."""
    return max(100 * (fast - slow) / FINE_STEPS / (0.5 * (fast + slow))
               for fast, slow in (table[b] for b in bands))


def figures_of(table):
    fmin, fmax = span(table)
    overlap, first, second = worst_overlap(table)
    used = bands_used(table)
    return {"fmin_ghz": fmin / 1e9, "fmax_ghz": fmax / 1e9, "overlap_pct": overlap,
            "overlap_band_fast": first, "overlap_band_slow": second,
            "band_first_used": used[0], "band_last_used": used[-1],
            "fine_unit_max_pct": fine_unit_pct(table, used)}


def limits(path=spice.LIMITS):
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    try:
        return {figure: rows[name] for figure, name in ROWS.items()}
    except KeyError as error:
        raise ValueError(f"no row {error} in {path}") from None


def margins(figures, rows):
    """Distance of each figure from its limit, positive when the limit is met."""
    result = {}
    for figure, row in rows.items():
        name = figure.rsplit("_", 1)[0]
        unit = figure.rsplit("_", 1)[1]
        if "max" in row:
            result[f"{name}_margin_{unit}"] = row["max"] - figures[figure]
        elif "min" in row:
            result[f"{name}_margin_{unit}"] = figures[figure] - row["min"]
        else:
            raise ValueError(f"row {row['name']} has neither min nor max")
    return result


# FILES

def write_table(path, corner, points):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["corner", "band", "fine", "frequency_hz"])
        for band, fine, hz in sorted(points):
            out.writerow([corner, band, fine, f"{hz:.8e}"])


def read_table(path):
    """Corner name and (band, fine, hz) points of a tuning table the bench wrote."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != ["corner", "band", "fine", "frequency_hz"]:
        raise ValueError(f"{path}: not a tuning table (header {rows[0] if rows else 'missing'})")
    corners, points = set(), []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise ValueError(f"{path}:{number}: {len(row)} fields, 4 expected")
        try:
            points.append((int(row[1]), int(row[2]), float(row[3])))
        except ValueError:
            raise ValueError(f"{path}:{number}: field that is not a number") from None
        corners.add(row[0])
    if len(corners) != 1:
        raise ValueError(f"{path}: {len(corners)} corner names, one expected")
    return corners.pop(), points


# BENCH

def osc(corner, folder, runs=RUNS, jobs=1, log=print):
    """Schematic ring with its real loads at every band and both fine ends, at one corner."""
    folder = Path(folder)
    order = settings()
    hz = ring.frequencies(corner, order, folder, periods=PERIODS, runs=runs, jobs=jobs)
    points = [(band, fine, value) for (band, fine), value in zip(order, hz)]
    write_table(folder / TABLE, corner.name, points)
    table = band_table(points)
    for band, (fast, slow) in enumerate(table):
        log(f"band {band}: {fast / 1e9:.4f} to {slow / 1e9:.4f} GHz")
    figures = figures_of(table)
    figures.update(margins(figures, limits()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.osc")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/osc", help="run folder outside signoff")
    parser.add_argument("--runs", type=int, default=RUNS, help="transients the bands are split into")
    parser.add_argument("--jobs", type=int, default=1, help="transients run side by side")
    args = parser.parse_args(argv)

    log = lambda text: print(text, file=sys.stderr, flush=True)
    try:
        corner = spice.bench_corner(args.corner, args.folder)
        figures = osc(corner, corner.folder, args.runs, args.jobs, log)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
