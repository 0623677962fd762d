import math
from types import SimpleNamespace

import numpy as np
import pytest

from pavett import pn_check, spice

PERIOD = 312.5e-12


def edge_train(c, cycles, seed, crossing_noise=0.0, period=PERIOD):
    """Edges whose timing error is a random walk of diffusion c plus white crossing noise."""
    generator = np.random.default_rng(seed)
    steps = math.sqrt(c * period) * generator.standard_normal(cycles)
    walk = np.concatenate(([0.0], np.cumsum(steps)))
    crossing = crossing_noise * generator.standard_normal(cycles + 1)
    return period * np.arange(cycles + 1) + walk + crossing


def flat_psd(value):
    return {node: value for node in pn_check.NODES}


# ACCUMULATED JITTER

def test_diffusion_of_a_random_walk():
    result = pn_check.diffusion(edge_train(1e-15, 4000, seed=5))
    assert result["c_s"] == pytest.approx(1e-15, rel=0.2)
    assert result["period_s"] == pytest.approx(PERIOD, rel=1e-4)
    assert result["c_error_s"] < 0.15e-15


def test_diffusion_tells_a_factor_of_two():
    low = pn_check.diffusion(edge_train(1e-15, 4000, seed=6))["c_s"]
    high = pn_check.diffusion(edge_train(2e-15, 4000, seed=6))["c_s"]
    assert high / low == pytest.approx(2.0, rel=0.05)
    assert 0.8e-15 < low < 1.25e-15 < 1.6e-15 < high < 2.5e-15


def test_crossing_noise_does_not_accumulate():
    # crossing noise three times the per-cycle walk adds to every lag alike
    clean = pn_check.diffusion(edge_train(1e-15, 4000, seed=7))["c_s"]
    noisy = pn_check.diffusion(edge_train(1e-15, 4000, seed=7, crossing_noise=1.7e-12))["c_s"]
    assert noisy == pytest.approx(1e-15, rel=0.3)
    assert clean == pytest.approx(1e-15, rel=0.2)


def test_still_edge_train_fails():
    edges = PERIOD * np.arange(500) + 1e-13 * (-1.0) ** np.arange(500)
    with pytest.raises(ValueError, match="does not grow"):
        pn_check.diffusion(edges)
    assert pn_check.diffusion(edges, growing=False)["c_s"] < 0


def test_missing_or_extra_edge_fails():
    edges = edge_train(1e-15, 500, seed=8)
    with pytest.raises(ValueError, match="missing or extra"):
        pn_check.diffusion(np.delete(edges, 250))
    with pytest.raises(ValueError, match="missing or extra"):
        pn_check.diffusion(np.sort(np.append(edges, edges[100] + PERIOD / 2)))


def test_garbled_edges_fail():
    edges = edge_train(1e-15, 500, seed=9)
    with pytest.raises(ValueError):
        pn_check.diffusion(edges[:50])
    with pytest.raises(ValueError):
        pn_check.diffusion(edges[::-1])
    broken = edges.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        pn_check.diffusion(broken)
    with pytest.raises(ValueError):
        pn_check.diffusion([])


# PHASE NOISE

def test_phase_noise_of_a_known_diffusion():
    # 3.2 GHz, c = 1e-17 s: L(1 MHz) = 10 log10(1.024e19 * 1e-17 / 1e12)
    assert pn_check.phase_noise_dbc(1e-17, 3.2e9, 1e6) == pytest.approx(-99.897, abs=0.001)
    assert pn_check.phase_noise_dbc(2e-17, 3.2e9, 1e6) == pytest.approx(-96.887, abs=0.001)
    assert pn_check.phase_noise_dbc(1e-17, 3.2e9, 1e7) == pytest.approx(-119.897, abs=0.001)


def test_phase_noise_needs_positive_inputs():
    for args in ((0.0, 3.2e9, 1e6), (1e-17, -3.2e9, 1e6), (1e-17, 3.2e9, float("nan"))):
        with pytest.raises(ValueError):
            pn_check.phase_noise_dbc(*args)


def test_compare_in_both_orders():
    assert pn_check.compare(-90.0, -92.0) == (pytest.approx(2.0), True)
    assert pn_check.compare(-92.0, -90.0) == (pytest.approx(-2.0), True)
    assert pn_check.compare(-86.0, -90.0) == (pytest.approx(4.0), False)
    assert pn_check.compare(-90.0, -86.0) == (pytest.approx(-4.0), False)


def test_confidence():
    assert pn_check.confidence_db(1.0, 0.1) == pytest.approx(10 * math.log10(1.196), abs=1e-6)
    with pytest.raises(ValueError):
        pn_check.confidence_db(1.0, 1.0)


