import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array of times")
    if edges.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _signal(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and {name} must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t or {name} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _window(t, t0, t1):
    if not t1 > t0:
        raise ValueError(f"empty window [{t0}, {t1})")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}) lies outside the data [{t[0]}, {t[-1]}]")


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value}")
    return value


# WAVEFORM FILES

def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns the columns by vector name, in file order, with the time first.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = text.splitlines()
    if not lines or not text.strip():
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: the first line holds no vector names")
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: the first line holds numbers, not vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: field that is not a number ({error})") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: field that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        step = int(np.argmax(np.diff(data[:, 0]) < 0))
        raise ValueError(f"{path}: {names[0]} goes back after data row {step + 1}")

    # ngspice repeats a time point while event-driven models settle: keep the last row
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES

def crossings(t, v, level, edge):
    """Times at which v crosses level on a rising or falling edge, by linear interpolation.

    A sample exactly at level counts as above it. Raises when there is no such crossing.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _signal(t, v)
    level = float(level)
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level} in the waveform")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_edges(ref_edges, div_edges, window):
    """Pair each reference edge with the nearest divided edge within +/- window.

    Returns (ref, div) tuples, with div None where no divided edge lies in the window.
    On a tie the earlier divided edge is taken.
    """
    ref_edges = _edges(ref_edges, "ref_edges")
    div_edges = _edges(div_edges, "div_edges")
    window = _positive(window, "window")
    pairs = []
    for ref in ref_edges:
        index = int(np.searchsorted(div_edges, ref))
        candidates = [j for j in (index - 1, index) if 0 <= j < div_edges.size]
        best = min(candidates, key=lambda j: (abs(div_edges[j] - ref), div_edges[j]))
        div = float(div_edges[best]) if abs(div_edges[best] - ref) <= window else None
        pairs.append((float(ref), div))
    return pairs


def phase_errors(ref_edges, div_edges, window):
    """Phase error at each reference edge, divided edge minus reference edge, in seconds.

    The error is positive when the divided edge is late and negative when it is early.
    It is NaN where no divided edge lies within +/- window of the reference edge.
    """
    pairs = pair_edges(ref_edges, div_edges, window)
    return np.array([np.nan if div is None else div - ref for ref, div in pairs])


# LOCK

def held_flags(ref_edges, div_edges, ring_edges, n, limit):
    """Held flag for each reference cycle k, between reference edges k and k+1.

    A cycle is held when exactly n ring edges lie in (div_k, div_k+1], the divided edges
    paired with reference edges k and k+1, and the phase error at edge k+1 is under limit.
    Divided edges are paired within half the shortest reference period.
    """
    ref_edges = _edges(ref_edges, "ref_edges")
    ring_edges = _edges(ring_edges, "ring_edges")
    if ref_edges.size < 2:
        raise ValueError("held_flags needs at least 2 reference edges")
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise ValueError(f"n must be a positive whole number, got {n}")
    limit = _positive(limit, "limit")

    window = 0.5 * float(np.min(np.diff(ref_edges)))
    pairs = pair_edges(ref_edges, div_edges, window)
    flags = np.zeros(ref_edges.size - 1, dtype=bool)
    for k in range(flags.size):
        (_, start), (ref, stop) = pairs[k], pairs[k + 1]
        if start is None or stop is None:
            continue
        count = np.searchsorted(ring_edges, stop, "right") - np.searchsorted(ring_edges, start, "right")
        flags[k] = count == n and abs(stop - ref) < limit
    return flags


def held_at_end(flags):
    """Number of consecutive True flags at the end."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0:
        raise ValueError("flags must be a non-empty 1-D array")
    if flags.dtype != bool:
        raise ValueError(f"flags must be boolean, got {flags.dtype}")
    false = np.flatnonzero(~flags)
    return int(flags.size if false.size == 0 else flags.size - 1 - false[-1])


