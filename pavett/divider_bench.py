import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, ring, spice

# BENCH SETTINGS
FAST = (0, 0)               # band, fine: highest ring frequency
SLOW = (63, 63)             # lowest ring frequency
HOLD = 5e-9                 # count read two reference cycles after cnt_en falls
EARLY_READ = 0.5e-9         # first read of the held count
GAP = 0.25e-9               # div_rst fall or code settling to cnt_en rise
BEFORE = 0.1e-9             # count read ahead of each window
SELECT = 0.2e-9             # div_rst rise to the n_sel change
GUARD = 30e-12              # a gate instant this close to a ph0 edge may or may not clip a pulse
MIN_RESET_CYCLES = 5
LEVEL = 0.6                 # a count bit must sit within 20% of vdd from a rail
STEPS = (2e-12, 1.5e-12, 1e-12)   # largest time step, and the reruns after a numerical abort
BITS = 9                    # pair count cnt0 to cnt8
RING_BIT = "v(cnt_ring)"    # count stage 0, single ring cycles
GATE_ENABLE = "v(xdivider.enb)"     # enable and clock at the gate's NOR
GATE_CLOCK = "v(xdivider.ckb)"

# A 1 GOhm shunt on every node draws 0.7 nA, as much as the leakage of the count chain's
# floating nodes at ss_hot, and cut a stopped count's hold there from about 40 ns to 15 ns.
# The shunt here is 1 TOhm, which still keeps the matrix regular.
OPTIONS = ".option method=trap rshunt=1e12"


@dataclass
class Segment:
    codes: tuple            # band, fine
    n: int
    reset: float = None     # div_rst high from the segment start, seconds
    settle: float = None    # or a code change with the divider running, then this wait
    window: float = None    # cnt_en high, seconds
    span: float = None      # or no count window, and the ratio alone over this time


# The fast end, where the feedback stacks are short of time, gets the ratio at N = 9 and
# the count and ratio at N = 6. The ring then steps to the slow end with the divider
# running, as in a band search, which spares the 8 ns that a reset takes at 0.71 GHz
# (band 63, fine 63 at ss_hot). The slow window's count is the difference of the held
# counts, as the logic reads it.
PLAN = [
    Segment(FAST, 9, reset=2.5e-9, span=5.0e-9),
    Segment(FAST, 6, reset=2.0e-9, window=4e-9),
    Segment(SLOW, 6, settle=2.5e-9, window=8e-9),
]


@dataclass
class Timing:
    codes: tuple
    n: int
    start: float
    reset: bool
    release: float          # div_rst fall, or the end of the code settling
    enable_start: float     # None without a count window
    enable_stop: float
    read: float             # count read and end of the segment


def timeline(plan):
    """Edge times of each segment, one after the other from t = 0."""
    timings, start = [], 0.0
    for k, segment in enumerate(plan):
        reset = segment.reset is not None
        if not reset and (k == 0 or segment.n != plan[k - 1].n):
            raise ValueError(f"segment {k} changes N or starts the run without a reset")
        release = start + (segment.reset if reset else segment.settle)
        if segment.window is None:
            timing = Timing(segment.codes, segment.n, start, reset, release, None, None,
                            release + segment.span)
        else:
            on = release + GAP
            off = on + segment.window
            timing = Timing(segment.codes, segment.n, start, reset, release, on, off, off + HOLD)
        timings.append(timing)
        start = timing.read + 0.1e-9
    return timings, start


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{t:.5e} {level * vdd:.4f}" for t, level in points) + ")"


def control_waves(timings, edge=ring.T_EDGE):
    """Levels (0 or 1) against time of div_rst, cnt_en, n_sel and the code pins."""
    def step(points, when, level):
        if points[-1][1] != level:
            points += [(when, points[-1][1]), (when + edge, level)]

    first = timings[0]
    levels = {"n_sel0": (first.n - 6) & 1, "n_sel1": (first.n - 6) >> 1 & 1}
    levels.update(zip(ring.BANDS + ring.FINES, ring.code_bits(*first.codes)))
    waves = {name: [(0.0, level)] for name, level in levels.items()}
    waves.update({"div_rst": [(0.0, 1)], "cnt_en": [(0.0, 0)]})
    for timing in timings:
        if timing.reset:
            step(waves["div_rst"], timing.start, 1)
            for bit, name in enumerate(("n_sel0", "n_sel1")):
                step(waves[name], timing.start + SELECT, (timing.n - 6) >> bit & 1)
            step(waves["div_rst"], timing.release, 0)
        for name, level in zip(ring.BANDS + ring.FINES, ring.code_bits(*timing.codes)):
            step(waves[name], timing.start, level)
        if timing.enable_start is not None:
            step(waves["cnt_en"], timing.enable_start, 1)
            step(waves["cnt_en"], timing.enable_stop, 0)
    return waves


