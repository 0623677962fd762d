import argparse
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pavett import run_folder  # noqa: E402

GENERATED_BY = "python3 tools/datasheet.py"
OPEN_ITEMS_MARK = ".. open-items"
NO_FIGURE = "no figure in this run"
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": ""}
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<status>not measured|measured|met|missed)"
                          r"(?: on the schematic)?: (?P<text>.*)", re.S)
GOAL_TERM = re.compile(r"\bspec\.(\w+)")
SOURCE_WORDS = re.compile(r"\b(schematic|model|estimate|bench|flow|run|layout)\b")


class DatasheetError(Exception):
    pass


class Bounds:
    """Margin of a value to a row's or goal's minimum and maximum."""

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        sides = [sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None]
        return min(sides) if sides else None


@dataclass
class Row(Bounds):
    name: str
    figure: str
    own: bool
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Goal(Bounds):
    name: str
    formula: str
    minimum: float = None
    maximum: float = None


@dataclass
class Run:
    label: str
    folder: Path
    report: dict
    values: dict    # {row: {corner: (value, netlist)}}

    @property
    def items(self):
        return {item.get("name"): item for item in self.report["checks"]["spec"].get("items", [])}

    @property
    def stretch_notes(self):
        found = {}
        for note in self.report["checks"]["spec"].get("notes", []):
            match = STRETCH_NOTE.fullmatch(str(note))
            if match:
                found[match["name"]] = match
        return found


# CONFIGURATION

def load_config(config_path):
    config_path = Path(config_path)
    try:
        config = read_toml(config_path)
        includes = config.get("include", [])
        limits = [read_toml(Path(name)) for name in ([includes] if isinstance(includes, str) else includes)]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {config_path}: {error}") from error

    corners = [entry["name"] for data in [*limits, config] for entry in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"configuration {config_path} names no corner")

    rows, goals = [], []
    for data, own in [*((data, False) for data in limits), (config, True)]:
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"configuration {config_path}: a spec row lacks its name or figure")
            rows.append(Row(entry["name"], entry["figure"], own, entry.get("unit", ""), entry.get("min"),
                            entry.get("max"), bool(entry.get("stretch", False)),
                            list(entry.get("corners") or corners), entry.get("about", "")))
        for entry in data.get("goal", []):
            if "figure" not in entry:
                raise DatasheetError(f"configuration {config_path}: a goal lacks its figure")
            goals.append(Goal(entry["figure"], entry.get("value", ""), entry.get("min"), entry.get("max")))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"configuration {config_path}: a row name appears twice")
    return corners, rows, goals


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# RUN FOLDERS

def load_run(folder, label, rows, which):
    folder = Path(folder)
    report = run_folder.read_report(folder, which)
    return Run(label, folder, report, read_values(folder / "spec" / "values.csv", rows, which))


def read_values(path, rows, which):
    known = {row.name: row for row in rows}
    found = {}
    for place, name, where, value, unit, netlist in run_folder.value_lines(path, which):
        if name not in known:
            raise DatasheetError(f"{place}: row {name!r} is not in the configuration")
        row = known[name]
        if where not in row.corners:
            raise DatasheetError(f"{place}: {name} is not judged at {where!r}")
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit {unit!r}, the configuration has {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: unknown netlist {netlist!r}")
        found.setdefault(name, {})[where] = (value, netlist)
    return found


def check_same_design(run, doubled):
    differing = run_folder.differing_inputs(run.report, doubled.report)

    # A planted fault added in one run only is a patch to a copy, never part of the design
    # whose rows the doubled run repeats.
    first, second = run.report["inputs"], doubled.report["inputs"]
    added_fault = {name for name in differing
                   if name.startswith("tests/faults/") and (name in first) != (name in second)}
    other = [name for name in differing
             if not Path(name).name.startswith("wireload") and name not in added_fault]
    if other:
        raise DatasheetError("the doubled-wire run was made from other inputs: " + ", ".join(other))


def read_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"no pending list at {path} ({error.strerror})") from error
    entries = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        entries.append((key, " ".join(" ".join(reason).split())))
    return entries


# ROW FIGURES

def source(row, run):
    about = row.about.lower()
    netlists = {netlist for _, netlist in run.values.get(row.name, {}).values()}
    if row.bench == "flow":
        return "flow"
    if row.bench == "jitter" or "estimate" in about or "phase noise" in about:
        return "estimate"
    if "model against" in about:
        return "model against schematic"
    if netlists == {"configured"}:
        return "RTL simulation" if "icarus" in about and "model" not in about else "model"
    if re.search(r"\(model\b", about):
        return "model"
    named = sorted(NETLISTS[netlist] for netlist in netlists if NETLISTS[netlist])
    if named:
        return " and ".join(named)
    if "model" in about:
        return "model"
    return "schematic" if "schematic" in about else "not stated"


