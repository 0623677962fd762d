import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, supply

DECK = spice.ROOT / "bench/receivers.sp"
CORNERS = ("ff_cold", "ff_hot_low", "tt")

# The fast-hot-low corner lies outside the limits' corners, so its header is built here.
FAST_HOT_LOW = {"process": "ff", "vdd": 0.665, "temp": 125,
                "params": {"res_scale": 1.0, "cap_scale": 1.0}}

# CRITERIA
RAIL_SHARE = 0.05           # an output must come within this share of vdd of each rail
DUTY_LIMIT = 0.03           # outbuf's duty cycle, 50% +/- 3%
RATIO_TOLERANCE = 0.25      # periods between divided edges, against N

# WINDOWS
SETTLE_RATIOS = 2           # divider fill after div_rst, in divided periods
COUNT_RATIOS = 4            # divided periods counted
INPUT_TOLERANCE = 0.03      # a held input against its tap's supply

RECEIVERS = {
    # name: (input, output, input edge before each output rise, before each output fall)
    "divider": ("ck_div", "raw", "rise", "rise"),
    "retime": ("ck_ret", "div_clk", "rise", "rise"),
    "outbuf": ("ck_out", "clk_out", "fall", "rise"),
}
CURRENTS = {"divider": "div", "retime": "ret", "outbuf": "out"}
CLOCKS = ("ring", "full")


# CORNERS

def fast_hot_low(folder):
    """The fast-hot-low corner, written as corner_standalone writes a corner of the limits."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entry = FAST_HOT_LOW
    header = folder / "header.spice"
    lines = ["* ff_hot_low",
             f".include {spice.kit_root() / 'asap7/models/ngspice' / spice.MODEL_FILES[entry['process']]}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    lines.append(f'.include "{spice.ROOT / "circuits/wireload.sp"}"')
    lines.append(f'.include "{spice.ROOT / "circuits/junction.sp"}"')
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "circuits" / f"{block}.sp").read_text() + "\n"
                               for block in spice.BLOCKS))
    return spice.Corner("ff_hot_low", entry["vdd"], entry["temp"], header, netlist, folder)


def corner(name, folder):
    if name == "ff_hot_low":
        return fast_hot_low(Path(folder) / name)
    return spice.corner_standalone(name, Path(folder) / name)


def deck_text(text, corner, vdd_ring):
    """The deck with its CORNER section, up to the next blank line, replaced by the corner's
    header, the netlist and vdd_ring."""
    deck = supply.corner_section(text, corner)
    netlist = f".include {corner.netlist}\n"
    return deck.replace(netlist, netlist + f".param vdd_ring={vdd_ring:.6g}\n", 1)


# MEASUREMENTS

def window_edges(t, v, level, edge, t0, t1):
    """Crossings of level on the given edge within [t0, t1); none at all fails."""
    edges = measure.crossings(t, v, level, edge)
    return edges[(edges >= t0) & (edges < t1)]


def rail_levels(t, v, vdd, t0, t1):
    """Lowest top and highest bottom that v reaches over the whole pulses in [t0, t1).

    A pulse runs between two crossings of vdd/2, so a partial pulse at either end is left out.
    """
    t, v = measure._signal(t, v)
    measure._window(t, t0, t1)
    half = vdd / 2
    rises = window_edges(t, v, half, "rise", t0, t1)
    falls = window_edges(t, v, half, "fall", t0, t1)
    marks = sorted([(time, "rise") for time in rises] + [(time, "fall") for time in falls])
    tops, bottoms = [], []
    for (start, kind), (stop, _) in zip(marks, marks[1:]):
        inside = (t > start) & (t < stop)
        if not np.any(inside):
            continue
        if kind == "rise":
            tops.append(float(np.max(v[inside])))
        else:
            bottoms.append(float(np.min(v[inside])))
    if not tops or not bottoms:
        raise ValueError(f"no whole high and low pulse in [{t0:.4g}, {t1:.4g})")
    return min(tops), max(bottoms)


def delays(inputs, outputs):
    """For each output edge, its time less the last input edge before it."""
    inputs = measure._edges(inputs, "inputs")
    outputs = measure._edges(outputs, "outputs")
    index = np.searchsorted(inputs, outputs, side="left") - 1
    if np.any(index < 0):
        raise ValueError("an output edge comes before every input edge")
    return outputs - inputs[index]


def mean_level(t, v, t0, t1):
    """Time average of v over [t0, t1], by the trapezoid rule on the simulator's own steps."""
    t, v = measure._signal(t, v)
    measure._window(t, t0, t1)
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def division(rises, period, ratio, t0, t1):
    """Divided edges counted in [t0, t1), and the largest departure of any interval between
    them from ratio periods, in periods."""
    rises = measure._edges(rises, "rises")
    counted = rises[(rises >= t0) & (rises < t1)]
    if counted.size < 2:
        raise ValueError(f"{counted.size} divided edges in the window, at least 2 are needed")
    error = float(np.max(np.abs(np.diff(counted) / period - ratio)))
    return int(counted.size), error


