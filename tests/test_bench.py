import json
import math
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from pavett import bench, spice

PS = 1e-12
NS = 1e-9
VDD = 0.7
T_REF = bench.T_REF
EDGE = 8 * PS
EXACT = 1e-6 * PS

CORNER = spice.Corner("tt", VDD, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))
CODES = bench.Codes(band=17, fine=41, frac=0.396)
T_FIRST = 7.3 * NS
PATH = 100 * PS
FREE_PERIOD = 1 / 3.1e9
SETTLING_PERIOD = 1 / 3.0e9         # ring edges before the free period is measured
START_ERROR = 60 * PS
RETIME = 30 * PS
SKIPPED = (35, 4)                   # cycle and ring edge left out
PULSE = {"inside": 36 * PS, "outside": 50 * PS}
OUTSIDE_OFFSET = 10 * PS
HALF_RING = 156.25 * PS
INDEX = 0.05
SUPPLY = {"refbuf": -0.1e-3, "ldo": -1.0e-3, "divider": -0.3e-3,
          "retime": -0.05e-3, "bbpd": -0.15e-3, "outbuf": -0.4e-3}
START_UP = -3e-3                    # extra current before the measuring window

# early and fine41 as the logic samples them, one entry a reference cycle
TAIL = [0, 1, 0, 1, 1, 0, 1, 1, 1]
EARLY = ([0, 1] * 9 + [0, 0]        # 0 to 19
         + [1, 0, 1, 1, 0]          # 20 to 24
         + ([1, 1, 0] * bench.CYCLES)[:bench.CYCLES - 25 - len(TAIL)]
         + TAIL)
LATE = bench.CYCLES - bench.LAST   # first cycle of the judged window
DITHER = [1 if k % 3 == 2 or k in (LATE, LATE + 3) else 0 for k in range(bench.CYCLES)]
FINE_CODES = [CODES.fine + bit for bit in DITHER]
FINE_CODES[9] = CODES.fine - 1      # the integral path one unit lower for a cycle
FINE_CODES[LATE + 1] = CODES.fine + 2     # and one higher


# WAVEFORMS

