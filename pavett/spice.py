import os
import re
import resource
import subprocess
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pavett.limits.toml"
BLOCKS = ("refbuf", "injgen", "ring", "divider", "retime", "bbpd", "outbuf", "ldo")
# the top's supply pins, vdd_<name>: ldo's feeds the ring, its tap buffers, injgen and the
# bbpd's replicas through vdd_ring
SUPPLIES = ("refbuf", "ldo", "divider", "retime", "bbpd", "outbuf")
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that signoff hands to a command bench."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                    float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                    Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return corner


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is unset, so the ASAP7 models can't be found")
    return Path(os.environ["PDK_ROOT"])


def bench_corner(name, folder):
    """The named corner of the limits in folder/name, or signoff's corner when name is empty."""
    if name:
        return corner_standalone(name, Path(folder) / name)
    return corner_from_environment()


def corner_standalone(name, folder):
    """A corner from the locked limits, with the schematics of circuits/, for runs outside signoff."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise SimulationError(f"unknown corner {name}")
    entry = corners[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {name}",
             f".include {kit_root() / 'asap7/models/ngspice' / MODEL_FILES[entry['process']]}",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    lines.append(f'.include "{ROOT / "circuits/wireload.sp"}"')
    lines.append(f'.include "{ROOT / "circuits/junction.sp"}"')
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{block}.sp").read_text() + "\n"
                               for block in BLOCKS))
    return Corner(name, entry["vdd"], entry["temp"], header, netlist, folder)


def regulator(supply="vdd"):
    """The ring's regulator as every deck places it: vdd_ring from supply, its filter bypass
    open as the sequencer leaves it after the precharge, and its sense at its output."""
    return f"Xldo 0 vdd_ring ldo_vref vdd_ring {supply} 0 ldo"


# The decks hold set node voltages (.ic) through their operating point, so the regulator starts
# from its operating point at a resistive load near the ring's current. Its filter would
# otherwise hold the reference at 0 V for tens of microseconds. They do not start from the set
# voltages alone (uic): then the pass device's gate charge jumps at the first step, its gate
# reads 1.0 V, vdd_ring dips by 6 mV and takes 4 ns to recover, and the ring runs 1% slow in
# its first cycles.
REGULATOR_LOAD = 1.5e-3                 # A, the ring near 3.2 GHz at tt
REGULATOR_NODES = ("tap", "fast_b", "bias", "tail", "mirror", "gate", "esr")
_regulator_points = {}
_regulator_lock = threading.Lock()


def regulator_point(corner):
    """Node voltages of the regulator at its operating point: its own nodes by name, with
    'vref' and 'out'. One .op run a corner and process."""
    key = (str(corner.header), str(corner.netlist), corner.vdd)
    with _regulator_lock:
        if key not in _regulator_points:
            _regulator_points[key] = _regulator_op(corner)
        return dict(_regulator_points[key])


def _regulator_op(corner):
    names = [f"xldo.{node}" for node in REGULATOR_NODES] + ["ldo_vref", "vdd_ring"]
    share = 0.857 * corner.vdd
    deck = "\n".join([
        "Pavett regulator operating point", f".include {corner.header}",
        f".include {corner.netlist}", f"Vsupply vdd 0 {corner.vdd}", regulator(),
        f"Rload vdd_ring 0 {share / REGULATOR_LOAD:.6g}", ".control", "op",
        "print " + " ".join(f"v({name})" for name in names), ".endc", ".end"]) + "\n"
    with tempfile.TemporaryDirectory(prefix="pavett_ldo_") as scratch:
        folder = prepare(scratch)
        (folder / "ldo_op.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "ldo_op.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    values = {}
    for name in names:
        match = re.search(rf"^v\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
        if not match:
            raise SimulationError(f"the regulator's operating point gave no v({name}): "
                                  + (result.stdout + result.stderr)[-400:])
        values[name] = float(match.group(1))
    if result.returncode != 0 or not 0.8 * share < values["vdd_ring"] < 1.1 * share:
        raise SimulationError(f"the regulator's operating point is off: vdd_ring "
                              f"{values['vdd_ring']:.4f} V against {share:.4f} V")
    point = {node: values[f"xldo.{node}"] for node in REGULATOR_NODES}
    point.update(vref=values["ldo_vref"], out=values["vdd_ring"])
    return point


def regulator_conditions(corner, ldo="xldo.", vref="ldo_vref", out="vdd_ring"):
    """.ic terms that start a deck's regulator at its operating point."""
    point = regulator_point(corner)
    nodes = {f"{ldo}{node}": point[node] for node in REGULATOR_NODES}
    nodes.update({vref: point["vref"], out: point["out"]})
    return " ".join(f"v({node})={level:.5f}" for node, level in nodes.items())


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit_root() / 'asap7/models/osdi/bsimcmg.osdi'}\n"
                                       "set num_threads=1\n")
    return folder


def run(deck_text, folder, name, tstop):
    """Run one deck in batch mode and check that its transient reached tstop.

    The deck must echo 'pavett_tend = <last time point>' after its analysis, because
    ngspice can abort a transient and still exit with code 0.
    """
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit code {result.returncode}, see {log}")
    match = re.search(r"pavett_tend\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise SimulationError(f"{deck}: the transient did not report its end, see {log}")
    # echo prints six digits, so the last point can read up to 5e-6 short of tstop
    if float(match.group(1)) < tstop * (1 - 1e-5):
        raise SimulationError(f"{deck}: the transient stopped at {match.group(1)} s, "
                              f"before {tstop:g} s, see {log}")
    for pattern in ("timestep too small", "simulation(s) aborted", "Error:"):
        if pattern in text:
            raise SimulationError(f"{deck}: '{pattern}' in {log}")
    return text


def spare_cores(most, least=1):
    """Simulations to run side by side: most, or as many as the machine's load leaves free,
    but never fewer than least.

    Only the wall time depends on it, never a figure, because every run is the same deck
    whatever runs beside it. Under signoff's whole run the benches already fill every core,
    and more processes than cores made every simulation slower there.
    """
    free = (os.cpu_count() or 1) - round(os.getloadavg()[0])
    return max(least, min(most, free))


def map_jobs(function, items, jobs):
    """function over items, jobs at a time, in order; a failure cancels the runs not yet started."""
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futures = [pool.submit(function, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def end_marker():
    return "let pavett_tend = vecmax(time)\necho pavett_tend = $&pavett_tend\n"


def cpu_minutes():
    """CPU time of the simulations that this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def print_figures(figures):
    """Print every figure as signoff reads it, with the CPU minutes last."""
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
