import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import jitter, measure, ring, spice

# CHECK SETTINGS
# Every figure here is an estimate from the schematic. ngspice devices are silent in a
# transient, so the noise is injected as currents sized from .noise.
OFFSET_HZ = 1e6
NODES = tuple(f"{side}{stage}" for side in ("pos", "neg") for stage in range(4))
# The thermal PSD is raised by K so that the ring's jitter stands far above the solver's. The
# comparison is made at K = 100, and K = 1000 shows that c scales as K.
SCALES = (100, 1000)
COMPARED = 100
SEEDS = {100: (1, 2), 1000: (3,)}
QUIET_SEED = 0
# Samples every 5 ps are linearly interpolated, which keeps the PSD flat within 0.2 dB up to
# the fifth ring harmonic (16 GHz) and the transient step of 2 ps below the sample interval.
SAMPLE_S = 5e-12
STEPS = (2e-12, 1e-12)      # a 'timestep too small' abort is rerun at the next step
SETTLE_S = 10e-9            # start-up and bias settling, left out of the edge train
CYCLES = 500                # measured ring cycles of each noisy run
QUIET_CYCLES = 200
MAX_LAG = 4                 # accumulated jitter fitted over 1 to 4 cycles
BLOCKS = 8                  # batches of the edge train for the confidence of c
AGREEMENT_DB = 3.0
SCALING_DB = 1.5            # allowed departure from a 10 dB step per decade of K
QUIET_SHARE = 0.01          # noiseless accumulated variance at MAX_LAG, share of the noisy run's
PERIOD_SPREAD = 0.2         # a period this far from the mean means a missing or extra edge
Z95 = 1.96


# NOISE SOURCES

def check_psd(psd_by_node):
    if set(psd_by_node) != set(NODES):
        raise ValueError(f"noise PSD needed for exactly the nodes {', '.join(NODES)}, "
                         f"got {', '.join(sorted(psd_by_node))}")
    for node, value in psd_by_node.items():
        value = float(value)
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"noise PSD of {node} must be finite and not negative, got {value}")
    return {node: float(psd_by_node[node]) for node in NODES}


def sample_sigma(psd, sample_s=SAMPLE_S):
    """Sample deviation whose linear interpolation has the one-sided PSD psd at low frequency."""
    return math.sqrt(psd / (2 * sample_s))


def noise_samples(psd_by_node, count, seed, sample_s=SAMPLE_S):
    """Independent Gaussian samples for each node, rows in the order of NODES."""
    psd_by_node = check_psd(psd_by_node)
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal((len(NODES), count))
    sigmas = np.array([sample_sigma(psd_by_node[node], sample_s) for node in NODES])
    return draws * sigmas[:, None]


def source_lines(psd_by_node, tstop, seed, sample_s=SAMPLE_S):
    count = int(math.ceil(tstop / sample_s)) + 2
    samples = noise_samples(psd_by_node, count, seed, sample_s)
    times = np.arange(count) * sample_s
    lines = ["* NOISE CURRENTS"]
    for node, values in zip(NODES, samples):
        pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
        lines.append(f"Inoise_{node} 0 xring.{node} PWL(")
        lines += ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, count, 6)]
        lines.append("+ )")
    return lines


# TRANSIENT

