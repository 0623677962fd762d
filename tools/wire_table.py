import argparse
import datetime
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import run_folder  # noqa: E402

# the text of one judged row in a signoff report, as signoff's spec check writes it
MEASURED = re.compile(
    r"(?P<value>[-+0-9.eEinfa]+)(?: (?P<unit>.*?))? \((?P<limits>[^()]*)\) at (?P<where>\S+)"
    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+?)(?:, (?P<outside>\d+) outside)?)?")
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<status>not measured|measured|met|missed)"
                          r"(?: on the schematic)?: (?P<text>.*)", re.S)
GOAL_BOUND = re.compile(r"(?P<value>\S+?)(?: \S+)? \((?:at most|at least) \S+\)")
GOAL_FREE = re.compile(r"(?P<name>\S+) = (?P<value>\S+), with no bound")

GENERATED_BY = "python3 tools/wire_table.py"
CWIRE = {"single": "0.15 fF", "doubled": "0.30 fF"}
CELL_WIDTH = 48


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    section: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    about: str = ""
    goal: bool = False

    @property
    def limits(self):
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                         if bar is not None) or "no limit"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None],
                   default=0.0)

    @property
    def source(self):
        if self.goal:
            return self.about
        found = re.findall(r"\(([^()]*)\)\s*$", self.about)
        if found:
            return found[-1]
        return "model" if "model" in self.about else ""


@dataclass
class Outcome:
    """What one run says about one row: values by corner, or the reason it was not judged."""
    values: dict = field(default_factory=dict)
    reason: str = ""


@dataclass
class Run:
    label: str
    folder: Path
    report: dict
    values: dict


# CONFIGURATION

def load_rows(config_path):
    config_path = Path(config_path)
    files = []
    try:
        config = _load_toml(config_path)
        for name in _as_list(config.get("include", [])):
            files.append(("Specification", _load_toml(Path(name))))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"configuration {config_path}: {error}") from error
    files.append(("Project rows", config))

    corners = [entry["name"] for _, data in files for entry in data.get("corner", [])]
    if not corners:
        raise TableError(f"configuration {config_path} names no [[corner]]")

    rows = []
    for section, data in files:
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise TableError(f"configuration {config_path}: a [[spec]] row lacks its name or figure")
            rows.append(Row(entry["name"], section, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), list(entry.get("corners") or corners),
                            entry.get("about", "")))
        for entry in data.get("goal", []):
            if "figure" not in entry:
                raise TableError(f"configuration {config_path}: a [[goal]] lacks its figure")
            rows.append(Row(entry["figure"], "Goals", "", entry.get("min"), entry.get("max"),
                            corners=["worst"], about=entry.get("value", ""), goal=True))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"configuration {config_path}: a row name appears twice")
    return rows


def _load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def _as_list(value):
    return [value] if isinstance(value, str) else list(value)


# RUN FOLDERS

def load_run(folder, label, which):
    folder = Path(folder)
    report = run_folder.read_report(folder, which)
    if not label:
        written = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
        label = f"{folder}, report written {written:%Y-%m-%d %H:%M} UTC"
    return Run(label, folder, report, read_values(folder / "spec" / "values.csv", which))


def read_values(path, which):
    """Per-corner values of values.csv, {row: {where: (value, unit)}}."""
    found = {}
    for _, name, where, value, unit, _ in run_folder.value_lines(path, which):
        found.setdefault(name, {})[where] = (value, unit)
    return found


def check_same_design(single, doubled):
    """Both runs must be of the same inputs apart from the wire-load file."""
    differing = run_folder.differing_inputs(single.report, doubled.report)
    if single.report.get("name") != doubled.report.get("name"):
        raise TableError(f"the runs are of {single.report.get('name')!r} and {doubled.report.get('name')!r}")
    other = [name for name in differing if not Path(name).name.startswith("wireload")]
    if other:
        raise TableError("the runs were made from different inputs: " + ", ".join(other))
    if not differing:
        raise TableError("both runs used the same wire-load file")


# REPORT ROWS

def outcomes(rows, run, which):
    spec = run.report["checks"]["spec"]
    items = {item.get("name"): item for item in spec.get("items", [])}
    notes = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.fullmatch(note)
        if match:
            notes[match["name"]] = match
    goals = run.report.get("checks", {}).get("goals", {})
    goal_items = {item.get("name"): item for item in goals.get("items", [])}
    goal_notes = {match["name"]: match for match in map(GOAL_FREE.fullmatch, goals.get("notes", [])) if match}

    known = {row.name for row in rows}
    unknown = sorted(name for name in items if name not in known and "/" not in str(name))
    if unknown:
        raise TableError(f"{which} run: the report judges rows that the configuration lacks: {', '.join(unknown)}")

    found = {}
    for row in rows:
        where = f"{which} run, row {row.name}"
        if row.goal:
            found[row.name] = goal_outcome(row, goal_items, goal_notes, run.report.get("figures", {}), where)
        elif row.stretch:
            if row.name not in notes:
                raise TableError(f"{where}: the report holds no note on this stretch row")
            note = notes[row.name]
            if note["status"] == "not measured":
                found[row.name] = Outcome(reason=first_clause(note["text"]))
            else:
                found[row.name] = measured_outcome(row, note["text"], run.values, where)
        else:
            if row.name not in items:
                raise TableError(f"{where}: the report holds no item for this row")
            item = items[row.name]
            if item.get("status") not in ("pass", "fail", "error"):
                raise TableError(f"{where}: unknown status {item.get('status')!r}")
            text = item.get("text", "")
            if MEASURED.fullmatch(text) or row.name in run.values:
                outcome = measured_outcome(row, text, run.values, where)
                judged = all(row.margin(value) >= 0 for value in outcome.values.values())
                if judged != (item["status"] == "pass"):
                    raise TableError(f"{where}: the report's status {item['status']} disagrees with its values")
                found[row.name] = outcome
            else:
                found[row.name] = Outcome(reason=first_clause(text))
    return found


