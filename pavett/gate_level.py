import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from pavett import cosim, logic_bench, spice

RTL_TOP = cosim.ROOT / "rtl" / "ctrl_top.sv"
MODEL_FOLDER = Path("platforms") / "asap7" / "verilog" / "stdcell"
VT_NAMES = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CELL_NAME = re.compile(r"^\w+_ASAP7_75t_(R|L|SL)$")
PHYSICAL_CELL = re.compile(r"^(TAPCELL|FILLER|DECAP)\w*_ASAP7_75t_(R|L|SL)$")
SEQUENTIAL_CELL = re.compile(r"^(DFF|SDF|DHL|DLL)\w*_ASAP7_75t_(R|L|SL)$")

# The kit's models switch in zero time, and so does the clock tree of a routed
# netlist. A capture flop whose clock comes through more buffers than the launch
# flop's then samples in a later delta than the launch flop's output moves (six
# buffers of skew are enough in Icarus). Every sequential output is therefore
# delayed by 1 ps in a run-time copy of the models, which keeps every clock pin of
# an edge ahead of every register output. SDF annotation is no remedy here, because
# Icarus reads no escaped instance names and runs no timing checks.
CLOCK_TO_Q_NS = 0.001

# Every case of the logic bench is rerun on the netlist and once more on the RTL for a
# record by record comparison, so no case is left out.

# Activity for the power report: the first 200 reference cycles with lock and
# inj_en high in hold_lock_tt (N = 8, 3.2 GHz).
ACTIVITY_CASE = "hold_lock_tt"
ACTIVITY_CYCLES = 200
ACTIVITY_SCOPE = cosim.TOP
RESULTS = "PAVETT_LOGIC_RESULTS"
GROUPS = 3                  # simulations that share the cases other than the activity case
JOBS = 4                    # simulations at a time when the cores are free, the RTL reference among them


class GateLevelError(RuntimeError):
    pass