def time_grid(start, stop, seed):
    """Steps of 0.5 to 2 ps in random order, like an ngspice transient with a 2 ps limit."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * PS, 2 * PS, int((stop - start) / (0.5 * PS)) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop - 0.5 * PS], stop)


def toggled(t, toggles, start=0.0):
    """A logic level that flips at each toggle time, by linear ramps of EDGE centred there."""
    toggles = np.sort(np.asarray(toggles, dtype=float))
    assert np.all(np.diff(toggles) > EDGE)
    levels = [start]
    for _ in toggles:
        levels.append(VDD - levels[-1])
    corners, values = [], []
    for time, before, after in zip(toggles, levels[:-1], levels[1:]):
        corners += [time - EDGE / 2, time + EDGE / 2]
        values += [before, after]
    return np.interp(t, corners, values)


def clock(t, rises, high=None):
    """Rising edges at the given times. Without a high time each fall lies halfway to the next rise."""
    rises = np.asarray(rises, dtype=float)
    if high is None:
        falls = np.append(0.5 * (rises[:-1] + rises[1:]), rises[-1] + 150 * PS)
    else:
        falls = rises + high
    return toggled(t, np.concatenate([rises, falls]))


def sampled_levels(t, samples, bits, hold=300 * PS):
    """Level bits[k] within hold of samples[k] and the opposite level elsewhere.

    A reading away from the sampling time then gives the wrong bit.
    """
    previous = 0
    toggles = []
    for sample, bit in zip(samples, bits):
        for boundary, level in ((sample - hold, bit), (sample + hold, 1 - bit)):
            if level != previous:
                toggles.append(boundary)
            previous = level
    return toggled(t, toggles)


def bessel(order, x):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(12))


# SYNTHETIC LOCK RUN

def cycle_errors(final):
    errors = [50 * PS * 0.75 ** k for k in range(bench.STEP_CYCLE)]
    errors += [final - 40 * PS * 0.5 ** k for k in range(bench.CYCLES - bench.LAST - bench.STEP_CYCLE)]
    errors += [final] * bench.LAST
    return np.array(errors)


@dataclass
class Run:
    table: dict
    reference: np.ndarray
    errors: np.ndarray
    flags: np.ndarray
    window: tuple
    expected: dict


@lru_cache(maxsize=None)
def lock_run(final=3 * PS, epsilon=2 * PS, seed=11):
    cycles = np.arange(bench.CYCLES)
    reference = T_FIRST + PATH + cycles * T_REF + np.where(cycles >= bench.STEP_CYCLE, bench.STEP, 0.0)
    errors = cycle_errors(final)
    divided = reference + errors
    t = time_grid(T_FIRST - 3 * NS, T_FIRST + bench.CYCLES * T_REF + 1 * NS, seed)

    # ring free-running before the reference, then eight edges a divided period
    free_divided = reference[0] + START_ERROR - bench.N * FREE_PERIOD
    free = free_divided - RETIME + FREE_PERIOD * np.arange(8)
    assert free[0] > T_FIRST - T_REF and free[-1] < T_FIRST
    free = np.append(free[0] - SETTLING_PERIOD, free)
    assert free[0] > t[0] + 20 * PS
    locked = []
    for k in range(bench.CYCLES - 1):
        spacing = (divided[k + 1] - divided[k]) / bench.N
        locked += [divided[k] - RETIME + j * spacing for j in range(bench.N) if (k, j) != SKIPPED]
    last = divided[-1] - RETIME + T_REF / bench.N * np.arange(12)
    ring = np.concatenate([free, locked, last[last < t[-1] - 200 * PS]])

    t0 = reference[bench.CYCLES - bench.LAST] - T_REF / 2
    t1 = t0 + bench.LAST * T_REF
    falls = reference - 20 * PS + T_REF / 2

    # injection pulses and the injected ring stage
    centres = reference - 50 * PS
    inside = (centres > t0) & (centres < t1)
    widths = np.where(inside, PULSE["inside"], PULSE["outside"])
    offsets = np.where(inside, epsilon, OUTSIDE_OFFSET)
    stage = np.concatenate([centre + offset + HALF_RING * np.arange(16)
                            for centre, offset in zip(centres, offsets)])
    pos0 = toggled(t, stage)

    modulation = 2 * math.pi * bench.F_REF * t
    clk_out = VDD / 2 + VDD / 2 * np.sin(2 * math.pi * bench.F_TARGET * t + INDEX * np.sin(modulation))

    table = {
        "time": t,
        "v(ref_in)": clock(t, reference - PATH, T_REF / 2),
        "v(ref_clk)": clock(t, reference - 20 * PS, T_REF / 2),
        "v(div_clk)": clock(t, np.append(free_divided, divided), T_REF / 2),
        "v(xloop.xbbpd.rep_edge)": clock(t, reference, T_REF / 2),
        "v(early)": sampled_levels(t, falls, EARLY),
        "v(xloop.ph0)": clock(t, ring),
        "v(xloop.inj_pulse)": toggled(t, np.concatenate([centres - widths / 2, centres + widths / 2])),
        "v(clk_out)": clk_out,
        "v(lock)": np.where(t > T_FIRST - 1 * NS, VDD, 0.0),
        "v(lol)": np.zeros_like(t),
        "v(xloop.xring.pos0)": pos0,
        "v(xloop.xring.neg0)": VDD - pos0,
        **{f"v(fine{line})": sampled_levels(t, falls + T_REF / 4, [int(code > line) for code in FINE_CODES])
           for line in (CODES.fine - 1, CODES.fine, CODES.fine + 1)},
    }
    for block, current in SUPPLY.items():
        table[f"i(vvdd_{block})"] = np.interp(t, [t0 - 0.6 * NS, t0 - 0.5 * NS],
                                              [current + START_UP, current])

    held = np.abs(errors[1:] - final) <= bench.HELD_WINDOW
    held[SKIPPED[0]] = False
    trailing = next(k for k in range(held.size + 1) if k == held.size or not held[-1 - k])
    powers = {block: -VDD * current * 1e3 for block, current in SUPPLY.items()}
    expected = {
        "held_cycles": trailing,
        "lock_low_cycles": 0,
        "lol_end": 0,
        "start_error_ps": START_ERROR / PS,
        "first_error_ps": 50.0,
        "extra_divided_edges": 0,
        "phase_error_ps": abs(final) / PS,
        "phase_error_signed_ps": final / PS,
        "spur_dbc": 20 * math.log10(bessel(1, INDEX) / bessel(0, INDEX)),
        "spur_worst_dbc": 20 * math.log10(bessel(1, INDEX) / bessel(0, INDEX)),
        "spur_worst_offset_mhz": 400.0,
        "power_mw": sum(powers.values()),
        "pulse_width_ps": 36.0,
        "epsilon_ps": epsilon / PS,
        "early_share_last": 0.75,
        "early_both": 1,
        "early_after_step_share": 0.5,
        "fine_high_share": sum(code > CODES.fine for code in FINE_CODES) / bench.CYCLES,
        "band": 17,
        "fine_start": 41.396,
    }
    expected.update({f"power_{block}_mw": power for block, power in powers.items()})
    return Run(table, reference, errors, held, (t0, t1), expected)


def analysed(table, lines=None):
    log = (lambda text: None) if lines is None else lines.append
    return bench.analyse(CORNER, table, T_FIRST, CODES, log)


# ANALYSE

def test_synthetic_run_is_consistent():
    run = lock_run()
    assert set(bench.loop_probes(CODES)) <= set(run.table)
    steps = np.diff(run.table["time"])
    assert 0.5 * PS <= steps.min() and steps.max() <= 2 * PS
    assert run.table["time"][0] <= T_FIRST - 3 * NS
    assert run.table["time"][-1] >= T_FIRST + bench.CYCLES * T_REF + 1 * NS
    assert EARLY[-len(TAIL):] == TAIL and len(EARLY) == bench.CYCLES
    assert sum(DITHER) == len(range(2, bench.CYCLES, 3)) + sum(k % 3 != 2 for k in (LATE, LATE + 3))
    assert run.expected["spur_dbc"] == pytest.approx(-32.04, abs=0.01)
    assert run.expected["power_ldo_mw"] == pytest.approx(0.7)
    assert np.count_nonzero(run.flags) > run.expected["held_cycles"]


@pytest.mark.parametrize("final, epsilon", [(3 * PS, 2 * PS), (-3 * PS, -2 * PS)])
def test_analyse_figures(final, epsilon):
    run = lock_run(final, epsilon)
    figures, _ = analysed(run.table)
    assert set(figures) == set(run.expected)
    for name, value in run.expected.items():
        tolerance = 0.5 if name.startswith("spur_") and name.endswith("_dbc") else 1e-6
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_error_signed_ps"] == pytest.approx(final / PS, abs=1e-6)
    assert figures["epsilon_ps"] == pytest.approx(epsilon / PS, abs=1e-6)
    assert figures["power_ldo_mw"] == pytest.approx(0.7, abs=1e-9)


def test_analyse_record():
    run = lock_run()
    lines = []
    _, record = analysed(run.table, lines)
    np.testing.assert_allclose(record["reference_edges"], run.reference, rtol=0, atol=EXACT)
    np.testing.assert_allclose(record["errors"], run.errors, rtol=0, atol=EXACT)
    assert record["held"] == run.flags.tolist()
    assert record["early"] == [bool(bit) for bit in EARLY]
    assert record["dither"] == [code > CODES.fine for code in FINE_CODES]
    assert record["fine_codes"] == FINE_CODES
    assert record["fine_line"] == CODES.fine
    assert record["t_first"] == T_FIRST
    np.testing.assert_allclose(record["window"], run.window, rtol=0, atol=EXACT)
    assert record["window"][1] - record["window"][0] == pytest.approx(bench.LAST * T_REF)
    assert lines[0].startswith("cycle errors (ps): 50.0 37.5 28.1")
    assert lines[1] == "held flags: " + "".join("1" if flag else "0" for flag in run.flags)
    assert lines[2] == "lock high: " + "1" * (bench.CYCLES - 1)
    assert lines[3] == "early at the falling edges: " + "".join(map(str, EARLY))
    assert lines[5].startswith("step response (ps, pre-step mean removed):")
    assert record["lock"] == [True] * (bench.CYCLES - 1)


def test_analyse_held_run_only_at_end():
    run = lock_run()
    figures, record = analysed(run.table)
    flags = record["held"]
    assert flags[SKIPPED[0]] is False and flags[SKIPPED[0] - 1] is True
    assert figures["held_cycles"] == bench.CYCLES - 2 - SKIPPED[0]
    assert sum(flags) > 11


@pytest.mark.parametrize("cycle", [bench.CYCLES - 5, bench.CYCLES - 2])
def test_analyse_held_needs_the_lock_output(cycle):
    """A dip of the lock output inside a cycle ends the held run there, and lol is read at the end."""
    run = lock_run()
    table = dict(run.table)
    t = table["time"]
    dip = (t > run.reference[cycle] + 1 * NS) & (t < run.reference[cycle] + 1.2 * NS)
    table["v(lock)"] = np.where(dip, 0.0, table["v(lock)"])
    table["v(lol)"] = np.where(t > run.reference[cycle] + 1.2 * NS, VDD, 0.0)
    figures, record = analysed(table)
    assert figures["held_cycles"] == bench.CYCLES - 2 - cycle
    assert figures["lock_low_cycles"] == 1 and figures["lol_end"] == 1
    assert record["lock"][cycle] is False and record["lock"][cycle - 1] is True


def test_analyse_held_window_about_the_final_mean():
    """A cycle 3.5 ps from the final mean ends the held run, one 2.5 ps away does not."""
    base = lock_run()
    errors = base.errors.copy()
    # the pair inside the last eight leaves their mean where it was
    errors[bench.CYCLES - 3] = errors[-1] + 2.5 * PS
    errors[bench.CYCLES - 2] = errors[-1] - 2.5 * PS
    errors[bench.CYCLES - 9] = errors[-1] - 3.5 * PS
    table = dict(base.table)
    divided = base.reference + errors
    free_divided = base.reference[0] + START_ERROR - bench.N * FREE_PERIOD
    table["v(div_clk)"] = clock(table["time"], np.append(free_divided, divided), T_REF / 2)
    figures, record = analysed(table)
    assert figures["held_cycles"] == 8


def test_analyse_window_excludes_start_up():
    """Power, pulse width and epsilon come from the last eight cycles alone."""
    run = lock_run()
    figures, _ = analysed(run.table)
    assert figures["power_mw"] == pytest.approx(1.40, abs=1e-9)
    assert figures["pulse_width_ps"] == pytest.approx(PULSE["inside"] / PS, abs=1e-6)
    assert figures["epsilon_ps"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("name", [probe for probe in bench.loop_probes(CODES) if probe != "v(ref_in)"])
def test_analyse_missing_vector(name):
    table = {key: value for key, value in lock_run().table.items() if key != name}
    with pytest.raises((spice.SimulationError, ValueError)):
        analysed(table)


def test_analyse_too_few_reference_edges():
    run = lock_run()
    table = dict(run.table)
    table["v(xloop.xbbpd.rep_edge)"] = clock(table["time"], run.reference[:-1], T_REF / 2)
    with pytest.raises(spice.SimulationError, match=f"only {bench.CYCLES - 1} reference edges"):
        analysed(table)


def test_analyse_counts_reference_edges_after_first_only():
    run = lock_run()
    table = dict(run.table)
    early_edge = run.reference[0] - T_REF
    table["v(xloop.xbbpd.rep_edge)"] = clock(table["time"], np.append(early_edge, run.reference[:-1]),
                                             T_REF / 2)
    with pytest.raises(spice.SimulationError, match=f"only {bench.CYCLES - 1} reference edges"):
        analysed(table)


def test_analyse_no_divided_edge_before_reference():
    run = lock_run()
    table = dict(run.table)
    table["v(div_clk)"] = clock(table["time"], run.reference + run.errors, T_REF / 2)
    with pytest.raises(spice.SimulationError, match="no free-running divided edge"):
        analysed(table)


# FIND_CODES

def ring_law(f0, fine_sign=1.0, curvature=0.0):
    def frequency(band, fine):
        load = 0.0019 * fine * (1 + curvature * (fine - 32) / 32)
        return f0 / (1 + 0.055 * band + fine_sign * load)
    return frequency


def search(monkeypatch, tmp_path, law):
    calls = []

    def ring_frequency(corner, band, fine, folder, behavioural=()):
        assert corner is CORNER
        assert Path(folder) == tmp_path / f"b{band}f{fine}"
        calls.append((band, fine))
        return law(band, fine)

    monkeypatch.setattr(bench, "ring_frequency", ring_frequency)
    lines = []
    result = bench.find_codes(CORNER, tmp_path, lines.append)
    return result, calls, lines


def expected_codes(law):
    target = bench.F_TARGET
    band = min(range(64), key=lambda b: abs(law(b, 32) - target))
    fine = next(code for code in range(63) if law(band, code) >= target > law(band, code + 1))
    frac = (law(band, fine) - target) / (law(band, fine) - law(band, fine + 1))
    return band, fine, frac


@pytest.mark.parametrize("f0, band, fine", [
    (5.9e9, 14, 38),                # nearest band still above 3.2 GHz at fine 32
    (5.8e9, 14, 22),                # nearest band is the next, below 3.2 GHz
])
def test_find_codes(monkeypatch, tmp_path, f0, band, fine):
    law = ring_law(f0)
    assert expected_codes(law)[:2] == (band, fine)
    (codes, unit), calls, lines = search(monkeypatch, tmp_path, law)

    _, _, frac = expected_codes(law)
    assert (codes.band, codes.fine) == (band, fine)
    assert codes.frac == pytest.approx(frac, abs=1e-3)
    interpolated = law(band, fine) + codes.frac * (law(band, fine + 1) - law(band, fine))
    assert interpolated == pytest.approx(bench.F_TARGET, rel=1e-6)
    assert unit == pytest.approx((law(band, fine) - law(band, fine + 1)) / bench.F_TARGET)
    assert codes.start == (fine << bench.FRAC) + round(frac * (1 << bench.FRAC))

    assert len(calls) == len(set(calls))
    assert len(calls) <= 12
    assert lines[-1].startswith(f"codes: band {band}, fine {fine} + {codes.frac:.3f}")


def test_find_codes_second_estimate(monkeypatch, tmp_path):
    """A bowed fine curve puts the first estimate one code low, and the second one corrects it."""
    law = ring_law(5.8e9, curvature=-0.05)
    (codes, _), calls, _ = search(monkeypatch, tmp_path, law)
    band, fine, frac = expected_codes(law)
    assert (band, fine - 1) in calls
    assert (codes.band, codes.fine) == (band, fine)
    assert codes.frac == pytest.approx(frac, abs=1e-3)


def test_find_codes_fine_raises_frequency(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="does not lower the frequency"):
        search(monkeypatch, tmp_path, ring_law(5.9e9, fine_sign=-1.0))


def test_find_codes_out_of_reach(monkeypatch, tmp_path):
    """A fine range far narrower than the band step leaves 3.2 GHz between two bands."""
    def law(band, fine):
        return 6.4e9 / (1 + 0.2 * band + 0.0001 * fine)

    with pytest.raises(spice.SimulationError, match="out of reach"):
        search(monkeypatch, tmp_path, law)


# DECISIONS AND STEP RESPONSE IN THE ANALYSIS

@pytest.mark.parametrize("tail, both", [([1] * 8, 0), ([0] * 8, 0), ([0] + [1] * 7, 1),
                                        ([1] * 7 + [0], 1)])
def test_analyse_early_both(tail, both):
    run = lock_run()
    early = EARLY[:-bench.LAST] + tail
    falls = run.reference - 20 * PS + T_REF / 2
    table = dict(run.table)
    table["v(early)"] = sampled_levels(table["time"], falls, early)
    figures, record = analysed(table)
    assert figures["early_both"] == both
    assert record["early"][-bench.LAST:] == [bool(bit) for bit in tail]


@pytest.mark.parametrize("after, share", [([1, 1, 1, 0], 0.5), ([0, 0, 0, 1], -0.5), ([0, 0, 0, 0], -1.0)])
def test_analyse_early_after_step_share(after, share):
    run = lock_run()
    early = list(EARLY)
    early[bench.STEP_CYCLE:bench.STEP_CYCLE + 4] = after
    falls = run.reference - 20 * PS + T_REF / 2
    table = dict(run.table)
    table["v(early)"] = sampled_levels(table["time"], falls, early)
    figures, _ = analysed(table)
    assert figures["early_after_step_share"] == share


def test_step_response():
    errors = np.full(bench.CYCLES, 3 * PS)
    errors[bench.STEP_CYCLE - bench.BEFORE:bench.STEP_CYCLE] = [1 * PS, 2 * PS, 3 * PS, 6 * PS]
    errors[bench.STEP_CYCLE:] = -20 * PS * 0.5 ** np.arange(bench.CYCLES - bench.STEP_CYCLE)
    response = bench.step_response(errors)
    assert response.size == bench.RESPONSE
    np.testing.assert_allclose(response / PS, -20 * 0.5 ** np.arange(bench.RESPONSE) - 3, atol=1e-9)

    errors[bench.STEP_CYCLE - 1] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bench.step_response(errors)
    with pytest.raises(ValueError, match="are needed"):
        bench.step_response(np.zeros(bench.STEP_CYCLE + bench.RESPONSE - 1))


# PRESET CORRECTION

@pytest.mark.parametrize("f0, fast", [(5.9e9, 1.0008), (5.9e9, 0.9992), (5.8e9, 1.0008),
                                      (5.8e9, 0.9992), (5.9e9, 1.0)])
def test_correct_preset(monkeypatch, tmp_path, f0, fast):
    """The loop's ring runs a fixed share off the search's ring; the corrected codes cancel it."""
    law = ring_law(f0)
    (codes, unit), _, _ = search(monkeypatch, tmp_path, law)

    def loop(fine):
        whole = int(math.floor(fine))
        return fast * (law(codes.band, whole) + (fine - whole)
                       * (law(codes.band, whole + 1) - law(codes.band, whole)))

    start = loop(codes.fine + codes.frac)
    corrected = bench.correct_preset(codes, unit, loop(codes.fine))
    assert corrected.band == codes.band
    assert abs(start / bench.F_TARGET - 1) == pytest.approx(abs(fast - 1), rel=0.01)
    assert loop(corrected.fine + corrected.frac) == pytest.approx(bench.F_TARGET, rel=2e-5)
    moved = corrected.fine + corrected.frac - codes.fine - codes.frac
    if fast == 1.0:
        assert moved == pytest.approx(0.0, abs=1e-3)
    else:
        assert np.sign(moved) == np.sign(fast - 1)


def test_correct_preset_next_whole_code():
    """A fast ring near the top of the fraction moves the whole code up."""
    unit = 0.002
    codes = bench.Codes(20, 30, 0.9)
    f_free = bench.F_TARGET * (1 + 0.9 * unit) * 1.0004
    corrected = bench.correct_preset(codes, unit, f_free)
    assert corrected.fine == 31
    assert corrected.frac == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("away", [0.52, -0.52])
def test_correct_preset_away_from_the_goal(away):
    """The preset sits away fine units from the goal, slower for a positive share."""
    unit = 0.002
    codes = bench.Codes(20, 30, 0.3)
    f_free = bench.F_TARGET * 1.0001
    goal = bench.F_TARGET * 0.9999
    at_goal = bench.code_position(codes, unit, f_free, goal)
    corrected = bench.correct_preset(codes, unit, f_free, goal, away)
    assert corrected.fine + corrected.frac == pytest.approx(at_goal + away, abs=2e-3)


def run_preset(monkeypatch, tmp_path, bend):
    """preset() on a ring whose whole codes above 30 run bend units off the search's straight line."""
    unit = 0.002
    runs = []

    def frequency(fine):
        return bench.F_TARGET / (1 + unit * (fine - 30 + bend * (fine > 30)))

    def prerun(corner, codes, ctrl, folder, behavioural, log, seed=None):
        runs.append(codes.fine)
        return 7e-9, frequency(codes.fine)

    monkeypatch.setattr(bench, "prerun", prerun)
    monkeypatch.setattr(bench, "compile_ctrl", lambda codes, folder: Path(folder) / "ctrl.vvp")
    # a preset on the slow side, where the bend of the codes above 30 acts
    monkeypatch.setattr(bench, "PRESET_AWAY", 0.52)
    goal = frequency(30) * (1 - 0.5 * unit)      # half a unit above code 30
    result = bench.preset(CORNER, bench.Codes(20, 30, 0.0), unit, tmp_path, (), lambda text: None,
                          lambda codes, f_free: goal)
    return result, runs, frequency