def test_pooled_seeds():
    c, error = pn_check.pooled([{"c_s": 1.0, "c_error_s": 0.3}, {"c_s": 3.0, "c_error_s": 0.4}])
    assert c == pytest.approx(2.0)
    assert error == pytest.approx(0.25)
    with pytest.raises(ValueError):
        pn_check.pooled([])


# NOISE SOURCES

def test_samples_have_the_stated_psd():
    # the integral of the interpolated current over a window of length w has variance (S / 2) w
    psd, count, window = 2e-20, 200_000, 100
    samples = pn_check.noise_samples(flat_psd(psd), count, seed=3)
    assert samples.shape == (8, count)
    assert np.std(samples) == pytest.approx(math.sqrt(psd / (2 * pn_check.SAMPLE_S)), rel=0.01)
    blocks = samples[0].reshape(-1, window)
    integrals = pn_check.SAMPLE_S * (blocks.sum(axis=1) - blocks[:, 0] / 2)
    assert np.var(integrals) == pytest.approx(psd / 2 * window * pn_check.SAMPLE_S, rel=0.1)


def test_samples_are_seeded_and_independent():
    first = pn_check.noise_samples(flat_psd(1e-20), 5000, seed=4)
    again = pn_check.noise_samples(flat_psd(1e-20), 5000, seed=4)
    other = pn_check.noise_samples(flat_psd(1e-20), 5000, seed=5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    correlation = np.corrcoef(first)
    assert np.max(np.abs(correlation - np.eye(8))) < 0.06


def test_psd_per_node():
    psd = flat_psd(1e-20)
    psd["neg3"] = 4e-20
    samples = pn_check.noise_samples(psd, 20000, seed=6)
    assert np.std(samples[7]) / np.std(samples[0]) == pytest.approx(2.0, rel=0.05)
    assert pn_check.scaled(psd, 100)["neg3"] == pytest.approx(4e-18)


def test_bad_psd_fails():
    missing = flat_psd(1e-20)
    del missing["pos2"]
    with pytest.raises(ValueError):
        pn_check.noise_samples(missing, 10, seed=1)
    negative = flat_psd(1e-20)
    negative["pos2"] = -1e-20
    with pytest.raises(ValueError):
        pn_check.noise_samples(negative, 10, seed=1)


def test_sources_on_every_ring_node():
    lines = pn_check.source_lines(flat_psd(1e-20), 1e-10, seed=1)
    heads = [line for line in lines if line.startswith("Inoise_")]
    assert heads == [f"Inoise_{node} 0 xring.{node} PWL(" for node in pn_check.NODES]
    times = [float(token) for line in lines if line.startswith("+ ") and line != "+ )"
             for token in line[2:].split()[::2]]
    assert times[:3] == pytest.approx([0.0, pn_check.SAMPLE_S, 2 * pn_check.SAMPLE_S])


def test_thermal_psd_sums_groups_by_node_name():
    nodes = ("pos0", "neg1", "pos2", "neg3", "neg0", "pos1", "neg2", "pos3")
    means = np.array([[1e-23 * (n + 1), 2e-23] for n in range(8)])
    psd = pn_check.thermal_psd(SimpleNamespace(nodes=nodes, white_mean=means))
    assert psd["pos0"] == pytest.approx(3e-23)
    assert psd["neg1"] == pytest.approx(4e-23)
    assert psd["pos3"] == pytest.approx(10e-23)
    with pytest.raises(ValueError):
        pn_check.thermal_psd(SimpleNamespace(nodes=nodes[:7], white_mean=means[:7]))
    with pytest.raises(ValueError):
        pn_check.thermal_psd(SimpleNamespace(nodes=nodes, white_mean=means[:, 0]))


# RUN CHECKS

def test_garbled_waveform_fails(tmp_path, monkeypatch):
    corner = spice.Corner("ss_hot", 0.665, 125.0, tmp_path / "h", tmp_path / "n", tmp_path)
    monkeypatch.setattr(pn_check, "deck", lambda *args: "")

    def only_pos(deck_text, folder, name, tstop):
        (folder / "ring.txt").write_text("time v(xring.pos0)\n0 0\n1e-9 0.6\n")

    monkeypatch.setattr(spice, "run", only_pos)
    with pytest.raises(ValueError, match="neg0"):
        pn_check.simulate(corner, 3, 40, flat_psd(1e-20), 10, 1, PERIOD, tmp_path)

    def failed(deck_text, folder, name, tstop):
        (folder / "ring.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise spice.SimulationError("aborted")

    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(spice.SimulationError):
        pn_check.simulate(corner, 3, 40, flat_psd(1e-20), 10, 1, PERIOD, tmp_path)


def runs(quiet_variance, compared_c=(1e-15, 1.2e-15), top_c=1.1e-14):
    result = {"quiet": {"scale": 0, "c_s": 1e-19, "c_error_s": 1e-20, "period_s": PERIOD,
                        "variance_s2": [quiet_variance]}}
    for seed, c in zip((1, 2), compared_c):
        result[f"k100_seed{seed}"] = {"scale": 100, "c_s": c, "c_error_s": 0.1 * c,
                                      "period_s": PERIOD, "variance_s2": [4 * c * PERIOD]}
    result["k1000_seed3"] = {"scale": 1000, "c_s": top_c, "c_error_s": 0.1 * top_c,
                             "period_s": PERIOD, "variance_s2": [4 * top_c * PERIOD]}
    return result


def test_evaluate_compares_at_k_100():
    isf = pn_check.phase_noise_dbc(1.1e-15, 1 / PERIOD)
    figures = pn_check.evaluate(runs(1e-30), lambda scale: isf if scale == 100 else None)
    assert figures["transient_dbc"] == pytest.approx(isf, abs=1e-9)
    assert figures["difference_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["agrees"] == 1
    assert figures["ring_transient_dbc"] == pytest.approx(isf - 20.0)
    assert figures["scaling_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["scales_as_k"] == 1


def test_evaluate_flags_a_miss_and_bad_scaling():
    isf = pn_check.phase_noise_dbc(1.1e-15, 1 / PERIOD) - 5.0
    figures = pn_check.evaluate(runs(1e-30, top_c=2.2e-14), lambda scale: isf)
    assert figures["difference_db"] == pytest.approx(5.0, abs=1e-9)
    assert figures["agrees"] == 0
    assert figures["scaling_error_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["scales_as_k"] == 0


def test_noiseless_share_against_the_quieter_seed():
    # 0.5% of the larger seed's variance but 1.2% of the smaller one's, in either order
    quiet = 0.012 * 4e-15 * PERIOD
    for order in ((1e-15, 2.4e-15), (2.4e-15, 1e-15)):
        with pytest.raises(ValueError, match="noiseless"):
            pn_check.evaluate(runs(quiet, compared_c=order), lambda scale: -90.0)
    figures = pn_check.evaluate(runs(0.5 * quiet, compared_c=(2.4e-15, 1e-15)), lambda scale: -90.0)
    assert figures["quiet_share"] == pytest.approx(0.006)


def test_unknown_corner_fails(tmp_path, capsys):
    assert pn_check.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().err


def test_check_passes_the_scaled_psd_to_the_isf_method(tmp_path, monkeypatch):
    # constant ISF h on every node: c = 8 * (K S / 2) * h^2, so both routes meet exactly
    h, psd, period = 500.0, 1e-22, PERIOD
    nodes = ("pos0", "neg1", "pos2", "neg3", "neg0", "pos1", "neg2", "pos3")
    phase = np.arange(64) / 64
    isf = pn_check.jitter.Isf(phase=phase, by_node={n: np.full(64, h) for n in nodes},
                              period_s=period, delay={n: 0.0 for n in nodes},
                              kick_phase=phase, kick_isf=np.full(64, h))
    noise = SimpleNamespace(nodes=nodes, white_mean=np.full((8, 2), psd / 2))
    monkeypatch.setattr(pn_check.jitter, "operating_point",
                        lambda corner, folder, log: {"band": 3, "fine": 40, "f_hz": 1 / period})
    monkeypatch.setattr(pn_check.jitter, "measure_isf", lambda *args, **kwargs: isf)
    monkeypatch.setattr(pn_check.jitter, "measure_noise", lambda *args, **kwargs: noise)

    def fake_runs(corner, band, fine, thermal, period_s, folder, log, jobs):
        assert thermal == {node: pytest.approx(psd) for node in pn_check.NODES}
        c = 8 * pn_check.COMPARED * psd / 2 * h ** 2
        return runs(1e-30, compared_c=(c, c), top_c=10 * c)

    monkeypatch.setattr(pn_check, "transient_runs", fake_runs)
    corner = spice.Corner("ss_hot", 0.665, 125.0, tmp_path / "h", tmp_path / "n", tmp_path)
    figures = pn_check.check(corner, tmp_path, lambda text: None)
    assert figures["difference_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ring_isf_dbc"] == pytest.approx(
        pn_check.phase_noise_dbc(8 * psd / 2 * h ** 2, 1 / period), abs=1e-6)
    assert (tmp_path / "pn_check.json").is_file()
