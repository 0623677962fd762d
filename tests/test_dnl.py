import numpy as np
import pytest

from pavett import dnl

PS = 1e-12
STEP = 0.5 * PS
BASE = 300 * PS


def staircase(changes=None):
    """Periods at 64 codes rising by STEP, with some steps (code k to k + 1) replaced."""
    steps = np.full(63, STEP)
    for code, step in (changes or {}).items():
        steps[code] = step
    return BASE + np.concatenate(([0.0], np.cumsum(steps)))


# DNL
def test_uniform_staircase():
    result = dnl.step_dnl(staircase())
    assert result.shape == (63,)
    assert np.max(np.abs(result)) < 1e-9
    assert dnl.reversals(staircase()) == 0


def test_one_wide_step():
    result = dnl.step_dnl(staircase({20: 1.5 * STEP}))
    mean = (63 * STEP + 0.5 * STEP) / 63
    assert result[20] == pytest.approx(1.5 * STEP / mean - 1, rel=1e-9)
    assert result[19] == pytest.approx(STEP / mean - 1, rel=1e-9)
    assert int(np.argmax(np.abs(result))) == 20


def test_reversal_counted_with_its_sign():
    periods = staircase({41: -0.2 * STEP})
    result = dnl.step_dnl(periods)
    assert result[41] == pytest.approx(-0.2 * STEP / ((62 * STEP - 0.2 * STEP) / 63) - 1, rel=1e-9)
    assert dnl.reversals(periods) == 1


def test_summary_both_orders():
    mild = staircase({10: 1.3 * STEP})
    bad = staircase({40: 0.4 * STEP})
    for runs in ({1: mild, 2: bad}, {2: bad, 1: mild}):
        result = dnl.summary(runs)
        assert result["worst_seed"] == 2 and result["worst_code"] == 40
        assert result["worst_dnl"] < 0
        assert result["dnl_lsb"] == pytest.approx(1 - 0.4 * STEP / ((62.4 * STEP) / 63), rel=1e-9)
        assert result["reversals"] == 0


def test_summary_reversals_summed():
    runs = {1: staircase({5: -0.1 * STEP}), 2: staircase({50: -0.1 * STEP}), 3: staircase()}
    assert dnl.summary(runs)["reversals"] == 2


def test_lsb_share():
    periods = staircase()
    expected = 100 * STEP / np.mean(periods)
    assert dnl.summary({1: periods})["lsb_pct"] == pytest.approx(expected, rel=1e-9)


# BAD INPUT
@pytest.mark.parametrize("periods", [
    [],
    [BASE, BASE + STEP],
    [[BASE, BASE + STEP, BASE + 2 * STEP]],
    [BASE, float("nan"), BASE + 2 * STEP],
    [BASE, -BASE, BASE + 2 * STEP],
    [BASE + 2 * STEP, BASE + STEP, BASE],
    [BASE, BASE, BASE],
])
def test_garbled_staircase_fails(periods):
    with pytest.raises(ValueError):
        dnl.step_dnl(periods)


def test_no_seed_fails():
    with pytest.raises(ValueError, match="no seed"):
        dnl.summary({})


def test_limits_from_the_locked_rows(tmp_path):
    assert dnl.limits() == {"dnl_lsb": 0.8, "reversals": 0.0}
    missing = tmp_path / "limits.toml"
    missing.write_text('[[spec]]\nname = "fine_dnl"\nfigure = "dnl.dnl_lsb"\nmax = 0.8\n')
    with pytest.raises(ValueError, match="fine_reversals"):
        dnl.limits(missing)


# BAND SEARCH
def test_band_estimate():
    bands = [0, 21, 42, 63]
    periods = np.array([200, 290, 380, 470]) * PS
    assert dnl.estimate_band(bands, 1 / periods) == round(21 * (312.5 - 200) / 90)
    with pytest.raises(dnl.spice.SimulationError, match="does not slow"):
        dnl.estimate_band(bands, 1 / periods[::-1])


def test_nearest_band_both_sides():
    assert dnl.nearest_band([16, 17, 18], [3.31e9, 3.19e9, 3.05e9]) == 17
    assert dnl.nearest_band([18, 17, 16], [3.05e9, 3.19e9, 3.31e9]) == 17
    assert dnl.nearest_band([16, 17], [3.21e9, 3.05e9]) == 16


def test_unknown_corner_fails(tmp_path, capsys):
    assert dnl.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "dnl bench failed" in capsys.readouterr().err


# BENCH WIRING
def fake_ring(settings, mismatch):
    """Ring frequency falling with the band, and a wide step at code 13 under seed 2."""
    result = []
    for band, fine in settings:
        wide = 0.6 if mismatch == 2 and fine > 13 else 0.0
        period = (200 + 7 * band) * PS + (fine + wide) * STEP
        result.append(1 / period)
    return result