def test_preset_corrects_again_at_a_new_whole_code(monkeypatch, tmp_path):
    """A preset moved to the next whole code is corrected again from that code's own pre-run."""
    # code 31 runs 0.3 units faster than the line, so the second correction adds 0.3
    (codes, _, _, _, f_free, distance), runs, frequency = run_preset(monkeypatch, tmp_path, -0.3)
    assert runs == [30, 31]
    assert codes.fine == 31 and codes.frac == pytest.approx(0.32, abs=5e-3)
    assert f_free == frequency(31)
    assert distance == pytest.approx(bench.PRESET_AWAY, abs=2e-3)


def test_preset_on_the_fast_side_at_least_half_a_unit_away():
    """The run's integral path must bring the ring to the balance from the side where the
    model's approach is not hypersensitive to the ring's frequency."""
    assert bench.PRESET_AWAY <= -0.5


def test_preset_across_a_code_boundary(monkeypatch, tmp_path):
    """Two whole codes that send the preset to each other keep the one on the offset's side."""
    # code 31 runs 0.3 units slower than the line, which sends the preset back to 30
    (codes, _, _, _, f_free, distance), runs, frequency = run_preset(monkeypatch, tmp_path, 0.3)
    assert runs == [30, 31]
    assert (codes.fine, codes.frac) == (31, 0.0)
    assert f_free == frequency(31)
    # code 31's own balance lies 0.8 units below it (0.5 asked, less the 1.3-unit step)
    assert distance == pytest.approx(0.8, abs=5e-3)


