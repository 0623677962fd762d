import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

RING_DECK = spice.ROOT / "bench/ring_load.sp"
AC_DECK = spice.ROOT / "bench/supply_ac.sp"
REFERENCE_DECK = spice.ROOT / "bench/supply_reference.sp"
STARTUP_DECK = spice.ROOT / "bench/supply_startup.sp"

# BENCH SETTINGS
RING_SHARE = 0.857          # vdd_ring against vdd
TARGET_HZ = 3.2e9
FINE = 32
PROBE_BANDS = (0, 32)
SUPPLY_STEP = 0.010         # the ring's supply either side of vdd_ring
START_CYCLES = 4
CYCLES = 8
PROBE_HZ = 1.0e9            # slowest ring that a probe run must hold, sizes its tstop only
TSTOP_MARGIN = 1.4
REFINE_RUNS = 3
PHASE_MARGIN_AIM = 45.0
TONES = (2e6, 10e6, 40e6, 100e6)
PRECHARGE = 160e-9          # ref_fast held for 64 reference cycles
PRECHARGE_AIM_MV = 0.1
RAMP = 10e-9                # vdd from 0 V to the corner's value
STARTUP_STOP = 400e-9
STARTUP_TAIL = 100e-9       # vdd_ring must hold its band this long before the run's end
STARTUP_TOLERANCE = 0.01

# The regulator's rating at every corner. The resized ring draws up to 2.49 mA (ff_cold at
# its 3.2 GHz codes), and the rating leaves about 1.2 times that.
RATED_CURRENT = 3.0e-3

# Rejection aims in dB. At ff_cold the plan gives about 30 dB for the low tones only.
REJECTION_AIMS = {
    "tt": {"dc": 30.2, 2e6: 28.6, 10e6: 28.0, 40e6: 23.3, 100e6: 15.2},
    "ss_hot": {"dc": 27.2, 2e6: 26.0, 10e6: 25.5, 40e6: 21.7, 100e6: 13.5},
    "ff_cold": {"dc": 31.4, 2e6: 30.0, 10e6: 30.0},
}


# DECKS

def corner_section(text, corner):
    """The deck with its CORNER section replaced by the corner's header and netlist.

    The section runs from the '* CORNER' line to the next blank line.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == "* CORNER"]
    if len(starts) != 1:
        raise spice.SimulationError(f"the deck holds {len(starts)} CORNER sections, 1 expected")
    end = starts[0] + 1
    while end < len(lines) and lines[end].strip():
        end += 1
    section = ["* CORNER", f".include {corner.header}", f".include {corner.netlist}"]
    return "\n".join(lines[:starts[0]] + section + lines[end:]) + "\n"


def set_params(text, values):
    """The deck with each named .param given its new value; every name must be found once."""
    found = dict.fromkeys(values, 0)

    def replace(line):
        if not line.lower().startswith(".param"):
            return line
        for name, value in values.items():
            pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*[^\s]+", re.IGNORECASE)
            line, count = pattern.subn(f"{name}={value:.9g}", line)
            found[name] += count
        return line

    text = "\n".join(replace(line) for line in text.splitlines()) + "\n"
    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        raise spice.SimulationError(f"deck parameters not found exactly once: {wrong}")
    return text


def without_model_load(text):
    """The deck without its own pre_osdi line, because the run folder's .spiceinit loads the models."""
    return "\n".join(line for line in text.splitlines()
                     if not line.strip().lower().startswith("pre_osdi")) + "\n"


def run_deck(text, folder, name, marker):
    """Run a deck in batch mode; its log must end with the marker line and hold no error."""
    folder = spice.prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(without_model_load(text))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise spice.SimulationError(f"{deck}: ngspice exit code {result.returncode}, see {log}")
    for pattern in ("timestep too small", "simulation(s) aborted", "error", "out of interval"):
        if pattern in output.lower():
            raise spice.SimulationError(f"{deck}: '{pattern}' in {log}")
    if marker not in output:
        raise spice.SimulationError(f"{deck}: the run did not reach its end, see {log}")
    return output


