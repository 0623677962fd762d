import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from pavett import cosim, model, model_bench
from pavett.cosim import ACQUIRE, SEARCH, TRACK

from test_model import HALF, corner_data, lopsided_table, params

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# HOLD RANGE FIGURES
def test_hold_figures_known_answer():
    corner = params(injection=lopsided_table(positive=1.5))
    figures = model_bench.hold_figures(corner)
    slow, fast = model.hold_range(corner, 8)
    for n in model.RATIOS:
        assert figures[f"hold_range_pct_n{n}_slow"] == pytest.approx(slow * 100)
        assert figures[f"hold_range_pct_n{n}_fast"] == pytest.approx(fast * 100)
    assert figures["hold_range_pct"] == pytest.approx(fast * 100)
    assert 0.15 < figures["hold_range_pct"] < 0.17


@pytest.mark.parametrize("positive", [0.5, 1.5])
def test_hold_figures_take_the_smaller_direction(positive):
    corner = params(injection=lopsided_table(positive=positive))
    figures = model_bench.hold_figures(corner)
    smaller = "slow" if positive < 1 else "fast"
    assert figures["hold_range_pct"] == figures[f"hold_range_pct_n8_{smaller}"]


@pytest.mark.parametrize("weak", [6, 9])
def test_hold_figures_take_the_weakest_ratio(weak):
    tables = {str(n): lopsided_table(positive=0.5 if n == weak else 1.0,
                                     half=1 / (n * model.F_REF) / 2) for n in (6, 8, 9)}
    corner = params(injection=tables["8"], injection_by_n=tables)
    figures = model_bench.hold_figures(corner)
    assert figures["hold_range_pct"] == figures[f"hold_range_pct_n{weak}_slow"]


def test_hold_figures_refuse_a_one_sided_table():
    table = lopsided_table()
    table["correction_s"] = [abs(value) for value in table["correction_s"]]
    with pytest.raises(ValueError):
        model_bench.hold_figures(params(injection=table))


# CORNER FILE DRIFT
def committed(name="tt"):
    return model.CornerParams.load(CASES / f"corner_{name}.json")


def changed(name="tt", **edits):
    data = json.loads((CASES / f"corner_{name}.json").read_text())
    for key, edit in edits.items():
        edit(data[key]) if callable(edit) else data.__setitem__(key, edit)
    return model.CornerParams.from_json(data)


def scale_band(band, factor):
    def edit(values):
        values[band] *= factor
    return edit


def test_drift_of_a_rerun_is_zero():
    parts, delta = model_bench.corner_file_drift(committed(), committed())
    assert delta == 0
    assert all(value == 0 for value in parts.values())


def test_drift_known_answers():
    base = committed()
    cases = [
        ("band", dict(band_hz=scale_band(40, 1.002)), 0.002, 2.0),
        ("fine", dict(fine_per_unit=scale_band(10, 0.99)), 0.01, 0.5),
        ("offset", dict(detector_offset_s=base.detector_offset_s - 2 * PS), 2 * PS, 4.0),
        ("hold", dict(count_hold_s=base.count_hold_s + 5e-9), 5e-9, 2.0),
        ("restart", dict(restart_cycles={"6": 2, "7": 1, "8": 1, "9": 1}), 1, 2.0),
    ]
    for part, edits, value, delta in cases:
        parts, found = model_bench.corner_file_drift(changed(**edits), base)
        assert parts[part] == pytest.approx(value, rel=1e-6), part
        assert found == pytest.approx(delta, rel=1e-6), part
        assert all(parts[other] == 0 for other in parts if other != part), part


def test_drift_of_beta_at_each_measured_ratio():
    base = committed()

    def beta(n, shift):
        def edit(tables):
            tables[str(n)]["beta"] += shift
        return edit
    for n in (6, 8, 9):
        parts, delta = model_bench.corner_file_drift(changed(injection_by_n=beta(n, -0.03)), base)
        assert parts["beta"] == pytest.approx(0.03)
        assert delta == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(1.003, 0.9995), (0.9995, 1.003)])
