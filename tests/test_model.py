import json
import math
from pathlib import Path

import numpy as np
import pytest

from pavett import model

PS = 1e-12
T_REF = model.T_REF
CASES = Path(__file__).resolve().parent / "cases"
RING_HZ = 3.2e9                      # band 20 at fine 32, N = 8 with no drift
HALF = 1 / RING_HZ / 2
WIDTH = 36 * PS
BETA = 0.3
SATURATION = 6 * PS


def tanh_table(beta=BETA, saturation=SATURATION, half=HALF, points=41):
    """A response that saturates smoothly and repeats every half period, with slope beta at zero."""
    offset = np.linspace(-half / 2, half / 2, points, endpoint=False)
    correction = saturation * np.tanh(beta * offset / saturation) * np.cos(np.pi * offset / half) ** 2
    return {"offset_s": offset.tolist(), "correction_s": correction.tolist(),
            "pulse_width_s": WIDTH, "half_period_s": half}


def corner_data(**changes):
    band_hz = [RING_HZ * (1 + 0.02 * (20 - band)) for band in range(64)]
    data = {"corner": "tt", "source": "schematic, test figures", "f_ref": 4e8,
            "band_hz": band_hz, "fine_per_unit": [-0.002] * 64,
            "injection": tanh_table(), "detector_offset_s": 0.0, "count_hold_s": 40e-9,
            "divider_latency_s": 30 * PS, "pulse_delay_s": 0.0,
            "restart_cycles": {"6": 4, "7": 4, "8": 6, "9": 5}}
    data.update(changes)
    return data


def params(**changes):
    return model.CornerParams.from_json(corner_data(**changes))


def settled_loop(**changes):
    loop = model.Loop(params(**changes), n=8, seed=1)
    loop.error_s = 0.0
    return loop


# RING TABLE
def test_ring_frequency_table():
    corner = params()
    assert corner.ring_hz(20, 32) == pytest.approx(RING_HZ)
    assert corner.ring_hz(19, 32) == pytest.approx(RING_HZ * 1.02)
    # period linear in the code: ten units of 0.2% lower the frequency by 1/1.02
    assert corner.ring_hz(20, 42) == pytest.approx(RING_HZ / 1.02)
    assert corner.ring_hz(20, 22) == pytest.approx(RING_HZ / 0.98)
    with pytest.raises(ValueError):
        corner.ring_hz(64, 32)
    with pytest.raises(ValueError):
        corner.ring_hz(20, 64)


def test_fine_slope_interpolation():
    band_hz = np.linspace(6e9, 1.5e9, 64)
    measured = {10: -0.003 * band_hz[10] / 5e9, 30: -0.001 * band_hz[30] / 5e9}
    filled = model.fill_fine_slopes(band_hz, measured)
    assert filled[10] == pytest.approx(measured[10])
    assert filled[30] == pytest.approx(measured[30])
    assert filled[20] / band_hz[20] == pytest.approx(-0.002 / 5e9)
    assert filled[0] / band_hz[0] == pytest.approx(-0.003 / 5e9)
    assert filled[63] / band_hz[63] == pytest.approx(-0.001 / 5e9)
    reversed_order = model.fill_fine_slopes(band_hz, {30: measured[30], 10: measured[10]})
    assert np.allclose(filled, reversed_order)
    with pytest.raises(ValueError):
        model.fill_fine_slopes(band_hz, {})


# LOOP
def test_drift_is_n_periods_minus_reference():
    loop = settled_loop()
    ring = params().ring_hz(19, 32)
    for _ in range(5):
        loop.cycle(19, 32, 0, 0, 0, 2)
    assert loop.error_s == pytest.approx(5 * (8 / ring - T_REF))
    assert loop.error_s < 0                 # a faster ring brings the divided edge early

    loop = settled_loop()
    loop.cycle(19, 32, 0, 0, 0, 3)          # N = 9 at the same ring is late
    assert loop.error_s == pytest.approx(9 / ring - T_REF)
    assert loop.error_s > 0


def test_injection_correction_and_beta():
    table = model.Injection.from_json(tanh_table())
    assert table.beta == pytest.approx(BETA, rel=0.03)
    assert table.correction(5 * PS) == pytest.approx(BETA * 5 * PS, rel=0.05)
    assert table.correction(-5 * PS) == pytest.approx(-BETA * 5 * PS, rel=0.05)
    assert table.correction(HALF / 2 - 1 * PS) == pytest.approx(0, abs=0.2 * PS)

    loop = settled_loop()
    loop.error_s = 10 * PS
    loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.correction == pytest.approx(table.correction(10 * PS))
    assert loop.error_s == pytest.approx(10 * PS - table.correction(10 * PS))

    # the response repeats every half ring period
    loop = settled_loop()
    loop.error_s = 10 * PS + HALF
    loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.correction == pytest.approx(table.correction(10 * PS))


