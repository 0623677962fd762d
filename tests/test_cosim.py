import math
import re

import pytest

from pavett import cosim


# LOCK TIME
def test_lock_time_counts_to_the_rise():
    lock = [0] * 10 + [1] * 5
    assert cosim.lock_time(lock, 2) == 8
    assert cosim.lock_time(lock, 0) == 10


def test_lock_time_waits_for_a_fall_when_locked_at_start():
    lock = [1, 1, 1, 0, 0, 0, 1, 1]
    assert cosim.lock_time(lock, 1) == 5


def test_lock_time_without_a_rise():
    assert cosim.lock_time([0, 0, 0], 0) is None
    assert cosim.lock_time([1, 1, 1], 0) is None


@pytest.mark.parametrize("lock, start", [([0, 2, 1], 0), ([0, "x", 1], 0), ([0, 1], 5), ([], 0)])
def test_lock_time_refuses_bad_input(lock, start):
    with pytest.raises(ValueError):
        cosim.lock_time(lock, start)


# RUNS
@pytest.mark.parametrize("decisions", [[1, 1, 1, 0, 0, 0, 0, 0, 1], [0, 0, 0, 1, 1, 1, 1, 1, 0]])
def test_longest_run_either_value(decisions):
    assert cosim.longest_run(decisions, [(0, len(decisions))]) == 5


def test_longest_run_stays_inside_windows():
    decisions = [1, 1, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1]
    assert cosim.longest_run(decisions, [(0, 4)]) == 4
    assert cosim.longest_run(decisions, [(0, 4), (9, 12)]) == 4
    assert cosim.longest_run(decisions, [(3, 8)]) == 2
    assert cosim.longest_run(decisions, []) == 0


@pytest.mark.parametrize("decisions, windows", [([1, 2, 1], [(0, 3)]), ([1, 1], [(0, 3)]), ([1, 1], [(2, 1)])])
def test_longest_run_refuses_bad_input(decisions, windows):
    with pytest.raises(ValueError):
        cosim.longest_run(decisions, windows)


def test_windows_in():
    assert cosim.windows_in([3, 3, 4, 1, 3], {3, 4}) == [(0, 3), (4, 5)]
    assert cosim.windows_in([1, 2], {3}) == []


# GAIN
def sine(amplitude, cycles_per_period, count, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * index / cycles_per_period + phase) for index in range(count)]


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_gain_known_answer(scale):
    reference = sine(10e-12, 40, 400)
    response = sine(10e-12 * scale, 40, 400, phase=0.7)
    assert cosim.gain(reference, response, 40) == pytest.approx(scale, rel=1e-9)


def test_gain_ignores_other_frequencies():
    reference = sine(1.0, 50, 500)
    response = [value + other for value, other in zip(sine(0.3, 50, 500), sine(5.0, 25, 500))]
    assert cosim.gain(reference, response, 50) == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("reference, response, period", [
    ([1.0] * 10, [1.0] * 9, 5), ([], [], 5), (sine(1.0, 7, 30), sine(1.0, 7, 30), 7), ([0.0] * 20, [1.0] * 20, 10)])
def test_gain_refuses_bad_input(reference, response, period):
    with pytest.raises(ValueError):
        cosim.gain(reference, response, period)


# SEARCH EMULATION
def counted(counts):
    return lambda band: counts[band]


@pytest.mark.parametrize("counts, band", [
    ([300 - 4 * band for band in range(64)], 43),   # 42 reads 132, 43 reads 128
    ([209 - 4 * band for band in range(64)], 20),   # 20 reads 129, 21 reads 125
    ([124 - band for band in range(64)], 0),
    ([400] * 64, 63)])
def test_kept_band_matches_the_logic(counts, band):
    assert cosim.kept_band(counted(counts), 128) == band


def test_kept_band_visits_the_logic_order():
    visited = []
    counts = [300 - 4 * band for band in range(64)]
    cosim.kept_band(lambda band: visited.append(band) or counts[band], 128)
    assert visited == [32, 48, 40, 44, 42, 43]


def geometric_table(top=6e9, step=0.97):
    return [top * step ** band for band in range(64)], [-0.0012] * 64


def test_search_counts_accumulate_from_zero():
    count = cosim.search_counts([4e8 * 8.03] * 64, 1.0)
    assert [count(0) for _ in range(3)] == [128, 128, 129]


def test_worst_residue_is_the_largest():
    bands, units = geometric_table()
    scale, worst = cosim.worst_residue_scale(bands, units, 8)
    assert 0.98 <= scale <= 1.02
    for index in range(41):
        other = 0.98 + 0.001 * index
        residue, band = cosim.search_residue(bands, units, 8, other)
        if 0 < band < 63:
            assert residue <= worst + 1e-9
    assert worst > 0.5 * math.log(1 / 0.97) / 0.0012


def test_worst_residue_refuses_short_tables():
    with pytest.raises(ValueError):
        cosim.worst_residue_scale([3e9] * 10, [-0.001] * 10, 8)


# SCENARIOS
def write(tmp_path, text):
    path = tmp_path / "scenario.toml"
    path.write_text(text)
    return path