def test_drift_takes_the_worst_band_in_both_orders(first, second):
    def edit(values):
        values[5] *= first
        values[50] *= second
    parts, delta = model_bench.corner_file_drift(changed(band_hz=edit), committed())
    assert parts["band"] == pytest.approx(0.003, rel=1e-6)
    assert delta == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_drift_takes_the_worst_part_in_both_orders(order):
    base = committed()
    offsets = [0.3 * PS, 1.5 * PS]
    holds = [6e-9, 1e-9]
    edits = dict(detector_offset_s=base.detector_offset_s + offsets[order],
                 count_hold_s=base.count_hold_s + holds[order])
    _, delta = model_bench.corner_file_drift(changed(**edits), base)
    assert delta == pytest.approx(max(offsets[order] / 0.5e-12, holds[order] / 2.5e-9), rel=1e-6)
    assert delta == pytest.approx([2.4, 3.0][order], rel=1e-6)


@pytest.mark.parametrize("shifts", [(0.2, 1.0), (1.0, 0.2)])
def test_drift_of_the_detector_offset_at_each_ratio(shifts):
    base = changed(detector_offset_by_n={"6": -1 * PS, "7": -2 * PS, "8": -3 * PS, "9": -4 * PS})
    moved = changed(detector_offset_by_n={"6": (-1 + shifts[0]) * PS, "7": (-2 + shifts[1]) * PS,
                                          "8": -3 * PS, "9": -4 * PS})
    parts, delta = model_bench.corner_file_drift(moved, base)
    assert parts["offset"] == pytest.approx(1 * PS, abs=1e-16)
    assert delta == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError, match="no detector offset at N = \\[7, 8, 9\\]"):
        model_bench.corner_file_drift(moved, changed(detector_offset_by_n={"6": 0.0}))


def test_drift_refuses_a_committed_file_without_a_ratio():
    def drop(tables):
        del tables["9"]
    with pytest.raises(ValueError, match="N = \\[9\\]"):
        model_bench.corner_file_drift(committed(), changed(injection_by_n=drop))
    with pytest.raises(ValueError, match="restart"):
        model_bench.corner_file_drift(committed(), changed(restart_cycles={"6": 1}))


def test_corner_file_figures_of_the_committed_files():
    for name in ("tt", "ss_hot", "ff_cold"):
        figures = model_bench.corner_file_figures(committed(name), name, lambda text: None)
        assert figures["corner_file_delta"] == 0
        assert set(figures) == {"corner_file_delta", "corner_file_band_pct", "corner_file_fine_pct",
                                "corner_file_beta", "corner_file_offset_ps", "corner_file_hold_ns",
                                "corner_file_restart_cycles"}
    offset = changed(detector_offset_s=committed().detector_offset_s + 1 * PS)
    figures = model_bench.corner_file_figures(offset, "tt", lambda text: None)
    assert figures["corner_file_offset_ps"] == pytest.approx(1.0)
    assert figures["corner_file_delta"] == pytest.approx(2.0)


def test_corner_file_figures_fail_without_a_readable_file(tmp_path):
    lines = []
    assert model_bench.corner_file_figures(committed(), "nokit", lines.append) == {}
    assert "cannot read" in lines[-1]
    (tmp_path / "corner_tt.json").write_text('{"corner": "tt", "band_hz": [1, 2')
    assert model_bench.corner_file_figures(committed(), "tt", lines.append, tmp_path) == {}
    assert "not valid JSON" in lines[-1]
    shutil.copy(CASES / "corner_ss_hot.json", tmp_path / "corner_tt.json")
    assert model_bench.corner_file_figures(committed(), "tt", lines.append, tmp_path) == {}
    assert "corner ss_hot" in lines[-1]