def duty_cycle(rises, falls):
    """Mean high time over the mean period, from each rise to the next fall."""
    rises = measure._edges(rises, "rises")
    falls = measure._edges(falls, "falls")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges, at least 2 are needed for a period")
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError("a rising edge has no falling edge after it")
        highs.append(later[0] - rise)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return float(np.mean(highs) / period)


# ONE RUN

def run_values(output):
    """The deck's echoed settings, every one present."""
    values = supply.read_values(output, "receivers")
    needed = ("vdd", "vdd_ring", "period", "first_edge", "reset_end", "clock_stop", "ratio")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError("the run gave no " + ", ".join(missing))
    return values


def figures(table, values):
    """Every figure of one run from its waveform table and echoed settings."""
    t = table["time"]
    vdd, period, ratio = values["vdd"], values["period"], int(round(values["ratio"]))
    supplies = {"ring": values["vdd_ring"], "full": vdd}

    def column(name):
        if name not in table:
            raise ValueError(f"the waveform table lacks {name}")
        return table[name]

    # COUNT WINDOW
    # It opens and closes on rising clock edges at the divider's pin, where no divided edge lies.
    windows = {}
    for clock in CLOCKS:
        rises = measure.crossings(t, column(f"v(ck_div_{clock})"), supplies[clock] / 2, "rise")
        rises = rises[rises > values["reset_end"]]
        first = SETTLE_RATIOS * ratio + 1
        last = first + COUNT_RATIOS * ratio
        if rises.size <= last:
            raise ValueError(f"{rises.size} clock edges after reset on the {clock} clock, "
                             f"{last + 1} needed")
        windows[clock] = (float(rises[first]), float(rises[last]))

    # HELD INPUTS
    hold_start = values["clock_stop"] + (t[-1] - values["clock_stop"]) / 2
    if not t[-1] - values["clock_stop"] > 4 * period:
        raise ValueError("the run holds its clock too briefly for a static current")

    result = {"vdd": vdd, "vdd_ring": values["vdd_ring"], "ratio": ratio}
    for receiver, (pin, out, before_rise, before_fall) in RECEIVERS.items():
        entry = {}
        states = {}
        for clock in CLOCKS:
            t0, t1 = windows[clock]
            clock_in = column(f"v({pin}_{clock})")
            clock_out = column(f"v({out}_{clock})")
            level = supplies[clock]
            held = mean_level(t, clock_in, hold_start, t[-1])
            if abs(held - level) > INPUT_TOLERANCE * level:
                raise ValueError(f"{receiver}'s input rests at {held:.4f} V on the {clock} clock, "
                                 f"not at {level:.4f} V")
            states[clock] = mean_level(t, clock_out, hold_start, t[-1]) > vdd / 2
            entry[f"static_{clock}_na"] = 1e9 * mean_level(
                t, column(f"i_{CURRENTS[receiver]}_{clock}"), hold_start, t[-1])

            inputs = {edge: window_edges(t, clock_in, level / 2, edge, t0 - period, t1)
                      for edge in ("rise", "fall")}
            out_rises = window_edges(t, clock_out, vdd / 2, "rise", t0, t1)
            out_falls = window_edges(t, clock_out, vdd / 2, "fall", t0, t1)
            entry[f"delay_rise_{clock}_ps"] = 1e12 * float(np.mean(delays(inputs[before_rise], out_rises)))
            entry[f"delay_fall_{clock}_ps"] = 1e12 * float(np.mean(delays(inputs[before_fall], out_falls)))
            top, bottom = rail_levels(t, clock_out, vdd, t0, t1)
            entry[f"top_{clock}_v"] = top
            entry[f"bottom_{clock}_v"] = bottom
            if receiver == "divider":
                count, error = division(measure.crossings(t, clock_out, vdd / 2, "rise"),
                                        period, ratio, t0, t1)
                entry[f"edges_{clock}"] = count
                entry[f"ratio_error_{clock}"] = error
            if receiver == "outbuf":
                entry[f"duty_{clock}"] = duty_cycle(out_rises, out_falls)
        if states["ring"] != states["full"]:
            raise ValueError(f"{receiver} rests in different states on the two clocks, so its "
                             "static currents can't be compared")
        entry["static_extra_na"] = entry["static_ring_na"] - entry["static_full_na"]
        for edge in ("rise", "fall"):
            entry[f"delay_{edge}_shift_ps"] = (entry[f"delay_{edge}_ring_ps"]
                                               - entry[f"delay_{edge}_full_ps"])
        result[receiver] = entry
    return result