def test_bench_on_a_fake_ring(tmp_path, monkeypatch):
    calls = []

    def frequencies(corner, settings, folder, periods=2, mismatch=None, step=None):
        calls.append((len(settings), mismatch))
        return fake_ring(settings, mismatch)

    def run_taps(corner, settings, folder, mismatch=None, step=None):
        return [1 / f for f in frequencies(corner, settings, folder, 3, mismatch)]

    monkeypatch.setattr(dnl.ring, "frequencies", frequencies)
    monkeypatch.setattr(dnl, "run_taps", run_taps)
    corner = dnl.spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "c", tmp_path)
    figures = dnl.dnl(corner, tmp_path, [1, 2, 3], log=lambda text: None)

    # 3.2 GHz at fine 32 needs 312.5 ps: band 13.8, so band 14 is nearest
    assert figures["band"] == 14
    assert figures["worst_seed"] == 2 and figures["worst_code"] == 13
    assert figures["dnl_lsb"] == pytest.approx(1.6 / (63.6 / 63) - 1, rel=1e-9)
    assert figures["dnl_margin_lsb"] == pytest.approx(0.8 - figures["dnl_lsb"])
    assert figures["reversals"] == 0
    assert sorted(m for n, m in calls if n == 64) == [1, 2, 3]
    assert all(m is None for n, m in calls if n != 64)
    assert (tmp_path / "dnl.json").is_file()


def test_bench_fails_on_a_ring_that_does_not_slow(tmp_path, monkeypatch):
    def run_taps(corner, settings, folder, mismatch=None, step=None):
        return [300 * PS + (63 - fine) * STEP for band, fine in settings]

    monkeypatch.setattr(dnl, "run_taps", run_taps)
    corner = dnl.spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "c", tmp_path)
    with pytest.raises(ValueError, match="does not rise"):
        dnl.dnl(corner, tmp_path, [1], band=10, log=lambda text: None)


def test_failed_seed_is_recorded_and_fails(tmp_path, monkeypatch):
    def run_taps(corner, settings, folder, mismatch=None, step=None):
        if mismatch == 2:
            raise dnl.spice.SimulationError("the ring stopped")
        return [1 / f for f in fake_ring(settings, mismatch)]

    monkeypatch.setattr(dnl, "run_taps", run_taps)
    corner = dnl.spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "c", tmp_path)
    with pytest.raises(dnl.spice.SimulationError, match=r"seeds \[2\] failed"):
        dnl.dnl(corner, tmp_path, [1, 2, 3], band=14, log=lambda text: None)
    record = (tmp_path / "dnl.json").read_text()
    assert "the ring stopped" in record and '"1"' in record and '"3"' in record


# EDGES OF THE EIGHT TAPS
def tap_table(periods_by_code, measured, settle_error=5 * PS, vdd=0.7):
    """Eight taps 45 degrees apart and the sequencer gate, on a 0.5 ps grid.

    Each code gets one settling cycle, whose period is off by settle_error, then the
    measured cycles. Codes change and the gate moves 10 ps after a ph0 fall.
    """
    cycles = [250 * PS] * 4
    gate_cycles = [False] * 4
    for period in periods_by_code:
        cycles += [period + settle_error] + [period] * measured
        gate_cycles += [False] + [True] * measured
    cycles.append(250 * PS)
    gate_cycles.append(False)
    falls = 100 * PS + np.concatenate(([0.0], np.cumsum(cycles)))
    t = np.arange(0.0, falls[-1], 0.5 * PS)
    phase = np.interp(t, falls, 0.25 + np.arange(falls.size))
    table = {"time": t}
    for k in range(8):
        table[f"v(ph{k})"] = vdd / 2 * (1 + np.cos(2 * np.pi * (phase - k / 8)))
    gate = np.zeros_like(t)
    for start, stop, high in zip(falls[:-1], falls[1:], gate_cycles):
        if high:
            gate[(t >= start + 10 * PS) & (t < stop + 10 * PS)] = vdd
    table["v(gate)"] = gate
    return table


def test_tap_periods_known_staircase():
    periods = [300 * PS, 301.5 * PS, 299 * PS, 310 * PS]
    found = dnl.tap_periods(tap_table(periods, 3), 0.7, 4, 3)
    assert found == pytest.approx(periods, abs=1e-4 * PS)


def test_tap_periods_settling_cycle_left_out():
    periods = [300 * PS, 300.5 * PS]
    found = dnl.tap_periods(tap_table(periods, 2, settle_error=30 * PS), 0.7, 2, 2)
    assert found == pytest.approx(periods, abs=1e-4 * PS)


def test_tap_periods_bad_input():
    table = tap_table([300 * PS, 301 * PS], 3)
    with pytest.raises(ValueError, match="2 measuring windows"):
        dnl.tap_periods(table, 0.7, 3, 3)
    with pytest.raises(ValueError, match="ph0 cycles"):
        dnl.tap_periods(table, 0.7, 2, 4)
    with pytest.raises(ValueError, match="at least 2"):
        dnl.tap_periods(table, 0.7, 2, 1)
    del table["v(ph5)"]
    with pytest.raises(ValueError, match="ph5"):
        dnl.tap_periods(table, 0.7, 2, 3)


def test_tap_periods_flat_tap_fails():
    table = tap_table([300 * PS, 301 * PS], 3)
    table["v(ph3)"] = np.full_like(table["time"], 0.7)
    with pytest.raises(ValueError):
        dnl.tap_periods(table, 0.7, 2, 3)


def test_dnl_deck_probes_every_tap_with_slow_logic(tmp_path):
    corner = dnl.spice.corner_standalone("tt", tmp_path)
    deck, _, _ = dnl.ring.stepped_deck(corner, [(17, 0), (17, 1)], dnl.PERIODS, None,
                                       logic_delay=dnl.LOGIC_DELAY, probes=dnl.TAPS)
    probe = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert all(tap in probe.split() for tap in dnl.TAPS)
    assert f"delay={dnl.LOGIC_DELAY}" in deck and f"delay={dnl.ring.T_LOGIC} " not in deck
