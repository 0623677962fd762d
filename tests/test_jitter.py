import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from pavett import jitter, model

PERIOD = 312.5e-12
VDD = 0.665
ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


# SYNTHETIC RING

def known_isf(phase):
    """An ISF in s/C with unequal peaks and a DC part, like the ring's."""
    return 900.0 * np.sin(2 * np.pi * phase + 0.4) + 250.0 * np.cos(4 * np.pi * phase) + 60.0


def ring_table(kicks, charge, drift=0.0, step=0.5e-12):
    """Node waveforms of an ideal eight-phase ring that each kick advances by known_isf * charge.

    drift adds a slow change of the period (seconds of advance per second squared).
    Returns the table and the phase at which each kick came.
    """
    t = np.arange(0.0, kicks[-1] + 4 * PERIOD, step)
    advance = np.zeros_like(t)
    phases, total = [], 0.0
    for time in kicks:
        phase = ((time + total + drift * time ** 2) / PERIOD) % 1
        phases.append(phase)
        total += float(known_isf(phase)) * charge
        advance[t >= time] = total
    theta = (t + advance + drift * t ** 2) / PERIOD
    table = {"time": t}
    for index, node in enumerate(jitter.CORE):
        table[f"v(xring.{node})"] = VDD / 2 + 0.3 * np.sin(2 * np.pi * (theta - index / 8))
    return table, np.array(phases)


def kicks_of(count, stride=1):
    return jitter.kick_times(jitter.LEAD * PERIOD + 0.3 * PERIOD, PERIOD, count, stride)