def test_detector_sign_and_offset():
    loop = settled_loop()
    loop.error_s = -3 * PS
    early, _ = loop.cycle(20, 32, 0, 0, 0, 2)
    assert early == 1
    loop.error_s = 3 * PS
    early, _ = loop.cycle(20, 32, 0, 0, 0, 2)
    assert early == 0

    # injection pulls the crossing to the pulse centre, which the detector sees offset
    loop = settled_loop(detector_offset_s=4 * PS)
    loop.error_s = 20 * PS
    for _ in range(60):
        early, _ = loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.error_s == pytest.approx(4 * PS, abs=0.01 * PS)
    assert early == 0


def test_ring_count_wraps_and_holds():
    loop = settled_loop()
    for _ in range(10):
        _, count = loop.cycle(20, 32, 0, 0, 1, 2)
    assert count == 80                       # 8 ring cycles a reference cycle
    assert loop.pair_count == 40
    for _ in range(120):
        _, count = loop.cycle(20, 32, 0, 0, 1, 2)
    assert count == 1040 - 1024
    for _ in range(16):                      # 40 ns of hold
        _, held = loop.cycle(20, 32, 0, 0, 0, 2)
    assert held == count
    _, corrupted = loop.cycle(20, 32, 0, 0, 0, 2)
    assert corrupted != count
    for _ in range(5):
        _, still = loop.cycle(20, 32, 0, 0, 0, 2)
    assert still == corrupted                # one jump a hold
    _, counting = loop.cycle(20, 32, 0, 0, 1, 2)
    assert (counting - corrupted) % 1024 == 8
    _, cleared = loop.cycle(20, 32, 0, 1, 0, 2)
    assert cleared == 0

    loop = settled_loop(count_hold_bound=True)
    for _ in range(10):
        _, count = loop.cycle(20, 32, 0, 0, 1, 2)
    for _ in range(40):
        _, held = loop.cycle(20, 32, 0, 0, 0, 2)
    assert held == count == 80


def counted(loop, cycles, inj_en=1, event=None):
    """Ring cycles counted over cycles reference cycles, event(loop) called before the first."""
    _, before = loop.cycle(20, 32, inj_en, 0, 1, 2)
    if event is not None:
        event(loop)
    for _ in range(cycles):
        _, after = loop.cycle(20, 32, inj_en, 0, 1, 2)
    return (after - before) % 1024


def test_ring_count_follows_the_injected_ring():
    # A ring 0.1% slow, held by the injection, gives 8 edges every reference period, where the
    # free-running ring loses one every 125 periods.
    loop = settled_loop()
    loop.scale_frequency(0.999)
    for _ in range(200):
        loop.cycle(20, 32, 1, 0, 1, 2)
    assert counted(loop, 125) == 1000 % 1024
    loop = settled_loop()
    loop.scale_frequency(0.999)
    assert counted(loop, 125, inj_en=0) == 999


def test_ring_count_sees_a_slip_and_a_reference_delay():
    loop = settled_loop()
    for _ in range(100):
        loop.cycle(20, 32, 1, 0, 1, 2)
    assert counted(loop, 50, event=lambda loop: loop.slip(1)) == 399
    assert counted(loop, 50, event=lambda loop: loop.slip(-2)) == 402
    # the reference a ring period late: the window that holds the delay takes one edge more
    assert counted(loop, 50, event=lambda loop: loop.delay_reference(1 / 3.2e9)) == 401


def test_reference_offset_moves_the_count():
    loop = settled_loop()
    loop.offset_reference(-0.001)            # reference 0.1% slow: longer windows
    assert counted(loop, 125, inj_en=0) == 1001
    with pytest.raises(ValueError):
        loop.offset_reference(float("nan"))


def test_count_gate_from_the_corner_file():
    assert params().count_gate_s == pytest.approx(model.COUNT_GATE_S)
    assert params(count_gate_s=80 * PS).count_gate_s == pytest.approx(80 * PS)
    with pytest.raises(model.CornerFileError):
        params(count_gate_s="late")


def test_div_rst_restarts_in_step():
    loop = settled_loop()
    loop.error_s = 100 * PS
    early, _ = loop.cycle(20, 32, 0, 1, 1, 2)
    assert early == 0
    assert loop.error_s == pytest.approx(100 * PS)
    loop.cycle(20, 32, 0, 0, 0, 2)
    # release at 1250 ps, first crossing after it at 1350 ps, sixth at 2912.5 ps
    assert loop.error_s == pytest.approx(412.5 * PS)


def test_restart_needs_its_cycles():
    loop = settled_loop(restart_cycles={"6": 4})
    loop.cycle(20, 32, 0, 1, 0, 2)
    with pytest.raises(model.CornerFileError, match="N = 8"):
        loop.cycle(20, 32, 0, 0, 0, 2)