def deck(corner, band, fine, psd_by_node, tstop, seed, step):
    lines = ring.deck_lines(corner, band, fine)
    lines[0] = f"Pavett ring with white noise currents at band {band} fine {fine}, seed {seed}"
    lines += source_lines(psd_by_node, tstop, seed)
    lines += [".control", f"tran {step:g} {tstop:g}", "set wr_singlescale", "set wr_vecnames",
              "wrdata ring.txt v(xring.pos0) v(xring.neg0)", spice.end_marker().strip(),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_length(period_s, cycles):
    # 5% over the nominal period covers the slowing that the noise can bring
    return SETTLE_S + (cycles + 2) * period_s * 1.05


def simulate(corner, band, fine, psd_by_node, cycles, seed, period_s, folder):
    """Rising crossings of pos0 - neg0 after the settling time, for at least cycles periods."""
    tstop = run_length(period_s, cycles)
    folder = Path(folder)
    for step in STEPS:
        try:
            text = deck(corner, band, fine, psd_by_node, tstop, seed, step)
            spice.run(text, folder, "ring", tstop)
        except spice.SimulationError:
            log = folder / "ring.log"
            if step == STEPS[-1] or "timestep too small" not in log.read_text(errors="replace"):
                raise
            log.rename(log.with_name(f"ring_abort_{step * 1e12:g}ps.log"))
            continue
        break
    table = measure.read_table(folder / "ring.txt")
    for name in ("v(xring.pos0)", "v(xring.neg0)"):
        if name not in table:
            raise ValueError(f"no vector {name} in {folder / 'ring.txt'}")
    edges = measure.crossings(table["time"], table["v(xring.pos0)"] - table["v(xring.neg0)"],
                              0.0, "rise")
    edges = edges[edges >= SETTLE_S]
    if edges.size < cycles + 1:
        raise ValueError(f"{folder}: {edges.size} ring edges after {SETTLE_S * 1e9:g} ns, "
                         f"{cycles + 1} needed")
    return edges[:cycles + 1]


# ACCUMULATED JITTER

def timing_deviation(edges, max_lag=MAX_LAG, blocks=BLOCKS):
    """Edge times less the straight line through the first and last edge, and the mean period."""
    edges = measure._edges(edges, "edges")
    needed = max_lag * blocks * 4
    if edges.size < needed:
        raise ValueError(f"{edges.size} edges, at least {needed} are needed")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    periods = np.diff(edges)
    worst = float(np.max(np.abs(periods - period)))
    if worst > PERIOD_SPREAD * period:
        raise ValueError(f"a period departs {worst / period:.0%} from the mean: an edge is "
                         f"missing or extra")
    return edges - edges[0] - period * np.arange(edges.size), period


def lag_variances(deviation, max_lag, starts=None):
    """Mean square of the k-cycle accumulated jitter for k = 1 to max_lag.

    starts selects the first edges of the intervals, all of them when None.
    """
    variances = []
    for lag in range(1, max_lag + 1):
        jumps = deviation[lag:] - deviation[:-lag]
        if starts is not None:
            jumps = jumps[starts[starts < jumps.size]]
        variances.append(float(np.mean(jumps ** 2)))
    return np.array(variances)


def slope_per_cycle(variances):
    lags = np.arange(1, variances.size + 1, dtype=float)
    slope, _ = np.polyfit(lags, variances, 1)
    return float(slope)


def diffusion(edges, max_lag=MAX_LAG, blocks=BLOCKS, growing=True):
    """Diffusion constant c of the edge train (variance c * k * T after k cycles).

    The variances over 1 to max_lag cycles are fitted by a straight line, whose intercept
    takes the jitter that does not accumulate. The standard error comes from the same fit
    on batches of consecutive starting edges. With growing, a c that is not positive fails.
    """
    deviation, period = timing_deviation(edges, max_lag, blocks)
    variances = lag_variances(deviation, max_lag)
    c = slope_per_cycle(variances) / period
    indices = np.arange(deviation.size - max_lag)
    batches = [slope_per_cycle(lag_variances(deviation, max_lag, part)) / period
               for part in np.array_split(indices, blocks)]
    error = float(np.std(batches, ddof=1) / math.sqrt(blocks))
    if growing and not c > 0:
        raise ValueError(f"accumulated jitter does not grow with the cycle count (c = {c:.3g} s)")
    return {"c_s": c, "c_error_s": error, "period_s": period, "cycles": int(edges.size - 1),
            "variance_s2": variances.tolist()}


def phase_noise_dbc(c, f0, offset_hz=OFFSET_HZ):
    """Single-sideband L(f) of a 1/f^2 phase noise with diffusion constant c, in dBc/Hz."""
    for name, value in (("c", c), ("f0", f0), ("offset", offset_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value}")
    return 10 * math.log10(f0 ** 2 * c / offset_hz ** 2)


def pooled(results):
    """Mean c of several seeds and its standard error."""
    if not results:
        raise ValueError("no run to pool")
    c = float(np.mean([r["c_s"] for r in results]))
    error = math.sqrt(sum(r["c_error_s"] ** 2 for r in results)) / len(results)
    return c, error


def confidence_db(c, error, z=Z95):
    """Half-width of the confidence interval of 10 log10(c), in dB."""
    if not error < c:
        raise ValueError(f"standard error {error:.3g} s is not below c = {c:.3g} s")
    return 10 * math.log10((c + z * error) / c)


def compare(transient_dbc, isf_dbc, limit_db=AGREEMENT_DB):
    difference = transient_dbc - isf_dbc
    return difference, abs(difference) <= limit_db


# ISF ESTIMATE

def thermal_psd(noise):
    """Cycle average of the white current PSD into each ring node, summed over its device groups."""
    means = np.asarray(noise.white_mean, dtype=float)
    nodes = tuple(noise.nodes)
    if means.ndim != 2 or means.shape[0] != len(nodes):
        raise ValueError(f"white noise table of shape {means.shape} for {len(nodes)} nodes")
    return check_psd({node: float(means[n].sum()) for n, node in enumerate(nodes)})


def scaled(psd_by_node, factor):
    return {node: value * factor for node, value in check_psd(psd_by_node).items()}


# CHECK

def transient_runs(corner, band, fine, thermal, period_s, folder, log, jobs):
    # the noiseless run keeps its sources at zero, so it steps on the same breakpoints
    plans = [("quiet", 0, QUIET_SEED, QUIET_CYCLES)]
    plans += [(f"k{scale}_seed{seed}", scale, seed, CYCLES)
              for scale in SCALES for seed in SEEDS[scale]]

    def run(plan):
        name, scale, seed, cycles = plan
        edges = simulate(corner, band, fine, scaled(thermal, scale), cycles, seed, period_s,
                         Path(folder) / name)
        result = diffusion(edges, growing=scale > 0)
        log(f"{name}: c = {result['c_s']:.4g} s +/- {result['c_error_s']:.2g} s over "
            f"{result['cycles']} cycles, mean period {result['period_s'] * 1e12:.3f} ps")
        return result

    results = spice.map_jobs(run, plans, jobs)
    return {plan[0]: dict(result, scale=plan[1], seed=plan[2])
            for plan, result in zip(plans, results)}


def evaluate(runs, isf_dbc_at, offset_hz=OFFSET_HZ):
    """Figures of the check from the transient runs and the ISF estimate at each scale.

    isf_dbc_at(scale) gives the ISF method's L(offset) for the thermal PSD times scale.
    """
    by_scale = {scale: [r for r in runs.values() if r["scale"] == scale] for scale in SCALES}
    compared = by_scale[COMPARED]
    quiet_share = runs["quiet"]["variance_s2"][-1] / min(r["variance_s2"][-1] for r in compared)
    if quiet_share > QUIET_SHARE:
        raise ValueError(f"the noiseless run accumulates {quiet_share:.2%} of the jitter of the "
                         f"K = {COMPARED} runs over {MAX_LAG} cycles, more than {QUIET_SHARE:.0%}")
    c, error = pooled(compared)
    f0 = 1 / float(np.mean([r["period_s"] for r in compared]))
    transient = phase_noise_dbc(c, f0, offset_hz)
    isf = isf_dbc_at(COMPARED)
    difference, agrees = compare(transient, isf)
    low, high = min(SCALES), max(SCALES)
    scaling = (10 * math.log10(pooled(by_scale[high])[0] / pooled(by_scale[low])[0])
               - 10 * math.log10(high / low))
    return {
        "offset_hz": offset_hz,
        "f0_hz": f0,
        "scale": COMPARED,
        "transient_dbc": transient,
        "transient_ci95_db": confidence_db(c, error),
        "isf_dbc": isf,
        "difference_db": difference,
        "agrees": int(agrees),
        "ring_transient_dbc": transient - 10 * math.log10(COMPARED),
        "ring_isf_dbc": isf - 10 * math.log10(COMPARED),
        "scaling_error_db": scaling,
        "scales_as_k": int(abs(scaling) <= SCALING_DB),
        "quiet_share": quiet_share,
    }


def check(corner, folder, log, jobs=1):
    folder = Path(folder)
    point = jitter.operating_point(corner, folder / "point", log)
    band, fine = point["band"], point["fine"]
    period_s = 1 / point["f_hz"]
    isf = jitter.measure_isf(corner, band, fine, folder / "isf", log, period_s=period_s, jobs=jobs)
    noise = jitter.measure_noise(corner, band, fine, folder / "noise", log, period_s=period_s,
                                 jobs=jobs)
    thermal = thermal_psd(noise)
    log(f"thermal white PSD a node (cycle mean): "
        + ", ".join(f"{node} {value:.3g}" for node, value in thermal.items()) + " A^2/Hz")

    runs = transient_runs(corner, band, fine, thermal, isf.period_s, folder, log, jobs)

    def isf_dbc_at(scale):
        return float(jitter.white_phase_noise_dbc(OFFSET_HZ, isf, scaled(thermal, scale),
                                                  isf.period_s))

    figures = evaluate(runs, isf_dbc_at)
    figures["band"], figures["fine"] = band, fine
    record = {"corner": corner.name, "source": "schematic", "band": band, "fine": fine,
              "period_s": isf.period_s, "thermal_psd": thermal, "sample_s": SAMPLE_S,
              "steps_s": list(STEPS), "figures": figures, "runs": runs}
    (folder / "pn_check.json").write_text(json.dumps(record, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pavett.pn_check")
    parser.add_argument("--corner", default="ss_hot", help="corner of the limits")
    parser.add_argument("--folder", default="build/pn_check", help="run folder")
    parser.add_argument("--jobs", type=int, default=1, help="transients at a time")
    args = parser.parse_args(argv)

    def log(text):
        print(f"# {text}", flush=True)

    try:
        corner = spice.corner_standalone(args.corner, Path(args.folder) / args.corner)
        figures = check(corner, corner.folder, log, args.jobs)
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"phase-noise check failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    if not figures["agrees"]:
        log(f"the transient and the ISF estimate differ by more than {AGREEMENT_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