def worst(row, by_corner):
    """Corner and value of least margin, or of the greatest value for a row with no limit."""
    if not by_corner:
        return None
    if row.bounded:
        return min(by_corner.items(), key=lambda item: row.margin(item[1]))
    return max(by_corner.items(), key=lambda item: item[1])


def row_status(row, run):
    has_figure = bool(run.values.get(row.name))
    if row.stretch:
        note = run.stretch_notes.get(row.name)
        if note is None:
            return "not judged in this run (stretch)"
        words = {"met": "met (stretch)", "missed": "unmet (stretch)", "measured": "reported (stretch)",
                 "not measured": f"{NO_FIGURE} (stretch): {first_clause(note['text'])}"}
        return words[note["status"]]

    item = run.items.get(row.name)
    if item is None:
        return "not judged in this run"
    status = item.get("status")
    if status == "pass":
        return "met"
    if status not in ("fail", "error"):
        raise DatasheetError(f"{run.label}: row {row.name} has the unknown status {status!r}")
    if item.get("pending"):
        return f"pending: {item['pending']}"
    return "unmet" if has_figure else f"unmet: {first_clause(item.get('text', ''))}"


def goal_figure(goal, run):
    value = run.report.get("figures", {}).get(goal.name)
    if value is None:
        value = run.report["checks"].get("goals", {}).get("figures", {}).get(goal.name)
    if isinstance(value, dict):
        value = value.get("value")
    if value is None:
        return None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{run.label}: goal {goal.name} has the figure {value!r}")
    return float(value)


def goal_status(goal, run):
    items = [item for item in run.report["checks"].get("goals", {}).get("items", [])
             if item.get("name") == goal.name or str(item.get("name", "")).startswith(goal.name + "/")]
    if not items:
        return "reported" if goal_figure(goal, run) is not None else "not judged in this run"
    if all(item.get("status") == "pass" for item in items):
        return "met"
    pending = [item["pending"] for item in items if item.get("pending")]
    if pending:
        return f"pending: {pending[0]}"
    return "unmet" if goal_figure(goal, run) is not None else f"unmet: {first_clause(items[0].get('text', ''))}"


def first_clause(text):
    return " ".join(str(text).split()).split("; ")[0] or "no reason given"


# TEXT

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.1f}"
    return f"{value:#.4g}".rstrip(".")


def signed(value):
    return "0" if value == 0 else ("+" if value > 0 else "") + number(value)


def limit_text(item):
    if item.minimum is not None and item.maximum is not None:
        return f"{item.minimum:g} to {item.maximum:g}"
    if item.minimum is not None:
        return f"at least {item.minimum:g}"
    if item.maximum is not None:
        return f"at most {item.maximum:g}"
    return "none"


def description(row):
    text = re.sub(r"^Stretch:\s*", "", row.about.strip())
    found = re.search(r"\s*\(([^()]*)\)$", text)
    if found and SOURCE_WORDS.search(found[1]):
        text = text[:found.start()]
    return text[:1].upper() + text[1:] if text else row.about


def margin_text(row, by_corner):
    found = worst(row, by_corner)
    if found is None or not row.bounded:
        return ""
    corner, value = found
    return signed(row.margin(value)) + (f" at {corner}" if len(row.corners) > 1 else "")


def doubled_text(row, doubled):
    found = worst(row, {corner: value for corner, (value, _) in doubled.values.get(row.name, {}).items()})
    status = row_status(row, doubled)
    if found is None:
        return "not in the doubled-wire run"
    corner, value = found
    text = number(value) + (f" at {corner}" if len(row.corners) > 1 else "")
    return text if status.startswith("met") else f"{text} ({status.split(':')[0]})"


def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            text.append((("   * - " if index == 0 else "     - ") + rst_cell(cell)).rstrip())
    return text + [""]


def rst_cell(value):
    value = " ".join(str(value).split())
    value = value.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|")
    # a cell of punctuation alone (a unit of %) would read as a section rule
    return "\\" + value if value and not any(char.isalnum() for char in value) else value