# ACQUIRE SETTLING
def test_settle_cycle_known_answers():
    assert cosim.settle_cycle([0] * 30 + [1, 0] * 10) == 30
    assert cosim.settle_cycle([1] * 30 + [0, 1] * 10) == 30
    # a run of four is settled, a run of five is not
    assert cosim.settle_cycle([0] * 20 + [1] * 4 + [0, 1] * 8) == 20
    assert cosim.settle_cycle([0] * 20 + [1] * 5 + [0, 1] * 8) == 25
    # a settled stretch that falls back into a pull-in run starts again after it
    assert cosim.settle_cycle([1, 0] * 10 + [1] * 30 + [0, 1] * 10) == 50
    # ending in a long run, or with too few changes, is not settled
    assert cosim.settle_cycle([1, 0] * 10 + [1] * 30) is None
    assert cosim.settle_cycle([0] * 30 + [1, 0] * 4) is None
    assert cosim.settle_cycle([0] * 30 + [1, 0] * 4 + [1]) == 30


def test_settle_cycle_refuses_garbled_decisions():
    with pytest.raises(ValueError):
        cosim.settle_cycle([0, 1, 2])
    with pytest.raises(ValueError):
        cosim.settle_cycle([0, None, 1])


def test_acquire_settling_of_each_span():
    spans = [SEARCH] * 10 + [ACQUIRE] * 40 + [SEARCH] * 10 + [ACQUIRE] * 40 + [TRACK] * 10
    decisions = ([0] * 10 + [0] * 12 + [1, 0] * 14 + [1] * 10 + [0] * 20 + [1, 0] * 10
                 + [1] * 10)
    assert cosim.acquire_settling(spans, decisions) == [12, 20]
    assert cosim.acquire_settling(spans, decisions, start=55) == [20]
    assert cosim.acquire_settling(spans, decisions, start=110) == []
    unsettled = decisions[:60] + [1] * 40 + decisions[100:]
    assert cosim.acquire_settling(spans, unsettled) == [12, None]
    with pytest.raises(ValueError):
        cosim.acquire_settling(spans, decisions[:-1])
    with pytest.raises(ValueError):
        cosim.acquire_settling(spans, decisions, start=200)


# CASES
def test_case_plan_names():
    assert cosim._case_plan("cold_start_n6")[:2] == (6, 1)
    assert cosim._case_plan("cold_start_worst_n9_s3")[:2] == (9, 3)
    assert cosim._case_plan("relock_n9")[:2] == (8, 1)
    assert cosim._case_plan("relock_worst_n6_s2")[:2] == (7, 2)
    for name in ("cold_start_n5", "relock_worst_n6_s0", "cold_start_best_n6", "relock_n6_s",
                 "cold_start_worst_n6_s1x"):
        with pytest.raises(cosim.CosimError):
            cosim._case_plan(name)


def test_bench_case_list():
    assert len(model_bench.COLD_START) == len(model_bench.RELOCK) == 16
    for n in model.RATIOS:
        for seed in (1, 2, 3):
            assert f"cold_start_worst_n{n}_s{seed}" in model_bench.COLD_START
            assert f"relock_worst_n{n}_s{seed}" in model_bench.RELOCK
    for name in model_bench.COLD_START + model_bench.RELOCK:
        cosim._case_plan(name)


def results(settles, failures=None):
    failures = failures or [0] * len(settles)
    return {f"case{index}": dict(acquire_cycles=settle, checks_failed=failed, lock_cycles=500)
            for index, (settle, failed) in enumerate(zip(settles, failures))}


@pytest.mark.parametrize("settles", [[60, 121], [121, 60]])
def test_worst_settle_both_orders(settles):
    cases = results(settles)
    found = model_bench.worst_settle(cases, list(cases), 180)
    assert max(found.values()) == 121
    assert list(found.values()) == settles


def test_worst_settle_counts_an_unsettled_case_past_its_slot():
    cases = results([60, None])
    assert model_bench.worst_settle(cases, list(cases), 180)["case1"] == 181


