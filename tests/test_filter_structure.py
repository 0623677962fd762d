import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILTER = ROOT / "rtl" / "loop_filter.sv"
TIMEOUT = 120
REGISTERS = ("$adff", "$aldff", "$dff")


def elaborate(folder, source=FILTER):
    # proc and opt_clean only, so the netlist keeps the structure written in the source.
    assert shutil.which("yosys"), "yosys is not on PATH"
    netlist = folder / "loop_filter.json"
    command = f"read_slang {source} --top loop_filter; proc; opt_clean; write_json {netlist}"
    result = subprocess.run(["yosys", "-q", "-p", command], capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    return json.loads(netlist.read_text())["modules"]["loop_filter"]


def readers(module, bits):
    """(cell, port) pairs that read any of the given nets."""
    found = []
    for name, cell in module["cells"].items():
        for port, connected in cell["connections"].items():
            if cell["port_directions"][port] == "input" and bits & set(connected):
                found.append((name, port))
    return found


def early_fanout(module):
    early = set(module["ports"]["early"]["bits"])
    cells = module["cells"]
    selects = []
    for name, port in readers(module, early):
        kind = cells[name]["type"]
        if kind == "$mux" and port == "S":
            selects.append(name)
        else:
            assert kind in REGISTERS and port == "D", f"early reaches {kind} {name} at {port}"
    return selects


# STRUCTURE
def test_early_selects_once_in_front_of_the_registers(tmp_path):
    module = elaborate(tmp_path)
    selects = early_fanout(module)
    assert len(selects) == 1
    chosen = set(module["cells"][selects[0]]["connections"]["Y"])
    for name, port in readers(module, chosen):
        kind = module["cells"][name]["type"]
        assert kind in REGISTERS and port == "D", f"the early select feeds {kind} {name} at {port}"


def test_an_adder_behind_early_is_caught(tmp_path):
    source = tmp_path / "loop_filter.sv"
    text = FILTER.read_text()
    line = "  assign proportional = (inject || kp == 3'd0) ?"
    assert text.count(line) == 1
    source.write_text(text.replace(line, "  assign proportional = (inject || early || kp == 3'd0) ?"))
    with pytest.raises(AssertionError, match="early reaches"):
        early_fanout(elaborate(tmp_path, source))