def test_load_scenario(tmp_path):
    path = write(tmp_path, 'corner = "tt"\nn = 7\ncycles = 100\n[[event]]\ncycle = 50\naction = "slip"\n'
                           'ring_cycles = 1\n[[event]]\ncycle = 0\naction = "calibrate"\n')
    scenario = cosim.load_scenario(path)
    assert scenario["n"] == 7 and scenario["cycles"] == 100
    assert [event["action"] for event in scenario["events"]] == ["calibrate", "slip"]
    assert scenario["params"].endswith("tests/cases/corner_tt.json")


@pytest.mark.parametrize("text", [
    'corner = "tt"\ncycles = 100\ncolour = 1\n',
    'corner = "tt"\n',
    'cycles = 100\n',
    'corner = "tt"\ncycles = 100\n[[event]]\ncycle = 1\naction = "jump"\n',
    'corner = "tt"\ncycles = 100\n[[event]]\ncycle = 1\naction = "scale"\n',
    'corner = "tt"\ncycles = 100\n[[event]]\ncycle = 1\naction = "scale"\nfactor = 1.1\nextra = 2\n',
    'corner = "tt"\ncycles = 100\n[[event]]\naction = "calibrate"\n'])
def test_load_scenario_refuses_bad_files(tmp_path, text):
    with pytest.raises(cosim.CosimError):
        cosim.load_scenario(write(tmp_path, text))


def test_committed_scenarios_load():
    paths = sorted((cosim.ROOT / "tests" / "cases").glob("*.toml"))
    assert paths
    for path in paths:
        cosim.load_scenario(path)


# MODEL HOOKS
class FakeLoop:
    def __init__(self):
        self.delays = []
        self.factors = []

    def delay_reference(self, seconds):
        self.delays.append(seconds)

    def scale_frequency(self, factor):
        self.factors.append(factor)


class FakeHarness:
    def __init__(self):
        self.loop = FakeLoop()
        self.hooks = []

    def run(self, cycles):
        for _ in range(cycles):
            for hook in list(self.hooks):
                hook(self)


def test_phase_modulation_moves_the_edge_along_a_sine():
    harness = FakeHarness()
    hook = cosim.phase_modulation(10e-12, 20, 40)
    harness.hooks.append(hook)
    harness.run(45)
    position = [sum(harness.loop.delays[:index + 1]) for index in range(40)]
    expected = [10e-12 * math.sin(2 * math.pi * (index + 1) / 20) for index in range(40)]
    assert position == pytest.approx(expected, abs=1e-18)
    assert hook.state["reference"] == pytest.approx(expected, abs=1e-18)
    assert len(harness.loop.delays) == 40 and not harness.hooks


def test_drift_scales_for_its_cycles_then_stops():
    harness = FakeHarness()
    harness.hooks.append(cosim.drift(1.001, 7))
    harness.run(10)
    assert harness.loop.factors == [1.001] * 7 and not harness.hooks


def test_rtl_constants_of_the_design():
    assert 16 <= cosim.run_limit() <= 255
    assert cosim.acquire_slot() == 180
    assert cosim.proven_cycles() == 256


@pytest.mark.parametrize("read, name", [(cosim.run_limit, "RUN_LIMIT"), (cosim.acquire_slot, "ACQUIRE_CYCLES"),
                                        (cosim.proven_cycles, "PROVEN_CYCLES")])
def test_rtl_constant_reads_one_definition(tmp_path, read, name):
    path = tmp_path / "module.sv"
    path.write_text(f"  localparam int {name}   = 40;\n")
    assert read(path) == 40
    path.write_text(f"  localparam int {name} = 40;\n  localparam int {name} = 41;\n")
    with pytest.raises(cosim.CosimError):
        read(path)
    path.write_text("")
    with pytest.raises(cosim.CosimError):
        read(path)


def test_inject_step_known_answers():
    assert cosim.inject_step_units(7) == 1 / 32
    assert cosim.inject_step_units(6) == 1 / 128
    assert cosim.inject_step_units(0) == cosim.inject_step_units(1) == 2.0 ** -16
    assert cosim.inject_step_units(8) == 1 / 8
    assert cosim.inject_step_units(9) == 1 / 2
    assert cosim.inject_step_units(10) == cosim.inject_step_units(15) == 1.0
    for bad in (-1, 16, 7.0, True, None):
        with pytest.raises(ValueError):
            cosim.inject_step_units(bad)


def test_inject_step_follows_the_filter():
    text = (cosim.ROOT / "rtl" / "loop_filter.sv").read_text()

    def localparam(name):
        found = re.findall(rf"localparam int {name}\s*=\s*(\d+);", text)
        assert len(found) == 1, name
        return int(found[0])
    assert localparam("KI_OFFSET") == cosim.KI_OFFSET
    assert localparam("INJECT_SHIFT") == cosim.INJECT_SHIFT
    frac = re.findall(r"parameter int FRAC\s*=\s*(\d+),", text)
    hidden = re.findall(r"parameter int HIDDEN\s*=\s*(\d+),", text)
    assert len(frac) == len(hidden) == 1
    assert -(int(frac[0]) + int(hidden[0])) == cosim.KI_FLOOR