@pytest.mark.parametrize("away, kept, frac", [(0.52, 31, 0.0), (-0.52, 30, 1 - 2 ** -bench.FRAC)])
def test_preset_boundary_keeps_the_code_on_the_offset_side(monkeypatch, tmp_path, away, kept, frac):
    unit = 0.002
    frequencies = {30: bench.F_TARGET, 31: bench.F_TARGET / (1 + 1.02 * unit)}
    monkeypatch.setattr(bench, "prerun", lambda corner, codes, *args, **kwargs: (7e-9, frequencies[codes.fine]))
    monkeypatch.setattr(bench, "compile_ctrl", lambda codes, folder: Path(folder) / "ctrl.vvp")
    monkeypatch.setattr(bench, "PRESET_AWAY", away)
    # the preset in code 30's frame lies 0.01 units past 31, and in code 31's 0.01 short of it
    goal = bench.F_TARGET * (1 - (1.01 - away) * unit)
    codes, _, _, _, f_free, distance = bench.preset(
        CORNER, bench.Codes(20, 30, 0.0), unit, tmp_path, (), lambda text: None,
        lambda codes, f_free: goal)
    assert (codes.fine, codes.frac) == (kept, frac)
    assert f_free == frequencies[kept]
    assert abs(distance) >= abs(away) and distance * away > 0