def read_values(text, prefix):
    """Values echoed as 'prefix name value' lines, by name; a repeated or garbled line fails."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != prefix:
            continue
        if len(fields) != 3:
            raise ValueError(f"garbled result line: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"result that is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"result that is not finite: {line!r}")
        if fields[1] in values:
            raise ValueError(f"result {fields[1]} given twice")
        values[fields[1]] = value
    if not values:
        raise ValueError(f"no '{prefix}' results")
    return values


# MEASUREMENTS

def _response(frequency, transfer):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or transfer.shape != frequency.shape:
        raise ValueError("frequency and transfer must be 1-D arrays of one length")
    if frequency.size < 2:
        raise ValueError("a response needs at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise ValueError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(transfer == 0):
        raise ValueError("the response is zero at some frequency")
    return frequency, transfer


def unity_crossing(frequency, loop):
    """Frequency and phase in degrees where the loop gain first falls through 1.

    loop is the return ratio with the sign that makes negative feedback positive at low
    frequency. The crossing is interpolated on log frequency against log magnitude, and the
    unwrapped phase on log frequency.
    """
    frequency, loop = _response(frequency, loop)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop's phase is {phase[0]:.1f} deg at the lowest frequency, "
                         "so the feedback is not negative there")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError("the loop gain never falls to 1")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    share = (0 - y[0]) / (y[1] - y[0])
    crossing = math.exp(x[0] + share * (x[1] - x[0]))
    return crossing, float(phase[k - 1] + share * (phase[k] - phase[k - 1]))


def phase_margin(frequency, loop):
    return 180.0 + unity_crossing(frequency, loop)[1]


def rejection_db(frequency, transfer, at):
    """Supply rejection in dB at one frequency, -20 log10 |out/vdd|, on log-log interpolation."""
    frequency, transfer = _response(frequency, transfer)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the response, {frequency[0]:g} to {frequency[-1]:g} Hz")
    gain = np.interp(np.log(at), np.log(frequency), np.log(np.abs(transfer)))
    return float(-20 * gain / np.log(10))


def filter_time_constant(frequency, transfer):
    """Time constant of a low-pass response from its -3 dB point against its lowest frequency."""
    frequency, transfer = _response(frequency, transfer)
    magnitude = np.abs(transfer) / abs(transfer[0])
    below = np.flatnonzero(magnitude <= 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the response never falls 3 dB")
    k = below[0]
    if k == 0:
        raise ValueError("the response starts below its own -3 dB point")
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    share = (math.log(1 / math.sqrt(2)) - y[0]) / (y[1] - y[0])
    corner = math.exp(x[0] + share * (x[1] - x[0]))
    return 1 / (2 * math.pi * corner)


def load_fit(supplies, currents, frequency, nominal):
    """The ring's load at its nominal supply: current, conductance and switched capacitance.

    The conductance is the least-squares slope of current on supply. The switched
    capacitance is I / (V f) at the nominal supply, whose current must be among the runs.
    """
    supplies = np.asarray(supplies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if supplies.ndim != 1 or supplies.shape != currents.shape:
        raise ValueError("supplies and currents must be 1-D arrays of one length")
    if np.unique(supplies).size < 2:
        raise ValueError("at least two different supplies are needed for a conductance")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(currents))):
        raise ValueError("a supply or current is not finite")
    if np.any(supplies <= 0) or np.any(currents <= 0):
        raise ValueError("supplies and currents must be positive")
    frequency = measure._positive(frequency, "frequency")
    match = np.flatnonzero(np.isclose(supplies, nominal, rtol=0, atol=1e-6))
    if match.size != 1:
        raise ValueError(f"the nominal supply {nominal} V must be one of the runs")
    conductance = float(np.polyfit(supplies, currents, 1)[0])
    current = float(currents[match[0]])
    return {"current": current, "conductance": conductance,
            "capacitance": current / (nominal * frequency)}


def nearest_band(measured, target=TARGET_HZ):
    """The band whose frequency is nearest target, from measured {band: Hz} at one fine code.

    The ring's period grows about linearly with the band's load, so the band is interpolated
    on period between the two measured bands that bracket the target, or extrapolated from
    the nearest two, and held to 0 to 63.
    """
    if len(measured) < 2:
        raise ValueError("at least two measured bands are needed")
    bands = np.array(sorted(measured), dtype=float)
    periods = np.array([1 / measure._positive(measured[int(b)], f"band {int(b)}") for b in bands])
    if np.any(np.diff(periods) <= 0):
        raise ValueError("the ring's period does not grow with the band")
    goal = 1 / target
    k = int(np.clip(np.searchsorted(periods, goal), 1, bands.size - 1))
    slope = (bands[k] - bands[k - 1]) / (periods[k] - periods[k - 1])
    band = bands[k - 1] + slope * (goal - periods[k - 1])
    return int(np.clip(round(band), 0, 63))


def margins(figures, corner_name, load=""):
    """Margin of the phase margin to its aim and of each rejection to its aim at this corner.

    A positive margin meets the aim. The rejections without an aim at the corner get none.
    load names the operating point in the figures' names, "" for the fitted ring load and
    "_rated" for the rated load.
    """
    result = {f"phase_margin{load}_margin_deg": figures[f"phase_margin{load}_deg"] - PHASE_MARGIN_AIM}
    if not load and "reference_residual_mv" in figures:
        result["reference_residual_margin_mv"] = PRECHARGE_AIM_MV - figures["reference_residual_mv"]
    aims = REJECTION_AIMS.get(corner_name, {})
    names = {"dc": "dc", 2e6: "2mhz", 10e6: "10mhz", 40e6: "40mhz", 100e6: "100mhz"}
    for key, aim in aims.items():
        result[f"rejection{load}_margin_db_{names[key]}"] = figures[f"rejection{load}_db_{names[key]}"] - aim
    if aims:
        result[f"rejection{load}_margin_db_worst"] = worst_margin(
            [result[f"rejection{load}_margin_db_{names[key]}"] for key in aims])
    return result


def worst_margin(values):
    if not values:
        raise ValueError("no margins to compare")
    return float(min(values))


def rated_load(fit, rated=RATED_CURRENT):
    """The fitted ring load scaled by one factor so that it draws the rated current."""
    current = measure._positive(fit["current"], "ring current")
    rated = measure._positive(rated, "rated current")
    scale = rated / current
    return {name: fit[name] * scale for name in ("current", "conductance", "capacitance")}


def settling_time(time, value, start, tolerance=STARTUP_TOLERANCE, tail=STARTUP_TAIL):
    """Time from start until value last enters the band of tolerance around its final value.

    The final value is the last sample. The signal must stay in the band for at least tail
    before the end of the record, otherwise the final value is not trusted.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise ValueError("a settling needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside the record")
    final = value[-1]
    if final <= 0:
        raise ValueError(f"the final value {final:g} is not positive")
    band = tolerance * final
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # the entry lies between the last sample outside the band and the next one
    edge = final + math.copysign(band, value[k] - final)
    share = (edge - value[k]) / (value[k + 1] - value[k])
    entry = time[k] + share * (time[k + 1] - time[k])
    if time[-1] - entry < tail:
        raise ValueError(f"the signal enters its {tolerance:.0%} band only {time[-1] - entry:.3g} s "
                         "before the end of the record")
    return float(entry - start)


