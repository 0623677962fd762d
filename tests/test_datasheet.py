import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_cold"

[[spec]]
name = "fmax"
figure = "osc.fmax_ghz"
min = 3.6
unit = "GHz"
about = "Highest ring frequency (schematic, oscillator bench)"

[[spec]]
name = "phase_error"
figure = "lock.phase_error_ps"
max = 10
unit = "ps"
about = "Static phase error (schematic, lock run)"

[[spec]]
name = "ref_spur"
figure = "lock.spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur (schematic, lock run)"

[[spec]]
name = "power_analog"
figure = "lock.power_mw"
max = 6
unit = "mW"
corners = ["tt"]
about = "Analog power in lock (schematic, lock run)"

[[spec]]
name = "cold_start"
figure = "model.coldstart_us"
max = 4
unit = "us"
about = "Cold-start lock time (model)"

[[spec]]
name = "random_jitter"
figure = "jitter.rj_ps"
max = 4
unit = "ps"
corners = ["ss_hot"]
about = "Random jitter, estimated from the ISF and .noise through the model"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Worst setup slack of the routed logic"

[[spec]]
name = "power_logic"
figure = "flow.power_mw"
max = 6
unit = "mW"
corners = ["tt"]
about = "Reported power of the routed logic"

[[spec]]
name = "reset_unknowns"
figure = "logic.reset_unknowns"
max = 0
unit = "outputs"
corners = ["tt"]
about = "Logic outputs unknown after reset in Icarus"