def measured_outcome(row, text, values, where):
    match = MEASURED.fullmatch(text)
    if not match:
        raise TableError(f"{where}: unparsed line {text!r}")
    if (match["unit"] or "") != row.unit:
        raise TableError(f"{where}: unit {match['unit']!r} in the report, {row.unit!r} in the configuration")
    if match["limits"] != row.limits:
        raise TableError(f"{where}: limits {match['limits']!r} in the report, {row.limits!r} in the configuration")
    if row.name not in values:
        raise TableError(f"{where}: judged in the report but absent from values.csv")
    by_corner = values[row.name]
    for corner, (_, unit) in by_corner.items():
        if corner not in row.corners:
            raise TableError(f"{where}: values.csv has a value at {corner}, where the row is not judged")
        if unit != row.unit:
            raise TableError(f"{where}: unit {unit!r} in values.csv, {row.unit!r} in the configuration")
    count = int(match["count"] or 1)
    if count != len(by_corner) or set(by_corner) != set(row.corners):
        raise TableError(f"{where}: {count} values in the report, values.csv has {len(by_corner)} "
                         f"({', '.join(by_corner)}) for corners {', '.join(row.corners)}")
    if match["where"] not in by_corner:
        raise TableError(f"{where}: the report's worst corner {match['where']} is not in values.csv")
    reported = parse_number(match["value"], where)
    listed = by_corner[match["where"]][0]
    if not math.isclose(reported, listed, rel_tol=1e-6, abs_tol=1e-12):
        raise TableError(f"{where}: {reported:g} at {match['where']} in the report, {listed:g} in values.csv")
    outside = sum(row.margin(value) < 0 for value, _ in by_corner.values())
    if match["count"] and outside != int(match["outside"] or 0):
        raise TableError(f"{where}: {match['outside'] or 0} values outside the limits in the report, "
                         f"{outside} in values.csv")
    if match["count"]:
        numbers = [value for value, _ in by_corner.values()]
        for word, expected in (("least", min(numbers)), ("greatest", max(numbers))):
            if not math.isclose(parse_number(match[word], where), expected, rel_tol=1e-4, abs_tol=1e-12):
                raise TableError(f"{where}: the report's {word} value {match[word]} is not {expected:g} of values.csv")
    return Outcome(values={corner: value for corner, (value, _) in by_corner.items()})


def goal_outcome(row, items, notes, figures, where):
    bounded = [name for name in items if name == row.name or name.startswith(row.name + "/")]
    if row.name in notes:
        return Outcome(values={"worst": parse_number(notes[row.name]["value"], where)})
    if not bounded:
        raise TableError(f"{where}: the report holds no item for this goal")
    texts = [items[name].get("text", "") for name in bounded]
    if any(items[name].get("status") == "error" for name in bounded):
        return Outcome(reason=first_clause(texts[0]))
    figure = figures.get(row.name)
    if not isinstance(figure, dict) or "value" not in figure:
        raise TableError(f"{where}: the goal was judged but the report holds no figure {row.name}")
    value = float(figure["value"])
    for name, text in zip(bounded, texts):
        match = GOAL_BOUND.fullmatch(text)
        if not match:
            raise TableError(f"{where}: unparsed line {text!r}")
        if not math.isclose(parse_number(match["value"], where), value, rel_tol=1e-4, abs_tol=1e-12):
            raise TableError(f"{where}: the goal reads {match['value']} but its figure is {value:g}")
        if (items[name].get("status") == "pass") != (row.margin(value) >= 0):
            raise TableError(f"{where}: the report's status disagrees with the goal's value")
    return Outcome(values={"worst": value})


def parse_number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None


def first_clause(text):
    text = " ".join(str(text).split())
    return text.split("; ")[0] or "no reason given"


# TABLE

def verdict(row, value):
    if value is None:
        return "not judged"
    if row.stretch:
        return "stretch" if row.limits == "no limit" else "stretch, " + ("met" if row.margin(value) >= 0 else "missed")
    if row.limits == "no limit":
        return "no limit"
    return "met" if row.margin(value) >= 0 else "missed"


def number(value):
    return "" if value is None else f"{value:.5g}"