def test_events():
    loop = settled_loop()
    loop.delay_reference(40 * PS)
    loop.cycle(20, 32, 0, 0, 0, 2)
    assert loop.error_s == pytest.approx(-40 * PS)
    loop.slip(1)
    assert loop.error_s == pytest.approx(-40 * PS + 2 * HALF)
    loop = settled_loop()
    loop.scale_frequency(1.001)
    loop.cycle(20, 32, 0, 0, 0, 2)
    assert loop.error_s == pytest.approx(8 / (RING_HZ * 1.001) - T_REF)
    with pytest.raises(ValueError):
        loop.scale_frequency(0)


def test_cycle_rejects_bad_inputs():
    loop = settled_loop()
    for arguments in ((20, 32, 2, 0, 0, 2), (20, 32, 0, 0, 0, 4), (20, 70, 0, 0, 0, 2)):
        with pytest.raises(ValueError):
            loop.cycle(*arguments)


# STEP RESPONSE
def test_step_mismatch_known_pair():
    model_errors = np.array([1, -1, 1, -1, -40, -30, -20, -10, -5, 0]) * PS
    transistor = model_errors + 2 * PS
    transistor[6] += 4 * PS
    assert model.step_mismatch_pct(model_errors, transistor, 40 * PS) == pytest.approx(10)
    assert model.step_mismatch_pct(transistor, model_errors, -40 * PS) == pytest.approx(10)
    late = model_errors + 2 * PS
    late[9] += 6 * PS
    assert model.step_mismatch_pct(model_errors, late, 40 * PS) == pytest.approx(15)


def test_step_mismatch_bad_input():
    good = np.zeros(10)
    with pytest.raises(ValueError):
        model.step_mismatch_pct(good, np.zeros(9), 40 * PS)
    with pytest.raises(ValueError):
        model.step_mismatch_pct(good, np.append(np.zeros(9), np.nan), 40 * PS)
    with pytest.raises(ValueError):
        model.step_mismatch_pct(good, good, 0.0)
    with pytest.raises(ValueError):
        model.step_mismatch_pct(good[:4], good[:4], 40 * PS)


# NOISE
def test_injection_bandwidth():
    assert model.injection_bandwidth_hz(0.4) == pytest.approx(33.25e6, rel=0.01)
    assert model.injection_bandwidth_hz(0.45) == pytest.approx(39.2e6, rel=0.01)
    assert model.injection_bandwidth_hz(0.6) == pytest.approx(63e6, rel=0.02)


def test_noise_inside_injection_bandwidth():
    quiet = lambda offset: -250.0
    level = model.ilpll_phase_noise_dbc([1e6], 8, quiet, 30e6, loop_bw_hz=1e3)
    assert level[0] == pytest.approx(-150 + 20 * math.log10(8), abs=0.05)


def test_noise_outside_injection_bandwidth():
    table = ([1e5, 1e9], [-60.0, -140.0])    # 20 dB a decade
    level = model.ilpll_phase_noise_dbc([150e6], 8, table, 10e6)
    ring = -60 - 20 * math.log10(150e6 / 1e5)
    shaped = 10 * math.log10(10 ** (ring / 10) * 150 ** 2 / (10 ** 2 + 150 ** 2)
                             + 64 * 10 ** (-15) * 10 ** 2 / (10 ** 2 + 150 ** 2))
    assert level[0] == pytest.approx(shaped, abs=0.01)
    assert level[0] == pytest.approx(ring, abs=0.05)


def test_jitter_of_flat_spectrum():
    offsets = np.array([1e5, 2e8])
    jitter = model.rms_jitter_s(offsets, [-120.0, -120.0], 3.2e9)
    expected = math.sqrt(2e-12 * (2e8 - 1e5)) / (2 * math.pi * 3.2e9)
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert jitter == pytest.approx(0.995 * PS, rel=0.01)
    with pytest.raises(ValueError):
        model.rms_jitter_s([1e6, 2e8], [-120.0, -120.0], 3.2e9)


# SPURS
def test_spur_of_known_jump():
    assert model.spur_dbc(3.2e9, 0.4, 12.5 * PS) == pytest.approx(20 * math.log10(3.2e9 * 5 * PS))
    assert model.spur_dbc(3.2e9, 0.4, 0.0) == -math.inf

    # the same figure from the spectrum of a carrier whose edges jump once a reference period,
    # taken as a complex carrier so that no image sideband folds onto it
    f_out, jump, cycles = 3.2e9, 5 * PS, 16
    samples = 2 ** 16
    t = np.arange(samples) * cycles * T_REF / samples
    sawtooth = jump * ((t / T_REF) % 1 - 0.5)
    spectrum = np.abs(np.fft.fft(np.exp(2j * np.pi * f_out * (t - sawtooth))))
    carrier = int(round(f_out * cycles * T_REF))
    for sideband in (spectrum[carrier - cycles], spectrum[carrier + cycles]):
        measured = 20 * math.log10(sideband / spectrum[carrier])
        assert model.spur_dbc(f_out, 1.0, jump) == pytest.approx(measured, abs=0.2)


