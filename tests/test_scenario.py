from types import SimpleNamespace

import pytest

from pavett import cosim, scenario

BASE = 'corner = "tt"\nn = 8\ncycles = 100\n[[event]]\ncycle = 0\naction = "calibrate"\n'


def write(tmp_path, text):
    path = tmp_path / "scenario.toml"
    path.write_text(text)
    return path


# PARSER
def test_expectations_are_read(tmp_path):
    text = (BASE + 'expect = { lock_within = 1600 }\n[[event]]\ncycle = 50\naction = "reference"\n'
            'ppm = -300\ncycles = 20\nexpect = { held = true }\n[expect]\nlock = true\nlol = false\n')
    loaded = cosim.load_scenario(write(tmp_path, text))
    assert [event["expect"] for event in loaded["events"]] == [{"lock_within": 1600}, {"held": True}]
    assert loaded["events"][1]["ppm"] == -300 and loaded["events"][1]["cycles"] == 20
    assert loaded["expect"] == {"lock": True, "lol": False}


def test_no_expectations_is_an_empty_table(tmp_path):
    loaded = cosim.load_scenario(write(tmp_path, BASE))
    assert loaded["expect"] == {} and loaded["events"][0]["expect"] == {}


@pytest.mark.parametrize("extra", [
    'expect = { held = 1 }\n',
    'expect = { lock_within = true }\n',
    'expect = { lock_within = 0 }\n',
    'expect = { lock_within = 12.5 }\n',
    'expect = { relock = 800 }\n',
    'expect = { held = true, lock_within = 800 }\n',
    'expect = 3\n',
    '[expect]\nlock = 1\n',
    '[expect]\nstate = "inject"\n',
    '[[event]]\ncycle = 5\naction = "reference"\nppm = 300\n',
    '[[event]]\ncycle = 5\naction = "reference"\ncycles = 10\n',
    '[[event]]\ncycle = 5\naction = "reference"\nppm = "300"\ncycles = 10\n',
    '[[event]]\ncycle = 5\naction = "reference"\nppm = 300\ncycles = 0\n',
    '[[event]]\ncycle = 5\naction = "reference"\nppm = 1e6\ncycles = 10\n',
    '[[event]]\ncycle = 5\naction = "reference"\nppm = 300\ncycles = 10\nfactor = 2\n'])
def test_bad_expectations_and_references_refused(tmp_path, extra):
    with pytest.raises(cosim.CosimError):
        cosim.load_scenario(write(tmp_path, BASE + extra))


def test_committed_scenarios_state_expectations():
    paths = sorted((cosim.ROOT / "tests" / "cases").glob("*.toml"))
    assert paths
    for path in paths:
        loaded = cosim.load_scenario(path)
        assert loaded["expect"], path
        assert all(event["expect"] for event in loaded["events"]), path
    offsets = [event for path in paths for event in cosim.load_scenario(path)["events"]
               if event["action"] == "reference" and event["ppm"] == 300]
    assert offsets


# REFERENCE OFFSET
class FakeLoop:
    def __init__(self):
        self.offsets = []

    def offset_reference(self, fraction):
        self.offsets.append(fraction)


def test_reference_offset_lasts_its_cycles():
    harness = SimpleNamespace(loop=FakeLoop(), hooks=[])
    harness.hooks.append(cosim.reference_offset(300e-6, 5))
    applied = []
    for _ in range(9):
        for hook in list(harness.hooks):
            hook(harness)
        applied.append(harness.loop.offsets[-1])
    assert harness.loop.offsets == [300e-6, 0.0] and not harness.hooks
    assert applied == [300e-6] * 5 + [0.0] * 4


# JUDGEMENT
def events(*records):
    return [dict(action=action, cycle=cycle, held=held, lock_cycles=cycles)
            for action, cycle, held, cycles in records]


def plan(event_expectations, final=None):
    return dict(events=[dict(expect=expect) for expect in event_expectations], expect=final or {})


LAST = SimpleNamespace(lock=1, lol=0, cal_fail=1)


def test_judge_lock_within():
    records = events(("calibrate", 0, False, 600), ("ratio", 1400, False, 801))
    verdicts = cosim.judge(plan([{"lock_within": 600}, {"lock_within": 800}]), records, LAST)
    assert [met for met, _ in verdicts] == [True, False]
    verdicts = cosim.judge(plan([{"lock_within": 599}, {"lock_within": 801}]), records, LAST)
    assert [met for met, _ in verdicts] == [False, True]
    assert "801 cycles" in verdicts[1][1]


def test_judge_no_relock_misses_its_bound():
    verdicts = cosim.judge(plan([{"lock_within": 800}]), events(("scale", 10, False, None)), LAST)
    assert verdicts == [(False, "scale at cycle 10: lock after None cycles, within 800 expected")]


@pytest.mark.parametrize("held, wanted, met", [(True, True, True), (False, True, False),
                                               (True, False, False), (False, False, True)])
def test_judge_held(held, wanted, met):
    verdicts = cosim.judge(plan([{"held": wanted}]), events(("delay", 5, held, None)), LAST)
    assert [result for result, _ in verdicts] == [met]


def test_judge_final_flags():
    verdicts = cosim.judge(plan([{}], {"lock": True, "lol": False, "cal_fail": False}),
                           events(("calibrate", 0, False, 500)), LAST)
    assert [met for met, _ in verdicts] == [True, True, False]
    assert verdicts[2][1] == "final cal_fail 1, 0 expected"


# EXIT STATUS
RESULT = dict(passed=True, checks=3, checks_failed=0, failed=[], state=4, state_name="inject", lock=1,
              lol=0, cal_fail=0, band=17, fine=34, cycles=100, handovers=0, longest_run=7,
              expectations=3, expectations_met=3,
              events=[dict(action="calibrate", cycle=11, held=False, lock_cycles=570)])


@pytest.mark.parametrize("change, status", [
    ({}, 0),
    ({"passed": False, "checks_failed": 1, "failed": ["final lol 1, 0 expected"], "expectations_met": 2}, 1),
    ({"cycles": 99}, 1),
    ({"error": "CosimError('closed loop stopped')"}, 1)])
def test_exit_status(tmp_path, monkeypatch, capsys, change, status):
    path = write(tmp_path, BASE + '[expect]\nlock = true\n')
    monkeypatch.setattr(cosim, "run_scenario", lambda *arguments, **options: dict(RESULT, **change))
    assert scenario.main([str(path), "--folder", str(tmp_path / "run")]) == status
    if status:
        assert "FAILED" in capsys.readouterr().err


def test_exit_status_of_an_unreadable_scenario(tmp_path):
    path = write(tmp_path, BASE + '[expect]\nlock = "yes"\n')
    assert scenario.main([str(path), "--folder", str(tmp_path / "run")]) == 1
    assert scenario.main([str(tmp_path / "missing.toml"), "--folder", str(tmp_path / "run")]) == 1


def test_unmet_expectation_exits_non_zero(tmp_path, capsys):
    # A cold start that the logic cannot make in 100 cycles, run through the RTL and the model.
    path = write(tmp_path, 'corner = "tt"\nn = 8\ncycles = 300\n[[event]]\ncycle = 0\naction = "calibrate"\n'
                           'expect = { lock_within = 100 }\n[expect]\ncal_fail = false\n')
    assert scenario.main([str(path), "--folder", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert "expectations met: 1 of 2" in output.out
    assert "lock after None cycles, within 100 expected" in output.out