def render(corners, rows, goals, run, doubled, pending, command):
    verdict = run.report.get("verdict", "unknown")
    text = [f"The tables below are generated by ``{command}`` from the {run.label} (verdict {verdict}).", ""]
    text += ["Each figure is the row's value at that corner in the run. The margin is the distance from the "
             "worst corner to the limit, in the row's unit, positive inside the limit. The status is the one "
             "that signoff gave the row in the same run."]
    if doubled:
        text += [f"The doubled-wire column gives the worst corner of the {doubled.label} "
                 f"(verdict {doubled.report.get('verdict', 'unknown')}), with every local net's wire load doubled."]
    text.append("")

    header = ["Row", "Unit", "Limit", *corners, "Margin", *(["Doubled wires"] if doubled else []), "Source",
              "Status"]
    lines = []
    for row in sorted(rows, key=lambda row: row.own):
        by_corner = {corner: value for corner, (value, _) in run.values.get(row.name, {}).items()}
        cells = [number(by_corner[corner]) if corner in by_corner else NO_FIGURE if corner in row.corners else ""
                 for corner in corners]
        name = f"``{row.name}``" + (" (own row)" if row.own else "") + (" (stretch)" if row.stretch else "")
        lines.append([f"{name}: {description(row)}", row.unit, limit_text(row), *cells,
                      margin_text(row, by_corner), *([doubled_text(row, doubled)] if doubled else []),
                      source(row, run), row_status(row, run)])
    widths = [30, 6, 8, *[7] * len(corners), 9, *([9] if doubled else []), 9, 16]
    text += list_table("Rows of the specification and the project's own rows", header, lines, widths)

    if goals:
        known = {row.name: row for row in rows}
        lines = []
        for goal in goals:
            value = goal_figure(goal, run)
            sources = dict.fromkeys(source(known[term], run) for term in GOAL_TERM.findall(goal.formula) if term in known)
            lines.append([f"``{goal.name}``", goal.formula or goal.name, limit_text(goal),
                          NO_FIGURE if value is None else number(value),
                          "" if value is None or not goal.bounded else signed(goal.margin(value)),
                          " and ".join(sources), goal_status(goal, run)])
        text += list_table("Goals", ["Goal", "Value", "Limit", "Figure", "Margin", "Source", "Status"], lines)

    text += [OPEN_ITEMS_MARK, ""]
    if pending:
        lines = [[f"``{key}``", open_item_figure(key, rows, goals, run), reason] for key, reason in pending]
        text += list_table("Open items", ["Item", "Figure in this run", "Reason"], lines, [20, 25, 55])
    else:
        text += ["Nothing is open.", ""]
    return "\n".join(text).rstrip("\n") + "\n"


def open_item_figure(key, rows, goals, run):
    parts = key.split(":")
    known = {row.name: row for row in rows}
    if len(parts) == 3 and parts[1] == "spec" and parts[2] in known:
        row = known[parts[2]]
        found = worst(row, {corner: value for corner, (value, _) in run.values.get(row.name, {}).items()})
        return NO_FIGURE if found is None else f"{number(found[1])} {row.unit} at {found[0]}".replace("  ", " ")
    goal = next((goal for goal in goals if len(parts) == 3 and parts[1] == "goals" and goal.name == parts[2]), None)
    if goal is None:
        return "outside this run"
    value = goal_figure(goal, run)
    if value is not None:
        return number(value)
    terms = []
    for term in GOAL_TERM.findall(goal.formula):
        row = known.get(term)
        found = row and worst(row, {corner: value for corner, (value, _) in run.values.get(term, {}).items()})
        terms.append(f"{term} {number(found[1])} {row.unit} at {found[0]}" if found else f"{term} has {NO_FIGURE}")
    return ", ".join(terms) or NO_FIGURE


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATED_BY, description=(
        "Write the datasheet's figure tables from a signoff run folder (report.json and spec/values.csv)."))
    parser.add_argument("folder", help="signoff run folder")
    parser.add_argument("--run", required=True, help="words naming the run, e.g. its commit")
    parser.add_argument("--doubled", help="run folder of the doubled-wire run")
    parser.add_argument("--doubled-run", default="doubled-wire run", help="words naming the doubled-wire run")
    parser.add_argument("--config", default="signoff/pavett.toml", help="signoff configuration")
    parser.add_argument("--pending", default="signoff/pending", help="pending list")
    parser.add_argument("--out", default="doc/datasheet_figures.rst", help="file to write")
    args = parser.parse_args(argv)

    command = GENERATED_BY + " " + shlex.join(sys.argv[1:] if argv is None else argv)
    try:
        corners, rows, goals = load_config(args.config)
        run = load_run(args.folder, args.run, rows, "signoff")
        doubled = load_run(args.doubled, args.doubled_run, rows, "doubled-wire") if args.doubled else None
        if doubled:
            check_same_design(run, doubled)
        text = render(corners, rows, goals, run, doubled, read_pending(args.pending), command)
    except (DatasheetError, run_folder.RunFolderError) as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    os.replace(partial, out)
    print(f"datasheet: {out} written, {len(rows)} rows and {len(goals)} goals")
    return 0


if __name__ == "__main__":
    sys.exit(main())
