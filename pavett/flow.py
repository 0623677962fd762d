import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pavett import cosim, spice
from pavett.logic_bench import cpu_minutes

FLOW = cosim.ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "ctrl_top.sdc"
REPORT_SCRIPT = FLOW / "report.tcl"
DESIGN = "ctrl_top"
THREADS = (2, 4)            # OpenROAD threads, the most when the machine's load leaves the cores free
TOOLS = ("make", "openroad", "yosys", "klayout")

# The two corners the flow repairs at, and the typical one for power.
LIBERTY = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}
TIMING_CORNERS = ("slow", "fast")

UNITS_NS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowError(RuntimeError):
    pass


# REPORT PARSERS
def sections(text, corner):
    """Lines of each section of one report.tcl session, which must have run to its end."""
    errors = re.findall(r"^report error: .*$", text, re.MULTILINE)
    if errors:
        raise FlowError(f"{corner} report: {errors[0]}")
    lines = text.splitlines()
    if f"report corner {corner}" not in lines or f"report end {corner}" not in lines:
        raise FlowError(f"the {corner} report did not run to its end")
    found = {}
    current = None
    for line in lines[lines.index(f"report corner {corner}") + 1:lines.index(f"report end {corner}")]:
        marker = re.fullmatch(r"report section (.+)", line)
        if marker:
            current = marker.group(1)
            if current in found:
                raise FlowError(f"{corner} report: section {current} twice")
            found[current] = []
        elif current is None:
            raise FlowError(f"{corner} report: line outside any section: {line!r}")
        elif line.strip():
            found[current].append(line)
    return found


def _match_all(pattern, lines, what):
    matches = [re.fullmatch(pattern, line) for line in lines]
    for line, match in zip(lines, matches):
        if match is None:
            raise FlowError(f"{what}: unrecognised line {line!r}")
    return matches


def time_scale_ns(lines):
    """Nanoseconds in one time unit of the session, from report_units."""
    units = {match.group(1): match.group(2) for match in _match_all(r"\s*(\w+) 1(\w+)\s*", lines, "report_units")}
    if "time" not in units:
        raise FlowError("report_units gave no time unit")
    if units["time"] not in UNITS_NS:
        raise FlowError(f"report_units: unknown time unit {units['time']}")
    return UNITS_NS[units["time"]]


def worst_slacks_ns(lines, scale_ns):
    """Worst setup (max) and hold (min) slack of report_worst_slack, in ns."""
    slacks = {}
    for match in _match_all(r"worst slack (max|min) (\S+)", lines, "report_worst_slack"):
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"worst slack {side} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst slack {side} is no number: {value}") from None
        if not abs(slack) < 1e29:
            raise FlowError(f"worst slack {side} is {value}: no constrained path")
        slacks[side] = slack * scale_ns
    if set(slacks) != {"max", "min"}:
        raise FlowError("report_worst_slack gave no max and min slack")
    return slacks["max"], slacks["min"]


def electrical_violations(lines):
    matches = _match_all(r"max (slew|capacitance) violations (\d+)", lines, "electrical checks")
    if sorted(match.group(1) for match in matches) != ["capacitance", "slew"]:
        raise FlowError("electrical checks: expected one slew and one capacitance count")
    return sum(int(match.group(2)) for match in matches)


def design_area_um2(lines):
    matches = _match_all(r"Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.", lines,
                         "report_design_area")
    if len(matches) != 1:
        raise FlowError("report_design_area: expected one line")
    return float(matches[0].group(1))


POWER_LINES = (r"Annotated (\d+) pin activities\.",
               r"\[WARNING STA-1452\] clock \S+ vcd period \S+ differs from SDC clock period \S+",
               r"Group\s+Internal\s+Switching\s+Leakage\s+Total",
               r"\s+Power\s+Power\s+Power\s+Power \(Watts\)",
               r"-+",
               r"(?:Sequential|Combinational|Clock|Macro|Pad)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+%",
               r"Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%",
               r"\s+\S+%\s+\S+%\s+\S+%")