def test_worst_settle_refuses_bad_results():
    cases = results([60])
    with pytest.raises(ValueError, match="no result"):
        model_bench.worst_settle(cases, ["case0", "case9"], 180)
    with pytest.raises(ValueError, match="stopped"):
        model_bench.worst_settle({"case0": dict(error="boom")}, ["case0"], 180)
    with pytest.raises(ValueError, match="no acquire"):
        model_bench.worst_settle({"case0": dict(lock_cycles=1)}, ["case0"], 180)
    with pytest.raises(ValueError, match="settled after"):
        model_bench.worst_settle({"case0": dict(acquire_cycles="x")}, ["case0"], 180)
    with pytest.raises(ValueError, match="no cases"):
        model_bench.worst_settle({}, [], 180)


def test_case_failures():
    cases = results([60, 70, 80], [0, 2, 1])
    assert model_bench.case_failures(cases, list(cases)) == 3
    assert model_bench.case_failures(cases, ["case0", "missing"]) == 1
    cases["case0"]["checks_failed"] = "none"
    assert model_bench.case_failures(cases, ["case0"]) == 1
    cases["case0"]["checks_failed"] = True
    assert model_bench.case_failures(cases, ["case0"]) == 1


def test_case_figures_over_every_case(monkeypatch):
    names = model_bench.COLD_START + model_bench.RELOCK
    cases = {name: dict(lock_cycles=571, acquire_cycles=50, checks_failed=0) for name in names}
    cases["relock_worst_n7_s2"].update(lock_cycles=700, acquire_cycles=150, checks_failed=2)
    cases["cold_start_worst_n9_s3"].update(lock_cycles=640)
    figures = model_bench.case_figures(cases, lambda text: None)
    assert figures["coldstart_us"] == pytest.approx(1.6)
    assert figures["relock_us"] == pytest.approx(1.75)
    assert figures["acquire_cycles"] == 150
    assert figures["acquire_cycles_relock_worst_n7_s2"] == 150
    assert figures["acquire_slot_cycles"] == 180
    assert figures["case_failures"] == 2
    assert figures["case_count"] == 32


def test_worst_residue_case_in_the_closed_loop(tmp_path):
    names = ["cold_start_worst_n6_s2", "relock_worst_n9_s1"]
    found = cosim.run_cases(CASES / "corner_ff_cold.json", names, tmp_path)
    corner = committed("ff_cold")
    for name, n in zip(names, (6, 9)):
        entry = found[name]
        scale, units = cosim.worst_residue_scale(corner.band_hz, corner.fine_per_unit, n)
        assert entry["scale"] == pytest.approx(scale)
        assert entry["residue_units"] == pytest.approx(units)
        assert entry["acquire_spans"] == 1
        assert 30 < entry["acquire_cycles"] <= 180
        assert entry["checks_failed"] == 0, entry["failed"]


def test_spectrum_figures_of_a_known_record(monkeypatch):
    # a 2 ps tone at 25 MHz on the errors after each pulse, the ring exactly on frequency
    cycles = model_bench.SPECTRUM_CYCLES
    k = np.arange(cycles)
    record = {"error_s": (2 * PS * np.sin(2 * np.pi * 25e6 * k / 4e8)).tolist(),
              "period_s": [model.T_REF / 8] * cycles, "fine": [40] * cycles}
    monkeypatch.setattr(model_bench.cosim, "record_locked", lambda *args, **kwargs: record)
    figures = model_bench.spectrum_figures("corner.json", 8, "folder", lambda text: None)
    assert figures["spur_worst_offset_mhz_n8"] == pytest.approx(25, abs=0.1)
    # 2 ps at 3.2 GHz is 0.0402 rad peak, -33.9 dBc
    assert figures["spur_worst_dbc_n8"] == pytest.approx(-33.93, abs=0.1)
    assert figures["dj_pp_ps_n8"] == pytest.approx(4.0, abs=0.01)
    record["error_s"][100] = float("nan")
    with pytest.raises(ValueError):
        model_bench.spectrum_figures("corner.json", 8, "folder", lambda text: None)