# RING LOAD

def ring_run(corner, band, supply, folder, expected_hz=PROBE_HZ):
    """Frequency and average current of the free-running ring at one supply."""
    tstop = TSTOP_MARGIN * (START_CYCLES + CYCLES + 1) / expected_hz
    text = corner_section(RING_DECK.read_text(), corner)
    text = set_params(text, {"band": band, "fine": FINE, "ring_supply": supply,
                             "start_cycles": START_CYCLES, "cycles": CYCLES, "tstop": tstop})
    output = run_deck(text, folder, "ring_load", "ring_load_end")
    values = read_values(output, "ring_load")
    for name in ("frequency", "current", "supply"):
        if name not in values:
            raise ValueError(f"the ring run in {folder} gave no {name}")
    if abs(values["supply"] - supply) > 1e-6:
        raise ValueError(f"the ring ran at {values['supply']} V, not {supply} V")
    return values["frequency"], values["current"]


def ring_load(corner, folder, log):
    folder = Path(folder)
    nominal = round(RING_SHARE * corner.vdd, 4)
    measured = {}
    for band in PROBE_BANDS:
        measured[band] = ring_run(corner, band, nominal, folder / f"probe_band{band}")[0]
        log(f"band {band} at {nominal} V: {measured[band] / 1e9:.3f} GHz")
        if band == 0 and measured[0] < TARGET_HZ:
            break
    if measured[0] < TARGET_HZ:
        band = 0
        log(f"band 0 runs at {measured[0] / 1e9:.3f} GHz, under {TARGET_HZ / 1e9:g} GHz")
    else:
        band = nearest_band(measured)
        refined = 0
        while band not in measured:
            if refined == REFINE_RUNS:
                raise ValueError(f"no band settled as the nearest to {TARGET_HZ / 1e9:g} GHz "
                                 f"after {REFINE_RUNS} runs")
            refined += 1
            guess = np.interp(band, sorted(measured), [measured[b] for b in sorted(measured)])
            measured[band] = ring_run(corner, band, nominal, folder / f"probe_band{band}",
                                      expected_hz=0.8 * guess)[0]
            log(f"band {band} at {nominal} V: {measured[band] / 1e9:.3f} GHz")
            band = nearest_band(measured)
    runs = {}
    for supply in (nominal - SUPPLY_STEP, nominal, nominal + SUPPLY_STEP):
        name = f"band{band}_{supply * 1000:.0f}mv"
        runs[supply] = ring_run(corner, band, round(supply, 4), folder / name,
                                expected_hz=0.8 * measured[band])
        log(f"band {band} at {supply:.4f} V: {runs[supply][0] / 1e9:.4f} GHz, "
            f"{runs[supply][1] * 1e3:.4f} mA")
    supplies = sorted(runs)
    fit = load_fit(supplies, [runs[v][1] for v in supplies], runs[nominal][0], nominal)
    return band, nominal, runs[nominal][0], fit


