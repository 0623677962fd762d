import argparse
import ast
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from pavett import cosim, model

CASES_MODULE = cosim.ROOT / "tests" / "logic" / "logic_cases.py"
RESET_BENCH = cosim.ROOT / "tests" / "tb" / "ctrl_top_reset_tb.sv"
NO_BAND_CASE = "search_finds_no_band"
# Keys of every case record; the others are the case's own figures and are printed
RECORD_KEYS = {"case", "corner", "n", "finished", "passed", "checks", "checks_failed", "failed", "error",
               "state", "lock", "lol", "cal_fail", "band", "fine", "cycles"}
TIMEOUT = 600


# Share of the hold range whose step sizes the run limit, and the limit's margin over its longest run
HOLD_SHARE = 0.9
RUN_MARGIN = 1.25
RUN_BAND = (1.15, 1.5)       # shares of the longest run that RUN_LIMIT may take


class BenchError(RuntimeError):
    pass


# HOLD RANGE
def hold_range(params, n, direction):
    """Largest ring-frequency step from the loop's balance, as a fraction, that the injection
    holds at ratio n.

    direction +1 is a ring that turns slower, which needs up to the table's largest positive
    correction every reference period; -1 a ring that turns faster and the most negative one.
    At the balance the injection already gives model.balance_correction, which a detector
    offset moves off zero, so that much is used up in one direction and added in the other.
    The tables are piecewise linear, so their largest value lies on one of their points."""
    if n not in (6, 7, 8, 9):
        raise ValueError(f"N must be 6 to 9, got {n!r}")
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    tables = list(params.injection_by_n.values()) or [params.injection]
    offsets = sorted({float(offset) for table in tables for offset in table.offset_s})
    largest = (max(direction * params.correction_s(n, offset) for offset in offsets)
               - direction * model.balance_correction(params, n))
    if not (math.isfinite(largest) and largest > 0):
        raise ValueError(f"the injection table at N = {n} holds no offset in direction {direction:+d}")
    return largest * params.f_ref


def smallest_hold_range(params):
    """(hold range, N, direction) of the smallest hold range over N = 6 to 9 and both directions."""
    return min((hold_range(params, n, direction), n, direction)
               for n in (6, 7, 8, 9) for direction in (1, -1))


def step_units(params, n, direction, share=HOLD_SHARE):
    """Step of share x the hold range in fine units of the band nearest N x f_ref.

    The low gear's integral removes the step at a fixed slew of fine units a cycle, so this
    sets the length of the run that the step gives."""
    band = int(np.argmin(np.abs(np.asarray(params.band_hz) - n * params.f_ref)))
    return share * hold_range(params, n, direction) / abs(params.fine_per_unit[band])


def longest_step_ratio(params):
    """N whose step of HOLD_SHARE of the hold range is the most fine units, either direction."""
    return max((6, 7, 8, 9), key=lambda n: max(step_units(params, n, direction) for direction in (1, -1)))


def sized_run_limit(longest_run, margin=RUN_MARGIN):
    """Run limit from the longest run that a step of HOLD_SHARE of the hold range gives."""
    if isinstance(longest_run, bool) or not isinstance(longest_run, int) or longest_run < 1:
        raise ValueError(f"the longest run must be a positive whole number, got {longest_run!r}")
    return math.ceil(margin * longest_run)


def case_names(path=CASES_MODULE):
    """Names of the cocotb cases in the logic-bench module, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                if isinstance(decorator, ast.Call) and getattr(decorator.func, "id", None) == "case":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cases found in {path}")
    return names


# RESET TEST
def parse_reset(text):
    counts = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    done = re.findall(r"^DONE \d+$", text, re.MULTILINE)
    if len(counts) != 1 or len(done) != 1:
        raise BenchError("the reset test printed no single reset_unknowns and DONE line")
    return int(counts[0])


def reset_unknowns(folder, sources=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    sources = [RESET_BENCH, *cosim.RTL] if sources is None else sources
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "ctrl_top_reset_tb",
                            *map(str, sources)], capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test failed:\n{run.stdout}\n{run.stderr}")
    return parse_reset(run.stdout)


# CASES
def read_records(path, names):
    """One record per case name; a case that left none counts as unfinished with one failure."""
    records = {}
    if Path(path).is_file():
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            try:
                record = json.loads(line)
                records[record["case"]] = record
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise BenchError(f"{path} line {number} is no case record: {error}") from None
    for name in names:
        records.setdefault(name, dict(case=name, finished=False, passed=False, checks_failed=1,
                                      error="no record: the case did not run"))
    return [records[name] for name in names]


def summarize(records):
    failures = sum(max(int(record.get("checks_failed", 1)), 0 if record.get("finished") else 1)
                   for record in records)
    cases = sum(1 for record in records if record.get("finished"))
    no_band = [record for record in records if record["case"] == NO_BAND_CASE]
    no_band_flag = int(bool(no_band) and no_band[0].get("finished", False)
                       and no_band[0].get("no_band_flag") == 1)
    runs = [record["longest_run"] for record in records if record.get("longest_run") is not None]
    step_runs = [record["step_run"] for record in records if record.get("step_run") is not None]
    return dict(failures=failures, cases=cases, no_band_flag=no_band_flag,
                longest_run=max(runs) if runs else None, step_run=max(step_runs) if step_runs else None)


def run_cases(folder, corners=None, model=None):
    folder = Path(folder).resolve()
    names = case_names()
    results = folder / "cases.jsonl"
    if results.exists():
        results.unlink()
    environment = {"PAVETT_LOGIC_RESULTS": results,
                   cosim.LIBRARY: cosim.bringup_library(folder)}
    if corners is not None:
        environment["PAVETT_LOGIC_CORNERS"] = Path(corners).resolve()
    if model is not None:
        environment["PAVETT_LOGIC_MODEL"] = model
    cosim.simulate(folder, "logic_cases", environment)
    return read_records(results, names)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.logic_bench",
                                     description="Logic bench: ctrl_top closed around the model, and the reset test")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("--corners", help="folder of corner_<corner>.json figures (default tests/cases)")
    parser.add_argument("--model", help="model module (default pavett.model)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    try:
        unknowns = reset_unknowns(folder / "reset")
        records = run_cases(folder / "cases", arguments.corners, arguments.model)
    except (BenchError, cosim.CosimError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    # Every figure comes from the RTL in Icarus closed around the model, whose
    # corner figures come from the schematic benches.
    for record in records:
        status = "passed" if record.get("passed") else "FAILED"
        detail = "; ".join(record.get("failed", [])) or record.get("error", "")
        extras = ", ".join(f"{key} {json.dumps(value)}" for key, value in record.items()
                           if key not in RECORD_KEYS and value is not None)
        print(f"case {record['case']}: {status}, {record.get('cycles', 0)} cycles"
              + (f", {extras}" if extras else "") + (f" ({detail})" if detail else ""))
    summary = summarize(records)
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"no_band_flag = {summary['no_band_flag']}")
    print(f"reset_unknowns = {unknowns}")
    if summary["longest_run"] is not None:
        print(f"longest_run = {summary['longest_run']}")
    if summary["step_run"] is not None:
        print(f"step_run = {summary['step_run']}")
    print(f"run_limit = {cosim.run_limit()}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