def deck(corner, plan, step=STEPS[0]):
    timings, tstop = timeline(plan)
    vdd = corner.vdd
    counts = " ".join(["cnt_ring"] + [f"cnt{k}" for k in range(BITS)])
    lines = ["Pavett divider on the ring at its fastest and slowest codes",
             f".include {corner.header}", f".include {corner.netlist}"]
    lines += ring.supplies(corner)
    for name, points in control_waves(timings).items():
        source = f"{vdd * points[0][1]}" if len(points) == 1 else pwl(points, vdd)
        lines += [f"V{name} src_{name} 0 {source}", f"R{name} src_{name} {name} {ring.R_SOURCE}"]
    lines += [
        ring.ring_instance(),
        "* LOOP NEIGHBOURS",
        "Xinjgen low low inj_pulse vdd_ring 0 injgen",
        f"Xdivider ph0 n_sel0 n_sel1 div_rst cnt_en div_raw {counts} vdd 0 divider",
        "Xretime div_raw ph0 div_clk vdd 0 retime",
        "Xoutbuf ph2 clk_out vdd 0 outbuf",
        f"Cout clk_out 0 {ring.C_OUT}"]
    lines += [f"Cw_{node} {node} 0 {{cwire}}"
              for node in ring.PHASES + ["inj_pulse", "div_raw", "div_clk", "clk_out"]]
    probes = (["v(ph0)", "v(div_raw)", "v(div_rst)", "v(cnt_en)", RING_BIT, GATE_ENABLE, GATE_CLOCK]
              + [f"v(cnt{k})" for k in range(BITS)])
    # From set voltages (uic): the divider's dynamic nodes gave no operating point. The
    # counts are judged against the ring edges of this same run, so the regulator's
    # start-up jump in its first 4 ns moves no figure.
    lines += [ring.initial_conditions(corner), OPTIONS, f".tran {step} {tstop} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata divider.txt " + " ".join(probes), spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n", timings, tstop


# MEASUREMENTS

def expected_cycles(rises, falls, start, stop, guard=GUARD):
    """Fewest and most ring cycles that a count window from start to stop may count.

    The gated clock is high while the clock and the enable are both high, and every
    high interval of the clock that overlaps the window is one pulse. A window edge
    within guard of the clock edge that ends or starts such an overlap leaves a runt
    pulse, which may count or not.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not stop > start:
        raise ValueError(f"count window from {start} to {stop} is empty")
    if rises.size == 0 or falls.size == 0:
        raise ValueError("no clock edges")
    if rises[0] > start or falls[-1] < stop:
        raise ValueError("the clock edges do not cover the count window")
    certain = possible = 0
    for rise in rises[rises < stop + guard]:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the clock rise at {rise:.4e} s has no fall")
        fall = later[0]
        if fall <= start - guard:
            continue
        possible += 1
        if fall >= start + guard and rise <= stop - guard:
            certain += 1
    return certain, possible


def level(t, wave, when, vdd, name):
    """Logic level of a node at one time; a node away from both rails is an error."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"read time {when:.4e} s lies outside the run")
    value = float(np.interp(when, t, wave))
    if abs(value - vdd / 2) < LEVEL * vdd / 2:
        raise ValueError(f"{name} reads {value:.3f} V at {when:.4e} s, between the rails")
    return int(value > vdd / 2)


def read_count(t, bits, when, vdd):
    """Pair count from the count bits at one time."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} count bits, {BITS} expected")
    return sum(level(t, wave, when, vdd, f"cnt{k}") << k for k, wave in enumerate(bits))


def read_cycles(t, bits, ring_bit, when, vdd):
    """Ring cycles held by the count chain, modulo 1024: {cnt8..cnt0, cnt_ring}."""
    return 2 * read_count(t, bits, when, vdd) + level(t, ring_bit, when, vdd, "cnt_ring")


def clock_lag(later, earlier, longest):
    """Median of each later edge less the last earlier edge ahead of it, within longest."""
    earlier = np.asarray(earlier, dtype=float)
    lags = []
    for edge in np.asarray(later, dtype=float):
        before = earlier[earlier < edge]
        if before.size and edge - before[-1] < longest:
            lags.append(edge - before[-1])
    if not lags:
        raise ValueError("no edge follows its cause within the time allowed")
    return float(np.median(lags))


def gate_instants(table, vdd, clock="v(ph0)", after=0.0):
    """Times on the clock's own scale at which the count gate opens and closes after a time.

    gck is the clock and the enable through one NOR, so a window that opens as the clock
    falls, or closes as it rises, clips a pulse. The enable's crossings at the NOR less the
    clock's own delay to the NOR give those times, which lag cnt_en by the gate path.
    """
    t = table["time"]
    half = vdd / 2
    wave, inner = column(table, clock), column(table, GATE_CLOCK)
    enable = column(table, GATE_ENABLE)
    rises, falls = (measure.crossings(t, wave, half, edge) for edge in ("rise", "fall"))
    period = measure.period_stats(rises)[0]
    to_fall = clock_lag(measure.crossings(t, inner, half, "rise"), falls, period / 2)
    to_rise = clock_lag(measure.crossings(t, inner, half, "fall"), rises, period / 2)
    falls_in, rises_in = (measure.crossings(t, enable, half, edge) for edge in ("fall", "rise"))
    return falls_in[falls_in > after] - to_fall, rises_in[rises_in > after] - to_rise, to_fall, to_rise


def ratios(clock_rises, divided_rises, start, stop):
    """Ring cycles in each whole div_raw period that lies between start and stop."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    edges = np.asarray(divided_rises, dtype=float)
    edges = edges[(edges > start) & (edges < stop)]
    return [int(np.count_nonzero((clock_rises > a) & (clock_rises <= b)))
            for a, b in zip(edges[:-1], edges[1:])]


def cycles_between(rises, start, stop):
    rises = np.asarray(rises, dtype=float)
    return int(np.count_nonzero((rises > start) & (rises <= stop)))


def column(table, name):
    if name not in table:
        raise ValueError(f"no vector {name} in the waveform table")
    return table[name]


def ring_bit_misses(t, ring_bit, rises, falls, opened, closed, held, vdd):
    """ph0 rises inside a window at which cnt_ring is not the parity of the cycles so far.

    Count stage 0 toggles after each gck fall, so at the next ph0 rise, half a period on,
    cnt_ring has settled and gck has not risen again. A window whose opening may or may
    not clip a pulse has no known parity and gives no miss.
    """
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises > opened) & (rises < closed)]
    if inside.size < 2:
        return 0
    half = float(np.median(np.diff(inside))) / 2
    misses = 0
    for rise in inside[inside - half > opened]:
        low, high = expected_cycles(rises, falls, opened, rise - half)
        if low != high:
            return 0
        try:
            misses += level(t, ring_bit, rise, vdd, "cnt_ring") != (held + low) % 2
        except ValueError:
            misses += 1
    return misses