@pytest.fixture(scope="module")
def synthetic():
    charge = 1e-15
    main_kicks = kicks_of(jitter.KICKS)
    second_kicks = kicks_of(jitter.KICKS // jitter.LINEARITY_STRIDE, jitter.LINEARITY_STRIDE)
    main, phases = ring_table(main_kicks, charge, drift=2e-5)
    second, _ = ring_table(second_kicks, 2 * charge, drift=2e-5)
    isf = jitter.isf_from_runs(main, second, PERIOD, charge, main_kicks, second_kicks)
    return isf, phases


# ISF

def test_isf_recovers_known_kicks(synthetic):
    isf, phases = synthetic
    assert np.allclose(isf.kick_phase, phases, atol=2e-3)
    expected = known_isf(isf.kick_phase)
    assert np.max(np.abs(isf.kick_isf - expected)) < 0.01 * np.max(np.abs(expected))
    assert isf.linearity_pct < 1.0
    assert isf.period_s == pytest.approx(PERIOD, rel=1e-3)


def test_isf_nodes_are_shifted_copies(synthetic):
    isf, _ = synthetic
    for index, node in enumerate(jitter.CORE):
        assert isf.delay[node] == pytest.approx(index / 8, abs=2e-3) or index == 0
    # neg0 lags pos0 by half a period, so its ISF is pos0's half a period later
    assert np.allclose(isf.at("neg0", 0.6), known_isf(0.1), rtol=0.02, atol=10)
    assert isf.by_node["pos0"].size == jitter.GRID


def test_isf_flags_a_nonlinear_kick():
    charge = 1e-15
    main_kicks = kicks_of(jitter.KICKS)
    second_kicks = kicks_of(jitter.KICKS // jitter.LINEARITY_STRIDE, jitter.LINEARITY_STRIDE)
    main, _ = ring_table(main_kicks, charge)
    # a response of 1.5 times the charge where 2 is expected reads 25% off
    second, _ = ring_table(second_kicks, 1.5 * charge)
    isf = jitter.isf_from_runs(main, second, PERIOD, charge, main_kicks, second_kicks)
    assert isf.linearity_pct == pytest.approx(25, abs=2)


def test_isf_fails_without_crossings_between_kicks():
    kicks = kicks_of(4)
    table, _ = ring_table(kicks, 1e-15)
    classes = jitter.crossing_classes(table)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(classes, kicks, PERIOD, 0.0, settle=2.4)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(classes, kicks[::-1], PERIOD, 0.0)
    del table["v(xring.neg2)"]
    with pytest.raises(jitter.JitterError):
        jitter.crossing_classes(table)


# OPERATING POINT

def fake_ring(period_of):
    def frequencies(corner, settings, folder, *arguments, **options):
        return [1 / period_of(band, fine) for band, fine in settings]
    return frequencies


@pytest.mark.parametrize("base, bend", [(280e-12, 0.0), (150e-12, 0.05e-12)])
def test_operating_point_finds_the_setting(monkeypatch, base, bend):
    # one band step worth about 18 fine units; the bend makes the first band estimate miss
    period_of = lambda band, fine: (base + 4.5e-12 * band + bend * band ** 2
                                    + 0.25e-12 * (fine - 32))
    monkeypatch.setattr(jitter.ring, "frequencies", fake_ring(period_of))
    point = jitter.operating_point(None, "unused", log=lambda text: None)
    assert 1 <= point["fine"] <= 62
    assert abs(period_of(point["band"], point["fine"]) - 1 / jitter.TARGET_HZ) < 0.15e-12
    assert point["f_hz"] == pytest.approx(jitter.TARGET_HZ, rel=1e-3)


def test_operating_point_refuses_a_ring_that_speeds_up(monkeypatch):
    monkeypatch.setattr(jitter.ring, "frequencies",
                        fake_ring(lambda band, fine: 400e-12 - 4e-12 * band))
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(None, "unused", log=lambda text: None)


# PHASE NOISE

def test_white_phase_noise_hand_formula():
    h0, psd, f0 = 500.0, 1e-22, 1 / PERIOD
    grid = np.zeros(32) + h0
    level = jitter.white_phase_noise_dbc([1e6], {"pos0": grid}, psd, PERIOD)
    assert level[0] == pytest.approx(10 * math.log10(f0 ** 2 * h0 ** 2 * psd / 2 / 1e12), abs=1e-6)
    # two nodes with unequal PSDs add
    both = jitter.white_phase_noise_dbc([1e6], {"pos0": grid, "neg0": grid},
                                        {"pos0": psd, "neg0": 3 * psd}, PERIOD)
    assert both[0] - level[0] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_white_phase_noise_against_a_simulated_walk():
    """A ring kicked by sampled white noise, its phase spectrum read with scipy's one-sided Welch."""
    f0 = 1e9
    samples, psd = 32, 1e-22
    x = np.arange(samples) / samples
    h = 400.0 * (1 + 0.8 * np.cos(2 * np.pi * x))
    dt = 1 / (f0 * samples)
    rng = np.random.default_rng(7)
    cycles = 200_000
    current = rng.normal(0.0, math.sqrt(psd / (2 * dt)), (cycles, samples))
    shift = (current * h).sum(axis=1) * dt
    frequency = 2 * np.pi * f0 * shift          # phase step of each cycle, white
    offsets, density = signal.welch(frequency, fs=f0, nperseg=4096)
    keep = (offsets > 1e6) & (offsets < 2e7)
    phase_psd = density[keep] / (2 * np.sin(np.pi * offsets[keep] / f0)) ** 2
    simulated = 10 * np.log10(phase_psd / 2)
    expected = jitter.white_phase_noise_dbc(offsets[keep], {"pos0": h}, psd, 1 / f0)
    assert np.mean(simulated - expected) == pytest.approx(0.0, abs=0.3)


def synthetic_noise(white, flicker_k, count=32):
    phase = np.arange(count) / count
    shape = (len(jitter.CORE), len(jitter.GROUPS), count)
    white_table = np.zeros(shape)
    white_table[0, 0] = white(phase)
    flicker = {("pos0", "xring.xstage0.nmn_pos"): flicker_k(phase)}
    flicker_table = np.zeros(shape)
    flicker_table[0, 0] = flicker_k(phase)
    return jitter.Noise(phase=phase, nodes=jitter.CORE, groups=jitter.GROUPS, white=white_table,
                        flicker=flicker_table, device_flicker=flicker)


def isf_of(values, count=256):
    grid = np.arange(count) / count
    return jitter.Isf(phase=grid, by_node={"pos0": values(grid)}, period_s=PERIOD,
                      delay={node: k / 8 for k, node in enumerate(jitter.CORE)},
                      kick_phase=grid, kick_isf=values(grid))


def test_cyclostationary_white_and_flicker():
    f0, h0, s0, k0 = 1 / PERIOD, 600.0, 2e-22, 1e-16
    half = lambda x: np.where(x < 0.5, 1.0, 0.0)
    isf = isf_of(lambda x: h0 * (0.25 + 0.75 * half(x)))
    noise = synthetic_noise(lambda x: s0 * half(x), lambda x: k0 * half(x))
    levels, total = jitter.ring_phase_noise(np.array([1e6, 1e7]), isf, noise)
    white = levels[("inverter_nmos", "white")]
    assert white[0] == pytest.approx(f0 ** 2 * h0 ** 2 * s0 / 2 / 2 / 1e12, rel=0.03)
    # flicker through the effective DC part, mean(h sqrt(K))^2 = (h0 sqrt(k0) / 2)^2
    flicker = levels[("inverter_nmos", "flicker")]
    assert flicker[0] == pytest.approx(f0 ** 2 * (h0 * math.sqrt(k0) / 2) ** 2 / 2 / 1e18, rel=0.03)
    assert flicker[0] / flicker[1] == pytest.approx(1000, rel=1e-9)
    assert total[0] == pytest.approx(10 * math.log10(white[0] + flicker[0]), abs=1e-9)


def test_flicker_vanishes_without_a_dc_part():
    isf = isf_of(lambda x: 800.0 * np.sin(2 * np.pi * x))
    noise = synthetic_noise(lambda x: 1e-22 + 0 * x, lambda x: 1e-16 + 0 * x)
    levels, _ = jitter.ring_phase_noise(np.array([1e6]), isf, noise)
    assert levels[("inverter_nmos", "flicker")][0] < 1e-6 * levels[("inverter_nmos", "white")][0]


def test_phase_noise_rejects_bad_input():
    grid = np.zeros(16) + 100.0
    with pytest.raises(jitter.JitterError):
        jitter.white_phase_noise_dbc([1e6], {"pos0": grid}, -1e-22, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.white_phase_noise_dbc([1e6], {"pos0": grid * np.nan}, 1e-22, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.white_phase_noise_dbc([0.0], {"pos0": grid}, 1e-22, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.white_phase_noise_dbc([1e6], {}, 1e-22, PERIOD)


# INTEGRAL AND LOOP

def test_jitter_of_flat_and_falling_spectra():
    f0 = 3.2e9
    offsets = np.geomspace(1e4, 1e9, 251)
    low, high = model.JITTER_BAND_HZ
    flat = model.rms_jitter_s(offsets, np.full(offsets.size, -120.0), f0)
    assert flat == pytest.approx(math.sqrt(2e-12 * (high - low)) / (2 * math.pi * f0), rel=1e-3)
    level = 1e3                                  # L(f) = level / f^2
    falling = model.rms_jitter_s(offsets, 10 * np.log10(level / offsets ** 2), f0)
    assert falling == pytest.approx(math.sqrt(2 * level * (1 / low - 1 / high))
                                    / (2 * math.pi * f0), rel=1e-3)


def test_reference_share_inside_the_injection_bandwidth():
    offsets = np.geomspace(1e4, 1e9, 251)
    ring = np.full(offsets.size, -300.0)
    bandwidth, total, ring_part, reference = jitter.locked_noise(offsets, ring, 0.36)
    floor = model.REFERENCE_FLOOR_DBC + 20 * math.log10(8)
    assert jitter.level_at(offsets, reference, 1e5) == pytest.approx(floor, abs=0.01)
    low, high = model.JITTER_BAND_HZ
    variance = 2 * 10 ** (floor / 10) * bandwidth * (math.atan(high / bandwidth)
                                                     - math.atan(low / bandwidth))
    expected = math.sqrt(variance) / (2 * math.pi * 3.2e9)
    assert model.rms_jitter_s(offsets, reference, 3.2e9) == pytest.approx(expected, rel=0.01)
    assert np.all(ring_part < -250)


# NOISE TABLES

def test_noise_through_the_holding_source(tmp_path):
    """Resistors on held nodes: the CCVS output must read 4kT/R of current into the node."""
    body = [".temp 27", "Rtop xring.pos0 mid 10k", "Rbottom mid 0 10k", "Rside xring.neg0 0 10k",
            "Vsupply vdd 0 0.7"]
    point = {f"xring.{node}": 0.1 * k for k, node in enumerate(jitter.CORE)}
    point["mid"] = 0.05
    deck = jitter.noise_deck(body, point, "Holding source conversion")
    tables = jitter.run_noise_deck(deck, tmp_path)
    kt4 = 4 * BOLTZMANN * 300.15
    white, flicker, _ = jitter.split_noise(tables["pos0"])
    # the inductor on mid is open at the noise frequency, so both resistors act in series
    assert white["rtop"] + white["rbottom"] == pytest.approx(kt4 / 20e3, rel=0.01)
    assert "rside" not in white or white["rside"] < 1e-3 * kt4 / 20e3
    side, _, _ = jitter.split_noise(tables["neg0"])
    assert side["rside"] == pytest.approx(kt4 / 10e3, rel=0.01)
    assert all(value == 0 for value in flicker.values())


def noise_table(devices):
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    table = {"frequency": frequency}
    total = np.zeros(4)
    for name, (white, k) in devices.items():
        flicker = k / frequency
        table[f"onoise_{name}"] = white + flicker
        table[f"onoise_{name}_1overf"] = flicker
        total = total + white + flicker
    table["onoise_spectrum"] = total
    return table


def test_split_noise_reads_white_and_flicker():
    table = noise_table({"n.xring.xstage0.nmn_pos": (3e-23, 2e-17), "rband3": (1e-25, 0.0)})
    white, flicker, spread = jitter.split_noise(table)
    assert white["xring.xstage0.nmn_pos"] == pytest.approx(3e-23, rel=1e-9)
    assert flicker["xring.xstage0.nmn_pos"] == pytest.approx(2e-17, rel=1e-9)
    assert white["rband3"] == pytest.approx(1e-25, rel=1e-9)
    assert spread < 1e-9


def test_split_noise_rejects_broken_tables():
    table = noise_table({"n.xring.xstage0.nmn_pos": (3e-23, 2e-17)})
    missing = dict(table)
    del missing["onoise_spectrum"]
    with pytest.raises(jitter.JitterError):
        jitter.split_noise(missing)
    short = dict(table)
    short["onoise_spectrum"] = table["onoise_spectrum"] * 1.5
    with pytest.raises(jitter.JitterError):
        jitter.split_noise(short)
    coarse = {name: values[:2] for name, values in table.items()}
    with pytest.raises(jitter.JitterError):
        jitter.split_noise(coarse)
    with pytest.raises(jitter.JitterError):
        jitter.split_noise({"frequency": table["frequency"],
                            "onoise_spectrum": table["onoise_spectrum"]})


def test_groups_of_device_names():
    assert jitter.group_of("xring.xstage2.nmn_neg") == "inverter_nmos"
    assert jitter.group_of("xring.xstage2.nmp_pos") == "inverter_pmos"
    assert jitter.group_of("xring.xstage0.nkn_pos") == "keeper_nmos"
    assert jitter.group_of("xring.xstage3.nkp_neg") == "keeper_pmos"
    assert jitter.group_of("xring.xb5_neg3.nsw") == "switches"
    assert jitter.group_of("xring.xf61.rbleed") == "switches"
    assert jitter.group_of("rfine12") == "switches"
    assert jitter.group_of("xring.xtap0.ntn") == "tap_buffers"
    assert jitter.group_of("xring.ninj") == "neighbours"
    assert jitter.group_of("xretime.nn_c3") == "neighbours"
    assert jitter.device_name("onoise_n.xring.xtap0.ntp") == "xring.xtap0.ntp"
    assert jitter.device_name("onoise_rband0") == "rband0"


def test_bias_points_start_at_the_rising_crossing():
    t = np.linspace(0, 2.5 * PERIOD, 2001)
    table = {"time": t, "vdd": np.full(t.size, VDD), "xring.xtap0.x#int": t}
    for index, node in enumerate(jitter.CORE):
        table[f"xring.{node}"] = VDD / 2 + 0.3 * np.sin(2 * np.pi * (t / PERIOD - 0.3 - index / 8))
    table["ph0"] = VDD / 2 + 0 * t
    points = jitter.bias_points(table, PERIOD, 8)
    assert len(points) == 8
    assert points[0]["xring.pos0"] == pytest.approx(VDD / 2, abs=1e-3)
    assert points[2]["xring.pos0"] == pytest.approx(VDD / 2 + 0.3, abs=1e-3)
    assert "vdd" not in points[0] and "xring.xtap0.x#int" not in points[0] and "ph0" in points[0]
    with pytest.raises(jitter.JitterError):
        jitter.bias_points({name: values[:400] for name, values in table.items()}, PERIOD, 8)


def test_read_wide_keeps_the_first_of_repeated_names(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text("time a time b\n0 1 0 2\n1 3 1 4\n")
    table = jitter.read_wide(path)
    assert list(table["a"]) == [1, 3] and list(table["b"]) == [2, 4]
    path.write_text("time a\n0 x\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_wide(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_wide(tmp_path / "missing.txt")


# PHASE-NOISE TABLE AND PLOT

def written_table(tmp_path):
    offsets = np.geomspace(1e4, 1e9, 21)
    levels = {("inverter_nmos", "white"): 1e3 / offsets ** 2,
              ("inverter_nmos", "flicker"): 1e8 / offsets ** 3}
    ring = 10 * np.log10(sum(levels.values()))
    locked = tuple(ring - 20 for _ in range(3))
    path = tmp_path / jitter.TABLE
    jitter.write_table(path, "schematic test run", offsets, levels, ring, locked)
    return path, offsets, ring


def test_table_round_trip(tmp_path):
    path, offsets, ring = written_table(tmp_path)
    run, columns = jitter.read_table(path)
    assert run == "schematic test run"
    assert np.allclose(columns["offset_hz"], offsets, rtol=1e-6)
    assert np.allclose(columns["ring_total_dbc"], ring, atol=1e-4)
    assert "ring_inverter_nmos_flicker_dbc" in columns


def test_table_rejects_garbled_files(tmp_path):
    path, _, _ = written_table(tmp_path)
    lines = path.read_text().splitlines()
    broken = tmp_path / "broken.csv"
    broken.write_text("\n".join(lines[:3] + [lines[3].replace(",", ",x", 1)] + lines[4:]))
    with pytest.raises(jitter.JitterError):
        jitter.read_table(broken)
    broken.write_text("\n".join(lines[1:]))
    with pytest.raises(jitter.JitterError):
        jitter.read_table(broken)
    with pytest.raises(jitter.JitterError):
        jitter.read_table(tmp_path / "missing.csv")


def test_plot_tool(tmp_path):
    path, _, _ = written_table(tmp_path)
    out = tmp_path / "plot.png"
    tool = ROOT / "tools/plot_phase_noise.py"
    done = subprocess.run([sys.executable, str(tool), str(path), str(out)], capture_output=True)
    assert done.returncode == 0 and out.stat().st_size > 1000
    done = subprocess.run([sys.executable, str(tool), str(tmp_path / "none.csv"), str(out)],
                          capture_output=True)
    assert done.returncode != 0


# BENCH ENTRY

def test_bench_fails_without_a_corner(tmp_path, monkeypatch, capsys):
    assert jitter.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert jitter.main(["--folder", str(tmp_path)]) == 1
    assert "jitter bench failed" in capsys.readouterr().err