def test_preset_whole_code_that_keeps_moving(monkeypatch, tmp_path):
    # a ring that no fine code moves sends the preset one code on at every pre-run
    monkeypatch.setattr(bench, "prerun", lambda *args, **kwargs: (7e-9, bench.F_TARGET))
    monkeypatch.setattr(bench, "compile_ctrl", lambda codes, folder: Path(folder) / "ctrl.vvp")
    monkeypatch.setattr(bench, "PRESET_AWAY", 0.52)
    goal = bench.F_TARGET * (1 - 0.001)
    with pytest.raises(spice.SimulationError, match="moved at every correction"):
        bench.preset(CORNER, bench.Codes(20, 30, 0.0), 0.002, tmp_path, (), lambda text: None,
                     lambda codes, f_free: goal)


@pytest.mark.parametrize("unit, f_free, message", [
    (0.002, float("nan"), "not a frequency"),
    (0.002, -3.2e9, "not a frequency"),
    (0.0, 3.2e9, "positive share"),
    (0.002, 3.4e9, "beyond the corrected range"),
])
def test_correct_preset_bad(unit, f_free, message):
    with pytest.raises((ValueError, spice.SimulationError), match=message):
        bench.correct_preset(bench.Codes(20, 60, 0.5), unit, f_free)


# CONTROL TOP IN THE DECK
LOCK_TOP_TB = """
`timescale 1ps / 1ps
module lock_top_tb;
  localparam int PERIOD = 2500;
  logic ref_clk = 1'b0;
  logic early = 1'b0;
  logic [75:0] out;
  assign lock_top.in = {ref_clk, early, 10'd0};
  assign out = {lock_top.out_high, lock_top.out_middle, lock_top.out_low};
  initial begin
    #1000 $display("PRESET %b", out);
    #1450 $display("BEFORE %b", out);
    #100 $display("AFTER %b", out);
    #1450 $display("RUN %b", out);
    $display("GEARS %0d", lock_top.control.regs.gears);
    for (int index = 0; index < 256; index++) begin
      ref_clk = 1'b1;
      #100 early = index % 2;
      #(PERIOD / 2 - 100) ref_clk = 1'b0;
      #(PERIOD / 2 - 100) $display("CYCLE %b", out);
      #100;
    end
    $display("DONE");
    $finish;
  end
endmodule
"""


def run_lock_top(tmp_path, codes):
    bench_file = tmp_path / "lock_top_tb.sv"
    bench_file.write_text(LOCK_TOP_TB)
    image = bench.compile_ctrl(codes, tmp_path)
    # the image for the deck has one root, so the bench is compiled again with its own
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), "-slock_top", "-slock_top_tb"]
    command += [f"-Plock_top.{name}={value}" for name, value in
                {"BAND": codes.band, "FINE": codes.start >> bench.FRAC,
                 "FRACTION": codes.start & 1023}.items()]
    command += [str(spice.ROOT / name) for name in bench.CTRL_SOURCES] + [str(bench_file)]
    subprocess.run(command, check=True, capture_output=True, text=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True,
                            text=True, timeout=60)
    assert image.exists()
    lines = result.stdout.splitlines()
    assert "DONE" in lines, result.stdout + result.stderr
    rows = {"GEARS": [int(line.split()[1]) for line in lines if line.startswith("GEARS ")]}
    for line in lines:
        tag, _, bits = line.partition(" ")
        if tag in ("PRESET", "BEFORE", "AFTER", "RUN", "CYCLE"):
            assert re.fullmatch(r"[01]{76}", bits), line
            rows.setdefault(tag, []).append(dict(zip(bench.CTRL_OUT, map(int, bits))))
    return rows


def band_of(row):
    return sum(row[f"band{k}"] << k for k in range(6))


def fine_of(row):
    code = sum(row[f"fine{k}"] for k in range(63))
    assert all(row[f"fine{k}"] == (k < code) for k in range(63))
    return code


def test_lock_top_preset(tmp_path):
    codes = bench.Codes(band=45, fine=20, frac=0.75)
    rows = run_lock_top(tmp_path, codes)
    preset, = rows["PRESET"]
    assert preset["div_rst"] == 1 and preset["inj_en"] == 0
    assert (band_of(preset), fine_of(preset)) == (32, 32)

    # the divider leaves reset at DIV_RESET, where the pre-run expects it
    assert bench.DIV_RESET == 2.5e-9
    assert rows["BEFORE"][0]["div_rst"] == 1 and rows["AFTER"][0]["div_rst"] == 0

    run, = rows["RUN"]
    assert run["div_rst"] == 0 and run["inj_en"] == 1
    assert (run["n_sel1"], run["n_sel0"]) == (1, 0)
    assert (band_of(run), fine_of(run)) == (45, 20)

    cycles = rows["CYCLE"]
    assert len(cycles) == 256
    assert all(band_of(row) == 45 and row["inj_en"] == 1 and row["div_rst"] == 0 for row in cycles)
    fines = [fine_of(row) for row in cycles]
    assert set(fines) == {20, 21}
    assert np.mean(fines) == pytest.approx(20.75, abs=0.02)

    # the run keeps the reset gears
    gears = bench.GEARS
    assert rows["GEARS"] == [gears["kp_high"] | gears["kp_low"] << 3 | gears["ki_high"] << 6
                             | gears["ki_low"] << 10]

    # lock is preset at the first reference edge and wired out, and the first window's count
    # of a stopped divider clears it
    assert run["lock"] == 0 and run["lol"] == 0
    lock = [row["lock"] for row in cycles]
    lol = [row["lol"] for row in cycles]
    lost = lock.index(0)
    assert 30 < lost < 45 and not any(lock[lost:]) and all(lock[:lost])
    assert not any(lol[:lost]) and all(lol[lost:])


# MODEL OF THE RUN
def linear_params(beta=0.5, detector_offset=0.0, fast=0.0, moved=0.0):
    """The ring exactly at N times the reference at fine code 41 (or a share fast), linear injection.

    moved is the crossing's own move by its pulse, the same at every offset.
    """
    half = 0.5 / bench.F_TARGET
    offsets = np.linspace(-half / 2, half / 2, 41)[:-1]
    unit = 0.0014
    scale = 1 + unit * (32 - 41)
    band_hz = bench.F_TARGET * (1 + fast) / scale
    data = {
        "corner": "tt", "source": "test", "f_ref": bench.F_REF,
        "band_hz": [band_hz] * 64, "fine_per_unit": [-unit / scale] * 64,
        "injection": {"offset_s": offsets.tolist(), "correction_s": (beta * offsets).tolist(),
                      "immediate_s": [moved] * offsets.size,
                      "pulse_width_s": 36 * PS, "half_period_s": half},
        "detector_offset_s": detector_offset, "count_hold_s": 1e-6, "divider_latency_s": 0.0,
    }
    return bench.model.CornerParams.from_json(data)