# REGULATOR

def regulator_ac(corner, fit, nominal, folder):
    text = corner_section(AC_DECK.read_text(), corner)
    text = set_params(text, {"ring_current": fit["current"], "ring_conductance": fit["conductance"],
                             "ring_capacitance": fit["capacitance"], "ring_voltage": nominal})
    output = run_deck(text, folder, "supply_ac", "supply_ac_end")
    values = read_values(output, "supply_op")
    table = measure.read_table(Path(folder) / "supply_ac.txt")
    needed = ("hertz", "loop_re", "loop_im", "held_re", "held_im", "free_re", "free_im",
              "filter_re", "filter_im")
    missing = [name for name in needed if name not in table]
    if missing:
        raise ValueError(f"supply_ac.txt lacks {', '.join(missing)}")
    response = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"]
                for name in ("loop", "held", "free", "filter")}
    return values, table["hertz"], response


def reference_precharge(corner, fit, folder):
    """Distance of the reference from the divider's tap after the bypass's precharge, in volts."""
    text = corner_section(REFERENCE_DECK.read_text(), corner)
    text = set_params(text, {"hold": PRECHARGE, "load_current": fit["current"]})
    output = spice.run(without_model_load(text), folder, "supply_reference", PRECHARGE)
    values = read_values(output, "supply_reference")
    if "residual" not in values:
        raise ValueError(f"the precharge run in {folder} gave no residual")
    return values["residual"]


def settled_in_precharge(startup, ramp=RAMP, hold=PRECHARGE):
    """1 if vdd_ring settles, counted from the end of the ramp, before ref_fast falls, else 0."""
    if not (math.isfinite(startup) and startup >= 0):
        raise ValueError(f"start-up time {startup!r} is not a time")
    return int(ramp + startup <= hold)