def static_phase_error(errors, last):
    """Signed mean of the last `last` phase errors. NaN before that window is ignored."""
    errors = np.asarray(errors, dtype=float)
    if isinstance(last, bool) or int(last) != last or last < 1:
        raise ValueError(f"last must be a positive whole number, got {last}")
    if errors.ndim != 1 or errors.size < last:
        raise ValueError(f"{errors.size} phase errors, the last {last} are needed")
    tail = errors[errors.size - int(last):]
    if np.any(np.isnan(tail)):
        raise ValueError(f"an unpaired edge (NaN) lies in the last {last} phase errors")
    return float(np.mean(tail))


def period_stats(edges):
    """Mean and peak-to-peak of the intervals between consecutive edges."""
    edges = _edges(edges, "edges")
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges, at least 3 are needed for two periods")
    periods = np.diff(edges)
    return float(np.mean(periods)), float(np.max(periods) - np.min(periods))


def mean_period(rises, falls):
    """Mean period from the first and last of each edge set, rising and falling averaged.

    Each set needs two edges, so a window of just over two periods is enough.
    """
    periods = []
    for name, edges in (("rises", rises), ("falls", falls)):
        edges = _edges(edges, name)
        if edges.size < 2:
            raise ValueError(f"{name}: {edges.size} edge, at least 2 are needed for a period")
        periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    return float(np.mean(periods))


# SPECTRUM

def spur_dbc(t, v, t0, t1, f_carrier, f_offset):
    """Larger of the two sidebands at f_carrier +/- f_offset, in dBc.

    v is resampled uniformly over [t0, t1) at the median time step of the data there,
    its mean removed, and transformed with a rectangular window. The window must hold a
    whole number of periods of both frequencies so that every tone falls on a bin.
    The carrier and each sideband are the largest bin within one bin of their frequency.
    """
    t, v = _signal(t, v)
    _window(t, t0, t1)
    f_carrier = _positive(f_carrier, "f_carrier")
    f_offset = _positive(f_offset, "f_offset")
    span = t1 - t0
    if span < 2.0 / f_offset:
        raise ValueError(f"window of {span:.4g} s is shorter than 2/f_offset = {2.0 / f_offset:.4g} s")
    for name, frequency in (("f_carrier", f_carrier), ("f_offset", f_offset)):
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-3:
            raise ValueError(f"window holds {cycles:.4f} periods of {name}, not a whole number")

    inside = (t >= t0) & (t <= t1)
    step = float(np.median(np.diff(t[inside]))) if np.count_nonzero(inside) > 1 else span
    count = max(int(math.ceil(span / step)), 2)
    uniform = t0 + np.arange(count) * (span / count)
    samples = np.interp(uniform, t, v)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))

    carrier = int(round(f_carrier * span))
    offset = int(round(f_offset * span))
    if carrier - offset < 2 or carrier + offset + 1 >= spectrum.size:
        raise ValueError(f"carrier {f_carrier:.4g} Hz and its sidebands fall outside the FFT range "
                         f"(bin spacing {1 / span:.4g} Hz, {spectrum.size} bins)")

    def peak(centre):
        return float(np.max(spectrum[centre - 1:centre + 2]))

    reference = peak(carrier)
    if reference == 0.0:
        raise ValueError("no carrier in the window")
    sideband = max(peak(carrier - offset), peak(carrier + offset))
    if sideband == 0.0:
        return float("-inf")
    return 20.0 * math.log10(sideband / reference)