def test_dither_jump():
    assert model.dither_jump_s(-0.002) == pytest.approx(2.5 * PS)


# HOLD RANGE
def lopsided_table(positive=1.5, half=HALF):
    """The tanh table with its positive corrections scaled, so the two directions differ."""
    table = tanh_table(half=half)
    correction = np.array(table["correction_s"])
    table["correction_s"] = np.where(correction > 0, positive * correction, correction).tolist()
    return table


def unwrapped_errors(params_, n, start_scale, factor, cycles=3000):
    """Error of the injected loop, no logic, after a ring step by factor; unwrapped over N periods."""
    loop = model.Loop(params_, n=n, seed=1)
    loop.error_s = 0.0
    loop.scale_frequency(start_scale)
    for _ in range(200):
        loop.cycle(20, 32, 1, 0, 1, n - 6)
    loop.scale_frequency(factor)
    errors = []
    for _ in range(cycles):
        loop.cycle(20, 32, 1, 0, 1, n - 6)
        errors.append(loop.error_s)
    span = n / loop.ring_hz
    steps = (np.diff(errors) + span / 2) % span - span / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def slipped(params_, n, factor, start_scale=1.0):
    errors = unwrapped_errors(params_, n, start_scale, factor)
    return np.ptp(errors) > HALF / 2


def test_hold_range_known_answer():
    corner = params(injection=lopsided_table())
    largest, smallest = model.correction_extremes(corner, 8)
    table = lopsided_table()
    assert largest == pytest.approx(max(table["correction_s"]))
    assert smallest == pytest.approx(min(table["correction_s"]))
    slow, fast = model.hold_range(corner, 8)
    assert slow == pytest.approx(largest / (T_REF + largest))
    assert fast == pytest.approx(-smallest / (T_REF + smallest))
    # 1.5 times the positive side: the slow direction holds more
    assert slow == pytest.approx(1.5 * fast, rel=0.01)
    assert 0.0015 < fast < 0.0017


@pytest.mark.parametrize("direction", ["slow", "fast"])
def test_hold_range_in_the_sampled_loop(direction):
    corner = params(injection=lopsided_table())
    slow, fast = model.hold_range(corner, 8)
    reach = slow if direction == "slow" else fast
    sign = -1 if direction == "slow" else 1
    assert not slipped(corner, 8, 1 + sign * 0.99 * reach)
    assert slipped(corner, 8, 1 + sign * 1.01 * reach)


def test_hold_range_at_n7_blends_its_neighbours():
    six = lopsided_table(positive=2.0, half=1 / (6 * model.F_REF) / 2)
    eight = lopsided_table(positive=1.0)
    corner = params(injection=eight, injection_by_n={"6": six, "8": eight})
    dense = [corner.correction_s(7, offset) for offset in np.linspace(-HALF, HALF, 20001)]
    largest, smallest = model.correction_extremes(corner, 7)
    assert largest == pytest.approx(max(dense), rel=1e-4)
    assert smallest == pytest.approx(min(dense), rel=1e-4)
    assert model.correction_extremes(corner, 6)[0] == pytest.approx(max(six["correction_s"]))
    slow, fast = model.hold_range(corner, 7)
    seven = 7 / 8                       # band 20 at fine 32 runs at 8 x f_ref
    assert not slipped(corner, 7, 1 - 0.99 * slow, seven)
    assert slipped(corner, 7, 1 - 1.01 * slow, seven)
    assert not slipped(corner, 7, 1 + 0.99 * fast, seven)
    assert slipped(corner, 7, 1 + 1.01 * fast, seven)


def test_hold_range_refuses_a_one_sided_table():
    table = tanh_table()
    positive = dict(table, correction_s=[abs(value) for value in table["correction_s"]])
    with pytest.raises(ValueError, match="fast ring"):
        model.hold_range(params(injection=positive), 8)
    negative = dict(table, correction_s=[-abs(value) for value in table["correction_s"]])
    with pytest.raises(ValueError, match="slow ring"):
        model.hold_range(params(injection=negative), 8)
    with pytest.raises(ValueError, match="N must be"):
        model.hold_range(params(), 10)


# CORNER FILES
def test_corner_files_load():
    paths = sorted(CASES.glob("corner_*.json"))
    assert paths
    for path in paths:
        corner = model.CornerParams.load(path)
        assert path.stem == f"corner_{corner.corner}"
        assert corner.source.startswith("schematic")
        assert corner.band_hz[0] > corner.band_hz[63]
        for n in (6, 8, 9):
            assert 0.05 < corner.beta(n) < 1