def regulator_startup(corner, load, nominal, folder):
    """Power-up of the regulator into the rated load as a resistor and capacitor.

    Returns the time from the end of the vdd ramp to vdd_ring within 1% of its final value.
    """
    text = corner_section(STARTUP_DECK.read_text(), corner)
    text = set_params(text, {"ramp": RAMP, "hold": PRECHARGE, "tstop": STARTUP_STOP,
                             "load_resistance": nominal / load["current"],
                             "load_capacitance": load["capacitance"]})
    output = spice.run(without_model_load(text), folder, "supply_startup", STARTUP_STOP)
    if "supply_startup_end" not in output:
        raise spice.SimulationError(f"the start-up run in {folder} did not reach its end")
    table = measure.read_table(Path(folder) / "supply_startup.txt")
    if "vdd_ring" not in table:
        raise ValueError("supply_startup.txt lacks vdd_ring")
    time = table[next(iter(table))]
    return settling_time(time, table["vdd_ring"], RAMP)


def regulator_figures(values, frequency, response):
    for name in ("supply", "out", "supply_current", "load_current"):
        if name not in values:
            raise ValueError(f"the operating point gave no {name}")
    crossing, _ = unity_crossing(frequency, response["loop"])
    dropout = values["supply"] - values["out"]
    own = values["supply_current"] - values["load_current"]
    figures = {"phase_margin_deg": phase_margin(frequency, response["loop"]),
               "unity_gain_mhz": crossing / 1e6,
               "loop_gain_db_dc": 20 * math.log10(abs(response["loop"][0])),
               "rejection_db_dc": rejection_db(frequency, response["held"], frequency[0])}
    for tone in TONES:
        figures[f"rejection_db_{tone / 1e6:g}mhz"] = rejection_db(frequency, response["free"], tone)
    figures.update({
        "reference_filter_us": filter_time_constant(frequency, response["filter"]) * 1e6,
        "vdd_ring_v": values["out"],
        "dropout_mv": dropout * 1e3,
        "quiescent_ua": own * 1e6,
        "power_mw": (own * values["supply"] + values["load_current"] * dropout) * 1e3})
    return figures


# BENCH
# Every figure comes from the netlists that signoff hands over, the schematics here. The ring's
# operating point is its latched state, so the .ac runs take the ring as its fitted load.

def supply_bench(corner, log):
    folder = Path(corner.folder)
    band, nominal, frequency, fit = ring_load(corner, folder / "ring", log)
    figures = {"ring_band": band,
               "ring_freq_ghz": frequency / 1e9,
               "ring_current_ma": fit["current"] * 1e3,
               "ring_conductance_ms": fit["conductance"] * 1e3,
               "ring_switched_pf": fit["capacitance"] * 1e12}
    values, hertz, response = regulator_ac(corner, fit, nominal, folder / "ac")
    figures.update(regulator_figures(values, hertz, response))
    figures["reference_residual_mv"] = reference_precharge(corner, fit, folder / "reference") * 1e3
    figures.update(margins(figures, corner.name))

    rated = rated_load(fit)
    values, hertz, response = regulator_ac(corner, rated, nominal, folder / "ac_rated")
    at_rating = regulator_figures(values, hertz, response)
    figures["rated_current_ma"] = rated["current"] * 1e3
    for name in ("phase_margin_deg", "unity_gain_mhz", "rejection_db_dc", "rejection_db_2mhz",
                 "rejection_db_10mhz", "rejection_db_40mhz", "rejection_db_100mhz",
                 "vdd_ring_v", "dropout_mv"):
        figures[rated_name(name)] = at_rating[name]
    figures.update(margins(figures, corner.name, "_rated"))

    startup = regulator_startup(corner, rated, nominal, folder / "startup")
    figures["startup_ns"] = startup * 1e9
    figures["startup_settled"] = settled_in_precharge(startup)
    return figures


def rated_name(name):
    """The figure's name at the rated load: phase_margin_deg becomes phase_margin_rated_deg."""
    if "_db_" in name:
        stem, unit = name.split("_db_")
        return f"{stem}_rated_db_{unit}"
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_rated_{unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.supply")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits")
    parser.add_argument("--folder", default="build/supply", help="run folder outside signoff")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.bench_corner(args.corner, args.folder)
        figures = supply_bench(corner, log)
    except (spice.SimulationError, ValueError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
