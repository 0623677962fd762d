import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, mismatch, model, ring, spice

# SETTINGS
F_REF = 400e6
RATIOS = (6, 7, 8, 9)
LATCH_RATIO = 8             # latch trials clocked at 3.2 GHz
SEEDS = tuple(range(1, 9))
WORST_SEED = {"tt": 1, "ss_hot": 1, "ff_cold": 1}   # this bench's worst seed over N = 6 to 9, taken by the lock run
BETA_BOUND = 0.4            # largest injection slope the plan allows at any corner
FINE = 32
FIT_BANDS = (8, 32)
FREQUENCY_TOLERANCE = 0.025

# BENCH ENVIRONMENT
R_REF = 500                 # reference source impedance
T_EDGE_REF = 40e-12
R_BRIDGE = 2000             # kit buffer output at mid swing, as in the lock bench
T_EDGE_BRIDGE = 20e-12
C_LOAD = 20e-15
T_STEP = 2e-12              # a run that aborts at this step is repeated at half of it
OPTIONS = ".option method=trap rshunt=1e9"

# PATH RUN
SETTLE_PERIODS = 3          # ring periods from the start state to the injected crossing
DATA_DELAY = 80e-12         # div_raw follows a ph0 edge, as the divider's output does
PROBE_PERIODS = 4.5         # the prerun's reference edge, in ring periods from the start
PATH_TAIL = 0.15e-9         # after the crossing, for div_clk and the replica edge

# LATCH TRIALS
CYCLE_PERIODS = 3           # clock periods in one decision
PRE_SKEW = 10e-12           # skew of the decisions ahead of each trial
STRIDE = 0.5e-12            # first step of the threshold search
NOMINAL_RUN = (2, 8)        # decisions ahead of each trial, and trials: about 0.01 ps
SEED_TRIALS = 5             # about 0.06 ps
SEED_RESOLUTION = 0.1e-12   # seeds closer than this are the same worst
CROSSING_TOLERANCE = 0.05e-12   # opposite decisions this close may cross, half the seed resolution
JOBS = 4                    # seeds at a time, when the machine's load leaves the cores free

DETECTION_CELLS = ("injgen", "ring", "divider", "retime", "bbpd")
INJECTED = ("xring.pos0", "xring.neg0")
REPLICA_EDGE = "xbbpd.rep_edge"


class DetectorError(RuntimeError):
    pass


# DETECTION-PATH MISMATCH
# Each draw is keyed by the cell and the device's path inside it (ring.xtap0.ntp), so a
# seed gives the same offsets in every deck that holds the detection path, this bench's
# and the lock run's alike, whatever else the deck holds.

def _walk(lines, subcircuits, path, nets, found, depth=0):
    """Every device under lines, with its dotted path and its drain and gate nets, each
    named as the top of the walk sees it (None for a net inside the walk)."""
    if depth > mismatch.MAX_DEPTH:
        raise DetectorError(f"hierarchy deeper than {mismatch.MAX_DEPTH} at {path}")
    for line in lines:
        if isinstance(line, tuple):
            continue
        kind = line.kind
        if mismatch.is_device(line):
            drain, gate = (nets.get(token.lower()) for token in line.tokens[1:3])
            found[path + kind] = (line, drain, gate)
        elif kind.startswith("x"):
            target = mismatch.instance_target(line)
            if target not in subcircuits:
                raise DetectorError(f"line {line.number}: subcircuit {target} is not defined")
            definition = subcircuits[target]
            ports = [token.lower() for token in definition.header.tokens[2:] if "=" not in token]
            connected = [token.lower() for token in line.tokens[1:] if "=" not in token][:-1]
            if len(connected) != len(ports):
                raise DetectorError(f"line {line.number}: {len(connected)} nets for the "
                                    f"{len(ports)} ports of {target}")
            inner = {port: nets.get(net) for port, net in zip(ports, connected)}
            _walk(definition.body, subcircuits, path + kind + ".", inner, found, depth + 1)


def _cell_devices(cell, subcircuits):
    """Detection-path devices of one cell, by path inside it."""
    definition = subcircuits[cell]
    ports = [token.lower() for token in definition.header.tokens[2:] if "=" not in token]
    found = {}
    _walk(definition.body, subcircuits, "", {port: port for port in ports}, found)
    if cell == "ring":
        return {name: item[0] for name, item in found.items()
                if item[1] is not None and item[1].startswith("ph")}
    if cell == "divider":
        return {name: item[0] for name, item in found.items() if item[2] == ports[0]}
    return {name: item[0] for name, item in found.items()}


