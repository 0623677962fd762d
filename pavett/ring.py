import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, spice
from .mismatch import apply as apply_mismatch

# BENCH ENVIRONMENT
R_SOURCE = 2000             # kit buffer output at mid swing, as in the lock bench
T_EDGE = 20e-12
T_STEP = 2e-12              # over 80 points a cycle at the top band
T_LOGIC = 1e-12             # delay of each sequencer gate and bridge
C_OUT = 20e-15              # output buffer load
SETTLE = 1                  # cycles after a code change before the measured periods
START = 4                   # cycles for the first setting, which also carries the start-up
LONGEST_PERIOD = 2.5e-9     # bound on any ring period (0.4 GHz), sizes tstop only
RETRIES = 2

BANDS = [f"band{k}" for k in range(6)]
FINES = [f"fine{k}" for k in range(63)]
PHASES = [f"ph{k}" for k in range(8)]
RING_IC = {"xring.pos0": 0.0, "xring.neg0": 1.0, "xring.pos1": 1.0, "xring.neg1": 0.0,
           "xring.pos2": 0.0, "xring.neg2": 1.0, "xring.pos3": 1.0, "xring.neg3": 0.0}
OPTIONS = ".option method=trap rshunt=1e9"
OUTPUTS = BANDS + FINES + ["gate", "done"]
GROUP = 24                  # outputs a state machine


class NumericalAbort(spice.SimulationError):
    pass


