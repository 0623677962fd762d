import math

import numpy as np
import pytest

from pavett import measure

F_REF = 400e6
F_OUT = 3.2e9
PS = 1e-12


def spice_grid(start, stop, step, seed):
    """Non-uniform time points, like an ngspice transient with a maximum step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * (stop - start) / step) + 10)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def trapezoid_pulses(t, starts, width, edge, high=0.7):
    """Pulses whose 50% width is exactly width, with linear edges of duration edge."""
    v = np.zeros_like(t)
    for start in starts:
        corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        v += np.interp(t, corners, [0.0, high, high, 0.0], left=0.0, right=0.0)
    return v


# WAVEFORM FILES

def write(path, text):
    path.write_text(text)
    return path


GOOD = (" time            v(clk_out)      vdd_ring#branch \n"
        " 0.00000000e+00  7.00000000e-01  -1.00000000e-03 \n"
        " 1.00000000e-12  3.50000000e-01  -2.00000000e-03 \n"
        " 2.50000000e-12  0.00000000e+00  -3.00000000e-03 \n")


def test_read_table_good(tmp_path):
    table = measure.read_table(write(tmp_path / "good.txt", GOOD))
    assert list(table) == ["time", "v(clk_out)", "vdd_ring#branch"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-12, 2.5e-12])
    np.testing.assert_array_equal(table["v(clk_out)"], [0.7, 0.35, 0.0])
    np.testing.assert_array_equal(table["vdd_ring#branch"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    ("\n 0.0 1.0\n 1.0 2.0\n", "no vector names"),
    (" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n", "numbers, not vector names"),
    (" time v(a)\n 0.0 1.0\n 1.0\n", "1 fields"),
    (" time v(a)\n 0.0 1.0\n 1.0 oops\n", "not a number"),
    (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "not finite"),
    (" time v(a)\n 0.0 1.0\n 2.0 2.0\n 1.0 3.0\n", "goes back"),
    (" time v(a)\n 1.0 1.0\n 1.0 2.0\n", "fewer than 2 distinct"),
    (" time v(a)\n 0.0 1.0\n", "at least 2"),
    (" time v(a)\n", "at least 2"),
])
def test_read_table_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(write(tmp_path / "bad.txt", text))


def test_read_table_repeated_time(tmp_path):
    text = " time v(a)\n 0.0 1.0\n 1.0 2.0\n 1.0 2.5\n 2.0 3.0\n"
    table = measure.read_table(write(tmp_path / "repeat.txt", text))
    np.testing.assert_array_equal(table["time"], [0.0, 1.0, 2.0])
    np.testing.assert_array_equal(table["v(a)"], [1.0, 2.5, 3.0])


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt")


# EDGES

def test_crossings_sine():
    phase = 0.3
    t = spice_grid(0.0, 2e-9, 1 * PS, seed=1)
    v = 0.35 + 0.35 * np.sin(2 * math.pi * F_OUT * t + phase)
    k = np.arange(1, 7)
    rises = (2 * math.pi * k - phase) / (2 * math.pi * F_OUT)
    falls = (2 * math.pi * k - math.pi - phase) / (2 * math.pi * F_OUT)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "rise"), rises, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "fall"), falls, rtol=0, atol=0.01 * PS)


def test_crossings_square():
    t = spice_grid(0.0, 1e-9, 1 * PS, seed=2)
    period = 1 / F_OUT
    starts = 40 * PS + period * np.arange(3)
    v = trapezoid_pulses(t, starts, period / 2, 20 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "rise"), starts, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(measure.crossings(t, v, 0.35, "fall"), starts + period / 2,
                               rtol=0, atol=1e-6 * PS)


def test_crossings_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, t, 0.5e-9, "up")
    with pytest.raises(ValueError, match="no fall"):
        measure.crossings(t, t, 0.5e-9, "fall")
    with pytest.raises(ValueError, match="10"):
        measure.crossings(t, t[:-1], 0.5e-9, "rise")
    with pytest.raises(ValueError, match="increasing"):
        measure.crossings(t[::-1], t, 0.5e-9, "rise")


def test_phase_error_sign():
    ref = 100 * PS + np.arange(6) / F_REF
    late = measure.phase_errors(ref, ref + 7 * PS, 100 * PS)
    np.testing.assert_allclose(late, 7 * PS, rtol=1e-6)
    early = measure.phase_errors(ref, ref - 5 * PS, 100 * PS)
    np.testing.assert_allclose(early, -5 * PS, rtol=1e-6)


def test_phase_error_unpaired():
    ref = 100 * PS + np.arange(4) / F_REF
    div = np.delete(ref + 7 * PS, 2)
    div[-1] += 200 * PS
    errors = measure.phase_errors(ref, div, 100 * PS)
    np.testing.assert_allclose(errors[:2], 7 * PS, rtol=1e-6)
    assert np.isnan(errors[2]) and np.isnan(errors[3])
    pairs = measure.pair_edges(ref, div, 100 * PS)
    assert pairs[2] == (ref[2], None)


@pytest.mark.parametrize("offsets, expected", [((-3, 8), -3), ((-8, 3), 3)])
def test_pair_edges_nearest(offsets, expected):
    ref = np.array([1e-9])
    div = ref + np.array(offsets) * PS
    [(paired_ref, paired_div)] = measure.pair_edges(ref, div, 20 * PS)
    assert paired_ref == ref[0]
    assert paired_div == pytest.approx(ref[0] + expected * PS, abs=1e-6 * PS)


def test_pair_edges_missing():
    with pytest.raises(ValueError, match="div_edges is empty"):
        measure.pair_edges([1e-9], [], 20 * PS)
    with pytest.raises(ValueError, match="window"):
        measure.pair_edges([1e-9], [1e-9], 0.0)


# LOCK

def lock_edges(cycles=8, n=8):
    ring_period = 1 / (n * F_REF)
    ring = 20 * PS + ring_period * np.arange(n * cycles + 1)
    div = ring[::n] + 40 * PS
    ref = div - 3 * PS
    return ref, div, ring


def test_held_flags():
    ref, div, ring = lock_edges()
    np.testing.assert_array_equal(measure.held_flags(ref, div, ring, 8, 25 * PS), [True] * 8)

    short = np.delete(ring, 2 * 8 + 4)
    off = div.copy()
    off[6] += 30 * PS
    expected = [True, True, False, True, True, False, True, True]
    np.testing.assert_array_equal(measure.held_flags(ref, off, short, 8, 25 * PS), expected)
    np.testing.assert_array_equal(measure.held_flags(ref, div, short, 7, 25 * PS),
                                  [False, False, True, False, False, False, False, False])


def test_held_flags_late_and_early_alike():
    ref, div, ring = lock_edges()
    for shift in (-30 * PS, 30 * PS):
        off = div.copy()
        off[4] += shift
        flags = measure.held_flags(ref, off, ring, 8, 25 * PS)
        assert list(np.flatnonzero(~flags)) == [3]


def test_held_flags_missing_divided_edge():
    ref, div, ring = lock_edges()
    flags = measure.held_flags(ref, np.delete(div, 5), ring, 8, 25 * PS)
    assert list(np.flatnonzero(~flags)) == [4, 5]


@pytest.mark.parametrize("flags, expected", [
    ([True, False, True, True], 2),
    ([True, True, False, True], 1),
    ([True, True, True, False], 0),
    ([True, True, True, True], 4),
])
def test_held_at_end(flags, expected):
    assert measure.held_at_end(flags) == expected


def test_held_at_end_bad_input():
    with pytest.raises(ValueError):
        measure.held_at_end([])
    with pytest.raises(ValueError, match="boolean"):
        measure.held_at_end([1.0, float("nan")])


def test_static_phase_error():
    errors = np.array([np.nan, 40, 20, 1, 2, 3, 6]) * PS
    assert measure.static_phase_error(errors, 4) == pytest.approx(3 * PS)
    assert measure.static_phase_error(-errors, 4) == pytest.approx(-3 * PS)
    with pytest.raises(ValueError, match="NaN"):
        measure.static_phase_error(errors, 7)
    with pytest.raises(ValueError, match="the last 8"):
        measure.static_phase_error(errors, 8)


@pytest.mark.parametrize("periods", [(310, 315, 312), (315, 310, 312)])
def test_period_stats(periods):
    edges = np.concatenate(([0.0], np.cumsum(periods))) * PS
    mean, peak_to_peak = measure.period_stats(edges)
    assert mean == pytest.approx(np.mean(periods) * PS)
    assert peak_to_peak == pytest.approx(5 * PS)


def test_mean_period():
    rises = [100 * PS, 400 * PS, 700 * PS]
    falls = [260 * PS, 562 * PS]
    assert measure.mean_period(rises, falls) == pytest.approx(301 * PS, rel=1e-9)
    assert measure.mean_period(falls, rises) == pytest.approx(301 * PS, rel=1e-9)


@pytest.mark.parametrize("rises, falls", [([100 * PS], [260 * PS, 562 * PS]),
                                          ([100 * PS, 400 * PS], []),
                                          ([400 * PS, 100 * PS], [260 * PS, 562 * PS])])
def test_mean_period_bad(rises, falls):
    with pytest.raises(ValueError):
        measure.mean_period(rises, falls)


def test_period_stats_too_few():
    with pytest.raises(ValueError, match="at least 3"):
        measure.period_stats([0.0, 312 * PS])


# SPECTRUM

def modulated(index, am=0.0, cycles=8):
    """Carrier at F_OUT, phase modulated at F_REF with the given index, plus optional AM.

    PM puts +index/2 on the upper and -index/2 on the lower sideband, AM puts am/2 on both,
    so the sidebands are |index + am| / 2 and |index - am| / 2 of the carrier.
    """
    start = 1e-9
    stop = start + cycles / F_REF
    t = spice_grid(0.0, stop + 0.1e-9, 1 * PS, seed=3)
    modulation = 2 * math.pi * F_REF * t
    v = 0.35 + 0.3 * (1 + am * np.cos(modulation)) * np.sin(2 * math.pi * F_OUT * t + index * np.sin(modulation))
    return t, v, start, stop


def test_spur_pm():
    t, v, start, stop = modulated(0.02)
    assert measure.spur_dbc(t, v, start, stop, F_OUT, F_REF) == pytest.approx(-40.0, abs=0.3)


@pytest.mark.parametrize("am", [0.01, -0.01])
def test_spur_larger_sideband(am):
    t, v, start, stop = modulated(0.02, am)
    expected = 20 * math.log10(0.015)
    assert measure.spur_dbc(t, v, start, stop, F_OUT, F_REF) == pytest.approx(expected, abs=0.3)


def test_spur_bad_window():
    t, v, start, stop = modulated(0.02)
    with pytest.raises(ValueError, match="shorter"):
        measure.spur_dbc(t, v, start, start + 1 / F_REF, F_OUT, F_REF)
    with pytest.raises(ValueError, match="whole number"):
        measure.spur_dbc(t, v, start, stop - 100 * PS, F_OUT, F_REF)
    with pytest.raises(ValueError, match="outside the data"):
        measure.spur_dbc(t, v, 0.5e-9, stop + 0.5e-9, F_OUT, F_REF)


def test_spur_carrier_out_of_range():
    t, v, start, stop = modulated(0.02)
    coarse = np.arange(0.0, t[-1], 200 * PS)
    with pytest.raises(ValueError, match="outside the FFT range"):
        measure.spur_dbc(coarse, np.interp(coarse, t, v), start, stop, F_OUT, F_REF)


def tones(sidebands, cycles=16):
    """Carrier at F_OUT with sidebands {offset in Hz: level in dBc}, a negative offset below it."""
    start = 1e-9
    stop = start + cycles / F_REF
    t = spice_grid(0.0, stop + 0.1e-9, 1 * PS, seed=5)
    v = 0.35 + 0.3 * np.sin(2 * math.pi * F_OUT * t)
    for offset, level in sidebands.items():
        v += 0.3 * 10 ** (level / 20) * np.cos(2 * math.pi * (F_OUT + offset) * t + 1.0)
    return t, v, start, stop


@pytest.mark.parametrize("sidebands, worst, offset", [
    ({-200e6: -30.0, 400e6: -40.0}, -30.0, 200e6),
    ({-200e6: -40.0, 400e6: -30.0}, -30.0, 400e6),
    ({200e6: -30.0, 400e6: -40.0}, -30.0, 200e6),
    ({-25e6: -45.0, 800e6: -52.0}, -45.0, 25e6),
    ({1.6e9: -35.0, -1.575e9: -38.0}, -35.0, 1.6e9),
])
def test_worst_sideband(sidebands, worst, offset):
    t, v, start, stop = tones(sidebands)
    level, found = measure.worst_sideband(t, v, start, stop, F_OUT)
    assert level == pytest.approx(worst, abs=0.2)
    assert found == pytest.approx(offset, rel=1e-9)


@pytest.mark.parametrize("lower, upper", [(-30.0, -36.0), (-36.0, -30.0)])
def test_worst_sideband_unequal_pair(lower, upper):
    t, v, start, stop = tones({-400e6: lower, 400e6: upper})
    level, found = measure.worst_sideband(t, v, start, stop, F_OUT)
    assert level == pytest.approx(-30.0, abs=0.2) and found == pytest.approx(400e6)


def test_worst_sideband_reads_pm_like_the_reference_spur():
    t, v, start, stop = modulated(0.02, cycles=16)
    level, found = measure.worst_sideband(t, v, start, stop, F_OUT)
    assert level == pytest.approx(measure.spur_dbc(t, v, start, stop, F_OUT, F_REF), abs=0.05)
    assert level == pytest.approx(-40.0, abs=0.3) and found == pytest.approx(F_REF)


def test_worst_sideband_clean_carrier():
    t, v, start, stop = tones({})
    level, _ = measure.worst_sideband(t, v, start, stop, F_OUT)
    assert level < -70


def test_worst_sideband_bad_input():
    t, v, start, stop = tones({200e6: -30.0})
    with pytest.raises(ValueError, match="whole number"):
        measure.worst_sideband(t, v, start, stop - 100 * PS, F_OUT)
    with pytest.raises(ValueError, match="outside the data"):
        measure.worst_sideband(t, v, start, stop + 0.5e-9, F_OUT)
    with pytest.raises(ValueError, match="not finite"):
        measure.worst_sideband(t, np.where(t > 20e-9, np.nan, v), start, stop, F_OUT)
    with pytest.raises(ValueError, match="no carrier"):
        measure.worst_sideband(t, np.full_like(t, 0.35), start, stop, F_OUT)
    with pytest.raises(ValueError, match="too few"):
        coarse = np.arange(0.0, t[-1], 200 * PS)
        measure.worst_sideband(coarse, np.interp(coarse, t, v), start, stop, F_OUT)
    with pytest.raises(ValueError, match="points"):
        measure.worst_sideband(t, v[:-1], start, stop, F_OUT)


# POWER

def supply_current(sign):
    """Current of -2 mA with a spike to -6 mA each 400 MHz cycle, mean -2.04 mA.

    The ramp corners are time points, as ngspice puts them, so trapezoids are exact.
    """
    period = 1 / F_REF
    corners = [k * period + offset * PS for k in range(10) for offset in (100, 110, 125, 135)]
    t = np.union1d(spice_grid(0.0, 10 * period, 5 * PS, seed=4), corners)
    spikes = np.zeros_like(t)
    for k in range(10):
        spikes += np.interp(t, corners[4 * k:4 * k + 4], [0, 1, 1, 0], left=0, right=0)
    return t, sign * (-2e-3 - 4e-3 * spikes)


def test_average_power():
    t, i = supply_current(+1)
    mean = 2e-3 + 4e-3 * 25 * PS * F_REF
    power = measure.average_power(t, i, 0.7, 2 / F_REF, 10 / F_REF)
    assert power == pytest.approx(0.7 * mean, rel=1e-3)


def test_average_power_absorbing_source():
    t, i = supply_current(-1)
    mean = 2e-3 + 4e-3 * 25 * PS * F_REF
    assert measure.average_power(t, i, 0.7, 2 / F_REF, 10 / F_REF) == pytest.approx(-0.7 * mean, rel=1e-3)


def test_average_power_partial_window():
    t, i = supply_current(+1)
    start = 1 / F_REF + 110 * PS
    stop = 1 / F_REF + 200 * PS
    expected = 0.7 * (6e-3 * 15 + 4e-3 * 10 + 2e-3 * 65) * PS / (stop - start)
    assert measure.average_power(t, i, 0.7, start, stop) == pytest.approx(expected, rel=1e-3)


def test_average_power_bad_window():
    t, i = supply_current(+1)
    with pytest.raises(ValueError, match="empty window"):
        measure.average_power(t, i, 0.7, 1e-9, 1e-9)
    with pytest.raises(ValueError, match="outside the data"):
        measure.average_power(t, i, 0.7, 1e-9, 1.0)


# PULSES

def test_pulse_widths_and_centres():
    t = spice_grid(0.0, 3e-9, 1 * PS, seed=5)
    starts = np.array([0.4, 1.4, 2.4]) * 1e-9
    v = trapezoid_pulses(t, starts, 35 * PS, 10 * PS)
    v += trapezoid_pulses(t, [-0.1e-9, 2.98e-9], 200 * PS, 10 * PS)
    np.testing.assert_allclose(measure.pulse_widths(t, v, 0.35), 35 * PS, rtol=0, atol=1e-6 * PS)
    np.testing.assert_allclose(measure.pulse_centres(t, v, 0.35), starts + 17.5 * PS, rtol=0, atol=1e-6 * PS)


def test_pulse_widths_none():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="no rise"):
        measure.pulse_widths(t, np.zeros_like(t), 0.35)


# BANG-BANG DECISIONS

@pytest.mark.parametrize("bits, expected", [
    ([1, 1, 1, 1, 1, 1, 1, 1], 0),
    ([0, 0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 1, 1, 1, 1, 1, 1, 0], 1),
    ([0, 1, 1, 1, 1, 1, 1, 1], 1),
    ([1, 0, 0, 0, 0, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 0, 0, 1], 1),
    ([0, 1, 1, 1, 1, 1, 1, 1, 1], 0),     # the 0 lies before the last 8
    ([1, 0, 0, 0, 0, 0, 0, 0, 0], 0),
])
def test_both_values(bits, expected):
    assert measure.both_values(bits, 8) == expected
    assert measure.both_values(np.array(bits, dtype=bool), 8) == expected


@pytest.mark.parametrize("bits, last, message", [
    ([1, 0, 1], 8, "the last 8"),
    ([], 8, "non-empty"),
    ([1, 0, 2, 1], 2, "other than 0 and 1"),
    ([1, 0, 1], 1, "at least 2"),
    ([[1, 0], [0, 1]], 2, "1-D"),
])
def test_both_values_bad(bits, last, message):
    with pytest.raises(ValueError, match=message):
        measure.both_values(bits, last)


@pytest.mark.parametrize("bits, expected", [
    ([1, 1, 1, 0], 0.5),
    ([0, 0, 0, 1], -0.5),
    ([1, 1, 1, 1], 1.0),
    ([0, 0, 0, 0], -1.0),
    ([1, 0], 0.0),
])
def test_signed_share(bits, expected):
    assert measure.signed_share(bits) == expected


def test_signed_share_bad():
    with pytest.raises(ValueError):
        measure.signed_share([])
    with pytest.raises(ValueError):
        measure.signed_share([1, -1])