def check_window(t, bits, ring_bit, rises, falls, on, off, read, reset, vdd, gate=None):
    """Cycles counted and their expected range; None counted where a read is garbled.

    on and off are the cnt_en edges, which time the reads, and gate the instants at which
    the gate acts (the cnt_en edges when it is None).
    """
    low, high = expected_cycles(rises, falls, *(gate or (on, off)))
    try:
        before = read_cycles(t, bits, ring_bit, on - BEFORE, vdd)
        early = read_cycles(t, bits, ring_bit, off + EARLY_READ, vdd)
        late = read_cycles(t, bits, ring_bit, read, vdd)
    except ValueError as error:
        return None, (low, high), str(error)
    counted = (late - before) % (2 << BITS)
    problems = []
    misses = ring_bit_misses(t, ring_bit, rises, falls, *(gate or (on, off)), before, vdd)
    if misses:
        problems.append(f"cnt_ring wrong at {misses} ring edges inside the window")
    if reset and before != 0:
        problems.append(f"{before} cycles left after the reset")
    if early != late:
        problems.append(f"the count moved from {early} to {late} cycles while held")
    if not low <= counted <= high:
        problems.append(f"{counted} cycles counted")
    return counted, (low, high), ", ".join(problems)


def analyse(table, timings, vdd, log=lambda text: None):
    """Count and ratio errors of the run, and the ring frequency of each code setting."""
    t = column(table, "time")
    half_level = vdd / 2
    clock = column(table, "v(ph0)")
    rises = measure.crossings(t, clock, half_level, "rise")
    falls = measure.crossings(t, clock, half_level, "fall")
    divided = measure.crossings(t, column(table, "v(div_raw)"), half_level, "rise")
    enable = column(table, "v(cnt_en)")
    ons = measure.crossings(t, enable, half_level, "rise")
    offs = measure.crossings(t, enable, half_level, "fall")
    releases = measure.crossings(t, column(table, "v(div_rst)"), half_level, "fall")
    ring_bit = column(table, RING_BIT)
    bits = [column(table, f"v(cnt{k})") for k in range(BITS)]
    windows = sum(timing.enable_start is not None for timing in timings)
    resets = sum(timing.reset for timing in timings)
    if len(ons) != windows or len(offs) != windows:
        raise ValueError(f"{len(ons)} cnt_en rises and {len(offs)} falls, {windows} windows planned")
    if len(releases) != resets:
        raise ValueError(f"{len(releases)} div_rst releases, {resets} planned")
    # the enable rises from its initial condition as the run starts
    opens, closes, _, _ = gate_instants(table, vdd, after=ons[0] if len(ons) else 0.0)
    if len(opens) != windows or len(closes) != windows:
        raise ValueError(f"the gate opens {len(opens)} and closes {len(closes)} times, "
                         f"{windows} windows planned")
    gates = iter(zip(opens, closes))

    count_errors = ratio_errors = 0
    results = []
    edges, released = iter(zip(ons, offs)), iter(releases)
    for k, timing in enumerate(timings):
        if timing.reset:
            start = next(released)
            reset_cycles = cycles_between(rises, timing.start, start)
            if reset_cycles < MIN_RESET_CYCLES:
                raise ValueError(f"segment {k}: {reset_cycles} ring cycles under div_rst, "
                                 f"{MIN_RESET_CYCLES} needed")
            first = start
        else:
            # The divider runs on through a code change, so its periods are taken from the
            # last divided edge ahead of the change and the one across it is checked too.
            start = timing.release
            earlier = divided[divided <= timing.start]
            first = earlier[-1] - 1e-12 if earlier.size else timing.start
        periods = ratios(rises, divided, first, timing.read)
        if not periods:
            raise ValueError(f"segment {k}: no whole div_raw period")
        ratio_errors += sum(cycles != timing.n for cycles in periods)
        steady = rises[(rises > start) & (rises < timing.read)]
        result = {"codes": timing.codes, "n": timing.n, "periods": periods,
                  "frequency": 1 / measure.period_stats(steady)[0]}
        text = (f"segment {k}: band {timing.codes[0]}, fine {timing.codes[1]}, "
                f"{result['frequency'] / 1e9:.4f} GHz, N = {timing.n}, "
                f"ring cycles per div_raw period {periods}")

        if timing.enable_start is not None:
            on, off = next(edges)
            counted, (low, high), problem = check_window(t, bits, ring_bit, rises, falls, on, off,
                                                         timing.read, timing.reset, vdd,
                                                         next(gates))
            count_errors += bool(problem)
            result.update(cycles=counted, expected=(low, high))
            text += (f", {counted} cycles counted, {low}" + (f" to {high}" if high != low else "")
                     + " expected" + (f", COUNT WRONG: {problem}" if problem else ""))
        results.append(result)
        log(text)

    return {"count_errors": count_errors, "ratio_errors": ratio_errors, "windows": windows,
            "segments": results}


