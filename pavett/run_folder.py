import csv
import json
import math
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class RunFolderError(Exception):
    pass


def read_report(folder, which):
    """report.json of a signoff run folder, which must hold a spec check."""
    report_path = Path(folder) / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise RunFolderError(f"{which} run: no report at {report_path} ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise RunFolderError(f"{which} run: {report_path} is not JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report["checks"].get("spec"), dict):
        raise RunFolderError(f"{which} run: {report_path} holds no spec check")
    return report


def value_lines(path, which):
    """Each line of a run's values.csv as (place, row, where, value, unit, netlist), with a finite
    value and no row given twice at one corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunFolderError(f"{which} run: no values at {path} ({error.strerror})") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise RunFolderError(f"{which} run: {path} does not start with the header {','.join(HEADER)}")

    seen = set()
    parsed = []
    for number, line in enumerate(lines[1:], start=2):
        place = f"{which} run: {path} line {number}"
        if len(line) != 5:
            raise RunFolderError(f"{place} has {len(line)} fields, not 5: {','.join(line)}")
        name, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise RunFolderError(f"{place}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise RunFolderError(f"{place}: {value!r} is not a finite number")
        if (name, where) in seen:
            raise RunFolderError(f"{place}: {name} at {where} appears twice")
        seen.add((name, where))
        parsed.append((place, name, where, number_value, unit, netlist))
    return parsed


def differing_inputs(first_report, second_report):
    """Names of the inputs whose hashes differ between two runs, or that only one run lists."""
    first, second = first_report.get("inputs"), second_report.get("inputs")
    if not isinstance(first, dict) or not isinstance(second, dict):
        raise RunFolderError("a report lists no inputs, so the two runs can't be matched")
    return sorted(name for name in first.keys() | second.keys() if first.get(name) != second.get(name))