def move_percent(row, first, second):
    # a signed or logarithmic figure has no meaningful relative move
    two_sided = row.minimum is not None and row.maximum is not None
    if first is None or second is None or first * second <= 0 or two_sided or row.unit.lower().startswith("db"):
        return ""
    return f"{100 * (second - first) / abs(first):+.2f} %"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return "none"


def lines_of(row, single, doubled):
    rows = []
    if not single.values and not doubled.values:
        reason = doubled.reason if doubled.reason == single.reason else \
            f"{doubled.reason} (single run: {single.reason})"
        return [([row.name, ", ".join(row.corners), "", "", "", "", limit_text(row), f"not judged: {reason}"], "")]
    for corner in row.corners:
        first, second = single.values.get(corner), doubled.values.get(corner)
        before, now = verdict(row, first), verdict(row, second)
        status = now + (f": {doubled.reason}" if second is None else "")
        change = f"{now} (was {before})" if before != now else ""
        if change:
            status += f" (was {before})"
        move = "" if first is None or second is None else "0" if second == first else f"{second - first:+.3g}"
        rows.append(([row.name, corner, number(first) if first is not None else "not judged", number(second),
                      move, move_percent(row, first, second), limit_text(row), status], change))
    return rows


def render(rows, single, doubled, command):
    single_outcomes = outcomes(rows, single, "single")
    doubled_outcomes = outcomes(rows, doubled, "doubled")
    title = "Doubled wire load"
    text = [title, "=" * len(title), "",
            ".. This page is generated. Edit tools/wire_table.py, not the table.", "",
            f"This table is generated by ``{command}``.",
            f"It compares the single-wire run ({single.label}, verdict {single.report.get('verdict', 'unknown')}) "
            f"with the doubled-wire run ({doubled.label}, verdict {doubled.report.get('verdict', 'unknown')}).", "",
            f"Every local net carries cwire = {CWIRE['single']} in the single run and {CWIRE['doubled']} in the "
            "doubled run, which stands in for layout until the blocks are drawn. "
            "Both runs simulate the schematic, and the model rows take their parameters from it. "
            "The source of each row is given in its own column. "
            "Status is the doubled run's, against the row's limit at that corner, "
            "and a change from the single run is shown in brackets.", ""]

    header = ["Row", "Corner", CWIRE["single"], CWIRE["doubled"], "Move", "Move %", "Limit", "Status", "Source"]
    changed = []
    for section in sorted(dict.fromkeys(row.section for row in rows), key=lambda name: name == "Goals"):
        table = []
        for row in (row for row in rows if row.section == section):
            for line, change in lines_of(row, single_outcomes[row.name], doubled_outcomes[row.name]):
                if change:
                    changed.append(f"{row.name} at {line[1]}: {change}")
                table.append([*line, row.source])
        text += [section, "-" * len(section), "", *grid(header, table), ""]

    title = "Changed status"
    text += [title, "-" * len(title), ""]
    text += [f"- {line}" for line in changed] or ["No row changes status when the wire load is doubled."]
    return "\n".join(text) + "\n", changed


def grid(header, table):
    wrapped = [[wrap(cell) for cell in line] for line in [header, *table]]
    widths = [max(len(part) for line in wrapped for part in line[k]) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for index, line in enumerate(wrapped):
        for depth in range(max(len(cell) for cell in line)):
            parts = [cell[depth] if depth < len(cell) else "" for cell in line]
            lines.append("| " + " | ".join(part.ljust(width) for part, width in zip(parts, widths)) + " |")
        lines.append(rule.replace("-", "=") if index == 0 else rule)
    return lines


def wrap(value):
    return textwrap.wrap(rst_cell(value), CELL_WIDTH, break_long_words=False, break_on_hyphens=False) or [""]


def rst_cell(value):
    value = str(value).replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")
    return value.replace("_", "\\_") if value.endswith("_") else value


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATED_BY, description=(
        "Write the table of every row at single and doubled wire load from two signoff run folders "
        "(report.json and spec/values.csv in each)."))
    parser.add_argument("--single", required=True, help="run folder of the single-wire run")
    parser.add_argument("--doubled", required=True, help="run folder of the doubled-wire run")
    parser.add_argument("--single-run", default="", help="words naming the single run (commit, date)")
    parser.add_argument("--doubled-run", default="", help="words naming the doubled run (commit, date)")
    parser.add_argument("--config", default="signoff/pavett.toml", help="signoff configuration")
    parser.add_argument("--out", default="doc/doubled_wire.rst", help="table to write")
    args = parser.parse_args(argv)

    command = " ".join([GENERATED_BY, "--single", args.single, "--doubled", args.doubled,
                        "--config", args.config, "--out", args.out])
    try:
        rows = load_rows(args.config)
        single = load_run(args.single, args.single_run, "single")
        doubled = load_run(args.doubled, args.doubled_run, "doubled")
        check_same_design(single, doubled)
        text, changed = render(rows, single, doubled, command)
    except (TableError, run_folder.RunFolderError) as error:
        print(f"wire_table: {error}; no table written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    for line in changed:
        print(f"wire_table: {line}")
    print(f"wire_table: {out} written, {len(rows)} rows, {len(changed)} lines change status")
    return 0


if __name__ == "__main__":
    sys.exit(main())
