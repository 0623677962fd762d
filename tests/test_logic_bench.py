import json

import pytest

from pavett import cosim, logic_bench
from pavett.model import CornerParams


# RESET TEST OUTPUT
def test_parse_reset():
    assert logic_bench.parse_reset("unknown output: lol\nreset_unknowns = 1\nDONE 300\n") == 1
    assert logic_bench.parse_reset("reset_unknowns = 0\nDONE 300\n") == 0


@pytest.mark.parametrize("text", ["DONE 300\n", "reset_unknowns = 0\n", "reset_unknowns = x\nDONE 1\n",
                                  "reset_unknowns = 0\nreset_unknowns = 0\nDONE 1\n", ""])
def test_parse_reset_refuses_bad_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset(text)


# CASE RECORDS
def record(name, finished=True, failed=0, **extra):
    return dict(case=name, finished=finished, passed=finished and not failed, checks_failed=failed, **extra)


def test_summarize_counts_failed_checks_and_finished_cases():
    records = [record("a", failed=2), record("b"), record("c", finished=False, failed=0),
               record(logic_bench.NO_BAND_CASE, no_band_flag=1)]
    summary = logic_bench.summarize(records)
    assert summary["failures"] == 3
    assert summary["cases"] == 3
    assert summary["no_band_flag"] == 1


@pytest.mark.parametrize("no_band", [record(logic_bench.NO_BAND_CASE, no_band_flag=0),
                                     record(logic_bench.NO_BAND_CASE, finished=False, no_band_flag=1)])
def test_no_band_flag_needs_a_finished_case_that_raised_it(no_band):
    assert logic_bench.summarize([no_band])["no_band_flag"] == 0
    assert logic_bench.summarize([record("other")])["no_band_flag"] == 0


@pytest.mark.parametrize("runs", [(12, 30), (30, 12)])
def test_summarize_takes_the_longest_run(runs):
    records = [record("a", longest_run=runs[0]), record("b", longest_run=runs[1]), record("c")]
    assert logic_bench.summarize(records)["longest_run"] == 30


def test_read_records_marks_missing_cases(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps(record("a")) + "\n")
    records = logic_bench.read_records(path, ["a", "b"])
    assert records[0]["finished"] and not records[1]["finished"]
    assert logic_bench.summarize(records)["failures"] == 1
    missing = logic_bench.read_records(tmp_path / "none.jsonl", ["a"])
    assert not missing[0]["finished"]


@pytest.mark.parametrize("line", ["{not json", '{"finished": true}', "[1, 2]"])
def test_read_records_refuses_garbled_lines(tmp_path, line):
    path = tmp_path / "cases.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_records(path, ["a"])


def test_case_names():
    names = logic_bench.case_names()
    assert logic_bench.NO_BAND_CASE in names and len(names) == len(set(names)) >= 9


