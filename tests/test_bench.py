import math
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
SUPPLY = {"refbuf": -0.1e-3, "injgen": -0.2e-3, "ring": -1.0e-3, "divider": -0.3e-3,
          "retime": -0.05e-3, "bbpd": -0.15e-3, "outbuf": -0.4e-3}
START_UP = -3e-3                    # extra current before the measuring window

# early and fine41 as the logic samples them, one entry a reference cycle
EARLY = ([0, 1] * 9 + [0, 0]        # 0 to 19
         + [1, 0, 1, 1, 0]          # 20 to 24
         + [1, 1, 0] * 4 + [1, 0]   # 25 to 38
         + [0, 1, 0, 1, 1, 0, 1, 1, 1])   # 39 to 47
DITHER = [1 if k % 3 == 2 or k in (40, 43) else 0 for k in range(bench.CYCLES)]


# WAVEFORMS

def time_grid(start, stop, seed):
    """Steps of 0.5 to 2 ps in random order, like an ngspice transient with a 2 ps limit."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * PS, 2 * PS, int((stop - start) / (0.5 * PS)) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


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
    errors += [-40 * PS * 0.8 ** k for k in range(bench.CYCLES - bench.LAST - bench.STEP_CYCLE)]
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
        "v(xloop.xring.pos0)": pos0,
        "v(xloop.xring.neg0)": VDD - pos0,
        f"v(fine{CODES.fine})": sampled_levels(t, falls + T_REF / 4, DITHER),
    }
    for block, current in SUPPLY.items():
        table[f"i(vvdd_{block})"] = np.interp(t, [t0 - 0.6 * NS, t0 - 0.5 * NS],
                                              [current + START_UP, current])

    held = np.abs(errors[1:]) < bench.HELD_LIMIT
    held[SKIPPED[0]] = False
    powers = {block: -VDD * current * 1e3 for block, current in SUPPLY.items()}
    expected = {
        "held_cycles": bench.CYCLES - 2 - SKIPPED[0],
        "start_error_ps": START_ERROR / PS,
        "first_error_ps": 50.0,
        "phase_error_ps": abs(final) / PS,
        "phase_error_signed_ps": final / PS,
        "spur_dbc": 20 * math.log10(bessel(1, INDEX) / bessel(0, INDEX)),
        "power_mw": sum(powers.values()),
        "pulse_width_ps": 36.0,
        "epsilon_ps": epsilon / PS,
        "early_share_last": 0.75,
        "early_after_step": 0.75,
        "fine_high_share": 18 / 48,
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
    assert EARLY[39:] == [0, 1, 0, 1, 1, 0, 1, 1, 1] and len(EARLY) == bench.CYCLES
    assert sum(DITHER) == 18
    assert run.expected["spur_dbc"] == pytest.approx(-32.04, abs=0.01)
    assert run.expected["power_ring_mw"] == pytest.approx(0.7)
    assert np.count_nonzero(run.flags) > run.expected["held_cycles"]


@pytest.mark.parametrize("final, epsilon", [(3 * PS, 2 * PS), (-3 * PS, -2 * PS)])
def test_analyse_figures(final, epsilon):
    run = lock_run(final, epsilon)
    figures, _ = analysed(run.table)
    assert set(figures) == set(run.expected)
    for name, value in run.expected.items():
        tolerance = 0.5 if name == "spur_dbc" else 1e-6
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["phase_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_error_signed_ps"] == pytest.approx(final / PS, abs=1e-6)
    assert figures["epsilon_ps"] == pytest.approx(epsilon / PS, abs=1e-6)
    assert figures["power_ring_mw"] == pytest.approx(0.7, abs=1e-9)


def test_analyse_record():
    run = lock_run()
    lines = []
    _, record = analysed(run.table, lines)
    np.testing.assert_allclose(record["reference_edges"], run.reference, rtol=0, atol=EXACT)
    np.testing.assert_allclose(record["errors"], run.errors, rtol=0, atol=EXACT)
    assert record["held"] == run.flags.tolist()
    assert record["early"] == [bool(bit) for bit in EARLY]
    assert record["dither"] == [bool(bit) for bit in DITHER]
    assert record["fine_line"] == CODES.fine
    assert record["t_first"] == T_FIRST
    np.testing.assert_allclose(record["window"], run.window, rtol=0, atol=EXACT)
    assert record["window"][1] - record["window"][0] == pytest.approx(bench.LAST * T_REF)
    assert lines[0].startswith("cycle errors (ps): 50.0 37.5 28.1")
    assert lines[1] == "held flags: " + "".join("1" if flag else "0" for flag in run.flags)
    assert lines[2] == "early at the falling edges: " + "".join(map(str, EARLY))
    assert lines[4].startswith("step response (ps, pre-step mean removed):")


def test_analyse_held_run_only_at_end():
    run = lock_run()
    figures, record = analysed(run.table)
    flags = record["held"]
    assert flags[SKIPPED[0]] is False and flags[SKIPPED[0] - 1] is True
    assert figures["held_cycles"] == 11
    assert sum(flags) > 11


def test_analyse_window_excludes_start_up():
    """Power, pulse width and epsilon come from the last eight cycles alone."""
    run = lock_run()
    figures, _ = analysed(run.table)
    assert figures["power_mw"] == pytest.approx(1.54, abs=1e-9)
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
    with pytest.raises(spice.SimulationError, match="only 47 reference edges"):
        analysed(table)


def test_analyse_counts_reference_edges_after_first_only():
    run = lock_run()
    table = dict(run.table)
    early_edge = run.reference[0] - T_REF
    table["v(xloop.xbbpd.rep_edge)"] = clock(table["time"], np.append(early_edge, run.reference[:-1]),
                                             T_REF / 2)
    with pytest.raises(spice.SimulationError, match="only 47 reference edges"):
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
