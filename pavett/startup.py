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
SWING = 0.8                 # differential swing of stage 0, share of the ring's supply
TOLERANCE = 0.01            # period within 1% of the last one
CONFIRM = 3                 # good cycles that must follow the start

# A run long enough for the start and its confirming cycles at the slow corner comes
# first. Only a ring that has not shown its start by then gets the long run, which
# reaches past the 5 ns start-time bound, so a ring that never starts reads as a late start.
SHORT = {0: 2e-9, 32: 5e-9, 63: 8e-9}
LONG = 12e-9

# POWER-UP SETTINGS
POWERUP_BAND = 32
RAMP = 10e-9                # vdd from 0 V to the corner's value
PRECHARGE = 160e-9          # ref_fast falls after 64 reference cycles
POWERUP_STOP = 170e-9
SUPPLY_TOLERANCE = 0.01     # vdd_ring within 1% of its final value
AVERAGE = 1e-9              # centred mean that takes the ring's ripple off vdd_ring
SETTLED_TAIL = 5e-9         # vdd_ring must stay settled this long before the run ends


def latched_conditions(corner):
    """The ring latched at the regulated supply, and the regulator at its operating point."""
    ring_supply = spice.regulator_point(corner)["out"]
    levels = []
    for stage, level in enumerate(LATCHED):
        levels += [f"v(xring.pos{stage})={level * ring_supply:.4f}",
                   f"v(xring.neg{stage})={level * ring_supply:.4f}"]
    return ".ic " + " ".join(levels) + " " + spice.regulator_conditions(corner)