def test_model_params_ring():
    """The run's band takes the pre-run frequency at the whole code and the search's fine unit."""
    codes = bench.Codes(17, 41, 0.25)
    unit = 0.0014
    injection = {"offset_s": [-60e-12, -20e-12, 0.0, 20e-12, 60e-12],
                 "correction_s": [-3e-12, -6e-12, 0.0, 6e-12, 3e-12],
                 "immediate_s": [0.0, -1e-12, 0.0, 5e-12, 3e-12],
                 "pulse_width_s": 36e-12, "half_period_s": 156e-12, "beta": 0.3,
                 "pulse_delay_s": 40e-12}
    searched = {(32, 32): 2.24e9, (16, 32): 3.34e9, (17, 32): 3.24e9, (17, 40): 3.206e9}
    params = bench.model_params(CORNER, codes, unit, 3.201e9, searched, injection,
                                {"detector_offset_s": -4e-12, "detector_offset_unmoved_s": -1e-12,
                                 "divider_latency_s": 30e-12})
    assert params.ring_hz(17, 41) == pytest.approx(3.201e9, rel=1e-12)
    assert 1 / params.ring_hz(17, 42) == pytest.approx((1 + unit) / 3.201e9, rel=1e-12)
    assert params.ring_hz(32, 32) == pytest.approx(2.24e9)
    assert params.detector_offset_s == -1e-12 and params.injection.beta == 0.3
    assert params.injection.immediate(20e-12) == pytest.approx(5e-12)


@pytest.mark.parametrize("beta", [0.5, 0.3])
def test_model_errors_known_answer(beta):
    """A linear injection in a ring at exactly N times the reference takes off beta of the error a cycle."""
    codes = bench.Codes(17, 41, 0.0)
    start = 50 * PS
    errors = bench.model_errors(linear_params(beta), codes, start, [41] * bench.CYCLES)
    k = np.arange(bench.CYCLES)
    expected = start * (1 - beta) ** k
    after = k >= bench.STEP_CYCLE
    expected[after] -= bench.STEP * (1 - beta) ** (k[after] - bench.STEP_CYCLE)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("step_cycle", [14, 24])
def test_model_errors_plan(step_cycle):
    """The step lands at the plan's cycle and the run is as long as the plan."""
    plan = bench.Plan(step_cycle, step_cycle + bench.AFTER_STEP)
    errors = bench.model_errors(linear_params(1.0), bench.Codes(17, 41, 0.0), 0.0,
                                [41] * plan.cycles, plan)
    assert errors.size == plan.cycles
    assert np.all(np.abs(errors[:step_cycle]) < 1e-6 * PS)
    assert errors[step_cycle] == pytest.approx(-bench.STEP, abs=1e-6 * PS)


def test_plan_leaves_room():
    with pytest.raises(ValueError, match="no room"):
        bench.Plan(30, 40)
    with pytest.raises(ValueError, match="no room"):
        bench.Plan(bench.BEFORE, 40)