def worst_sideband(t, v, t0, t1, f_carrier):
    """Largest sideband of the carrier at any offset that the window resolves.

    v is resampled uniformly over [t0, t1) at the median time step of the data there, its
    mean removed, and transformed with a rectangular window, which must hold a whole number
    of carrier periods so that the carrier falls on a bin. Every bin from one bin to half the
    carrier frequency on either side of the carrier bin is a sideband, so DC and the second
    harmonic are never read. A carrier bin with under a quarter of the power fails. Returns the largest sideband in dBc and its offset in Hz.
    """
    t, v = _signal(t, v)
    _window(t, t0, t1)
    f_carrier = _positive(f_carrier, "f_carrier")
    span = t1 - t0
    cycles = f_carrier * span
    if abs(cycles - round(cycles)) > 1e-3:
        raise ValueError(f"window holds {cycles:.4f} carrier periods, not a whole number")
    carrier = int(round(cycles))
    if carrier < 2:
        raise ValueError(f"window of {span:.4g} s holds fewer than 2 carrier periods")

    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 4 * carrier:
        raise ValueError(f"{np.count_nonzero(inside)} samples in the window, too few for "
                         f"{carrier} carrier periods")
    step = float(np.median(np.diff(t[inside])))
    count = max(int(math.ceil(span / step)), 2)
    uniform = t0 + np.arange(count) * (span / count)
    samples = np.interp(uniform, t, v)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    if 2 * carrier >= spectrum.size:
        raise ValueError("the samples do not resolve the carrier's upper sidebands")

    # a clock's fundamental holds about 80% of its power, so a quarter is a garbled waveform
    reference = spectrum[carrier]
    if reference ** 2 < 0.25 * np.sum(spectrum[1:] ** 2):
        raise ValueError("no carrier in the window")
    offsets = np.arange(1, carrier // 2 + 1)
    levels = np.maximum(spectrum[carrier - offsets], spectrum[carrier + offsets])
    worst = int(np.argmax(levels))
    if levels[worst] == 0.0:
        return float("-inf"), float(offsets[worst] / span)
    return 20.0 * math.log10(levels[worst] / reference), float(offsets[worst] / span)


# POWER

def average_power(t, i, vdd, t0, t1):
    """Mean power delivered by a supply source over [t0, t1), in watts.

    ngspice gives a negative branch current for a source that delivers power, so the
    result is -vdd times the time average of i, by trapezoids on the data's own grid.
    A branch current that is positive on average gives a negative power.
    """
    t, i = _signal(t, i, "i")
    vdd = _positive(vdd, "vdd")
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    current = np.interp(grid, t, i)
    return float(-vdd * np.trapezoid(current, grid) / (t1 - t0))


# PULSES

def _pulses(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    starts, stops = [], []
    for rise in rises:
        index = int(np.searchsorted(falls, rise, "right"))
        if index < falls.size:
            starts.append(rise)
            stops.append(falls[index])
    if not starts:
        raise ValueError(f"no complete positive pulse above {level} in the waveform")
    return np.array(starts), np.array(stops)


def pulse_widths(t, v, level):
    """Width of each positive pulse, from a rise crossing to the next fall crossing."""
    starts, stops = _pulses(t, v, level)
    return stops - starts


def pulse_centres(t, v, level):
    """Midpoint of each positive pulse."""
    starts, stops = _pulses(t, v, level)
    return 0.5 * (starts + stops)


# BANG-BANG DECISIONS

def _decisions(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if bits.dtype != bool:
        if not np.all(np.isin(bits, (0, 1))):
            raise ValueError(f"{name} holds a value other than 0 and 1")
        bits = bits.astype(bool)
    return bits


def both_values(bits, last):
    """1 when the last `last` decisions hold both a 1 and a 0, else 0."""
    bits = _decisions(bits)
    if isinstance(last, bool) or int(last) != last or last < 2:
        raise ValueError(f"last must be a whole number of at least 2, got {last}")
    if bits.size < last:
        raise ValueError(f"{bits.size} decisions, the last {last} are needed")
    tail = bits[bits.size - int(last):]
    return int(tail.any() and not tail.all())


def signed_share(bits):
    """Mean of +1 for each 1 and -1 for each 0: positive when ones are the majority."""
    bits = _decisions(bits)
    return float(np.mean(np.where(bits, 1.0, -1.0)))