def check_codes(band, fine):
    for name, code in (("band", band), ("fine", fine)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise ValueError(f"{name} code must be a whole number from 0 to 63, got {code!r}")
    return int(band), int(fine)


def code_bits(band, fine):
    """Logic level of each code pin, band bits first, then the fine thermometer."""
    band, fine = check_codes(band, fine)
    return [band >> k & 1 for k in range(6)] + [int(k < fine) for k in range(63)]


# LOADS

def _subcircuits(text):
    """Device lines of each subcircuit in a netlist text, by lower-case name, with the ports."""
    cells, name = {}, None
    for raw in re.sub(r"\n\s*\+", " ", text).splitlines():
        tokens = raw.split("$", 1)[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            cells[name] = {"ports": [t.lower() for t in tokens[2:] if "=" not in t], "devices": []}
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None and keyword.startswith("n"):
            cells[name]["devices"].append(tokens)
    return cells


def clock_input(netlist_text, cell="divider", clock_port=0, stages=2):
    """Copy of the first stages that a cell's clock pin drives, as top-level lines on ph0.

    The devices gated by the clock pin form the first stage, those gated by the first
    stage's other nodes the second. Every internal node carries its wire load.
    """
    cells = _subcircuits(netlist_text)
    if cell not in cells:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    ports = cells[cell]["ports"]
    clock, supply, ground = ports[clock_port], ports[-2], ports[-1]
    rename = {clock: "ph0", supply: "vdd", ground: "0"}
    gates, chosen, nodes = {clock}, [], set()
    for _ in range(stages):
        stage = [d for d in cells[cell]["devices"]
                 if d[2].lower() in gates and d not in chosen]
        if not stage:
            break
        chosen += stage
        gates = {n.lower() for d in stage for n in (d[1], d[3])} - set(rename)
        nodes |= gates
    if not chosen:
        raise spice.SimulationError(f"no device of {cell} is gated by its pin {clock}")
    lines = []
    for d in chosen:
        terminals = [rename.get(n.lower(), f"{cell}_{n.lower()}") for n in d[1:5]]
        lines.append(" ".join([f"{d[0]}_{cell}"] + terminals + d[5:]))
    lines += [f"Cw_{cell}_{n} {cell}_{n} 0 {{cwire}}" for n in sorted(nodes)]
    return lines


def load_lines(netlist_text):
    """The ring's neighbours as the loop connects them, cut at their first stages."""
    lines = ["* NEXT STAGES",
             f"Rinj low inj_pulse {R_SOURCE}",
             "Xretime low ph0 div_clk vdd 0 retime",
             "Xoutbuf ph2 clk_out vdd 0 outbuf",
             f"Cout clk_out 0 {C_OUT}"]
    lines += clock_input(netlist_text)
    lines += [f"Cw_{node} {node} 0 {{cwire}}" for node in PHASES + ["inj_pulse"]]
    return lines


def ring_instance():
    return ("Xring " + " ".join(BANDS + FINES) + " inj_pulse " + " ".join(PHASES)
            + " vdd_ring 0 ring")


def supplies(corner):
    """vdd, and vdd_ring from the regulator on a source of its own, so that i(vring) gives
    the power of the ring's domain with the regulator's."""
    return [f"Vsupply vdd 0 {corner.vdd}", f"Vring vdd_reg 0 {corner.vdd}", "Vlow low 0 0",
            spice.regulator("vdd_reg")]


def _circuit(corner, instances, mismatch):
    netlist_text = Path(corner.netlist).read_text()
    lines = [f".include {corner.header}"]
    if mismatch is None:
        return lines + [f".include {corner.netlist}"] + instances + load_lines(netlist_text)
    text = netlist_text + "\n" + "\n".join(instances + load_lines(netlist_text)) + "\n"
    return lines + [apply_mismatch(text, mismatch, select=lambda name: name.startswith("xring."))]


def initial_conditions(corner):
    """The ring's nodes apart at the regulated supply, and the regulator at its operating point."""
    ring_supply = spice.regulator_point(corner)["out"]
    return (".ic " + " ".join(f"v({node})={level * ring_supply:.4f}"
                              for node, level in RING_IC.items())
            + " " + spice.regulator_conditions(corner))


# DECKS

def deck_lines(corner, band, fine, mismatch=None):
    """The ring at fixed codes with its real neighbours, without an analysis.

    mismatch is a seed for threshold offsets on every ring device, or None.
    """
    bits = code_bits(band, fine)
    vdd = corner.vdd
    lines = [f"Pavett ring at band {band} fine {fine}"]
    instances = supplies(corner)
    for name, bit in zip(BANDS + FINES, bits):
        instances += [f"V{name} src_{name} 0 {vdd * bit}", f"R{name} src_{name} {name} {R_SOURCE}"]
    instances.append(ring_instance())
    lines += _circuit(corner, instances, mismatch)
    lines += [initial_conditions(corner), OPTIONS]
    return lines


def sequence_tables(settings, periods, settle=SETTLE, start=START):
    """d_state tables that hold each setting for its settling and measured cycles.

    The outputs are the 69 code bits, then gate (high over the measured cycles) and done,
    split over several machines that step together on every falling edge of ph0,
    because d_state reads at most 200 characters a line.
    """
    rows = []
    for index, (band, fine) in enumerate(settings):
        bits = code_bits(band, fine)
        cycles = [0] * (start if index == 0 else settle) + [1] * periods
        rows += [bits + [gate, 0] for gate in cycles]
    rows.append(code_bits(*settings[-1]) + [0, 1])
    tables = []
    for first in range(0, len(OUTPUTS), GROUP):
        lines = []
        for state, outputs in enumerate(rows):
            following = min(state + 1, len(rows) - 1)
            levels = " ".join(f"{bit}s" for bit in outputs[first:first + GROUP])
            lines += [f"{state} {levels} 0 -> {following}", f"{state} {levels} 1 -> {following}"]
        tables.append("\n".join(lines) + "\n")
    return tables, len(rows)


def stepped_deck(corner, settings, periods=2, mismatch=None, settle=SETTLE, step=None,
                 logic_delay=T_LOGIC, probes=("v(ph0)",)):
    """The ring stepped through settings inside one transient, and its tstop bound.

    A state machine counts ring cycles, so every setting gets exactly its settling and
    measured cycles whatever its frequency. The run stops once the machine is done.
    """
    if not settings:
        raise ValueError("no settings to run")
    if periods < 1 or settle < 1:
        raise ValueError("at least one settling and one measured period are needed")
    tables, states = sequence_tables(settings, periods, settle)
    vdd = corner.vdd
    lines = [f"Pavett ring stepped through {len(settings)} settings"]
    instances = supplies(corner)
    instances += [f"R{name} g_{name} {name} {R_SOURCE}" for name in BANDS + FINES]
    instances.append(ring_instance())
    lines += _circuit(corner, instances, mismatch)
    lines += [
        "* CODE SEQUENCER",
        "aclock [ph0] [d_ph0] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={logic_delay} fall_delay={logic_delay}",
        "aclock_b d_ph0 d_step invert",
        f".model invert d_inverter rise_delay={logic_delay} fall_delay={logic_delay}",
        "azero d_zero zero",
        ".model zero d_pulldown load=0"]
    for index in range(len(tables)):
        group = OUTPUTS[index * GROUP:(index + 1) * GROUP]
        lines += [f"asequence{index} [d_zero] d_step d_zero ["
                  + " ".join(f"d_{n}" for n in group) + f"] sequence{index}",
                  f'.model sequence{index} d_state state_file="{sequence_file(index)}" '
                  f"clk_delay={logic_delay} reset_delay={logic_delay}"]
    lines += [
        "acodes [" + " ".join(f"d_{n}" for n in OUTPUTS) + "] ["
        + " ".join(f"g_{n}" for n in BANDS + FINES) + " gate done] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={T_EDGE} t_fall={T_EDGE}",
        "Rgate gate 0 1meg",
        "Rdone done 0 1meg",
        initial_conditions(corner), OPTIONS]
    tstop = states * LONGEST_PERIOD
    lines += [".control", f"stop when v(done) > {vdd / 2}", f"tran {step or T_STEP} {tstop}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata ring.txt " + " ".join(probes) + " v(gate) v(done)",
              spice.end_marker().strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n", tables, tstop


def sequence_file(index):
    return f"sequence{index}.txt"


# RUNS

def run_stepped(corner, settings, folder, periods=2, mismatch=None, step=None):
    """Periods of one stepped transient, rerun at half the step after each numerical abort.

    At ff_cold the switch gates (band0 first) can stall Newton at a 2 ps step, at a point
    that moves with the time-step history, and a rerun at 1 ps gets past it.
    """
    step = step or T_STEP
    for attempt in range(RETRIES + 1):
        try:
            return _run_once(corner, settings, folder, periods, mismatch, step)
        except NumericalAbort:
            if attempt == RETRIES:
                raise
            log = Path(folder) / "ring.log"
            log.rename(log.with_name(f"ring_abort{attempt}.log"))
            step /= 2


def _run_once(corner, settings, folder, periods, mismatch, step):
    folder = spice.prepare(folder)
    deck, tables, tstop = stepped_deck(corner, settings, periods, mismatch, step=step)
    for index, table in enumerate(tables):
        (folder / sequence_file(index)).write_text(table)
    (folder / "ring.sp").write_text(deck)
    log = folder / "ring.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if re.search("timestep too small", text, re.IGNORECASE):
        raise NumericalAbort(f"{folder}/ring.sp: timestep too small at a {step:g} s step, "
                             f"see {log}")
    if result.returncode != 0:
        raise spice.SimulationError(f"{folder}/ring.sp: ngspice exit code {result.returncode}, "
                                    f"see {log}")
    if re.search("error", text, re.IGNORECASE):
        raise spice.SimulationError(f"{folder}/ring.sp: an error is reported in {log}")
    if "condition met" not in text:
        raise spice.SimulationError(f"{folder}/ring.sp: the sequence did not finish within "
                                    f"{tstop:g} s, see {log}")
    data = measure.read_table(folder / "ring.txt")
    return window_periods(data["time"], data["v(ph0)"], data["v(gate)"], corner.vdd,
                          len(settings), periods)


def window_periods(t, ph0, gate, vdd, count, periods):
    """Mean ph0 period in each measuring window of the sequencer.

    The window opens just after the falling edge that starts the measured cycles and
    closes just after the falling edge that ends them, so the period runs from the last
    fall before the opening to the last fall before the closing.
    """
    half = vdd / 2
    falls = measure.crossings(t, ph0, half, "fall")
    opens = measure.crossings(t, gate, half, "rise")
    closes = measure.crossings(t, gate, half, "fall")
    if len(opens) != count or len(closes) != count:
        raise spice.SimulationError(f"{len(opens)} measuring windows opened and {len(closes)} "
                                    f"closed, {count} expected")
    result = []
    for k, (start, stop) in enumerate(zip(opens, closes)):
        if not stop > start:
            raise spice.SimulationError(f"measuring window {k} closes before it opens")
        first = falls[falls < start]
        last = falls[falls < stop]
        if len(first) == 0:
            raise spice.SimulationError(f"no ph0 edge before measuring window {k}")
        cycles = len(last) - len(first)
        if cycles != periods:
            raise spice.SimulationError(f"measuring window {k} holds {cycles} ph0 cycles, "
                                        f"{periods} expected")
        result.append((last[-1] - first[-1]) / periods)
    return result


def frequencies(corner, settings, folder, periods=2, mismatch=None, runs=1, jobs=1, step=None):
    """Ring frequency in Hz at each (band, fine) setting, in the order given.

    The settings are split into `runs` transients of consecutive settings, at most `jobs`
    of them at a time. Each transient steps its codes through the source impedance and
    stops once its last setting has been measured. step is the largest time step, T_STEP
    when not given.
    """
    settings = [check_codes(band, fine) for band, fine in settings]
    if not settings:
        raise ValueError("no settings to run")
    runs = max(1, min(int(runs), len(settings)))
    bounds = np.linspace(0, len(settings), runs + 1).round().astype(int)
    groups = [settings[a:b] for a, b in zip(bounds[:-1], bounds[1:])]
    folder = Path(folder)

    def run(index):
        return run_stepped(corner, groups[index], folder / f"run{index}", periods, mismatch, step)

    results = spice.map_jobs(run, range(len(groups)), jobs)
    return [1 / period for group in results for period in group]


def frequency(corner, band, fine, folder, periods=2, mismatch=None, step=None):
    return frequencies(corner, [(band, fine)], folder, periods, mismatch, step=step)[0]