def checks(result):
    """(name, value, criterion, margin) for every judged figure; margin < 0 is a miss."""
    vdd = result["vdd"]
    rows = []
    for receiver in RECEIVERS:
        entry = result[receiver]
        top, bottom = entry["top_ring_v"], entry["bottom_ring_v"]
        rows.append((f"{receiver}.top_ring_v", top, f">= {(1 - RAIL_SHARE) * vdd:.4f}",
                     top - (1 - RAIL_SHARE) * vdd))
        rows.append((f"{receiver}.bottom_ring_v", bottom, f"<= {RAIL_SHARE * vdd:.4f}",
                     RAIL_SHARE * vdd - bottom))
    entry = result["divider"]
    rows.append(("divider.edges_ring", entry["edges_ring"], f"== {COUNT_RATIOS}",
                 0.0 if entry["edges_ring"] == COUNT_RATIOS else -1.0))
    rows.append(("divider.ratio_error_ring", entry["ratio_error_ring"], f"<= {RATIO_TOLERANCE}",
                 RATIO_TOLERANCE - entry["ratio_error_ring"]))
    duty = result["outbuf"]["duty_ring"]
    rows.append(("outbuf.duty_ring", duty, f"within 0.5 +/- {DUTY_LIMIT}",
                 DUTY_LIMIT - abs(duty - 0.5)))
    return rows


def reported(result):
    """Figures printed beside the checks, with no criterion."""
    names = []
    for receiver in RECEIVERS:
        names += [f"{receiver}.static_{clock}_na" for clock in CLOCKS] + [f"{receiver}.static_extra_na"]
        names += [f"{receiver}.delay_{edge}_{clock}_ps" for edge in ("rise", "fall")
                  for clock in CLOCKS]
        names += [f"{receiver}.delay_{edge}_shift_ps" for edge in ("rise", "fall")]
        names += [f"{receiver}.top_full_v", f"{receiver}.bottom_full_v"]
    names += ["divider.edges_full", "divider.ratio_error_full", "outbuf.duty_full"]
    rows = []
    for name in names:
        receiver, figure = name.split(".")
        rows.append((name, result[receiver][figure]))
    return rows


def run_corner(name, folder):
    point = corner(name, folder)
    vdd_ring = spice.regulator_point(point)["out"]
    text = deck_text(DECK.read_text(), point, vdd_ring)
    output = supply.run_deck(text, point.folder, "receivers", "receivers_end")
    values = run_values(output)
    if abs(values["vdd_ring"] - vdd_ring) > 1e-5 or abs(values["vdd"] - point.vdd) > 1e-6:
        raise ValueError(f"the run used vdd {values['vdd']} V and vdd_ring {values['vdd_ring']} V, "
                         f"not {point.vdd} V and {vdd_ring:.5f} V")
    table = measure.read_table(point.folder / "receivers.txt")
    result = figures(table, values)
    result["temp"] = point.temp
    return result


# REPORT

def print_corner(name, result):
    print(f"# {name}: vdd {result['vdd']:.4f} V, vdd_ring {result['vdd_ring']:.4f} V, "
          f"{result['temp']:g} C, N = {result['ratio']} at 3.6 GHz (schematic)")
    misses = 0
    for figure, value, criterion, margin in checks(result):
        verdict = "met" if margin >= 0 else "MISSED"
        misses += margin < 0
        print(f"{name}.{figure} = {value:.6g} ({criterion}, margin {margin:+.4g}, {verdict})")
    for figure, value in reported(result):
        print(f"{name}.{figure} = {value:.6g} (no criterion)")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.receivers")
    parser.add_argument("--folder", default="build/receivers", help="run folder")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run only this corner (repeatable)")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    names = args.corner or list(CORNERS)

    try:
        results = spice.map_jobs(lambda name: run_corner(name, folder), names,
                                 spice.spare_cores(2))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"receivers bench failed: {error}", file=sys.stderr)
        return 1

    misses = sum(print_corner(name, result) for name, result in zip(names, results))
    minutes = spice.cpu_minutes()
    print(f"cpu_minutes = {minutes:.3g}")
    record = {"source": "schematic", "cpu_minutes": minutes, "corners": dict(zip(names, results))}
    (folder / "receivers.json").write_text(json.dumps(record, indent=2) + "\n")
    if misses:
        print(f"receivers: {misses} criteria missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
