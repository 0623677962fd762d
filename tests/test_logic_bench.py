import json

import pytest

from pavett import logic_bench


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