@pytest.mark.parametrize("change", [
    {"band_hz": [3e9] * 63},
    {"fine_per_unit": [0.002] * 64},
    {"detector_offset_s": "2 ps"},
    {"count_hold_s": -1.0},
    {"corner": ""},
    {"injection": {"offset_s": [0, 1e-12], "correction_s": [0, 1e-13], "pulse_width_s": WIDTH,
                   "half_period_s": HALF}},
    {"injection": dict(tanh_table(), correction_s=tanh_table()["correction_s"][:-1])},
    {"injection_by_n": {"10": tanh_table()}},
    {"restart_cycles": {"8": 2.5}},
    {"count_hold_bound": "yes"},
])
def test_garbled_corner_fails(change):
    with pytest.raises(model.CornerFileError):
        model.CornerParams.from_json(corner_data(**change))


def test_corner_file_errors(tmp_path):
    with pytest.raises(model.CornerFileError, match="cannot read"):
        model.CornerParams.load(tmp_path / "corner_nokit.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", "band_hz": [1, 2')
    with pytest.raises(model.CornerFileError, match="not valid JSON"):
        model.CornerParams.load(broken)
    data = corner_data()
    del data["detector_offset_s"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(data))
    with pytest.raises(model.CornerFileError, match="detector_offset_s"):
        model.CornerParams.load(missing)
    data = corner_data()
    data["band_hz"][5] = float("nan")
    nan = tmp_path / "nan.json"
    nan.write_text(json.dumps(data))
    with pytest.raises(model.CornerFileError, match="not finite"):
        model.CornerParams.load(nan)


# MODEL BENCH FIGURES
def test_bandwidth_of_first_order_response():
    from pavett import model_bench
    frequencies = np.geomspace(1e6, 100e6, 25)
    gains = 1 / np.sqrt(1 + (frequencies / 20e6) ** 2)
    value, bounded = model_bench.bandwidth_hz(frequencies, gains)
    assert value == pytest.approx(20e6, rel=0.02)
    assert bounded is False
    value, bounded = model_bench.bandwidth_hz(frequencies[:5], gains[:5])
    assert bounded is True and value == frequencies[4]


def test_bandwidth_rejects_bad_sweeps():
    from pavett import model_bench
    with pytest.raises(ValueError, match="does not follow"):
        model_bench.bandwidth_hz([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(ValueError):
        model_bench.bandwidth_hz([2e6, 1e6], [1.0, 0.5])
    with pytest.raises(ValueError):
        model_bench.bandwidth_hz([1e6, 2e6], [1.0, float("nan")])


def test_averaged_gains():
    from pavett import model_bench
    gains = model_bench.averaged_gains([1.0, 1.0, 0.6, 0.8], 2)
    assert gains == pytest.approx([1.0, math.sqrt(0.5)])
    with pytest.raises(ValueError):
        model_bench.averaged_gains([1.0, 1.0, 0.6], 2)


def test_refined_grid_brackets_the_crossing():
    from pavett import model_bench
    frequencies = [1e6, 2e6, 4e6, 8e6]
    extra = model_bench.refined_hz(frequencies, [1.0, 0.9, 0.5, 0.3], step=1.05)
    assert extra and 2e6 < min(extra) and max(extra) < 4e6
    grid = [2e6] + extra + [4e6]
    assert max(b / a for a, b in zip(grid, grid[1:])) <= 1.05 + 1e-9
    assert model_bench.refined_hz(frequencies, [1.0, 0.9, 0.8, 0.75]) == []
    with pytest.raises(ValueError):
        model_bench.refined_hz(frequencies, [1.0, 0.9, 0.5])
    with pytest.raises(ValueError):
        model_bench.refined_hz(frequencies, [1.0, 0.9, 0.5, 0.3], step=1.0)


def test_refined_grid_resolves_a_first_order_corner():
    from pavett import model_bench

    def response(frequency):
        return 1 / math.sqrt(1 + (frequency / 3.3e6) ** 2)
    coarse = model_bench.TRACK_HZ
    fine = model_bench.refined_hz(coarse, [response(f) for f in coarse])
    frequencies = sorted(coarse + fine)
    value, bounded = model_bench.bandwidth_hz(frequencies, [response(f) for f in frequencies])
    assert not bounded and value == pytest.approx(3.3e6, rel=0.005)


def test_track_grid_starts_lower_for_a_larger_swing():
    from pavett import model_bench

    grid = [0.05e6, 0.1e6, 0.2e6, 0.3e6, 0.5e6, 1e6]
    assert model_bench.track_grid(2e-12, grid, 0.3e6) == grid[3:]
    assert model_bench.track_grid(5e-12, grid, 0.3e6) == grid[1:]
    assert model_bench.track_grid(20e-12, grid, 0.3e6) == grid
    assert model_bench.track_grid(1e-12, grid, 0.3e6) == grid[4:]
    assert model_bench.track_grid(2e-12)[0] == 0.3e6 and model_bench.track_grid(20e-12)[0] == 0.05e6
    for bad in (0.0, -2e-12, float("nan")):
        with pytest.raises(ValueError):
            model_bench.track_grid(bad, grid)
    with pytest.raises(ValueError):
        model_bench.track_grid(2e-12, grid[::-1])


def test_peak_known_answer_both_orders():
    from pavett import model_bench

    frequencies = [0.1e6, 0.3e6, 1e6, 3e6]
    gains = [1.0, 1.122, 1.059, 0.5]
    assert model_bench.peak_db(frequencies, gains) == pytest.approx((0.3e6, 1.0), abs=2e-3)
    assert model_bench.peak_db(frequencies, gains[::-1]) == pytest.approx((1e6, 1.0), abs=2e-3)
    assert model_bench.peak_db(frequencies[:2], [0.5, 0.25]) == pytest.approx((0.1e6, -6.02), abs=1e-2)


def test_peak_rejects_bad_sweeps():
    from pavett import model_bench

    for frequencies, gains in (([1e6, 2e6], [1.0]), ([], []), ([1e6, 2e6], [1.0, float("nan")]),
                               ([1e6, 2e6], [1.0, 0.0])):
        with pytest.raises(ValueError):
            model_bench.peak_db(frequencies, gains)


def test_largest_both_orders():
    from pavett import model_bench
    figures = {(6, 2e-12): 3.1, (9, 5e-12): 7.4, (8, 20e-12): 1.2}
    assert model_bench.largest(figures) == ((9, 5e-12), 7.4)
    assert model_bench.largest(dict(reversed(list(figures.items())))) == ((9, 5e-12), 7.4)
    with pytest.raises(ValueError):
        model_bench.largest({})
    with pytest.raises(ValueError):
        model_bench.largest({(6, 2e-12): float("nan"), (7, 2e-12): 1.0})


def test_worst_lock_time_both_orders():
    from pavett import model_bench
    names = ["cold_start_n6", "cold_start_n9"]
    for first, second in ((640, 200), (200, 640)):
        results = {names[0]: {"lock_cycles": first}, names[1]: {"lock_cycles": second}}
        worst, missed = model_bench.worst_lock_us(results, names, 5.0)
        assert worst == pytest.approx(1.6)
        assert missed == []
    results = {names[0]: {"lock_cycles": 640}, names[1]: {"lock_cycles": None}}
    assert model_bench.worst_lock_us(results, names, 5.0) == (5.0, [names[1]])
    with pytest.raises(ValueError, match="no result"):
        model_bench.worst_lock_us({names[0]: {"lock_cycles": 640}}, names, 5.0)
    with pytest.raises(ValueError, match="stopped"):
        model_bench.worst_lock_us({names[0]: {"lock_cycles": 1}, names[1]: {"error": "boom"}},
                                  names, 5.0)
    with pytest.raises(ValueError, match="lock time"):
        model_bench.worst_lock_us({names[0]: {"lock_cycles": 1}, names[1]: {"lock_cycles": "x"}},
                                  names, 5.0)


@pytest.mark.parametrize("offset_ps, expected_ps", [(-4, 4), (4, -4), (0, 0)])
def test_balance_correction_at_the_detector_offset(offset_ps, expected_ps):
    # a straight-line table of slope 1: the crossing sits -detector_offset from the centre
    table = {"offset_s": [value * PS for value in (-40, -20, 0, 20, 40)],
             "correction_s": [value * PS for value in (-40, -20, 0, 20, 40)],
             "pulse_width_s": WIDTH, "half_period_s": HALF, "beta": 1.0}
    corner = params(injection=table, detector_offset_s=offset_ps * PS)
    assert model.balance_correction(corner, 8) == pytest.approx(expected_ps * PS)
    with pytest.raises(ValueError):
        model.balance_correction(corner, 5)


# CROSSING'S OWN MOVE
def moved_table(share=1.0):
    """tanh_table with the crossing carrying share of the correction after the centre, none before."""
    table = tanh_table()
    table["immediate_s"] = [share * correction if offset > 0 else 0.0
                            for offset, correction in zip(table["offset_s"], table["correction_s"])]
    return table


def test_detector_sees_the_crossing_moved_by_its_own_pulse():
    # late by 10 ps: the crossing lies after the pulse centre and carries the correction
    loop = settled_loop(injection=moved_table())
    loop.error_s = 10 * PS
    loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.correction > 2 * PS
    assert loop.detected_s == pytest.approx(10 * PS - loop.correction, abs=1e-15)
    assert loop.error_s == pytest.approx(10 * PS - loop.correction, abs=1e-15)

    # early: the crossing comes before the pulse, so the detector sees it unmoved
    loop = settled_loop(injection=moved_table())
    loop.error_s = -10 * PS
    early, _ = loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.correction < -2 * PS
    assert loop.detected_s == pytest.approx(-10 * PS, abs=1e-15)
    assert early == 1

    # a crossing moved past the reference turns the decision round
    loop = settled_loop(injection=moved_table(share=4.0))
    loop.error_s = 1 * PS
    early, _ = loop.cycle(20, 32, 1, 0, 0, 2)
    assert loop.detected_s < 0 and early == 1

    # a table without the column, or injection off, leaves the detector the whole error
    for data, inj_en in ((tanh_table(), 1), (moved_table(), 0)):
        loop = settled_loop(injection=data)
        loop.error_s = 10 * PS
        loop.cycle(20, 32, inj_en, 0, 0, 2)
        assert loop.detected_s == pytest.approx(10 * PS, abs=1e-15)


def test_detector_offset_at_each_n():
    data = corner_data(detector_offset_s=4 * PS,
                       detector_offset_by_n={"6": -2 * PS, "9": 3 * PS})
    corner = model.CornerParams.from_json(data)
    assert corner.detector_offset(6) == pytest.approx(-2 * PS, abs=1e-16)
    assert corner.detector_offset(9) == pytest.approx(3 * PS, abs=1e-16)
    assert corner.detector_offset(8) == pytest.approx(4 * PS, abs=1e-16)
    # the loop settles with the crossing on the pulse centre, the offset of its own N away
    for n, expected in ((6, -2 * PS), (8, 4 * PS)):
        loop = model.Loop(corner, n=n, seed=1)
        loop.error_s = 0.0
        period = T_REF / n
        band = int(np.argmin(np.abs(corner.band_hz - 1 / period)))
        loop.scale_frequency(1 / period / corner.ring_hz(band, 32))
        for _ in range(80):
            loop.cycle(band, 32, 1, 0, 0, n - 6)
        assert loop.error_s == pytest.approx(expected, abs=0.01 * PS)


@pytest.mark.parametrize("change", [
    {"detector_offset_by_n": {"10": 1e-12}},
    {"detector_offset_by_n": {"8": "1 ps"}},
    {"injection": dict(moved_table(), immediate_s=moved_table()["immediate_s"][:-1])},
    {"injection": dict(moved_table(), immediate_s=[float("nan")] * 41)},
])
def test_garbled_move_or_offset_fails(change):
    with pytest.raises(model.CornerFileError):
        model.CornerParams.from_json(corner_data(**change))


def test_replay_runs_on_from_the_start_error():
    corner = params(injection=moved_table())
    codes = [32] * 30
    errors = model.replay(corner, 8, 20, codes, 40 * PS)
    # the first decision sees the start error less the crossing's own move
    first = corner.correction_s(8, 40 * PS)
    assert errors[0] == pytest.approx(40 * PS - first, abs=1e-15)
    assert np.all(np.diff(errors[:10]) < 0) and abs(errors[-1]) < 0.5 * PS
    # a slower code drifts later, and a reference step shows up at its cycle
    slow = model.replay(corner, 8, 20, [33] * 30, 40 * PS, start_code=32)
    assert slow[5] > errors[5]
    stepped = model.replay(corner, 8, 20, codes, 40 * PS, -10 * PS, 20)
    assert stepped[19] == pytest.approx(errors[19], abs=1e-16)
    assert stepped[20] > errors[20] + 5 * PS
    with pytest.raises(ValueError):
        model.replay(corner, 8, 20, [], 40 * PS)
    with pytest.raises(ValueError):
        model.replay(corner, 10, 20, codes, 40 * PS)


# SIDEBANDS
def tone_edges(tones, n=8, cycles=4096):
    rate = n * 4e8
    t = np.arange(cycles * n) / rate
    return sum(amplitude * np.sin(2 * math.pi * frequency * t + 0.3)
               for frequency, amplitude in tones), rate


def test_sideband_of_a_known_tone():
    edges, rate = tone_edges([(13.37e6, 1 * PS)])
    level, offset = model.largest_sideband(edges, rate, rate)
    # 1 ps at 3.2 GHz is 0.0201 rad peak, -39.95 dBc each side
    assert level == pytest.approx(20 * math.log10(math.pi * 3.2e9 * 1e-12), abs=0.05)
    assert offset == pytest.approx(13.37e6, abs=0.1e6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_unequal_sidebands_both_orders(order):
    tones = [(200e6, 0.5 * PS), (3.1e6, 0.25 * PS)][::order]
    edges, rate = tone_edges(tones)
    level, offset = model.largest_sideband(edges, rate, rate)
    assert offset == pytest.approx(200e6, abs=0.1e6)
    assert level == pytest.approx(20 * math.log10(math.pi * 3.2e9 * 0.5e-12), abs=0.05)


@pytest.mark.parametrize("edges", [[], [1e-12] * 10, [float("nan")] * 4096, [[1e-12] * 64] * 2])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        model.largest_sideband(edges, 3.2e9, 3.2e9)


def test_edge_errors_of_a_sawtooth():
    # a ring 0.1% slow drifts 2.5 ps a reference period, and each pulse takes it back
    n, ideal = 8, T_REF / 8
    period = ideal * (1 + 1e-3)
    errors = [0.0] * 5
    edges = model.edge_errors(errors, [period] * 5, n)
    assert edges.size == 4 * n
    assert edges[:n] == pytest.approx(np.arange(1, n + 1) * (period - ideal), abs=1e-17)
    assert np.ptp(edges) == pytest.approx((n - 1) * (period - ideal), abs=1e-17)
    # a later error moves every edge of the next cycle by as much
    later = model.edge_errors([0.0, 1 * PS, 0.0], [period] * 3, n)
    assert later[n:2 * n] == pytest.approx(edges[:n] + 1 * PS, abs=1e-17)
    for errors, periods, ratio in (([0.0], [period], 8), ([0.0, 0.0], [period], 8),
                                   ([0.0, 0.0], [period, -period], 8), ([0.0, 0.0], [period] * 2, 5)):
        with pytest.raises(ValueError):
            model.edge_errors(errors, periods, ratio)


# JITTER TRANSFER FIT
def test_fitted_crossing_of_a_first_order_response():
    from pavett import model_bench

    def response(frequency):
        return 1 / math.sqrt(1 + (frequency / 37.3e6) ** 2)
    points = [35e6] + model_bench.refine_steps(35e6, 40e6) + [40e6]
    assert points == pytest.approx([35e6 + 0.5e6 * k for k in range(11)])
    crossing, error = model_bench.fitted_crossing_hz(points, [response(f) for f in points])
    assert crossing == pytest.approx(37.3e6, abs=0.05e6)
    # scatter of 0.15 dB a point still leaves the line within half a MHz, and says so
    rng = np.random.default_rng(4)
    scattered = [response(f) * 10 ** (rng.normal(0, 0.15) / 20) for f in points]
    crossing, error = model_bench.fitted_crossing_hz(points, scattered)
    assert abs(crossing - 37.3e6) < 0.5e6 and 0 < error < 0.5e6


def test_fitted_crossing_rejects_bad_sweeps():
    from pavett import model_bench
    with pytest.raises(ValueError):
        model_bench.fitted_crossing_hz([1e6, 2e6], [1.0, 0.5])
    with pytest.raises(ValueError):
        model_bench.fitted_crossing_hz([1e6, 2e6, 3e6], [0.5, 0.7, 0.9])
    with pytest.raises(ValueError):
        model_bench.fitted_crossing_hz([1e6, 2e6, 3e6], [1.0, float("nan"), 0.5])


def test_bracket_both_orders():
    from pavett import model_bench
    assert model_bench.bracket_hz([10e6, 20e6, 30e6, 40e6], [1.0, 0.9, 0.6, 0.8]) == (20e6, 30e6)
    assert model_bench.bracket_hz([10e6, 20e6, 30e6, 40e6], [1.0, 0.6, 0.9, 0.5]) == (10e6, 20e6)
    assert model_bench.bracket_hz([10e6, 20e6], [1.0, 0.9]) is None
    with pytest.raises(ValueError):
        model_bench.bracket_hz([10e6, 20e6], [0.5, 0.4])
    with pytest.raises(ValueError):
        model_bench.refine_steps(40e6, 35e6)


def test_balance_offset_with_the_crossing_moved():
    # a move of half the correction after the centre: o = 0.5 c(o) - D, with c(o) = 0.3 o near zero
    corner = params(injection=moved_table(share=0.5), detector_offset_s=-3 * PS)
    offset = model.balance_offset(corner, 8)
    assert offset == pytest.approx(3 * PS / (1 - 0.15), abs=0.02 * PS)
    assert model.balance_correction(corner, 8) == pytest.approx(corner.correction_s(8, offset), abs=1e-16)
    # without the move the crossing sits the detector offset away
    assert model.balance_offset(params(detector_offset_s=2 * PS), 8) == pytest.approx(-2 * PS, abs=1e-16)
    with pytest.raises(ValueError):
        model.balance_offset(corner, 5)


def test_balance_offset_where_the_move_is_steeper_than_the_offset():
    """A move of slope -3 around the root, as a dense measured table's noise gives: a plain
    iteration o <- immediate(o) - D swings out of the segment and never settles, and the
    root of o = -3 o - D is -D / 4, in both signs of D."""
    table = tanh_table()
    offsets = sorted(set(table["offset_s"]) | {-1 * PS, 1 * PS})
    table["offset_s"] = offsets
    table["correction_s"] = [SATURATION * np.tanh(BETA * o / SATURATION)
                             * np.cos(np.pi * o / HALF) ** 2 for o in offsets]
    table["immediate_s"] = [-3 * o if abs(o) <= 1 * PS else 0.0 for o in offsets]
    for detector in (0.5 * PS, -0.5 * PS):
        corner = params(injection=table, detector_offset_s=detector)
        assert model.balance_offset(corner, 8) == pytest.approx(-detector / 4, abs=1e-16)


def test_balance_offset_fails_beyond_a_quarter_period():
    corner = params(detector_offset_s=HALF / 2 + PS)
    with pytest.raises(ValueError, match="within the half period"):
        model.balance_offset(corner, 8)