[[goal]]
figure = "total_power_mw"
value = "spec.power_analog + spec.power_logic"
max = 6
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "detector_misalignment"
figure = "detector.misalignment_worst_ps"
min = -6
max = 6
unit = "ps"
about = "Worst settled misalignment (schematic, detector bench)"
"""

VALUES = """row,where,value,unit,netlist
fmax,tt,6.2,GHz,schematic
fmax,ss_hot,4.01,GHz,schematic
fmax,ff_cold,9.3,GHz,schematic
phase_error,tt,0.3,ps,schematic
phase_error,ss_hot,0.5,ps,schematic
phase_error,ff_cold,12.5,ps,schematic
power_analog,tt,1.2,mW,schematic
cold_start,tt,1.4,us,schematic
cold_start,ss_hot,1.5,us,schematic
cold_start,ff_cold,1.4,us,schematic
random_jitter,ss_hot,0.47,ps,schematic
power_logic,tt,0.5,mW,configured
reset_unknowns,tt,0.0,outputs,configured
detector_misalignment,tt,2.0,ps,schematic
detector_misalignment,ss_hot,-5.5,ps,schematic
detector_misalignment,ff_cold,3.0,ps,schematic
"""


def report(fails=("phase_error",), wireload="circuits/wireload.sp", ring="1f2e"):
    names = ["fmax", "phase_error", "power_analog", "cold_start", "random_jitter", "power_logic",
             "reset_unknowns", "detector_misalignment"]
    items = [{"name": name, "status": "fail" if name in fails else "pass", "text": ""} for name in names]
    items.append({"name": "setup_slack", "status": "fail", "text": "there is no [[bench]] named flow yet",
                  "pending": "no flow script yet"})
    return {"verdict": "FAIL", "figures": {"total_power_mw": 1.7},
            "inputs": {"circuits/ring.sp": ring, wireload: "3c4d"},
            "checks": {"spec": {"items": items, "notes": []},
                       "goals": {"items": [{"name": "total_power_mw", "status": "pass", "text": "1.7 (at most 6)"}]}}}


def write_run(folder, values=VALUES, fails=("phase_error",), **inputs):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report(fails, **inputs)))
    (folder / "spec" / "values.csv").write_text(values)
    return folder


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text("pavett:spec:setup_slack \t no flow script yet\n"
                                      "fault-layout              no block is drawn yet\n")
    write_run(tmp_path / "run")
    return tmp_path


def generate(*extra, folder="run"):
    return datasheet.main([folder, "--run", "CI run at commit 1234567", "--config", "config.toml",
                           "--pending", "pending", "--out", "figures.rst", *extra])


def table(path, title):
    """{first cell: [cells]} of one generated list-table."""
    rows, inside, current = {}, False, None
    for line in Path(path).read_text().splitlines():
        if line.startswith(".. list-table::"):
            inside = line.endswith(title)
            continue
        if not inside:
            continue
        if line.startswith("   * -"):
            current = [line[6:].strip()]
            rows[current[0]] = current
        elif line.startswith("     -"):
            current.append(line[6:].strip())
    return rows


def row(rows, name):
    return next(cells for first, cells in rows.items() if first.startswith(f"``{name}``"))


# FIGURES

def test_margins_and_corners(project):
    assert generate() == 0
    rows = table("figures.rst", "own rows")
    assert row(rows, "fmax")[3:7] == ["6.200", "4.010", "9.300", "+0.4100 at ss_hot"]
    assert row(rows, "phase_error")[6] == "-2.500 at ff_cold"
    assert row(rows, "detector_misalignment")[6] == "+0.5000 at ss_hot"
    assert row(rows, "power_analog")[3:7] == ["1.200", "", "", "+4.800"]
    assert row(rows, "random_jitter")[3:7] == ["", "0.4700", "", "+3.530"]


def test_status_and_source(project):
    generate()
    rows = table("figures.rst", "own rows")
    assert row(rows, "fmax")[-2:] == ["schematic", "met"]
    assert row(rows, "phase_error")[-1] == "unmet"
    assert row(rows, "cold_start")[-2] == "model"
    assert row(rows, "random_jitter")[-2] == "estimate"
    assert row(rows, "power_logic")[-2] == "flow"
    assert row(rows, "reset_unknowns")[-2] == "RTL simulation"
    assert row(rows, "detector_misalignment")[0].endswith("(own row): Worst settled misalignment")


def test_pending_and_missing_rows(project):
    generate()
    rows = table("figures.rst", "own rows")
    assert row(rows, "setup_slack")[3] == datasheet.NO_FIGURE
    assert row(rows, "setup_slack")[-1] == "pending: no flow script yet"
    assert row(rows, "ref_spur")[3:6] == [datasheet.NO_FIGURE] * 3
    assert row(rows, "ref_spur")[-1] == "not judged in this run"

    items = table("figures.rst", "Open items")
    assert items["``pavett:spec:setup_slack``"][1:] == [datasheet.NO_FIGURE, "no flow script yet"]
    assert items["``fault-layout``"][1] == "outside this run"


def test_goal(project):
    generate()
    goals = table("figures.rst", "Goals")
    assert goals["``total_power_mw``"][3:] == ["1.700", "+4.300", "schematic and flow", "met"]


def test_first_line_names_command_and_run(project):
    generate()
    first = Path("figures.rst").read_text().splitlines()[0]
    assert first.startswith("The tables below are generated by ``python3 tools/datasheet.py run --run")
    assert "from the CI run at commit 1234567 (verdict FAIL)" in first


def test_doubled_column(project):
    write_run(project / "doubled", VALUES.replace("fmax,ss_hot,4.01", "fmax,ss_hot,3.5"), fails=("fmax",),
              wireload="circuits/wireload_doubled.sp")
    assert generate("--doubled", "doubled") == 0
    rows = table("figures.rst", "own rows")
    assert row(rows, "fmax")[7] == "3.500 at ss_hot (unmet)"
    assert row(rows, "phase_error")[7] == "12.50 at ff_cold"


def test_worst_in_either_order():
    row_max = datasheet.Row("spur", "lock.spur_dbc", False, "dBc", None, -32, corners=["a", "b"])
    row_min = datasheet.Row("fmax", "osc.fmax_ghz", False, "GHz", 3.6, None, corners=["a", "b"])
    for order in ({"a": -40.0, "b": -50.0}, {"b": -50.0, "a": -40.0}):
        assert datasheet.worst(row_max, order) == ("a", -40.0)
    for order in ({"a": 4.0, "b": 9.0}, {"b": 9.0, "a": 4.0}):
        assert datasheet.worst(row_min, order) == ("a", 4.0)


# BAD INPUTS

@pytest.mark.parametrize("change", [
    lambda text: text.replace("fmax,ss_hot,4.01", "fmax,ss_hot,four"),
    lambda text: text.replace("row,where,value,unit,netlist\n", ""),
    lambda text: text.replace("fmax,tt,6.2,GHz,schematic", "fmax,tt,6.2,GHz"),
    lambda text: text.replace("fmax,tt,6.2,GHz", "fmax,tt,6.2,MHz"),
    lambda text: text + "fmin,tt,1.2,GHz,schematic\n",
    lambda text: text + "fmax,tt,6.3,GHz,schematic\n",
])
def test_garbled_values_fail(project, change):
    path = project / "run/spec/values.csv"
    path.write_text(change(path.read_text()))
    assert generate() == 1
    assert not Path("figures.rst").exists()


def test_missing_run_fails(project):
    assert generate(folder="nowhere") == 1
    (project / "run/report.json").write_text("{not json")
    assert generate() == 1
    assert not Path("figures.rst").exists()


def test_missing_doubled_run_fails(project):
    assert generate("--doubled", "nowhere") == 1
    write_run(project / "doubled", wireload="circuits/wireload_doubled.sp", ring="5a6b")
    assert generate("--doubled", "doubled") == 1
    assert not Path("figures.rst").exists()


def test_fault_added_since_doubled_run(project):
    write_run(project / "doubled", wireload="circuits/wireload_doubled.sp")
    single = json.loads(Path("run/report.json").read_text())
    single["inputs"]["tests/faults/new_fault.patch"] = "9e9e"
    Path("run/report.json").write_text(json.dumps(single))
    assert generate("--doubled", "doubled") == 0

    doubled = json.loads(Path("doubled/report.json").read_text())
    doubled["inputs"]["tests/faults/new_fault.patch"] = "8f8f"
    Path("doubled/report.json").write_text(json.dumps(doubled))
    Path("figures.rst").unlink()
    assert generate("--doubled", "doubled") == 1
    assert not Path("figures.rst").exists()
