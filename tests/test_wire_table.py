import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("wire_table", ROOT / "tools/wire_table.py")
wire_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_table)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Copies of the hand-written single and doubled runs, with the configuration read from the root."""
    monkeypatch.chdir(ROOT)
    for name in ("single", "doubled"):
        shutil.copytree(CASES / f"wire_{name}", tmp_path / name)
    return tmp_path


def make_table(folder, single="single", doubled="doubled"):
    out = folder / "table.rst"
    code = wire_table.main(["--single", str(folder / single), "--doubled", str(folder / doubled),
                            "--config", "tests/cases/wire_setup/config.toml", "--out", str(out),
                            "--single-run", "run A at commit 1111111", "--doubled-run", "run B at commit 2222222"])
    return code, out


def table_lines(out):
    """{(row, corner): [cells]} of the generated grid tables, wrapped cells joined."""
    found, current = {}, None
    for line in out.read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| Row "):
            current = None
            continue
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if current is None:
            current = cells
            found[cells[0], cells[1]] = current
        else:
            for k, part in enumerate(cells):
                current[k] = f"{current[k]} {part}".strip()
    return found


def edit_report(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


# TABLE

def test_known_moves(runs):
    code, out = make_table(runs)
    assert code == 0
    lines = table_lines(out)
    assert lines["fmax", "ss_hot"][2:8] == ["4", "3.5", "-0.5", "-12.50 %", "at least 3.6 GHz", "missed (was met)"]
    assert lines["fmin", "ff_cold"][2:8] == ["2.2", "2.5", "+0.3", "+13.64 %", "at most 2.4 GHz", "missed (was met)"]
    assert lines["fmax", "tt"][7] == "met"
    assert lines["power", "tt"][2:6] == ["1.2", "1.3", "+0.1", "+8.33 %"]
    assert lines["held_cycles", "ff_cold"][2:5] == ["37", "37", "0"]
    assert lines["power_margin_mw", "worst"][2:4] == ["4.8", "4.7"]
    assert ("power", "ss_hot") not in lines


def test_reverse_order_turns_missed_into_met(runs):
    code, out = make_table(runs, single="doubled", doubled="single")
    assert code == 0
    lines = table_lines(out)
    assert lines["fmax", "ss_hot"][2:5] == ["3.5", "4", "+0.5"]
    assert lines["fmax", "ss_hot"][7] == "met (was missed)"
    assert lines["fmin", "ff_cold"][2:5] == ["2.5", "2.2", "-0.3"]
    assert lines["fmin", "ff_cold"][7] == "met (was missed)"


def test_header_names_runs_and_command(runs):
    _, out = make_table(runs)
    text = out.read_text()
    assert "generated" in text
    assert "python3 tools/wire_table.py --single" in text
    assert "run A at commit 1111111" in text and "run B at commit 2222222" in text
    assert "- fmax at ss_hot: missed (was met)" in text


def test_no_relative_move_for_decibels_or_signed_rows(runs):
    _, out = make_table(runs)
    lines = table_lines(out)
    assert lines["spur", "tt"][4:6] == ["+1.7", ""]
    assert lines["misalignment", "ss_hot"][4:6] == ["+0.5", ""]


def test_unmeasured_rows_are_not_judged(runs):
    _, out = make_table(runs)
    lines = table_lines(out)
    assert lines["jitter", "ss_hot"][7] == "not judged: there is no [[bench]] named jitter yet"
    assert lines["jitter_stretch", "ss_hot"][7].startswith("not judged")


def test_row_judged_once_is_not_judged_with_its_reason(runs):
    path = runs / "doubled/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("fmin,")))

    def fault(report):
        report["checks"]["spec"]["items"][1]["text"] = "1 of 3 runs gave no value: at ss_hot, osc exited with 1; see log"
    edit_report(runs / "doubled/report.json", fault)
    code, out = make_table(runs)
    assert code == 0
    lines = table_lines(out)
    assert lines["fmin", "ff_cold"][2:4] == ["2.2", ""]
    expected = "not judged: 1 of 3 runs gave no value: at ss_hot, osc exited with 1 (was met)"
    assert lines["fmin", "ff_cold"][7] == expected
    assert "- fmin at tt: not judged (was met)" in out.read_text()


def test_met_and_missed_at_the_limit():
    low = wire_table.Row("fmax", "Specification", "GHz", minimum=3.6, corners=["tt"])
    high = wire_table.Row("fmin", "Specification", "GHz", maximum=2.4, corners=["tt"])
    assert [wire_table.verdict(low, value) for value in (3.6, 3.59)] == ["met", "missed"]
    assert [wire_table.verdict(high, value) for value in (2.4, 2.41)] == ["met", "missed"]


# FAILURES

def expect_failure(folder, capsys, words, **names):
    out = folder / "table.rst"
    out.write_text("older table\n")
    code, _ = make_table(folder, **names)
    assert code == 1
    assert words in capsys.readouterr().err
    assert out.read_text() == "older table\n"


def test_row_missing_from_one_run_fails(runs, capsys):
    edit_report(runs / "doubled/report.json", lambda report: report["checks"]["spec"]["items"].pop(0))
    expect_failure(runs, capsys, "doubled run, row fmax: the report holds no item")


def test_row_unknown_to_the_configuration_fails(runs, capsys):
    edit_report(runs / "single/report.json", lambda report: report["checks"]["spec"]["items"].append(
        {"name": "surplus", "status": "pass", "text": "1 (at least 0) at tt"}))
    expect_failure(runs, capsys, "configuration lacks: surplus")


def test_garbled_report_line_fails(runs, capsys):
    def garble(report):
        report["checks"]["spec"]["items"][0]["text"] = "3.5 GHz at ss_hot"
    edit_report(runs / "doubled/report.json", garble)
    expect_failure(runs, capsys, "unparsed line '3.5 GHz at ss_hot'")


def test_garbled_value_fails(runs, capsys):
    path = runs / "single/spec/values.csv"
    path.write_text(path.read_text().replace("fmax,ss_hot,4.0,", "fmax,ss_hot,4.O,"))
    expect_failure(runs, capsys, "'4.O' is not a number")


def test_short_values_line_fails(runs, capsys):
    path = runs / "single/spec/values.csv"
    path.write_text(path.read_text().replace("fmin,tt,1.2,GHz,schematic", "fmin,tt,1.2"))
    expect_failure(runs, capsys, "has 3 fields, not 5")


def test_missing_corner_value_fails(runs, capsys):
    path = runs / "doubled/spec/values.csv"
    path.write_text(path.read_text().replace("fmax,tt,6.0,GHz,schematic\n", ""))
    expect_failure(runs, capsys, "3 values in the report, values.csv has 2")


def test_worst_that_disagrees_with_values_fails(runs, capsys):
    path = runs / "doubled/spec/values.csv"
    path.write_text(path.read_text().replace("fmax,ss_hot,3.5,", "fmax,ss_hot,3.55,"))
    expect_failure(runs, capsys, "3.5 at ss_hot in the report, 3.55 in values.csv")


def test_count_outside_that_disagrees_with_values_fails(runs, capsys):
    path = runs / "doubled/spec/values.csv"
    path.write_text(path.read_text().replace("fmin,tt,1.1,", "fmin,tt,2.45,"))
    expect_failure(runs, capsys, "1 values outside the limits in the report, 2 in values.csv")


def test_value_at_an_unjudged_corner_fails(runs, capsys):
    path = runs / "single/spec/values.csv"
    path.write_text(path.read_text() + "power,ff_cold,1.9,mW,schematic\n")
    expect_failure(runs, capsys, "power: values.csv has a value at ff_cold")


def test_status_that_disagrees_with_values_fails(runs, capsys):
    def flip(report):
        report["checks"]["spec"]["items"][0]["status"] = "pass"
    edit_report(runs / "doubled/report.json", flip)
    expect_failure(runs, capsys, "status pass disagrees with its values")


def test_missing_report_fails(runs, capsys):
    (runs / "doubled/report.json").unlink()
    expect_failure(runs, capsys, "doubled run: no report at")


def test_unreadable_report_fails(runs, capsys):
    (runs / "doubled/report.json").write_text("{\"checks\": ")
    expect_failure(runs, capsys, "is not JSON")


def test_missing_values_fails(runs, capsys):
    (runs / "single/spec/values.csv").unlink()
    expect_failure(runs, capsys, "single run: no values at")


def test_runs_of_different_circuits_fail(runs, capsys):
    edit_report(runs / "doubled/report.json", lambda report: report["inputs"].update({"circuits/ring.sp": "b" * 64}))
    expect_failure(runs, capsys, "different inputs: circuits/ring.sp")


def test_same_run_twice_fails(runs, capsys):
    expect_failure(runs, capsys, "same wire-load file", doubled="single")