@pytest.mark.parametrize("settles, step_cycle", [(True, bench.STEP_EARLIEST), (False, bench.STEP_LATEST)])
def test_choose_plan_bounds(monkeypatch, settles, step_cycle):
    """A fast approach steps at the earliest cycle, one that never settles at the latest."""
    def approach(params, codes, start_error, fine_codes=None, plan=None, step=None):
        errors = np.zeros(plan.cycles)
        if settles:
            errors[:2] = 8 * PS
        else:
            errors = 5 * PS * np.where(np.arange(plan.cycles) // 4 % 2, -1.0, 1.0)
        return errors

    monkeypatch.setattr(bench, "model_errors", approach)
    plan = bench.choose_plan(None, CODES, 50 * PS)
    assert plan.step_cycle == step_cycle
    assert plan.cycles == step_cycle + bench.AFTER_STEP


@pytest.mark.parametrize("settled", [15, 19])
def test_choose_plan_after_the_settled_approach(monkeypatch, settled):
    """The step comes once the 4 cycles ahead of it hold none of the model's approach."""
    seen = {}

    def approach(params, codes, start_error, fine_codes=None, plan=None, step=None):
        seen.update(plan=plan, step=step, start=start_error)
        errors = np.zeros(plan.cycles)
        errors[:settled] = 8 * PS
        return errors

    monkeypatch.setattr(bench, "model_errors", approach)
    plan = bench.choose_plan(None, CODES, 50 * PS)
    # the last 4-cycle mean with an 8 ps error in it starts at settled - 1
    assert plan == bench.Plan(settled + 4, settled + 4 + bench.AFTER_STEP)
    assert seen == {"plan": bench.Plan(bench.STEP_LATEST, bench.STEP_LATEST + bench.AFTER_STEP),
                    "step": 0.0, "start": 50 * PS}


def test_settled_mean_from():
    errors = np.zeros(40)
    errors[10] = 3.9 * PS          # a 4-cycle mean of 0.975 ps
    assert bench.settled_mean_from(errors) == 0
    errors[12] = 0.2 * PS          # 1.025 ps from cycles 9 and 10
    assert bench.settled_mean_from(errors) == 11
    errors[5:9] = [2 * PS, -2 * PS, 2 * PS, -2 * PS]
    assert bench.settled_mean_from(errors) == 11
    with pytest.raises(ValueError):
        bench.settled_mean_from(np.append(errors, np.inf))


def test_settled_from():
    errors = np.full(30, 1 * PS)
    errors[:10] = 1 * PS + 20 * PS * 0.5 ** np.arange(10)
    # 20 * 0.5^3 = 2.5 ps is inside 3 ps, 20 * 0.5^2 = 5 ps is not
    assert bench.settled_from(errors) == 3
    errors[25] = 5 * PS
    assert bench.settled_from(errors) == 26
    with pytest.raises(ValueError):
        bench.settled_from(np.full(bench.LAST, 0.0))
    with pytest.raises(ValueError):
        bench.settled_from(np.append(errors, np.nan))


@pytest.mark.parametrize("model_first", [True, False])
def test_approach_mismatch(model_first):
    """The largest gap over the cycles ahead of the step, as a share of the start error."""
    lagging = np.array([50, 45, 40, 30, 20, 10, 0, 99.0]) * PS
    leading = np.array([50, 40, 30, 20, 10, 0, 0, -99.0]) * PS
    pair = (lagging, leading) if model_first else (leading, lagging)
    assert bench.approach_mismatch_pct(*pair, 7, 50 * PS) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        bench.approach_mismatch_pct(lagging[:5], leading, 7, 50 * PS)
    with pytest.raises(ValueError):
        bench.approach_mismatch_pct(np.append(np.nan, lagging[1:]), leading, 7, 50 * PS)


def test_model_errors_detector_offset_and_drift():
    """With a fast ring and a detector offset the model settles where drift and correction cancel."""
    params = linear_params(beta=0.5, detector_offset=-2 * PS, fast=1e-4)
    errors = bench.model_errors(params, bench.Codes(17, 41, 0.0), 50 * PS, [41] * bench.CYCLES)
    drift = bench.N / (bench.F_TARGET * (1 + 1e-4)) - bench.T_REF
    # error - offset = drift / beta at balance, so error = -2 ps + 2 * drift
    assert errors[-1] == pytest.approx(-2 * PS + 2 * drift, abs=1e-3 * PS)
    assert drift < 0 and errors[-1] < -2 * PS


def test_balance_frequency():
    params = linear_params(beta=0.5, detector_offset=-2 * PS)
    # level inputs put the crossing 2 ps late, where the injection moves the ring 1 ps earlier
    assert bench.balance_frequency(params) == pytest.approx(bench.N / (bench.T_REF + 1 * PS), rel=1e-12)
    errors = bench.model_errors(linear_params(0.5, -2 * PS, bench.balance_frequency(params)
                                              / bench.F_TARGET - 1),
                                bench.Codes(17, 41, 0.0), 50 * PS, [41] * bench.CYCLES)
    assert abs(errors[-1]) < 1e-3 * PS


def test_balance_frequency_with_the_crossings_own_move():
    """The detector sees the crossing less its own move, so the balance lies that much later."""
    params = linear_params(beta=0.5, detector_offset=-2 * PS, moved=1 * PS)
    # the crossing sits 2 + 1 ps late, where the injection moves the ring 1.5 ps earlier
    assert bench.balance_frequency(params) == pytest.approx(bench.N / (bench.T_REF + 1.5 * PS),
                                                            rel=1e-12)
    errors = bench.model_errors(linear_params(0.5, -2 * PS, bench.balance_frequency(params)
                                              / bench.F_TARGET - 1, 1 * PS),
                                bench.Codes(17, 41, 0.0), 50 * PS, [41] * bench.CYCLES)
    assert abs(errors[-1]) < 1e-3 * PS


def test_model_errors_half_periods():
    """A code held for one falling edge acts on the two cycles that share that half period."""
    params = linear_params(beta=1.0)
    codes = bench.Codes(17, 41, 0.0)
    replay = [41] * bench.CYCLES
    replay[5] = 42
    errors = bench.model_errors(params, codes, 0.0, replay)
    slow = 1 / params.ring_hz(17, 42) - 1 / params.ring_hz(17, 41)
    assert errors[6] == pytest.approx(bench.N * slow / 2, rel=1e-6)
    assert errors[7] == pytest.approx(bench.N * slow / 2, rel=1e-6)
    assert errors[5] == pytest.approx(0.0, abs=1e-9 * PS) and errors[8] == pytest.approx(0.0, abs=1e-9 * PS)


def test_model_errors_short_replay():
    with pytest.raises(ValueError, match="fine codes to replay"):
        bench.model_errors(linear_params(), bench.Codes(17, 41, 0.0), 0.0, [41] * (bench.CYCLES - 1))


def test_inject_gear():
    gear = bench.InjectGear(bench.Codes(41, 41, 0.25))
    assert [gear.update(1) for _ in range(24)][-1] == 42
    assert gear.integ == (41 << bench.FRAC) + 256 + 24 * 32
    gear = bench.InjectGear(bench.Codes(41, 41, 0.25))
    codes = [gear.update(k % 2) for k in range(1024)]
    assert np.mean(codes) == pytest.approx(41.25 - 0.5 * 32 / 1024, abs=2e-3)


def test_inject_gear_is_the_reset_gear():
    """The run keeps the reset gears, 1/32 of a fine unit a cycle in inject."""
    assert bench.GEARS == {"kp_high": 7, "kp_low": 2, "ki_high": 15, "ki_low": 7}
    assert bench.INJECT_STEP == 32 and (1 << bench.FRAC) == 1024
    assert "GEARS_ADDR" not in (spice.ROOT / "bench/lock_top.sv").read_text()


def test_reset_gears_agree():
    """The RTL's reset gears, the bring-up header's and the lock run's are one set."""
    header = (spice.ROOT / "sw/pavett.h").read_text()
    found = re.findall(r"#define PAVETT_RESET_GEARS \{(\d+), (\d+), (\d+), (\d+)\}", header)
    assert len(found) == 1
    fields = re.search(r"typedef struct pavett_gears \{(.*?)\} pavett_gears;", header, re.S).group(1)
    names = re.findall(r"uint8_t (\w+);", fields)
    assert dict(zip(names, map(int, found[0]))) == bench.cosim.reset_gears() == bench.GEARS


def test_step_mismatch_wiring():
    """The windows that reach the model's mismatch hold four cycles ahead of the step and sixteen after."""
    codes = bench.Codes(17, 41, 0.0)
    model = bench.model_errors(linear_params(0.5), codes, 0.0, [41] * bench.CYCLES)
    transistors = bench.model_errors(linear_params(0.3), codes, 0.0, [41] * bench.CYCLES)
    window = bench.step_window(model)
    assert window.size == bench.BEFORE + bench.RESPONSE
    assert window[bench.BEFORE] == model[bench.STEP_CYCLE]
    k = np.arange(bench.RESPONSE)
    expected = np.max(np.abs(0.5 ** k - 0.7 ** k)) * 100
    mismatch = bench.model.step_mismatch_pct(window, bench.step_window(transistors), bench.STEP,
                                             bench.BEFORE)
    assert mismatch == pytest.approx(expected, abs=0.5)
    assert mismatch == pytest.approx(24.4, abs=0.5)


def test_analyse_fine_lines_not_thermometer():
    run = lock_run()
    table = dict(run.table)
    falls = run.reference - 20 * PS + T_REF / 2
    broken = [int(code > CODES.fine + 1) for code in FINE_CODES]
    broken[12] = 1                      # line fine + 1 high while line fine is low
    table[f"v(fine{CODES.fine + 1})"] = sampled_levels(table["time"], falls + T_REF / 4, broken)
    with pytest.raises(spice.SimulationError, match="thermometer"):
        analysed(table)


def test_lock_top_lint():
    sources = [str(spice.ROOT / name) for name in bench.CTRL_SOURCES]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY", "--timing",
                             "--top-module", "lock_top", *sources],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# DETECTION-PATH MISMATCH IN THE LOOP DECK
def test_loop_deck_mismatch_seed(tmp_path):
    corner = spice.corner_standalone("tt", tmp_path)
    args = (corner, tmp_path / "lock_top.vvp", "0 0 1e-9 0", 2e-9, ["v(early)"])
    plain = bench.loop_deck(*args)
    first = bench.loop_deck(*args, seed=3)
    again = bench.loop_deck(*args, seed=3)
    other = bench.loop_deck(*args, seed=4)
    assert "delvtrand" not in plain
    assert first == again and first != other
    shifted = [line for line in first.splitlines() if "delvtrand" in line]
    assert any(line.lower().startswith("n") for line in shifted)
    assert len(shifted) > 20
    with pytest.raises(spice.SimulationError, match="every block on transistors"):
        bench.loop_deck(*args, behavioural=("bbpd",), seed=3)


@pytest.mark.parametrize("seed", [None, 2])
def test_lock_passes_the_seed_to_the_model_side(monkeypatch, tmp_path, seed):
    """A seeded run characterises the injection and the locked offsets with its own seed, and
    the locked offsets at the lock run's own ratio, which selects the replica's load."""
    class Stopped(Exception):
        pass

    corner = spice.Corner("ff_cold", VDD, -40.0, Path("h"), Path("n"), tmp_path)
    seen = {}

    def injection_response(*args, **kwargs):
        seen["injection"] = kwargs.get("seed", "not given")
        return {}

    def locked_offsets(corner, band, fine, injection, folder, log=None, seed="not given",
                       n="not given"):
        seen["locked"] = seed
        seen["ratio"] = n
        raise Stopped

    monkeypatch.setattr(bench.ring, "frequency", lambda *args, **kwargs: 3.2e9)
    monkeypatch.setattr(bench.characterise, "injection_response", injection_response)
    monkeypatch.setattr(bench.characterise, "locked_offsets", locked_offsets)
    with pytest.raises(Stopped):
        bench.lock(corner, codes=CODES, unit=7.5e-4, seed=seed)
    # without a seed the run takes the detector bench's worst at its corner
    expected = bench.detector.WORST_SEED["ff_cold"] if seed is None else seed
    assert seen == {"injection": expected, "locked": expected, "ratio": bench.N}


