import shutil
import subprocess

import pytest
from cocotb_tools.runner import get_results

from pavett import cosim, logic_bench

TIMEOUT = 300
UNIT_CASES = cosim.ROOT / "tests" / "logic" / "unit_cases.py"


def test_lint_ctrl_top():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY",
                             "--top-module", "ctrl_top", *map(str, cosim.RTL)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr


def test_unit_cases(tmp_path):
    results = cosim.simulate(tmp_path, "unit_cases", {})
    tests, failed = get_results(results)
    assert failed == 0
    assert tests == UNIT_CASES.read_text().count("@cocotb.test()")


def test_reset_leaves_no_output_unknown(tmp_path):
    assert logic_bench.reset_unknowns(tmp_path) == 0


def test_reset_test_sees_a_register_without_reset(tmp_path):
    sources = []
    for source in cosim.RTL:
        copy = tmp_path / source.name
        shutil.copy(source, copy)
        sources.append(copy)
    sequencer = tmp_path / "sequencer.sv"
    text = sequencer.read_text()
    line = "      lol           <= 1'b0;\n"
    assert text.count(line) == 1
    sequencer.write_text(text.replace(line, ""))
    assert logic_bench.reset_unknowns(tmp_path / "run", [logic_bench.RESET_BENCH, *sources]) >= 1


def test_reset_test_fails_on_broken_source(tmp_path):
    broken = tmp_path / "ctrl_top.sv"
    broken.write_text("module ctrl_top(;\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns(tmp_path, [logic_bench.RESET_BENCH, broken])