def detection_devices(cells_text):
    """Device line of each mismatched device, keyed 'cell.path' in lower case.

    Every device of injgen, retime and bbpd, the ring's tap buffers (drain on a ph port)
    and the divider's clock input (gate on its first port).
    """
    _, subcircuits = mismatch.parse(cells_text)
    devices = {}
    for cell in DETECTION_CELLS:
        if cell not in subcircuits:
            raise DetectorError(f"no subcircuit {cell} in the netlist")
        found = _cell_devices(cell, subcircuits)
        if not found:
            raise DetectorError(f"subcircuit {cell} holds no device of the detection path")
        devices.update({f"{cell}.{name}": line for name, line in found.items()})
    return devices


def detection_offsets(cells_text, seed):
    """delvtrand in volts for each detection-path device, keyed 'cell.path'."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise DetectorError(f"seed must be a non-negative whole number, got {seed!r}")
    devices = detection_devices(cells_text)
    normal = mismatch.draws(devices, int(seed))
    return {key: float(normal[key]) * mismatch.sigma(*mismatch.device_size(line))
            for key, line in devices.items()}


def _placed(lines, subcircuits, path, offsets, placed, depth=0):
    """Offsets by full device path for every detection cell instance under lines."""
    if depth > mismatch.MAX_DEPTH:
        raise DetectorError(f"hierarchy deeper than {mismatch.MAX_DEPTH} at {path}")
    for line in lines:
        if isinstance(line, tuple):
            continue
        kind = line.kind
        if not kind.startswith("x"):
            if mismatch.is_device(line) and path == "" and kind.endswith("_divider"):
                key = "divider." + kind[:-len("_divider")]
                if key in offsets:
                    placed[kind] = offsets[key]
            continue
        target = mismatch.instance_target(line)
        if target not in subcircuits:
            raise DetectorError(f"line {line.number}: subcircuit {target} is not defined")
        child = path + kind + "."
        if target in DETECTION_CELLS:
            for name in _cell_devices(target, subcircuits):
                if f"{target}.{name}" in offsets:
                    placed[child + name] = offsets[f"{target}.{name}"]
        else:
            _placed(subcircuits[target].body, subcircuits, child, offsets, placed, depth + 1)


def apply_offsets(text, offsets):
    """Netlist text (no title line) with delvtrand on the detection-path devices.

    offsets are keyed 'cell.path' as detection_offsets gives them, and a device without
    a key keeps its nominal threshold. Every instance of a cell
    that holds devices becomes its own copy, as mismatch.apply writes it, so that repeated
    cells keep their own values. Top-level copies of the divider's clock input
    (ring.clock_input names them DEVICE_divider) take the divider's values.
    """
    top, subcircuits = mismatch.parse(text)
    placed = {}
    _placed(top, subcircuits, "", offsets, placed)
    if not placed:
        raise DetectorError("no device of the detection path in the netlist")
    output, copies = [], []
    for line in top:
        if isinstance(line, tuple):
            definition = line[1]
            output.append(definition.header.text)
            output += [item.text for item in definition.body]
            output.append(".ends")
            continue
        if line.kind == ".end":
            output += [text for copy in copies for text in copy]
            copies = []
        mismatch.emit([line], subcircuits, "", placed, copies, output)
    output += [text for copy in copies for text in copy]
    return "\n".join(output) + "\n"


def circuit_text(cells_text, instances, offsets=None):
    text = cells_text + "\n" + "\n".join(instances) + "\n"
    return apply_offsets(text, offsets) if offsets else text


# MEASUREMENTS

def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def first_after(edges, start, name):
    edges = _times(edges, name)
    later = edges[edges > start]
    if later.size == 0:
        raise ValueError(f"no {name} edge after {start:.4g} s")
    return float(later[0])


def nearest(edges, time, window, name):
    edges = _times(edges, name)
    index = int(np.argmin(np.abs(edges - time)))
    if abs(edges[index] - time) > window:
        raise ValueError(f"no {name} edge within {window:.3g} s of {time:.4g} s")
    return float(edges[index])


def misalignment(crossing, centre, divided, replica, balance):
    """Offset of the injected crossing from the pulse centre at which the detector balances.

    crossing and centre are measured in the same cycle as the divided (div_clk) and
    replica edges at the detector inputs. The detector balances when divided - replica
    equals balance, and moving the ring moves the crossing and the divided edge alike.
    A positive result puts the crossing after the pulse centre.
    """
    values = [crossing, centre, divided, replica, balance]
    if not all(np.isfinite(float(value)) for value in values):
        raise ValueError("misalignment needs five finite times")
    return (crossing - centre) - (divided - replica) + balance


def threshold(trials):
    """Skew at which the decision turns, from (skew, early) trials of one search.

    early is 1 when div_clk came first, so it must be 1 below the threshold and 0 above.
    Returns the midpoint of the closest pair of opposite decisions. Trials within
    CROSSING_TOLERANCE of the threshold may cross, as the latch's hysteresis and a
    late-settling decision let them (seen at ss_hot, 0.02 ps); the midpoint then stands.
    """
    if len(trials) < 2:
        raise ValueError(f"{len(trials)} trials, at least 2 are needed")
    skews = np.array([skew for skew, _ in trials], dtype=float)
    decisions = [early for _, early in trials]
    if not np.all(np.isfinite(skews)):
        raise ValueError("a trial skew is not finite")
    if any(early not in (0, 1) or isinstance(early, float) for early in decisions):
        raise ValueError("a trial decision is not 0 or 1")
    decisions = np.array(decisions, dtype=int)
    if not (np.any(decisions == 1) and np.any(decisions == 0)):
        raise ValueError("the trials never changed decision")
    below = skews[decisions == 1].max()
    above = skews[decisions == 0].min()
    if below > above + CROSSING_TOLERANCE:
        raise ValueError(f"early = 1 at {below:.4g} s lies above early = 0 at {above:.4g} s")
    return 0.5 * (below + above)


def worst(values):
    """Key and value of the largest magnitude in a dict. A tie keeps the first key."""
    if not values:
        raise ValueError("no values")
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"value of {key} is not finite")
    key = max(values, key=lambda k: abs(values[k]))
    return key, float(values[key])


def worst_case(values, ratios=RATIOS, seeds=SEEDS):
    """Worst ratio, and the worst (seed, value) at each ratio, of {ratio: {seed: value}}.

    Every ratio and every seed must be there. A tie keeps the first ratio in order.
    """
    per_ratio = {}
    for ratio in ratios:
        if ratio not in values:
            raise ValueError(f"no values at N = {ratio}")
        missing = [seed for seed in seeds if seed not in values[ratio]]
        if missing:
            raise ValueError(f"no value for seed {missing[0]} at N = {ratio}")
        per_ratio[ratio] = worst({seed: values[ratio][seed] for seed in seeds})
    ratio = max(ratios, key=lambda key: abs(per_ratio[key][1]))
    return ratio, per_ratio


def seed_table_drift(corner_name, values, table=WORST_SEED, resolution=SEED_RESOLUTION):
    """0 when the table's seed for the corner is the worst of {ratio: {seed: value}}, 1 otherwise.

    A seed within resolution of the worst counts as the worst, because two seeds that close
    swap places on a change smaller than the threshold search resolves.
    """
    seed = table.get(corner_name)
    if seed is None:
        return 1
    magnitudes = {}
    for ratio, by_seed in values.items():
        for each, value in by_seed.items():
            if not np.isfinite(value):
                raise ValueError(f"value of seed {each} at N = {ratio} is not finite")
            magnitudes[each] = max(magnitudes.get(each, 0.0), abs(value))
    if seed not in magnitudes:
        raise ValueError(f"no value for the table's seed {seed}")
    return 0 if max(magnitudes.values()) - magnitudes[seed] <= resolution else 1


def spread(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise ValueError("a sigma needs at least 2 values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    return float(np.std(values, ddof=1))


# DECKS

def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def _step(t, low, high, edge):
    return [(t, low), (t + edge, high)]


def _wire(nodes):
    return [f"Cw_{node} {node} 0 {{cwire}}" for node in nodes]


def select_lines(vdd, ratio):
    """The divider's ratio select, which the replica's ratio-following load reads, held at N."""
    if ratio not in RATIOS:
        raise ValueError(f"no ratio select for N = {ratio}")
    code = ratio - RATIOS[0]
    return [f"Vn_sel0 n_sel0 0 {vdd * (code & 1)}", f"Vn_sel1 n_sel1 0 {vdd * (code >> 1)}"]


def path_instances(corner, cells_text, band, fine, ratio, ref_edge, data_edges):
    vdd = corner.vdd
    lines = [f"Vsupply vdd 0 {vdd}", "Vlow low 0 0"] + select_lines(vdd, ratio)
    for name, bit in zip(ring.BANDS + ring.FINES, ring.code_bits(band, fine)):
        lines += [f"V{name} src_{name} 0 {vdd * bit}", f"R{name} src_{name} {name} {R_BRIDGE}"]
    lines += [f"Vref ref_src 0 {_pwl([(0, 0)] + _step(ref_edge, 0, vdd, T_EDGE_REF))}",
              f"Rref ref_src ref_in {R_REF}",
              f"Ven en_src 0 {vdd}", f"Ren en_src inj_en {R_BRIDGE}"]
    data = [(0, 0)]
    if data_edges is not None:
        rise, fall = data_edges
        data += _step(rise, 0, vdd, T_EDGE_BRIDGE) + _step(fall, vdd, 0, T_EDGE_BRIDGE)
    lines += [f"Vdata data_src 0 {_pwl(data)}", f"Rdata data_src div_raw {R_BRIDGE}"]
    lines += [
        spice.regulator(),
        "Xrefbuf ref_in ref_clk vdd 0 refbuf",
        "Xinjgen ref_clk inj_en inj_pulse vdd_ring 0 injgen",
        "Xring " + " ".join(ring.BANDS + ring.FINES) + " inj_pulse " + " ".join(ring.PHASES)
        + " vdd_ring 0 ring",
        "Xretime div_raw ph0 div_clk vdd 0 retime",
        "Xbbpd ref_clk div_clk early n_sel0 n_sel1 vdd_ring vdd 0 bbpd",
        "Xoutbuf ph2 clk_out vdd 0 outbuf",
        f"Cload clk_out 0 {C_LOAD}"]
    lines += ring.clock_input(cells_text)
    lines += _wire(["ref_clk", "inj_en", "inj_pulse", "div_raw", "div_clk", "early", "clk_out"]
                   + ring.PHASES)
    return lines


def quiet_start(corner):
    """Reference path at rest at time zero, and the retime flop's output low.

    The operating point holds these levels, so that no pulse at time zero shorts the
    injected stage into its latched state. The retime flop's output node q_b is dynamic
    while its clock is low, so without a level its operating point is set by leakage
    alone: one mismatch seed at ss_hot left it at 0.30 V and the operating point without a
    solution. Its first clock edge sets it long before the measured edges.
    """
    vdd, ring_supply = corner.vdd, spice.regulator_point(corner)["out"]
    levels = {"xrefbuf.ref_b": vdd, "ref_clk": 0, "xinjgen.dly1": ring_supply, "xinjgen.dly2": 0,
              "xinjgen.dly3": ring_supply, "xinjgen.gate_b": ring_supply, "inj_pulse": 0,
              "xretime.q_b": vdd}
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in levels.items())


PATH_PROBES = ["v(ref_clk)", "v(inj_pulse)", f"v({INJECTED[0]})", f"v({INJECTED[1]})",
               "v(ph0)", "v(div_clk)", f"v({REPLICA_EDGE})", "v(early)"]


def path_deck(corner, cells_text, band, fine, ratio, ref_edge, data_edges, tstop, offsets=None):
    instances = path_instances(corner, cells_text, band, fine, ratio, ref_edge, data_edges)
    lines = [f"Pavett detection path at band {band} fine {fine}", f".include {corner.header}",
             circuit_text(cells_text, instances, offsets),
             ring.initial_conditions(corner), quiet_start(corner), OPTIONS,
             f".tran {{step}} {tstop}", ".control", "run",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata path.txt " + " ".join(PATH_PROBES), spice.end_marker(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_instances(corner, clock, data, reference):
    vdd = corner.vdd
    return [f"Vsupply vdd 0 {vdd}"] + select_lines(vdd, LATCH_RATIO) + [
            f"Vref ref_src 0 {_pwl(reference)}", f"Rref ref_src ref_in {R_REF}",
            f"Vclk clk_src 0 {_pwl(clock)}", f"Rclk clk_src clk {R_BRIDGE}",
            f"Vdata data_src 0 {_pwl(data)}", f"Rdata data_src div_raw {R_BRIDGE}",
            spice.regulator(),
            "Xrefbuf ref_in ref_clk vdd 0 refbuf",
            "Xretime div_raw clk div_clk vdd 0 retime",
            "Xbbpd ref_clk div_clk early n_sel0 n_sel1 vdd_ring vdd 0 bbpd"] + _wire(
                ["ref_clk", "clk", "div_raw", "div_clk", "early"])


LATCH_PROBES = ["v(div_clk)", f"v({REPLICA_EDGE})", "v(early)"]


# RUNS

def simulate(deck, folder, name, tstop):
    """Run a deck whose .tran step is the field {step}, once more at half the step if
    ngspice finds the step too small (seen at ff_cold at 2 ps)."""
    try:
        return spice.run(deck.replace("{step}", f"{T_STEP:g}"), folder, name, tstop)
    except spice.SimulationError:
        log = Path(folder) / f"{name}.log"
        if not (log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()):
            raise
    return spice.run(deck.replace("{step}", f"{T_STEP / 2:g}"), folder, name, tstop)


@dataclass
class Ring:
    band: int
    fine: int
    period: float           # free-running, from the prerun
    crossing: float         # the injected stage's rising crossing that the pulse is centred on
    centre_delay: float     # reference source edge to pulse centre, from the prerun
    ratio: int              # the divider ratio N, which selects the replica's load


def _probe(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise spice.SimulationError(f"no vector {name} in the waveform table")


def _differential_rises(table):
    t = table["time"]
    difference = _probe(table, f"v({INJECTED[0]})") - _probe(table, f"v({INJECTED[1]})")
    return measure.crossings(t, difference, 0.0, "rise")


def ring_fit(corner, folder, log):
    """Ring period at fine code 32 in two bands, the start of the band choice."""
    low, high = FIT_BANDS
    f_low, f_high = ring.frequencies(corner, [(low, FINE), (high, FINE)], folder)
    if not f_high < f_low:
        raise DetectorError(f"the ring is not slower in band {high} than in band {low}")
    log(f"ring at fine {FINE}: band {low} {f_low / 1e9:.4f} GHz, band {high} "
        f"{f_high / 1e9:.4f} GHz")
    return [(low, 1 / f_low), (high, 1 / f_high)]


def band_for(points, period):
    """Band whose period at fine code 32 lies nearest to period, on the straight line
    through the two measured bands nearest to it."""
    ranked = sorted(points, key=lambda point: abs(point[1] - period))
    others = [point for point in ranked if point[0] != ranked[0][0]] if ranked else []
    if not others:
        raise ValueError("a band estimate needs two measured bands")
    (b0, t0), (b1, t1) = ranked[0], others[0]
    if not (t1 - t0) * (b1 - b0) > 0:
        raise DetectorError(f"the ring period does not grow with the band between bands "
                            f"{b0} and {b1}")
    band = int(round(b0 + (period - t0) * (b1 - b0) / (t1 - t0)))
    return min(max(band, 0), 63)


def ring_setting(corner, cells_text, points, ratio, folder, log):
    """Prerun at the band that puts the free-running ring nearest to N times the reference.

    Every prerun adds its period to points, and a first prerun off by more than
    FREQUENCY_TOLERANCE is repeated once at the corrected band.
    """
    target = 1 / (ratio * F_REF)
    band = band_for(points, target)
    for attempt in range(2):
        state = prerun(corner, cells_text, band, ratio, target, Path(folder) / f"band{band}")
        points.append((band, state.period))
        error = target / state.period - 1
        log(f"N = {ratio}: band {band} runs at {1e-9 / state.period:.4f} GHz "
            f"({100 * error:+.1f}%)")
        if abs(error) <= FREQUENCY_TOLERANCE:
            break
        corrected = band_for(points, target)
        if corrected == band:
            break
        band = corrected
    return state


def prerun(corner, cells_text, band, ratio, period_guess, folder):
    """Free-running ring with one reference edge late in the run.

    The crossings before that edge give the period and the phase; the pulse it makes
    gives the delay from the reference source to the pulse centre.
    """
    probe = PROBE_PERIODS * period_guess
    tstop = probe + 0.3e-9
    deck = path_deck(corner, cells_text, band, FINE, ratio, probe, None, tstop)
    simulate(deck, folder, "path", tstop)
    table = measure.read_table(Path(folder) / "path.txt")
    rises = _differential_rises(table)
    rises = rises[rises < probe]
    settled = rises[rises > 1.5 * period_guess]
    if settled.size < 3:
        raise spice.SimulationError(f"the prerun gave {settled.size} settled ring crossings")
    period, _ = measure.period_stats(settled)
    centres = measure.pulse_centres(table["time"], _probe(table, "v(inj_pulse)"), corner.vdd / 2)
    centre = first_after(centres, probe, "injection pulse centre")
    target = rises[rises > SETTLE_PERIODS * period]
    if target.size == 0:
        raise spice.SimulationError("no ring crossing between settling and the prerun's "
                                    "reference edge")
    return Ring(band, FINE, period, float(target[0]), centre - probe, ratio)


def path_run(corner, cells_text, state, folder, offsets=None):
    """One reference edge whose pulse is centred on the ring's crossing, and the edges
    that it and that crossing send to the detector."""
    ref_edge = state.crossing - state.centre_delay
    data = (state.crossing - state.period + DATA_DELAY, state.crossing + DATA_DELAY)
    tstop = state.crossing + PATH_TAIL
    deck = path_deck(corner, cells_text, state.band, state.fine, state.ratio, ref_edge, data, tstop,
                     offsets)
    simulate(deck, folder, "path", tstop)
    table = measure.read_table(Path(folder) / "path.txt")
    return path_edges(table, corner.vdd, ref_edge, state.crossing, state.period)


def path_edges(table, vdd, ref_edge, expected, period):
    """Edges of the injected cycle: the pulse nearest the expected crossing, the ring's
    rising crossing nearest its centre, the first div_clk rise after that crossing and the
    first replica rise after ref_clk rises."""
    t, half = table["time"], vdd / 2
    pulse = _probe(table, "v(inj_pulse)")
    centres = measure.pulse_centres(t, pulse, half)
    widths = measure.pulse_widths(t, pulse, half)
    index = int(np.argmin(np.abs(centres - expected)))
    centre, width = float(centres[index]), float(widths[index])
    crossing = nearest(_differential_rises(table), centre, period / 4, "ring crossing")
    ref_clk = first_after(measure.crossings(t, _probe(table, "v(ref_clk)"), half, "rise"),
                          ref_edge, "ref_clk")
    divided = first_after(measure.crossings(t, _probe(table, "v(div_clk)"), half, "rise"),
                          crossing, "div_clk")
    replica = first_after(measure.crossings(t, _probe(table, f"v({REPLICA_EDGE})"), half,
                                            "rise"), ref_clk, "replica")
    return {"crossing": crossing, "centre": centre, "divided": divided, "replica": replica,
            "ref_clk": ref_clk, "width": width}


def decisions(table, edges, period, vdd):
    """Skew (div_clk minus replica rise) and early for each decision of a latch run.

    early is read half a clock period after the edge and again once both inputs are
    low, and the two must agree. A trial within a few femtoseconds of the threshold may
    leave the latch undecided at the first read (seen at ss_hot 0.002 ps from balance);
    it counts with the value that it has settled to by the second read, which is where
    the threshold lies either way. Undecided at both reads fails.
    """
    t, half = table["time"], vdd / 2
    divided = measure.crossings(t, _probe(table, "v(div_clk)"), half, "rise")
    replica = measure.crossings(t, _probe(table, f"v({REPLICA_EDGE})"), half, "rise")
    early = _probe(table, "v(early)")
    results = []
    for edge in edges:
        div = nearest(divided, edge, period / 2, "div_clk")
        rep = nearest(replica, div, period / 2, "replica")
        levels = [float(np.interp(edge + delay, t, early))
                  for delay in (0.5 * period, (CYCLE_PERIODS - 0.5) * period + 50e-12)]
        if abs(levels[1] - half) < 0.3 * vdd:
            raise DetectorError(f"early at {min(levels):.3f} to {max(levels):.3f} V, "
                                f"unresolved, after the edge at {edge:.4g} s")
        if abs(levels[0] - half) < 0.3 * vdd:
            levels[0] = levels[1]
        decided, held = (int(level > half) for level in levels)
        if decided != held:
            raise DetectorError(f"early went from {decided} to {held} after the edge at "
                                f"{edge:.4g} s, before both inputs were low")
        results.append((div - rep, decided))
    return results


class Search:
    """Search for the offset u at which the decision turns, early = 0 below and 1 above.

    The first trial is at the guess. Until both decisions have been seen the trials step
    away from it by a stride that doubles each time, and then the bracket is halved.
    low and high are offsets whose decisions are already known.
    """

    def __init__(self, low, high, guess, stride):
        if not low < high:
            raise ValueError(f"empty search bracket [{low}, {high}]")
        if not stride > 0:
            raise ValueError(f"stride must be positive, got {stride}")
        self.low, self.high = low, high
        self.stride = stride
        self.seen = set()
        self.point = min(max(guess, low + stride), high - stride)

    def record(self, offset, early):
        if early not in (0, 1):
            raise ValueError(f"a decision must be 0 or 1, got {early!r}")
        if not self.low < offset < self.high:
            raise ValueError(f"trial at {offset} lies outside the bracket "
                             f"[{self.low}, {self.high}]")
        self.seen.add(early)
        if early:
            self.high = offset
        else:
            self.low = offset
        middle = 0.5 * (self.low + self.high)
        if len(self.seen) == 2:
            self.point = middle
            return
        step = -self.stride if early else self.stride
        self.stride *= 2
        following = offset + step
        self.point = following if self.low < following < self.high else middle


class Latch:
    """Decision trials of the detector alone, fed by refbuf and retime.

    Each run is a few decisions, one decision every CYCLE_PERIODS clock periods. The
    skew at the detector inputs is set by the reference edge's offset u from the clock
    edge, and falls one for one as u grows.
    """

    def __init__(self, corner, cells_text, folder, offsets=None):
        self.corner = corner
        self.cells_text = cells_text
        self.folder = Path(folder)
        self.offsets = offsets
        self.period = 1 / (LATCH_RATIO * F_REF)
        self.runs = 0

    def run(self, offsets):
        """Decisions and skews for reference offsets u, one decision each.

        One input stays high a clock period longer than the other, the reference in even
        decisions and div_clk in odd ones, and early must keep its value from just after
        the decision until both inputs are low again.
        """
        vdd, period = self.corner.vdd, self.period
        start = period + 0.1e-9
        edges = [start + CYCLE_PERIODS * period * k for k in range(len(offsets))]
        clock = [(0, 0)]
        for j in range(CYCLE_PERIODS * len(offsets) + 1):
            rise = start + (j - 1) * period
            if rise > 0:
                clock += _step(rise, 0, vdd, T_EDGE_BRIDGE)
                clock += _step(rise + period / 2, vdd, 0, T_EDGE_BRIDGE)
        data, reference = [(0, 0)], [(0, 0)]
        for index, (edge, offset) in enumerate(zip(edges, offsets)):
            ref_high, div_high = (2, 1) if index % 2 == 0 else (1, 2)
            data += _step(edge - period + DATA_DELAY, 0, vdd, T_EDGE_BRIDGE)
            data += _step(edge + (div_high - 1) * period + DATA_DELAY, vdd, 0, T_EDGE_BRIDGE)
            reference += _step(edge + offset, 0, vdd, T_EDGE_REF)
            reference += _step(edge + offset + ref_high * period, vdd, 0, T_EDGE_REF)
        tstop = edges[-1] + CYCLE_PERIODS * period
        instances = latch_instances(self.corner, clock, data, reference)
        lines = ["Pavett detector decisions", f".include {self.corner.header}",
                 circuit_text(self.cells_text, instances, self.offsets), OPTIONS,
                 f".tran {{step}} {tstop}", ".control", "run",
                 "set wr_singlescale", "set wr_vecnames",
                 "wrdata latch.txt " + " ".join(LATCH_PROBES), spice.end_marker(),
                 ".endc", ".end"]
        folder = self.folder / f"run{self.runs}"
        self.runs += 1
        simulate("\n".join(lines) + "\n", folder, "latch", tstop)
        table = measure.read_table(folder / "latch.txt")
        return decisions(table, edges, period, vdd)

    def search(self, zero, guess, steps, pre_cycles):
        """Thresholds in skew after a run of early = 1 and after a run of early = 0.

        zero is the offset u that gives zero skew, and the decisions PRE_SKEW either side
        of it bound both searches. Each run holds one trial of each search.
        """
        searches = {side: Search(zero - PRE_SKEW, zero + PRE_SKEW, guess, STRIDE)
                    for side in (1, 0)}
        trials = {1: [], 0: []}
        for _ in range(steps):
            offsets, checks = [], []
            for side in (1, 0):
                offsets += [zero + (PRE_SKEW if side else -PRE_SKEW)] * pre_cycles
                offsets.append(searches[side].point)
                checks += [side] * pre_cycles + [None]
            results = self.run(offsets)
            for (_, early), check in zip(results, checks):
                if check is not None and early != check:
                    raise DetectorError(f"a decision {PRE_SKEW * 1e12:.0f} ps from balance "
                                        f"came out early = {early}")
            for side, index in ((1, pre_cycles), (0, 2 * pre_cycles + 1)):
                skew, early = results[index]
                trials[side].append((skew, early))
                searches[side].record(offsets[index], early)
        return threshold(trials[1]), threshold(trials[0])

    def balance_threshold(self, zero, guess, trials):
        """Balance threshold in skew from one search whose trials follow a decision of
        early = 1 and of early = 0 in turn."""
        search = Search(zero - PRE_SKEW, zero + PRE_SKEW, guess, STRIDE)
        found = []
        for index in range(trials):
            side = 1 - index % 2
            point = search.point
            (_, before), (skew, early) = self.run([zero + (PRE_SKEW if side else -PRE_SKEW),
                                                   point])
            if before != side:
                raise DetectorError(f"a decision {PRE_SKEW * 1e12:.0f} ps from balance came "
                                    f"out early = {before}")
            found.append((skew, early))
            search.record(point, early)
        return threshold(found)

    def zero_offset(self):
        """Offset u that puts the two detector inputs together, from one run."""
        (skew, _), = self.run([0.0])
        return skew


# BENCH

def run_bench(corner, log):
    """Every figure of the bench at one corner (schematic, model for the spur)."""
    folder = Path(corner.folder)
    cells_text = Path(corner.netlist).read_text()
    figures = {}

    # latch alone, and the nominal path at every ratio beside it
    def nominal_latch():
        latch = Latch(corner, cells_text, folder / "latch_nominal")
        zero = latch.zero_offset()
        return zero, latch.search(zero, zero, NOMINAL_RUN[1], NOMINAL_RUN[0])

    def nominal_path():
        lines = []
        points = ring_fit(corner, folder / "fit", lines.append)
        states, edges = {}, {}
        for ratio in RATIOS:
            states[ratio] = ring_setting(corner, cells_text, points, ratio,
                                         folder / f"prerun_n{ratio}", lines.append)
            edges[ratio] = path_run(corner, cells_text, states[ratio], folder / f"path_n{ratio}")
            lines.append(None)
        return lines, states, edges

    (zero, (after_early, after_late)), (lines, states, nominal) = spice.map_jobs(
        lambda job: job(), [nominal_latch, nominal_path], spice.spare_cores(2))
    offset = 0.5 * (after_early + after_late)
    figures["latch_offset_ps"] = offset * 1e12
    figures["hysteresis_ps"] = (after_early - after_late) * 1e12
    log(f"latch thresholds (div_clk minus replica edge): {after_early * 1e12:.4f} ps after "
        f"early = 1, {after_late * 1e12:.4f} ps after early = 0")

    ratios = iter(RATIOS)
    for line in lines:
        if line is not None:
            log(line)
            continue
        ratio = next(ratios)
        edges = nominal[ratio]
        value = misalignment(edges["crossing"], edges["centre"], edges["divided"],
                             edges["replica"], offset)
        figures[f"misalignment_n{ratio}_ps"] = value * 1e12
        log(f"N = {ratio}: pulse {edges['width'] * 1e12:.2f} ps, crossing - centre "
            f"{(edges['crossing'] - edges['centre']) * 1e12:.2f} ps, div_clk - replica "
            f"{(edges['divided'] - edges['replica']) * 1e12:.2f} ps, misalignment "
            f"{value * 1e12:+.2f} ps")
    widths = [nominal[ratio]["width"] for ratio in RATIOS]
    figures["pulse_width_ps"] = max(widths) * 1e12
    figures["pulse_share_n9"] = max(widths) * 9 * F_REF

    # mismatch seeds, each with its latch balance shared by every ratio
    def seed_run(seed):
        offsets = detection_offsets(cells_text, seed)
        latch = Latch(corner, cells_text, folder / f"latch_seed{seed}", offsets)
        balance = latch.balance_threshold(zero, zero - offset, SEED_TRIALS)
        found = {}
        for ratio in RATIOS:
            edges = path_run(corner, cells_text, states[ratio],
                             folder / f"path_seed{seed}_n{ratio}", offsets)
            found[ratio] = misalignment(edges["crossing"], edges["centre"], edges["divided"],
                                        edges["replica"], balance)
        return balance, found

    values = {ratio: {} for ratio in RATIOS}
    for seed, (balance, found) in zip(SEEDS, spice.map_jobs(seed_run, SEEDS, spice.spare_cores(JOBS))):
        for ratio in RATIOS:
            values[ratio][seed] = found[ratio]
        log(f"seed {seed}: latch balance {balance * 1e12:+.3f} ps, misalignment "
            + ", ".join(f"{values[ratio][seed] * 1e12:+.3f}" for ratio in RATIOS)
            + " ps at N = " + ", ".join(str(ratio) for ratio in RATIOS))

    ratio, per_ratio = worst_case(values)
    for each in RATIOS:
        seed, value = per_ratio[each]
        figures[f"misalignment_worst_n{each}_ps"] = value * 1e12
        figures[f"misalignment_worst_n{each}_seed"] = seed
        log(f"N = {each}: worst seed {seed} at {value * 1e12:+.3f} ps, mean "
            f"{np.mean(list(values[each].values())) * 1e12:+.3f} ps, sigma "
            f"{spread(values[each].values()) * 1e12:.3f} ps")
    seed, value = per_ratio[ratio]
    figures["misalignment_worst_ps"] = value * 1e12
    figures["worst_seed"] = seed
    figures["worst_ratio"] = ratio
    figures["misalignment_sigma_ps"] = spread(values[ratio].values()) * 1e12
    figures["misalignment_mean_ps"] = float(np.mean(list(values[ratio].values()))) * 1e12
    figures["spur_worst_dbc"] = model.spur_dbc(ratio * F_REF, BETA_BOUND, value)
    figures["seed_table_drift"] = seed_table_drift(corner.name, values)
    if figures["seed_table_drift"]:
        log(f"the seed table holds {WORST_SEED.get(corner.name)} at {corner.name}, this run "
            f"found seed {seed}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.detector")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/detector", help="run folder outside signoff")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        log(f"schematic runs at {corner.name}; spur_worst_dbc is the model's spur for the "
            f"worst seed at its N and beta {BETA_BOUND}, without the sigma-delta's dither; "
            f"the mean and sigma are over the seeds at that N")
        figures = run_bench(corner, log)
    except (spice.SimulationError, DetectorError, ValueError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