def deck(corner, band, tstop, step=STEPS[0]):
    lines = ring.deck_lines(corner, band, FINE)
    conditions = [k for k, line in enumerate(lines) if line.lower().startswith(".ic ")]
    if len(conditions) != 1:
        raise spice.SimulationError(f"the ring deck holds {len(conditions)} .ic lines, 1 expected")
    lines[conditions[0]] = latched_conditions(corner)
    lines[0] = f"Pavett ring start-up from the latched state at band {band} fine {FINE}"
    lines += [f".tran {step} {tstop} uic", ".control", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata start.txt v(xring.pos0) v(xring.neg0)",
              spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramped(level):
    return f"pwl(0 0 {RAMP:g} {level:g})"


def powerup_deck(corner, tstop, step=STEPS[0]):
    """The ring deck with every supply and code level ramping from 0 V and ref_fast
    following vdd until the precharge ends."""
    vdd = corner.vdd
    lines = ring.deck_lines(corner, POWERUP_BAND, FINE)
    lines[0] = f"Pavett power-up of the regulator and the ring at band {POWERUP_BAND} fine {FINE}"
    conditions = [k for k, line in enumerate(lines) if line.lower().startswith(".ic ")]
    if len(conditions) != 1:
        raise spice.SimulationError(f"the ring deck holds {len(conditions)} .ic lines, 1 expected")
    del lines[conditions[0]]

    regulator = spice.regulator("vdd_reg")
    replaced = dict.fromkeys(["Vsupply", "Vring", "Xldo"], 0)
    for k, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("Vsupply", "Vring"):
            lines[k] = " ".join(fields[:3] + [ramped(vdd)])
            replaced[fields[0]] += 1
        elif line == regulator:
            lines[k] = "Xldo ref_fast " + " ".join(fields[2:])
            replaced["Xldo"] += 1
        elif fields[0].startswith(("Vband", "Vfine")) and float(fields[3]) > 0:
            lines[k] = " ".join(fields[:3] + [ramped(float(fields[3]))])
    missing = [name for name, count in replaced.items() if count != 1]
    if missing:
        raise spice.SimulationError("the ring deck lacks a single " + ", ".join(missing))

    lines += [f"Vfast ref_fast 0 pwl(0 0 {RAMP:g} {vdd:g} {PRECHARGE:g} {vdd:g} "
              f"{PRECHARGE + 0.1e-9:g} 0)",
              f".tran {step} {tstop} uic", ".control", "run", "set wr_singlescale",
              "set wr_vecnames",
              "wrdata powerup.txt v(xring.pos0) v(xring.neg0) v(vdd_ring) v(ref_fast)",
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


def centred_mean(t, v, width):
    """Mean of v over width centred on each sample, for the samples whose window fits the record."""
    t, v = measure._signal(t, v, "v")
    width = measure._positive(width, "width")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    inside = (t - width / 2 >= t[0]) & (t + width / 2 <= t[-1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the record is too short for the {width:g} s average")
    low = np.interp(t[inside] - width / 2, t, area)
    high = np.interp(t[inside] + width / 2, t, area)
    return t[inside], (high - low) / width


def smoothed(t, v, width=AVERAGE):
    """v through two centred means in a row, which cuts a ripple with three or more cycles
    in width to about 1% of its amplitude or less."""
    return centred_mean(*centred_mean(t, v, width), width)


def final_level(t, v, width=AVERAGE):
    """Level at the end of the record, from the smoothed signal."""
    return float(smoothed(t, v, width)[1][-1])


def supply_settling(t, supply, start, tolerance=SUPPLY_TOLERANCE, width=AVERAGE,
                    tail=SETTLED_TAIL):
    """Time from start until the smoothed supply last enters its band around the final level.

    Returns None when the supply has not held a quarter of that band over the last tail,
    because its final level is then not known.
    """
    times, mean = smoothed(t, supply, width)
    final = measure._positive(mean[-1], "final supply")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start:g} s lies outside the smoothed record")
    band = tolerance * final
    if np.any(np.abs(mean[times >= times[-1] - tail] - final) > band / 4):
        return None
    outside = np.flatnonzero((times >= start) & (np.abs(mean - final) > band))
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = final + np.copysign(band, mean[k] - final)
    entry = times[k] + (edge - mean[k]) / (mean[k + 1] - mean[k]) * (times[k + 1] - times[k])
    return float(entry - start)


def in_precharge(*delays, ramp=RAMP, hold=PRECHARGE):
    """1 when every delay, counted from the end of the ramp, ends before ref_fast falls.

    A delay of None (not seen in the run) gives 0.
    """
    if not delays:
        raise ValueError("no delay given")
    for delay in delays:
        if delay is not None and not np.isfinite(delay):
            raise ValueError(f"delay {delay!r} is not a time")
    return int(all(delay is not None and ramp + delay <= hold for delay in delays))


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
        start = start_time(table["time"], differential, spice.regulator_point(corner)["out"])
        if start is not None:
            log(f"band {band}: started at {start * 1e9:.3f} ns in a {tstop * 1e9:.0f} ns run")
            return start
        log(f"band {band}: no start shown within {tstop * 1e9:.0f} ns")
    return None


def run_powerup(corner, folder, log):
    """Settling of vdd_ring and start of the ring after the supply ramp, both counted from
    the ramp's end; None for what the run does not show."""
    folder = Path(folder) / "powerup"
    simulate(lambda step: powerup_deck(corner, POWERUP_STOP, step), folder, "powerup",
             POWERUP_STOP, log)
    table = measure.read_table(folder / "powerup.txt")
    for name in ("time", "v(xring.pos0)", "v(xring.neg0)", "v(vdd_ring)"):
        if name not in table:
            raise ValueError(f"no vector {name} in {folder / 'powerup.txt'}")
    time, ring_supply = table["time"], table["v(vdd_ring)"]
    final = final_level(time, ring_supply)
    supply = supply_settling(time, ring_supply, RAMP)
    differential = table["v(xring.pos0)"] - table["v(xring.neg0)"]
    start = start_time(time, differential, final)
    ring_delay = None if start is None else start - RAMP
    log(f"power-up: vdd_ring ends at {final:.4f} V, "
        + ("not settled" if supply is None else f"settled {supply * 1e9:.2f} ns") + " and ring "
        + ("not started" if ring_delay is None else f"started {ring_delay * 1e9:.2f} ns")
        + " after the ramp")
    return supply, ring_delay


def powerup_figures(supply, ring_delay):
    """Start-up figures of the power-up run; a delay not shown counts as the whole run."""
    unseen = POWERUP_STOP - RAMP
    figures = {}
    for name, delay in (("supply", supply), ("ring", ring_delay)):
        value = unseen if delay is None else delay
        figures[f"powerup_{name}_ns"] = value * 1e9
        figures[f"powerup_{name}_margin_ns"] = (PRECHARGE - RAMP - value) * 1e9
    figures["powerup_in_precharge"] = in_precharge(supply, ring_delay)
    return figures


def startup_bench(corner, log):
    starts = {band: run_band(corner, band, corner.folder, log) for band in BANDS}
    latest = worst(starts)
    figures = {"start_ns": (LONG if latest is None else latest) * 1e9,
               "started": int(latest is not None)}
    for band, start in starts.items():
        figures[f"start_band{band}_ns"] = (LONG if start is None else start) * 1e9

    before = spice.cpu_minutes()
    figures.update(powerup_figures(*run_powerup(corner, corner.folder, log)))
    log(f"power-up run: {spice.cpu_minutes() - before:.1f} CPU minutes")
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