def test_case_names_refuses_a_module_without_cases(tmp_path):
    path = tmp_path / "empty.py"
    path.write_text("async def helper(harness):\n    pass\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_names(path)


# HOLD RANGE AND RUN LIMIT
OFFSETS_PS = [-60, -30, -10, 0, 10, 30, 60]


def table(corrections_ps, half_period_ps=156.25):
    return {"offset_s": [value * 1e-12 for value in OFFSETS_PS],
            "correction_s": [value * 1e-12 for value in corrections_ps],
            "pulse_width_s": 40e-12, "half_period_s": half_period_ps * 1e-12, "beta": 0.3}


def corner(tables, band_hz=None, fine_per_unit=None, detector_offset_s=0.0):
    data = json.loads((cosim.ROOT / "tests" / "cases" / "corner_tt.json").read_text())
    data["injection_by_n"] = {str(n): entry for n, entry in tables.items()}
    data["detector_offset_s"] = detector_offset_s
    data.pop("detector_offset_by_n", None)
    if band_hz is not None:
        data["band_hz"] = band_hz
    if fine_per_unit is not None:
        data["fine_per_unit"] = fine_per_unit
    return CornerParams.from_json(data)


SLOW_5_FAST_3 = [-3, -3, -2, 0, 2.5, 5, 5]


def test_hold_range_known_answer():
    params = corner({n: table(SLOW_5_FAST_3) for n in (6, 8, 9)})
    assert logic_bench.hold_range(params, 8, 1) == pytest.approx(5e-12 * 400e6)
    assert logic_bench.hold_range(params, 8, -1) == pytest.approx(3e-12 * 400e6)


@pytest.mark.parametrize("offset_ps, slow_ps, fast_ps", [(-10, 2.5, 5.5), (10, 7, 1)])
def test_hold_range_from_the_balance(offset_ps, slow_ps, fast_ps):
    # The balance puts the crossing -detector_offset from the pulse centre, where the
    # table already corrects by 2.5 ps (or -2 ps), so one direction has less to use.
    params = corner({n: table(SLOW_5_FAST_3) for n in (6, 8, 9)}, detector_offset_s=offset_ps * 1e-12)
    assert logic_bench.hold_range(params, 8, 1) == pytest.approx(slow_ps * 1e-12 * 400e6)
    assert logic_bench.hold_range(params, 8, -1) == pytest.approx(fast_ps * 1e-12 * 400e6)


def test_hold_range_blends_n7_between_6_and_8():
    params = corner({6: table([-4, -4, -2, 0, 3, 6, 6]), 8: table([-2, -2, -1, 0, 2, 4, 4]),
                     9: table(SLOW_5_FAST_3)})
    assert logic_bench.hold_range(params, 7, 1) == pytest.approx(5e-12 * 400e6)
    assert logic_bench.hold_range(params, 7, -1) == pytest.approx(3e-12 * 400e6)


@pytest.mark.parametrize("mirror", [False, True])
def test_smallest_hold_range_takes_the_smaller_direction(mirror):
    corrections = [-value for value in reversed(SLOW_5_FAST_3)] if mirror else SLOW_5_FAST_3
    params = corner({n: table(corrections) for n in (6, 8, 9)})
    hold, _, direction = logic_bench.smallest_hold_range(params)
    assert hold == pytest.approx(3e-12 * 400e6)
    assert direction == (1 if mirror else -1)


@pytest.mark.parametrize("small", [6, 9])
def test_smallest_hold_range_takes_the_smaller_n(small):
    tables = {n: table([2 * value for value in SLOW_5_FAST_3]) for n in (6, 8, 9)}
    tables[small] = table(SLOW_5_FAST_3)
    hold, n, direction = logic_bench.smallest_hold_range(corner(tables))
    assert (n, direction) == (small, -1) and hold == pytest.approx(1.2e-3)


def test_hold_range_refuses_bad_arguments():
    params = corner({n: table(SLOW_5_FAST_3) for n in (6, 8, 9)})
    for n, direction in ((5, 1), (10, -1), (8, 0), (8, 2)):
        with pytest.raises(ValueError):
            logic_bench.hold_range(params, n, direction)
    one_sided = corner({n: table([0, 0, 0, 0, 1, 2, 2]) for n in (6, 8, 9)})
    with pytest.raises(ValueError, match="holds no offset"):
        logic_bench.hold_range(one_sided, 8, -1)


def test_step_units_in_the_band_of_n():
    band_hz = [6e9 * 0.97 ** band for band in range(64)]
    fine = [-0.001] * 64
    target = min(range(64), key=lambda band: abs(band_hz[band] - 3.2e9))
    fine[target] = -0.002
    params = corner({n: table(SLOW_5_FAST_3) for n in (6, 8, 9)}, band_hz, fine)
    assert logic_bench.step_units(params, 8, 1) == pytest.approx(0.9 * 2e-3 / 0.002)
    assert logic_bench.step_units(params, 8, -1, share=1.0) == pytest.approx(1.2e-3 / 0.002)


@pytest.mark.parametrize("wide", [6, 9])
def test_longest_step_ratio_takes_the_most_units(wide):
    tables = {n: table(SLOW_5_FAST_3) for n in (6, 8, 9)}
    tables[wide] = table([3 * value for value in SLOW_5_FAST_3])
    assert logic_bench.longest_step_ratio(corner(tables, fine_per_unit=[-0.001] * 64)) == wide


def test_sized_run_limit():
    assert logic_bench.sized_run_limit(90) == 113
    assert logic_bench.sized_run_limit(80) == 100
    assert logic_bench.sized_run_limit(90, margin=1.5) == 135
    for bad in (0, -3, 1.5, True, None):
        with pytest.raises(ValueError):
            logic_bench.sized_run_limit(bad)