def total_power_w(lines):
    """Total of report_power in watts, after read_vcd has annotated some pins, and the
    warnings of read_vcd. Every line must have the shape of OpenSTA's table."""
    annotated = total = None
    warnings = []
    for line in lines:
        match = next((found for found in (re.fullmatch(pattern, line) for pattern in POWER_LINES) if found), None)
        if match is None:
            raise FlowError(f"report_power: unrecognised line {line!r}")
        if line.startswith("Annotated"):
            annotated = int(match.group(1))
        elif line.startswith("[WARNING"):
            warnings.append(line)
        elif line.startswith("Total"):
            if total is not None:
                raise FlowError("report_power: two totals")
            total = float(match.group(1))
    if not annotated:
        raise FlowError("read_vcd annotated no pin of the design")
    if total is None:
        raise FlowError("report_power gave no total")
    return total, warnings


def session_figures(text, corner):
    found = sections(text, corner)
    missing = [name for name in ("units", "constraints", "slack", "electrical", "area") if name not in found]
    if missing:
        raise FlowError(f"{corner} report has no {', '.join(missing)} section")
    if found["constraints"]:
        raise FlowError(f"{corner} report: check_setup: " + "; ".join(found["constraints"]))
    setup, hold = worst_slacks_ns(found["slack"], time_scale_ns(found["units"]))
    figures = dict(setup_ns=setup, hold_ns=hold, electrical=electrical_violations(found["electrical"]),
                   area_um2=design_area_um2(found["area"]))
    if "power" in found:
        figures["power_w"], figures["power_warnings"] = total_power_w(found["power"])
    return figures


def worst_over_corners(reports):
    """Worst setup and hold slack over the slow and fast corners, each of which must be there."""
    missing = [corner for corner in TIMING_CORNERS if corner not in reports]
    if missing:
        raise FlowError(f"no timing report at the {', '.join(missing)} corner")
    setup = min(TIMING_CORNERS, key=lambda corner: reports[corner]["setup_ns"])
    hold = min(TIMING_CORNERS, key=lambda corner: reports[corner]["hold_ns"])
    return dict(setup_ns=reports[setup]["setup_ns"], setup_corner=setup,
                hold_ns=reports[hold]["hold_ns"], hold_corner=hold)


def route_violations(log_text):
    """DRC markers left after the last detailed-routing iteration, and nets that break the
    antenna rule at the check that follows it, from the routing log."""
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the routing log has no violation count of the detailed router")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not nets:
        raise FlowError("the routing log has no antenna check")
    return dict(drc=int(counts[-1]), antenna=int(nets[-1]))