# NETLIST
def _statements(text):
    """Statements of a structural netlist with escaped names replaced by placeholders."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    names = []

    def hold(match):
        names.append(match.group(0)[1:])
        return f" ESCAPED{len(names) - 1} "
    text = re.sub(r"\\\S+", hold, text)
    return [statement.strip() for statement in text.split(";") if statement.strip()], names


def read_netlist(path, top=cosim.TOP):
    """Ports and cell instances of the top module of a flat netlist.

    Returns dict(ports={name: (direction, msb, lsb)}, cells={cell type: [instance
    connected to any pin]}, modules=set of modules the file defines)."""
    path = Path(path)
    if not path.is_file():
        raise GateLevelError(f"netlist {path} is missing")
    statements, names = _statements(path.read_text())
    modules, ports, cells = set(), {}, {}
    current = None
    for statement in statements:
        while statement.startswith("endmodule"):
            current = None
            statement = statement[len("endmodule"):].strip()
        if not statement:
            continue
        words = statement.split()
        keyword = words[0]
        if keyword == "module":
            name = re.match(r"module\s+(\w+)", statement)
            if name is None:
                raise GateLevelError(f"{path}: unreadable module header '{statement[:60]}'")
            current = name.group(1)
            modules.add(current)
            continue
        if current != top:
            continue
        if keyword in ("input", "output", "inout"):
            found = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                                 r"([\w\s,]+)", statement)
            if found is None:
                raise GateLevelError(f"{path}: unreadable port declaration '{statement[:60]}'")
            direction, msb, lsb, declared = found.groups()
            for name in declared.replace(",", " ").split():
                if name.startswith("ESCAPED"):
                    raise GateLevelError(f"{path}: escaped port name {names[int(name[7:])]}")
                ports[name] = (direction, int(msb) if msb else 0, int(lsb) if lsb else 0)
        elif keyword in ("wire", "assign", "reg", "supply0", "supply1", "tri"):
            continue
        else:
            instance = re.match(r"(\w+)\s+(?:#\s*\(.*?\)\s*)?(\w+)\s*\((.*)\)\s*$", statement, re.DOTALL)
            if instance is None:
                raise GateLevelError(f"{path}: unreadable statement '{statement[:60]}'")
            cell, _, body = instance.groups()
            cells.setdefault(cell, []).append(bool(re.search(r"\.\s*\w+\s*\(\s*\S", body)))
    if top not in modules:
        raise GateLevelError(f"{path} defines no module {top}")
    return dict(ports=ports, cells=cells, modules=modules)


def expected_ports(path=RTL_TOP):
    """Ports of the RTL top, as read_netlist gives them."""
    text = Path(path).read_text()
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.DOTALL)
    if header is None:
        raise GateLevelError(f"no port list in {path}")
    ports = {}
    for direction, msb, lsb, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                                                header.group(1)):
        ports[name] = (direction, int(msb) if msb else 0, int(lsb) if lsb else 0)
    if not ports:
        raise GateLevelError(f"no ports read from {path}")
    return ports


def check_ports(found, expected):
    """Every port of the RTL with its direction and bus range, and no other."""
    problems = []
    for name, (direction, msb, lsb) in expected.items():
        if name not in found:
            problems.append(f"{name} missing")
        elif found[name] != (direction, msb, lsb):
            have = found[name]
            problems.append(f"{name} is {have[0]} [{have[1]}:{have[2]}], the RTL has {direction} [{msb}:{lsb}]")
    problems += [f"{name} is not in the RTL" for name in found if name not in expected]
    if problems:
        raise GateLevelError("netlist ports differ from ctrl_top: " + "; ".join(problems))


# CELL MODELS
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home).is_dir():
        raise GateLevelError("FLOW_HOME does not name the ORFS flow folder")
    return Path(home)


def delayed_sequential(text, delay_ns=CLOCK_TO_Q_NS):
    """A copy of a sequential model file whose register and latch outputs switch delay_ns late."""
    text = text.replace("`timescale 1ns/10ps", "`timescale 1ns/1ps")
    parts = re.split(r"(?m)^(?=module\s)", text)
    changed = []
    for index, part in enumerate(parts):
        name = re.match(r"module\s+(\w+)", part)
        if name is None or not SEQUENTIAL_CELL.match(name.group(1)):
            continue
        part, count = re.subn(r"(?m)^(\s*)buf\s*\(\s*(\w+)\s*,\s*(int_fwire_\w+)\s*\)\s*;",
                              rf"\1buf #({delay_ns}) (\2, \3);", part)
        if count != 1:
            raise GateLevelError(f"model {name.group(1)} has {count} output buffers, not one")
        parts[index] = part
        changed.append(name.group(1))
    if not changed:
        raise GateLevelError("no sequential cell found in the model file")
    return "".join(parts)


def cell_models(cells, modules, folder, home=None):
    """Model files for the cells of a netlist, written or picked for folder."""
    folder = Path(folder)
    home = flow_home() if home is None else Path(home)
    kit = home / MODEL_FOLDER
    tags = set()
    for cell in cells:
        if cell in modules:
            continue
        found = CELL_NAME.match(cell)
        if found is None:
            raise GateLevelError(f"cell {cell} is no ASAP7 standard cell")
        tags.add(found.group(1))

    files = []
    for tag in sorted(tags):
        matches = sorted(kit.glob(f"asap7sc7p5t_*_{VT_NAMES[tag]}_*.v"))
        if not matches:
            raise GateLevelError(f"no {VT_NAMES[tag]} cell models in {kit}")
        files += matches
    defined = {}
    for path in files:
        for name in re.findall(r"(?m)^\s*module\s+(\w+)", path.read_text(errors="replace")):
            defined[name] = path

    folder.mkdir(parents=True, exist_ok=True)
    stubs = []
    for cell, connected in sorted(cells.items()):
        if cell in modules or cell in defined:
            continue
        if PHYSICAL_CELL.match(cell) and not any(connected):
            stubs.append(cell)
            continue
        raise GateLevelError(f"no model for cell {cell}")

    models = []
    for path in files:
        text = path.read_text(errors="replace")
        if "_SEQ_" in path.name:
            copy = folder / path.name
            copy.write_text(delayed_sequential(text))
            models.append(copy)
        else:
            models.append(path)
    if stubs:
        # Physical-only cells have no pins in the netlist and nothing to simulate.
        empty = folder / "physical_cells.v"
        empty.write_text("".join(f"module {cell};\nendmodule\n" for cell in stubs))
        models.append(empty)
    return models


# ACTIVITY
def activity_monitor(path, vcd, cycles):
    """Root module that dumps the netlist from the first falling ref_clk edge with lock high."""
    Path(path).write_text(f"""`timescale 1ps / 1ps
module gate_activity;
  integer cycles = -1;
  always @(negedge {cosim.TOP}.ref_clk)
    if (cycles < 0) begin
      if ({cosim.TOP}.lock === 1'b1) begin
        cycles = 0;
        $dumpfile("{vcd}");
        $dumpvars(0, {cosim.TOP});
      end
    end else if (cycles < {cycles}) begin
      cycles = cycles + 1;
      if (cycles == {cycles})
        $dumpoff;
    end
endmodule
""")


def read_vcd(path):
    """Header lines, {id: [(scope, name)]} of the variables, and [(time, [(id, value)])] up to $dumpoff."""
    path = Path(path)
    if not path.is_file():
        raise GateLevelError(f"VCD {path} is missing")
    lines = path.read_text().splitlines()
    header, variables, scope = [], {}, []
    index = 0
    while index < len(lines):
        line = lines[index]
        header.append(line)
        index += 1
        words = line.split()
        if words[:1] == ["$scope"]:
            scope.append(words[2])
        elif words[:1] == ["$upscope"]:
            scope.pop()
        elif words[:1] == ["$var"]:
            if len(words) < 6 or words[-1] != "$end":
                raise GateLevelError(f"{path}: unreadable variable line '{line}'")
            variables.setdefault(words[3], []).append(("/".join(scope), words[4]))
        elif words[:1] == ["$enddefinitions"]:
            break
    else:
        raise GateLevelError(f"{path} has no $enddefinitions")

    steps = []
    comment = False
    for line in lines[index:]:
        words = line.split()
        if comment or words[:1] == ["$comment"]:
            comment = words[-1:] != ["$end"]
            continue
        if not words or words[0] in ("$dumpvars", "$end", "$dumpall", "$dumpon"):
            continue
        if words[0] == "$dumpoff":
            break
        if words[0].startswith("#"):
            if not re.fullmatch(r"#\d+", line.strip()):
                raise GateLevelError(f"{path}: unreadable time stamp '{line}'")
            time = int(words[0][1:])
            if steps and time <= steps[-1][0]:
                raise GateLevelError(f"{path}: time {time} does not advance")
            steps.append((time, []))
        elif not steps:
            raise GateLevelError(f"{path}: value before the first time stamp")
        elif words[0][0] in "bBrR":
            if len(words) != 2 or words[1] not in variables:
                raise GateLevelError(f"{path}: unreadable value '{line}'")
            steps[-1][1].append((words[1], words[0]))
        elif words[0][0] in "01xXzZ" and len(words) == 1 and words[0][1:] in variables:
            steps[-1][1].append((words[0][1:], words[0][0]))
        else:
            raise GateLevelError(f"{path}: unreadable value '{line}'")
    if not steps:
        raise GateLevelError(f"{path} holds no values")
    return header, variables, steps


def _bit(value):
    return value[-1] if value[0] in "bB" else value


def inject_window(variables, steps, cycles, scope=ACTIVITY_SCOPE):
    """(start, stop) times of the first span of cycles reference periods, falling ref_clk
    edge to falling edge, with lock and inj_en high throughout."""
    ids = {}
    for identifier, names in variables.items():
        for where, name in names:
            if where == scope and name in ("ref_clk", "lock", "inj_en"):
                ids[name] = identifier
    missing = {"ref_clk", "lock", "inj_en"} - set(ids)
    if missing:
        raise GateLevelError(f"the VCD has no {', '.join(sorted(missing))} in scope {scope}")
    values = {name: None for name in ids}
    by_id = {identifier: name for name, identifier in ids.items()}
    start = None
    edges = 0
    for time, changes in steps:
        before = values["ref_clk"]
        for identifier, value in changes:
            if identifier in by_id:
                values[by_id[identifier]] = _bit(value)
        held = values["lock"] == "1" and values["inj_en"] == "1"
        if not held:
            start, edges = None, 0
            continue
        if before == "1" and values["ref_clk"] == "0":
            if start is None:
                start, edges = time, 0
            else:
                edges += 1
                if edges == cycles:
                    return start, time
    raise GateLevelError(f"no {cycles} reference cycles with lock and inj_en high in the VCD")


def _value_line(identifier, value):
    return f"{value} {identifier}" if value[0] in "bBrR" else f"{value}{identifier}"


def cut_vcd(header, variables, steps, start, stop, path):
    """Writes the span start..stop as a VCD whose $dumpvars holds the values at start."""
    if not 0 <= start < stop:
        raise GateLevelError(f"window {start}..{stop} is empty")
    values = {}
    body = []
    for time, changes in steps:
        if time <= start:
            values.update(changes)
        elif time <= stop:
            body.append(f"#{time}")
            body += [_value_line(identifier, value) for identifier, value in changes]
    unset = [identifier for identifier in variables if identifier not in values]
    if unset:
        raise GateLevelError(f"{len(unset)} variables have no value at {start}")
    if f"#{stop}" not in body:
        body.append(f"#{stop}")
    lines = [*header, f"#{start}", "$dumpvars"]
    lines += [_value_line(identifier, value) for identifier, value in values.items()]
    lines += ["$end", *body]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# RUNS
def run_cases(sources, folder, names, library, build_args=(), dump=False):
    folder = Path(folder).resolve()
    results = folder / "cases.jsonl"
    if results.exists():
        results.unlink()
    environment = {RESULTS: results, cosim.LIBRARY: library, cosim.PORTS_ONLY: 1}
    try:
        cosim.simulate(folder, "logic_cases", environment, testcase=list(names), sources=sources,
                       build_args=build_args, dump=dump)
        records = logic_bench.read_records(results, names)
    except (cosim.CosimError, logic_bench.BenchError) as error:
        raise GateLevelError(str(error)) from None
    extra = {record["case"] for record in records} - set(names)
    if extra:
        raise GateLevelError(f"cases outside the list ran: {sorted(extra)}")
    return records


def compare(records, reference):
    """Cases whose netlist record differs from the RTL record in any figure."""
    by_name = {record["case"]: record for record in reference}
    return [record["case"] for record in records if by_name.get(record["case"]) != record]


def rerun(netlist, folder, sdf=None):
    """Reset test and logic bench cases on a gate-level netlist, compared case by case
    with the RTL, and the activity VCD of the inject state."""
    if sdf is not None:
        raise GateLevelError("SDF annotation is not supported: Icarus reads no escaped instance "
                             "names, and the ORFS netlist names its registers that way")
    started = logic_bench.cpu_minutes()
    netlist = Path(netlist).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = read_netlist(netlist)
    check_ports(design["ports"], expected_ports())
    models = cell_models(design["cells"], design["modules"], folder / "models")
    sources = [netlist, *models]

    try:
        names = logic_bench.case_names()
        unknowns = logic_bench.reset_unknowns(folder / "reset", sources=[logic_bench.RESET_BENCH, *sources])
        library = cosim.bringup_library(folder)
    except (logic_bench.BenchError, cosim.CosimError, subprocess.SubprocessError) as error:
        raise GateLevelError(str(error)) from None
    if ACTIVITY_CASE not in names:
        raise GateLevelError(f"the logic bench has no case {ACTIVITY_CASE}")

    # The activity case runs in its own simulation so that the dump starts at its own lock.
    monitor = folder / "activity" / "gate_activity.v"
    monitor.parent.mkdir(parents=True, exist_ok=True)
    raw = folder / "activity" / "inject_raw.vcd"
    if raw.exists():
        raw.unlink()
    activity_monitor(monitor, raw, ACTIVITY_CYCLES + 8)

    def reference_run():
        try:
            return logic_bench.run_cases(folder / "rtl")
        except (logic_bench.BenchError, cosim.CosimError) as error:
            raise GateLevelError(f"the RTL reference run failed: {error}") from None

    rest = [name for name in names if name != ACTIVITY_CASE]
    jobs = [lambda: run_cases([*sources, monitor], folder / "activity", [ACTIVITY_CASE], library,
                              build_args=["-s", "gate_activity"], dump=True)]
    jobs += [lambda group=rest[index::GROUPS], index=index:
             run_cases(sources, folder / f"cases{index + 1}", group, library)
             for index in range(GROUPS) if rest[index::GROUPS]]
    *runs, reference = spice.map_jobs(lambda job: job(), jobs + [reference_run], spice.spare_cores(JOBS))
    records = [record for run in runs for record in run]
    order = {name: index for index, name in enumerate(names)}
    records.sort(key=lambda record: order[record["case"]])

    header, variables, steps = read_vcd(raw)
    start, stop = inject_window(variables, steps, ACTIVITY_CYCLES)
    vcd = cut_vcd(header, variables, steps, start, stop, folder / "inject.vcd")
    summary = logic_bench.summarize(records)
    differing = compare(records, reference)
    return dict(reset_unknowns=unknowns, failures=summary["failures"], cases=summary["cases"],
                records=records, activity_vcd=vcd, activity_scope=ACTIVITY_SCOPE,
                activity_window_ps=(start, stop), rtl_mismatches=len(differing), differing=differing,
                cpu_minutes=logic_bench.cpu_minutes() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.gate_level",
                                     description="Logic bench cases and reset test on a gate-level netlist")
    parser.add_argument("netlist", help="netlist of ctrl_top (ORFS 6_final.v or 1_2_yosys.v)")
    parser.add_argument("--folder", default="build/gate_level/run")
    arguments = parser.parse_args(argv)
    try:
        result = rerun(arguments.netlist, arguments.folder)
    except (GateLevelError, OSError) as error:
        print(f"gate-level rerun cannot run: {error}", file=sys.stderr)
        return 1

    # Figures from the given gate-level netlist (synthesis or routed, no parasitics) in
    # Icarus with the kit's cell models, closed around the model, whose corner figures
    # come from the schematic benches.
    for record in result["records"]:
        status = "passed" if record.get("passed") else "FAILED"
        detail = "; ".join(record.get("failed", [])) or record.get("error", "")
        print(f"case {record['case']}: {status}, {record.get('cycles', 0)} cycles"
              + (f", lock_cycles {record['lock_cycles']}" if record.get("lock_cycles") is not None else "")
              + (f" ({detail})" if detail else ""))
    print(f"gate_reset_unknowns = {result['reset_unknowns']}")
    print(f"gate_failures = {result['failures']}")
    print(f"gate_cases = {result['cases']}")
    print(f"gate_rtl_mismatches = {result['rtl_mismatches']}"
          + (f" ({', '.join(result['differing'])})" if result["differing"] else ""))
    print(f"activity_vcd = {result['activity_vcd']}")
    print(f"activity_scope = {result['activity_scope']}")
    print(f"cpu_minutes = {result['cpu_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