# LONG COUNT
# The divider alone counts on a 3.2 GHz clock through lock-detector windows (32 reference
# cycles high, 2 low) from one reset, and the held count is read twice in every gap. The
# upper count stages' clocks then rest for up to 80 ns, longer than a floating node holds
# at ss_hot. The clock is a pulse source through 200 Ohm into an inverter of the ring tap's
# size (8 fins). The case takes about 13 CPU-minutes at ss_hot, so it runs on its own with
# --long-count and is not part of the signoff bench. With --corner the netlists are the
# schematics of circuits/.
LONG_PERIOD = 312.5e-12
LONG_RESET = 3e-9
LONG_WINDOW = 80e-9
LONG_GAP = 5e-9
LONG_WINDOWS = 3
LONG_N = 8


def long_timeline():
    """cnt_en rise and fall of each window, and the end of the run."""
    # cnt_en edges on the clock falls, so that the gate acts 60 to 120 ps later, away from
    # the falls that can clip an opening and the rises that can clip a closing
    offset = 0.5 * LONG_PERIOD
    first = (np.ceil(LONG_RESET / LONG_PERIOD) + 1) * LONG_PERIOD + offset
    cycles_on = round(LONG_WINDOW / LONG_PERIOD)
    cycles_off = round(LONG_GAP / LONG_PERIOD)
    windows = [(first + k * (cycles_on + cycles_off) * LONG_PERIOD,
                first + (k * (cycles_on + cycles_off) + cycles_on) * LONG_PERIOD)
               for k in range(LONG_WINDOWS)]
    windows = [(float(on), float(off)) for on, off in windows]
    return windows, windows[-1][1] + cycles_off * LONG_PERIOD