# FLOW
def tool_paths():
    paths = {tool: shutil.which(tool) for tool in TOOLS}
    missing = [tool for tool, path in paths.items() if path is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")
    return paths, makefile


def make_command(work, paths, makefile):
    threads = spice.spare_cores(THREADS[1], THREADS[0])
    return [paths["make"], "--no-print-directory", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={threads}", f"OPENROAD_EXE={paths['openroad']}",
            f"YOSYS_EXE={paths['yosys']}", "VERILOG_FILES=" + " ".join(str(path) for path in cosim.RTL)]


def run_flow(work, log, paths, makefile):
    """The stock flow from synthesis to the finished layout, run in work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    with open(log, "w") as stream:
        run = subprocess.run([*make_command(work, paths, makefile), "finish"], cwd=work,
                             stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"the flow stopped (exit {run.returncode}), see {log}:\n" + "\n".join(tail))


def liberty_files(work, paths, makefile):
    """The platform's Liberty lists at each corner, as the flow's make defines them."""
    run = subprocess.run([*make_command(work, paths, makefile), *[f"print-{name}" for name in LIBERTY.values()]],
                         cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise FlowError(f"make could not print the Liberty lists:\n{run.stderr}")
    values = dict(re.findall(r"^(\w+): (.*)$", run.stdout, re.MULTILINE))
    files = {}
    for corner, name in LIBERTY.items():
        listed = values.get(name, "").split()
        if not listed or not all(Path(path).is_file() for path in listed):
            raise FlowError(f"no Liberty files for the {corner} corner ({name})")
        files[corner] = listed
    return files


def results(work):
    folder = work / "results" / "asap7" / DESIGN / "base"
    found = {name: folder / f"6_final.{name}" for name in ("odb", "spef", "v", "gds")}
    found["route_log"] = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log"
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise FlowError(f"the flow left no {', '.join(missing)}")
    return found


def report(corner, libraries, final, folder, paths, vcd=None):
    """One OpenROAD session on the routed design with one corner's Liberty loaded."""
    environment = dict(os.environ, PAVETT_CORNER=corner, PAVETT_LIBERTY=" ".join(libraries),
                       PAVETT_ODB=str(final["odb"]), PAVETT_SPEF=str(final["spef"]), PAVETT_SDC=str(SDC))
    if vcd is not None:
        environment["PAVETT_VCD"], environment["PAVETT_SCOPE"] = str(vcd[0]), vcd[1]
    log = folder / f"report_{corner}.log"
    run = subprocess.run([paths["openroad"], "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_SCRIPT)],
                         cwd=folder, env=environment, capture_output=True, text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0:
        raise FlowError(f"the {corner} report failed (exit {run.returncode}), see {log}")
    return session_figures(text, corner)


def gate_level_run(netlist, folder):
    # Imported here so that the parsers load without the gate-level bench.
    from pavett import gate_level
    try:
        return gate_level.rerun(netlist, folder)
    except gate_level.GateLevelError as error:
        raise FlowError(f"gate-level run: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.flow",
                                     description="ORFS flow of the control logic on ASAP7, with its figures")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"

    def figure(name, value):
        print(f"{name} = {value}", flush=True)

    try:
        paths, makefile = tool_paths()
        run_flow(work, folder / "flow.log", paths, makefile)
        final = results(work)
        libraries = liberty_files(work, paths, makefile)
        routing = route_violations(final["route_log"].read_text())
        reports = {corner: report(corner, libraries[corner], final, folder, paths) for corner in TIMING_CORNERS}
        worst = worst_over_corners(reports)

        print(f"# extracted layout: {DESIGN} routed by the ORFS flow for ASAP7 in {work}, timed by OpenROAD "
              f"on 6_final.odb with 6_final.spef, one Liberty corner a session, 5% derate from the SDC")
        figure("setup_slack_ns", f"{worst['setup_ns']:.4f}")
        figure("hold_slack_ns", f"{worst['hold_ns']:.4f}")
        for corner in TIMING_CORNERS:
            figure(f"setup_slack_{corner}_ns", f"{reports[corner]['setup_ns']:.4f}")
            figure(f"hold_slack_{corner}_ns", f"{reports[corner]['hold_ns']:.4f}")
        figure("route_violations", routing["drc"] + routing["antenna"])
        figure("drc_violations", routing["drc"])
        figure("antenna_violations", routing["antenna"])
        figure("electrical_violations", max(reports[corner]["electrical"] for corner in TIMING_CORNERS))
        figure("area_um2", f"{reports['slow']['area_um2']:.1f}")

        gate = gate_level_run(final["v"], folder / "gate")
        typical = report("typical", libraries["typical"], final, folder, paths,
                         vcd=(gate["activity_vcd"], gate["activity_scope"]))
        if "power_w" not in typical:
            raise FlowError("the typical report gave no power from the gate-level activity")
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print("# power: extracted layout at the typical Liberty, 400 MHz, activity of the inject state "
          "from the gate-level run of the routed netlist")
    # OpenSTA turns the file's toggles into activity per period of the SDC's clock, so
    # a period that differs from the file's scales the power with it.
    for warning in typical["power_warnings"]:
        print(f"# power: {warning}")
    figure("power_mw", f"{typical['power_w'] * 1e3:.4f}")
    print("# gate level: the logic bench's reset test and cases on the routed netlist in Icarus")
    figure("gate_failures", gate["failures"])
    figure("gate_reset_unknowns", gate["reset_unknowns"])
    figure("gate_cases", gate["cases"])
    figure("cpu_minutes", f"{cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