def test_analyse_glitch_on_divided_clock():
    """A second divided edge in a reference period clears the held flags on both sides of it."""
    run = lock_run()
    table = dict(run.table)
    glitch = run.reference[40] + run.errors[40] + 3 * T_REF / 8
    divided = np.sort(np.append(run.reference + run.errors, glitch))
    free_divided = run.reference[0] + START_ERROR - bench.N * FREE_PERIOD
    table["v(div_clk)"] = clock(table["time"], np.append(free_divided, divided), 40 * PS)
    figures, record = analysed(table)
    assert figures["extra_divided_edges"] == 1
    assert record["held"][39] is False and record["held"][40] is False
    assert figures["held_cycles"] == bench.CYCLES - 2 - 40


# RUNNER
@pytest.mark.parametrize("log_text, retried", [
    ("Error: timestep too small\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.27938e-11, timestep = 2.5e-24\n", True),
    ("Error: singular matrix\n", False)])
def test_run_loop_retry(monkeypatch, tmp_path, log_text, retried):
    steps = []

    def run(deck, folder, name, tstop):
        steps.append(deck)
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text(log_text)
            raise spice.SimulationError("aborted")
        return "done"

    monkeypatch.setattr(spice, "run", run)
    lines = []
    if retried:
        assert bench.run_loop(lambda step: step, tmp_path, "loop", 1e-9, lines.append) == "done"
        assert steps == [bench.T_STEP, bench.T_STEP_RETRY] and len(lines) == 1
    else:
        with pytest.raises(spice.SimulationError, match="aborted"):
            bench.run_loop(lambda step: step, tmp_path, "loop", 1e-9, lines.append)
        assert steps == [bench.T_STEP]


# PRE-RUN
def test_prerun_frequency_and_first_edge(monkeypatch, tmp_path):
    """The ring period is taken after the band switch at the divider release, whose phase jump
    would otherwise read as a faster ring; the reference edge is the one after the probe edge."""
    period = 1 / 3.2016e9
    probe_edge, path = bench.PRERUN_PROBE, 85 * PS
    ring = list(0.3e-9 + 0.45e-9 * np.arange(5))
    start = ring[-1] + 0.4e-9
    ring += list(start + period * np.arange(int((probe_edge + 0.8e-9 - start) / period)))
    ring = np.array(ring)
    jumped = ring[ring > bench.DIV_RESET][0]
    ring[ring > jumped] -= 3 * PS
    divided = ring[ring > bench.DIV_RESET][3::bench.N] + 25 * PS

    def run_loop(deck, folder, name, tstop, log):
        t = time_grid(0.0, tstop, 5)
        table = {"time": t, "v(xloop.ph0)": clock(t, ring), "v(div_clk)": clock(t, divided, 0.6e-9),
                 f"v(xloop.{bench.BBPD_REF})": clock(t, [0.05e-9, probe_edge + path], 0.02e-9)}
        names = list(table)
        rows = np.column_stack([table[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "loop.txt").write_text(text + "\n")

    monkeypatch.setattr(bench, "run_loop", run_loop)
    lines = []
    t_first, f_free = bench.prerun(CORNER, CODES, tmp_path / "ctrl.vvp", tmp_path, (), lines.append)
    assert f_free == pytest.approx(3.2016e9, rel=2e-6)
    predicted = divided[-1] + bench.N * period
    while predicted - bench.START_ERROR - path < 7e-9:
        predicted += bench.N * period
    assert t_first == pytest.approx(predicted - bench.START_ERROR - path, abs=0.05 * PS)
    assert "path to the detector 85.0 ps" in lines[0]


# RESULTS TABLE
def lock_figures(folder, corner, **changes):
    figures = {"held_cycles": 49, "phase_error_signed_ps": -0.42, "spur_dbc": -49.74,
               "step_mismatch_pct": 15.54, "early_both": 1, "power_mw": 1.196, "cpu_minutes": 23.2}
    figures.update(changes)
    figures = {name: value for name, value in figures.items() if value is not None}
    Path(folder).mkdir(parents=True)
    bench.write_figures(spice.Corner(corner, VDD, 25.0, Path("h"), Path("n"), Path(folder)), figures)
    return folder


def test_results_table(tmp_path):
    first = lock_figures(tmp_path / "a", "ss_hot", mismatch_seed=3, held_cycles=12, early_both=0)
    second = lock_figures(tmp_path / "b", "tt")
    lines = bench.results_table([first, second]).splitlines()
    assert "schematic" in lines[0]
    assert lines[2].split(" | ")[:4] == ["| Corner", "Seed", "Held cycles", "Phase error (ps)"]
    assert lines[4] == "| ss_hot | 3 | 12 | -0.42 | -49.7 | 15.5 | 0 | 1.196 | 23.2 |"
    assert lines[5] == "| tt | none | 49 | -0.42 | -49.7 | 15.5 | 1 | 1.196 | 23.2 |"
    assert bench.results_table([second, first]).splitlines()[4].startswith("| tt | none | 49 |")


@pytest.mark.parametrize("change", ["missing", "garbled", "no_power", "nan_spur", "no_source"])
def test_results_table_refuses(tmp_path, change):
    if change == "missing":
        folder = tmp_path / "a"
    elif change == "no_power":
        folder = lock_figures(tmp_path / "a", "tt", power_mw=None)
    elif change == "nan_spur":
        folder = lock_figures(tmp_path / "a", "tt", spur_dbc=float("nan"))
    else:
        folder = lock_figures(tmp_path / "a", "tt")
        path = folder / "figures.json"
        if change == "garbled":
            path.write_text(path.read_text()[:40])
        else:
            path.write_text(path.read_text().replace('"schematic"', '"unknown"'))
    with pytest.raises(ValueError):
        bench.results_table([folder])
    assert bench.main(["table", str(folder), "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_main_records_figures(monkeypatch, tmp_path, capsys):
    corner = spice.Corner("ff_cold", VDD, -40.0, Path("h"), Path("n"), tmp_path)
    monkeypatch.setattr(spice, "bench_corner", lambda name, folder: corner)
    monkeypatch.setattr(bench, "lock", lambda *args: {"held_cycles": 50, "mismatch_seed": 6})
    assert bench.main(["lock", "--corner", "ff_cold", "--seed", "6"]) == 0
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["corner"] == "ff_cold" and record["figures"]["mismatch_seed"] == 6
    assert "held_cycles = 50" in capsys.readouterr().out