def long_deck(corner, step=STEPS[0]):
    windows, tstop = long_timeline()
    vdd = corner.vdd
    edge = ring.T_EDGE
    counts = " ".join(["cnt_ring"] + [f"cnt{k}" for k in range(BITS)])
    enable = [(0.0, 0)]
    for on, off in windows:
        enable += [(on, 0), (on + edge, 1), (off, 1), (off + edge, 0)]
    levels = {"n_sel0": (LONG_N - 6) & 1, "n_sel1": (LONG_N - 6) >> 1 & 1}
    lines = ["Pavett divider counting through back-to-back count windows",
             f".include {corner.header}", f".include {corner.netlist}",
             f"Vsupply vdd 0 {vdd}",
             f"Vclock clock_src 0 PULSE(0 {vdd} 0 {edge} {edge} {LONG_PERIOD / 2 - edge} {LONG_PERIOD})",
             "Rclock clock_src clock_in 200",
             "Nclock_n clk clock_in 0 0 nmos_rvt l=20n nfin=8",
             "Nclock_p clk clock_in vdd vdd pmos_rvt l=20n nfin=8",
             f"Vdiv_rst src_div_rst 0 {pwl([(0.0, 1), (LONG_RESET, 1), (LONG_RESET + edge, 0)], vdd)}",
             f"Vcnt_en src_cnt_en 0 {pwl(enable, vdd)}"]
    lines += [f"V{name} src_{name} 0 {vdd * level}" for name, level in levels.items()]
    lines += [f"R{name} src_{name} {name} {ring.R_SOURCE}"
              for name in ("div_rst", "cnt_en", "n_sel0", "n_sel1")]
    lines += [f"Xdivider clk n_sel0 n_sel1 div_rst cnt_en div_raw {counts} vdd 0 divider",
              "Nload_n div_load div_raw 0 0 nmos_rvt l=20n nfin=2",
              "Nload_p div_load div_raw vdd vdd pmos_rvt l=20n nfin=2"]
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in ("clock_in", "clk", "div_raw", "div_load")]
    probes = (["v(clk)", "v(div_rst)", "v(cnt_en)", RING_BIT, GATE_ENABLE, GATE_CLOCK]
              + [f"v(cnt{k})" for k in range(BITS)])
    lines += [OPTIONS, f".tran {step} {tstop} uic",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata long_count.txt " + " ".join(probes), spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, tstop


def check_long_count(table, vdd, windows=LONG_WINDOWS, log=lambda text: None):
    """Held counts against the ring cycles of every window so far; one error a wrong read."""
    t = column(table, "time")
    clock = column(table, "v(clk)")
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    enable = column(table, "v(cnt_en)")
    ons = measure.crossings(t, enable, vdd / 2, "rise")
    offs = measure.crossings(t, enable, vdd / 2, "fall")
    ring_bit = column(table, RING_BIT)
    bits = [column(table, f"v(cnt{k})") for k in range(BITS)]
    if len(ons) != windows or len(offs) != windows:
        raise ValueError(f"{len(ons)} cnt_en rises and {len(offs)} falls, {windows} windows planned")
    opens, closes, _, _ = gate_instants(table, vdd, "v(clk)", ons[0] if len(ons) else 0.0)
    if len(opens) != windows or len(closes) != windows:
        raise ValueError(f"the gate opens {len(opens)} and closes {len(closes)} times, "
                         f"{windows} windows planned")

    errors = reads = 0
    low = high = 0
    try:
        first = read_cycles(t, bits, ring_bit, ons[0] - BEFORE, vdd)
    except ValueError as error:
        first = str(error)
    if first != 0:
        errors += 1
        log(f"long count: after the reset, {first} cycles held")
    ends = list(ons[1:] - BEFORE) + [t[-1] - BEFORE]
    for k, (off, opened, closed, end) in enumerate(zip(offs, opens, closes, ends)):
        certain, possible = expected_cycles(rises, falls, opened, closed)
        low, high = low + certain, high + possible
        for when in (off + EARLY_READ, end):
            reads += 1
            try:
                held = read_cycles(t, bits, ring_bit, when, vdd)
            except ValueError as error:
                errors += 1
                log(f"long count: window {k}, {error}")
                continue
            wrong = (held - low) % (2 << BITS) > high - low
            errors += wrong
            log(f"long count: window {k}, {held} cycles held at {when * 1e9:.2f} ns, "
                f"{low}" + (f" to {high}" if high != low else "") + " expected"
                + (", COUNT WRONG" if wrong else ""))
    return {"long_count_errors": errors, "long_count_reads": reads, "long_count_cycles": high}


def long_count_bench(corner, log):
    folder = Path(corner.folder) / "divider"
    tstop = long_timeline()[1]
    simulate(lambda step: long_deck(corner, step)[0], folder, "long_count", tstop, log)
    return check_long_count(measure.read_table(folder / "long_count.txt"), corner.vdd, log=log)


# BENCH
# Every figure comes from the netlists that signoff hands over, which are the schematics
# in this configuration, and the counts are exact checks, not estimates.

def simulate(make_deck, folder, name, tstop, log=lambda text: None):
    """Run a deck, and rerun it at the next smaller step after a numerical abort.

    At ff_cold the code pins' gates can stall Newton at a 2 ps step, at a point that moves
    with the step history, and a smaller step gets past it.
    """
    for attempt, step in enumerate(STEPS):
        try:
            return spice.run(make_deck(step), folder, name, tstop)
        except spice.SimulationError:
            record = Path(folder) / f"{name}.log"
            text = record.read_text(errors="replace") if record.is_file() else ""
            if attempt == len(STEPS) - 1 or "timestep too small" not in text.lower():
                raise
            record.rename(record.with_name(f"{name}_abort{attempt}.log"))
            log(f"{name}: timestep too small at a {step:g} s step, rerun at {STEPS[attempt + 1]:g} s")


def divider_bench(corner, log):
    timings, tstop = timeline(PLAN)
    folder = Path(corner.folder) / "divider"
    simulate(lambda step: deck(corner, PLAN, step)[0], folder, "divider", tstop, log)
    result = analyse(measure.read_table(folder / "divider.txt"), timings, corner.vdd, log)
    figures = {name: result[name] for name in ("count_errors", "ratio_errors", "windows")}
    for label, codes in (("fast", FAST), ("slow", SLOW)):
        frequencies = [s["frequency"] for s in result["segments"] if s["codes"] == codes]
        figures[f"ring_{label}_ghz"] = float(np.mean(frequencies)) / 1e9
    for k, segment in enumerate(result["segments"]):
        if "cycles" in segment:
            figures[f"window{k}_cycles"] = -1 if segment["cycles"] is None else segment["cycles"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.divider_bench")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/divider_bench", help="run folder outside signoff")
    parser.add_argument("--long-count", action="store_true",
                        help="run only the long count (about 13 CPU-minutes at ss_hot)")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        figures = (long_count_bench if args.long_count else divider_bench)(corner, log)
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
