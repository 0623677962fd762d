import re

import numpy as np
import pytest

from pavett import detector, mismatch, spice

PS = 1e-12
VDD = 0.7
CELLS = "".join((spice.ROOT / "circuits" / f"{block}.sp").read_text() + "\n"
                for block in spice.BLOCKS)


def ramp(t, start, edge, rising=True):
    """A 0 to VDD step whose 50% point is at start."""
    level = np.clip((t - start) / edge + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def path_table(crossing, centre, divided, replica, width=36 * PS, ref_clk=1000 * PS):
    t = np.arange(0.0, 1400 * PS, 0.25 * PS)
    pulse = ramp(t, centre - width / 2, 8 * PS) * ramp(t, centre + width / 2, 8 * PS, False) / VDD
    # pos0 - neg0 crosses zero rising at crossing
    pos0 = 0.35 + 0.3 * np.tanh((t - crossing) / (30 * PS))
    neg0 = 0.35 - 0.3 * np.tanh((t - crossing) / (30 * PS))
    return {"time": t, "v(ref_clk)": ramp(t, ref_clk, 10 * PS), "v(inj_pulse)": pulse,
            "v(xring.pos0)": pos0, "v(xring.neg0)": neg0,
            "v(div_clk)": ramp(t, divided, 12 * PS),
            "v(xbbpd.rep_edge)": ramp(t, replica, 12 * PS)}


# MISALIGNMENT

def test_misalignment_known_answer():
    # crossing 2 ps after the centre, div_clk 5 ps after the replica, latch balanced at -0.5 ps
    assert detector.misalignment(1050 * PS, 1048 * PS, 1065 * PS, 1060 * PS, -0.5 * PS) \
        == pytest.approx(-3.5 * PS, abs=1e-16)


def test_misalignment_sign_follows_the_input_order():
    ahead = detector.misalignment(1048 * PS, 1048 * PS, 1057 * PS, 1060 * PS, 0.0)
    behind = detector.misalignment(1048 * PS, 1048 * PS, 1060 * PS, 1057 * PS, 0.0)
    assert ahead == pytest.approx(3 * PS, abs=1e-16)
    assert behind == pytest.approx(-3 * PS, abs=1e-16)


def test_misalignment_rejects_a_missing_time():
    with pytest.raises(ValueError, match="finite"):
        detector.misalignment(1e-9, float("nan"), 1e-9, 1e-9, 0.0)


def test_path_edges_from_waveforms():
    table = path_table(crossing=1050 * PS, centre=1048 * PS, divided=1065 * PS, replica=1060 * PS)
    edges = detector.path_edges(table, VDD, 990 * PS, 1049 * PS, 312.5 * PS)
    assert edges["crossing"] == pytest.approx(1050 * PS, abs=0.05 * PS)
    assert edges["centre"] == pytest.approx(1048 * PS, abs=0.05 * PS)
    assert edges["width"] == pytest.approx(36 * PS, abs=0.1 * PS)
    assert edges["divided"] == pytest.approx(1065 * PS, abs=0.05 * PS)
    assert edges["replica"] == pytest.approx(1060 * PS, abs=0.05 * PS)
    value = detector.misalignment(edges["crossing"], edges["centre"], edges["divided"],
                                  edges["replica"], -0.5 * PS)
    assert value == pytest.approx(-3.5 * PS, abs=0.1 * PS)


def test_path_edges_swapped_inputs_change_the_sign():
    early = path_table(crossing=1048 * PS, centre=1048 * PS, divided=1057 * PS, replica=1060 * PS)
    late = path_table(crossing=1048 * PS, centre=1048 * PS, divided=1060 * PS, replica=1057 * PS)
    values = []
    for table in (early, late):
        edges = detector.path_edges(table, VDD, 990 * PS, 1048 * PS, 312.5 * PS)
        values.append(detector.misalignment(edges["crossing"], edges["centre"], edges["divided"],
                                            edges["replica"], 0.0))
    assert values[0] == pytest.approx(3 * PS, abs=0.1 * PS)
    assert values[1] == pytest.approx(-3 * PS, abs=0.1 * PS)


def test_path_edges_missing_or_garbled_waveforms_fail():
    table = path_table(crossing=1050 * PS, centre=1048 * PS, divided=1065 * PS, replica=1060 * PS)
    missing = {key: value for key, value in table.items() if key != "v(xbbpd.rep_edge)"}
    with pytest.raises(spice.SimulationError, match="rep_edge"):
        detector.path_edges(missing, VDD, 990 * PS, 1049 * PS, 312.5 * PS)
    flat = dict(table, **{"v(inj_pulse)": np.zeros_like(table["time"])})
    with pytest.raises(ValueError, match="crossing"):
        detector.path_edges(flat, VDD, 990 * PS, 1049 * PS, 312.5 * PS)
    # a ring crossing far from the pulse is not taken for the injected one
    far = path_table(crossing=1200 * PS, centre=1048 * PS, divided=1215 * PS, replica=1060 * PS)
    with pytest.raises(ValueError, match="ring crossing"):
        detector.path_edges(far, VDD, 990 * PS, 1049 * PS, 312.5 * PS)


# LATCH THRESHOLD AND HYSTERESIS

def test_threshold_known_answer():
    trials = [(0.5 * PS, 0), (-0.5 * PS, 1), (0.2 * PS, 0), (0.0, 1)]
    assert detector.threshold(trials) == pytest.approx(0.1 * PS)


def test_threshold_takes_the_midpoint_of_a_crossing_within_the_tolerance():
    # 0.02 ps of crossing, in both orders of the trials
    trials = [(0.30 * PS, 0), (0.21 * PS, 1), (0.19 * PS, 0), (-0.5 * PS, 1)]
    assert detector.threshold(trials) == pytest.approx(0.20 * PS)
    assert detector.threshold(trials[::-1]) == pytest.approx(0.20 * PS)
    with pytest.raises(ValueError, match="lies above"):
        detector.threshold([(0.30 * PS, 0), (0.27 * PS, 1), (0.19 * PS, 0), (-0.5 * PS, 1)])


@pytest.mark.parametrize("trials, message", [
    ([(0.5 * PS, 1), (-0.5 * PS, 0)], "lies above"),
    ([(0.5 * PS, 0), (0.2 * PS, 0)], "never changed"),
    ([(0.5 * PS, 0)], "at least 2"),
    ([(float("nan"), 0), (0.0, 1)], "not finite"),
    ([(0.5 * PS, 0), (0.0, 2)], "not 0 or 1"),
])
def test_threshold_garbled_trials_fail(trials, message):
    with pytest.raises(ValueError, match=message):
        detector.threshold(trials)


def latch_table(edges, skews, early_levels, period=312.5 * PS):
    t = np.arange(0.0, edges[-1] + 3 * period, 0.5 * PS)
    divided = sum(ramp(t, edge + 10 * PS, 12 * PS) * ramp(t, edge + 1.5 * period, 12 * PS, False)
                  for edge in edges) / VDD
    replica = sum(ramp(t, edge + 10 * PS - skew, 12 * PS)
                  * ramp(t, edge + 1.5 * period, 12 * PS, False)
                  for edge, skew in zip(edges, skews)) / VDD
    early = np.interp(t, *zip(*early_levels))
    return {"time": t, "v(div_clk)": divided, "v(xbbpd.rep_edge)": replica, "v(early)": early}


def test_decisions_known_answer():
    period = 312.5 * PS
    edges = [400 * PS, 400 * PS + 3 * period]
    # early 1 after the first edge, 0 after the second
    levels = [(0, 0.0), (edges[0] + 40 * PS, 0.0), (edges[0] + 60 * PS, VDD),
              (edges[1] + 40 * PS, VDD), (edges[1] + 60 * PS, 0.0), (2e-9, 0.0)]
    table = latch_table(edges, [-2 * PS, 3 * PS], levels)
    found = detector.decisions(table, edges, period, VDD)
    assert [early for _, early in found] == [1, 0]
    assert [skew for skew, _ in found] == pytest.approx([-2 * PS, 3 * PS], abs=0.05 * PS)


def test_decisions_fail_on_a_lost_or_unresolved_decision():
    period = 312.5 * PS
    edges = [400 * PS]
    lost = [(0, 0.0), (edges[0] + 40 * PS, 0.0), (edges[0] + 60 * PS, VDD),
            (edges[0] + 500 * PS, VDD), (edges[0] + 520 * PS, 0.0), (2e-9, 0.0)]
    with pytest.raises(detector.DetectorError, match="went from 1 to 0"):
        detector.decisions(latch_table(edges, [0.0], lost), edges, period, VDD)
    stuck = [(0, 0.0), (edges[0] + 50 * PS, VDD / 2), (2e-9, VDD / 2)]
    with pytest.raises(detector.DetectorError, match="unresolved"):
        detector.decisions(latch_table(edges, [0.0], stuck), edges, period, VDD)
    table = latch_table(edges, [0.0], stuck)
    del table["v(early)"]
    with pytest.raises(spice.SimulationError, match="early"):
        detector.decisions(table, edges, period, VDD)


def test_decisions_take_a_late_settling_decision_as_it_settles():
    period = 312.5 * PS
    edges = [400 * PS, 400 * PS + 3 * period]
    # undecided at half a period after the first edge, then 0; undecided after the
    # second, then 1: each counts as it settled, in both orders
    levels = [(0, VDD), (edges[0] + 50 * PS, VDD / 2), (edges[0] + 300 * PS, VDD / 2),
              (edges[0] + 320 * PS, 0.0), (edges[1] + 40 * PS, 0.0), (edges[1] + 50 * PS, VDD / 2),
              (edges[1] + 300 * PS, VDD / 2), (edges[1] + 320 * PS, VDD), (4e-9, VDD)]
    table = latch_table(edges, [0.01 * PS, -0.01 * PS], levels)
    found = detector.decisions(table, edges, period, VDD)
    assert [early for _, early in found] == [0, 1]


def test_search_finds_a_threshold_far_from_the_guess():
    target = 3.3 * PS
    search = detector.Search(-10 * PS, 10 * PS, 0.0, 0.5 * PS)
    for _ in range(9):
        point = search.point
        search.record(point, int(point > target))
    assert search.low < target < search.high
    assert search.high - search.low < 0.1 * PS


def test_search_rejects_a_trial_outside_its_bracket():
    search = detector.Search(-10 * PS, 10 * PS, 0.0, 0.5 * PS)
    search.record(0.0, 1)
    with pytest.raises(ValueError, match="outside"):
        search.record(1 * PS, 0)
    with pytest.raises(ValueError, match="0 or 1"):
        search.record(-1 * PS, True + 1)


class MemoryLatch(detector.Latch):
    """A latch stand-in whose threshold moves toward the last decision by half of memory."""

    def __init__(self, balance, memory, delay=70 * PS):
        self.balance_skew, self.memory, self.delay = balance, memory, delay
        self.last = 0
        self.runs = 0

    def run(self, offsets):
        self.runs += 1
        results = []
        for offset in offsets:
            skew = self.delay - offset
            shift = self.memory / 2 if self.last else -self.memory / 2
            early = int(skew < self.balance_skew + shift)
            self.last = early
            results.append((skew, early))
        return results


@pytest.mark.parametrize("memory", [0.6 * PS, -0.6 * PS, 0.0])
def test_latch_search_measures_hysteresis(memory):
    latch = MemoryLatch(balance=-0.3 * PS, memory=memory)
    zero = latch.zero_offset()
    after_early, after_late = latch.search(zero, zero, 9, 2)
    assert after_early - after_late == pytest.approx(memory, abs=0.02 * PS)
    assert 0.5 * (after_early + after_late) == pytest.approx(-0.3 * PS, abs=0.02 * PS)
    assert latch.runs == 10


@pytest.mark.parametrize("balance", [-0.3 * PS, 2.2 * PS])
def test_latch_balance_from_alternating_decisions(balance):
    latch = MemoryLatch(balance=balance, memory=0.0)
    zero = latch.zero_offset()
    found = latch.balance_threshold(zero, zero, 8)
    assert found == pytest.approx(balance, abs=0.07 * PS)
    assert latch.runs == 9


def test_latch_search_fails_when_a_set_up_decision_is_wrong():
    latch = MemoryLatch(balance=15 * PS, memory=0.0)
    with pytest.raises(detector.DetectorError, match="from balance"):
        latch.search(latch.zero_offset(), latch.zero_offset(), 3, 1)
    with pytest.raises(detector.DetectorError, match="from balance"):
        latch.balance_threshold(latch.zero_offset(), latch.zero_offset(), 3)


# WORST SEED AND SPREAD

@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_seed_in_any_order(order):
    values = {1: 1.0 * PS, 2: -3.0 * PS, 3: 2.5 * PS}
    seed, value = detector.worst({key: values[key] for key in order})
    assert (seed, value) == (2, -3.0 * PS)


def test_worst_rejects_garbled_values():
    with pytest.raises(ValueError, match="no values"):
        detector.worst({})
    with pytest.raises(ValueError, match="not finite"):
        detector.worst({1: 1e-12, 2: float("nan")})


def seed_grid(worst_ratio, worst_seed, worst_value):
    values = {ratio: {seed: (0.1 * seed + 0.01 * ratio) * PS for seed in detector.SEEDS}
              for ratio in detector.RATIOS}
    values[worst_ratio][worst_seed] = worst_value
    return values


@pytest.mark.parametrize("ratio_order", [(6, 7, 8, 9), (9, 8, 7, 6)])
@pytest.mark.parametrize("seed_order", [(1, 2, 3, 4, 5, 6, 7, 8), (8, 7, 6, 5, 4, 3, 2, 1)])
def test_worst_case_over_ratios_and_seeds_in_any_order(ratio_order, seed_order):
    values = seed_grid(6, 5, -4.0 * PS)
    values[9][2] = 3.5 * PS
    values[7][7] = -2.0 * PS
    shuffled = {ratio: {seed: values[ratio][seed] for seed in seed_order}
                for ratio in ratio_order}
    ratio, per_ratio = detector.worst_case(shuffled)
    assert ratio == 6
    assert per_ratio[6] == (5, -4.0 * PS)
    assert per_ratio[9] == (2, 3.5 * PS)
    assert per_ratio[7] == (7, -2.0 * PS)
    assert per_ratio[8] == (8, pytest.approx(0.88 * PS))


def test_worst_case_takes_the_later_ratio_when_it_is_larger():
    values = seed_grid(9, 3, 4.5 * PS)
    values[6][1] = -4.4 * PS
    assert detector.worst_case(values)[0] == 9
    values[6][1] = -4.6 * PS
    assert detector.worst_case(values)[0] == 6


def test_worst_case_fails_on_a_missing_ratio_or_seed():
    values = seed_grid(8, 1, 1.0 * PS)
    del values[7]
    with pytest.raises(ValueError, match="no values at N = 7"):
        detector.worst_case(values)
    values = seed_grid(8, 1, 1.0 * PS)
    del values[9][4]
    with pytest.raises(ValueError, match="seed 4 at N = 9"):
        detector.worst_case(values)
    values = seed_grid(8, 1, 1.0 * PS)
    values[6][2] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        detector.worst_case(values)


def test_seed_table_drift():
    table = {"tt": 8, "ss_hot": 3, "ff_cold": 6}
    values = {6: {3: 4.0e-12, 8: -2.0e-12}, 9: {3: 1.0e-12, 8: 3.5e-12}}
    assert detector.seed_table_drift("ss_hot", values, table) == 0
    assert detector.seed_table_drift("tt", values, table) == 1
    assert detector.seed_table_drift("nocorner", values, table) == 1
    swapped = {6: {3: -2.0e-12, 8: 4.0e-12}, 9: {3: 3.5e-12, 8: 1.0e-12}}
    assert detector.seed_table_drift("ss_hot", swapped, table) == 1
    assert detector.seed_table_drift("tt", swapped, table) == 0
    negative = {6: {3: -4.0e-12, 8: 3.0e-12}}
    assert detector.seed_table_drift("ss_hot", negative, table) == 0


def test_seed_table_drift_takes_a_seed_within_resolution_as_the_worst():
    table = {"ff_cold": 1}
    close = {9: {1: 1.79e-12, 6: 1.80e-12}}
    apart = {9: {1: 1.79e-12, 6: 1.95e-12}}
    assert detector.seed_table_drift("ff_cold", close, table) == 0
    assert detector.seed_table_drift("ff_cold", apart, table) == 1


def test_seed_table_drift_fails_without_the_table_seed_or_on_a_garbled_value():
    with pytest.raises(ValueError, match="table's seed 3"):
        detector.seed_table_drift("ss_hot", {6: {8: 1e-12}}, {"ss_hot": 3})
    with pytest.raises(ValueError, match="not finite"):
        detector.seed_table_drift("ss_hot", {6: {3: float("nan")}}, {"ss_hot": 3})


def test_seed_table_covers_the_locked_corners_with_bench_seeds():
    assert set(detector.WORST_SEED) == {"tt", "ss_hot", "ff_cold"}
    assert all(seed in detector.SEEDS for seed in detector.WORST_SEED.values())


def test_spread_is_the_sample_sigma():
    assert detector.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(ValueError, match="at least 2"):
        detector.spread([1.0])


# BAND CHOICE

def test_band_for_interpolates_the_period():
    points = [(8, 300 * PS), (32, 540 * PS)]
    assert detector.band_for(points, 400 * PS) == 18
    assert detector.band_for(points, 100 * PS) == 0
    with pytest.raises(detector.DetectorError, match="does not grow"):
        detector.band_for([(8, 540 * PS), (32, 300 * PS)], 400 * PS)
    with pytest.raises(ValueError, match="two measured bands"):
        detector.band_for([(8, 300 * PS)], 400 * PS)
    with pytest.raises(ValueError, match="two measured bands"):
        detector.band_for([(8, 300 * PS), (8, 301 * PS)], 400 * PS)
    # the two bands nearest in period are taken, whatever the order
    points = [(32, 540 * PS), (0, 200 * PS), (8, 300 * PS), (17, 390 * PS)]
    assert detector.band_for(points, 400 * PS) == detector.band_for(points[::-1], 400 * PS) == 18


# DETECTION-PATH MISMATCH

def offsets_written(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\S+) .*delvtrand=(\S+)", text, re.MULTILINE)}


def subcircuit_body(text, name):
    return text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]


def test_detection_devices_cover_the_path():
    devices = detector.detection_devices(CELLS)
    cells = {key.split(".")[0] for key in devices}
    assert cells == set(detector.DETECTION_CELLS)
    taps = sorted(key for key in devices if key.startswith("ring."))
    assert len(taps) == 16 and all(".xtap" in key for key in taps)
    assert sorted(key for key in devices if key.startswith("divider.")) == \
        ["divider.nnck1", "divider.npck1"]


def test_offsets_follow_the_seed_and_the_sigma():
    first = detector.detection_offsets(CELLS, 3)
    assert first == detector.detection_offsets(CELLS, 3)
    assert first != detector.detection_offsets(CELLS, 4)
    devices = detector.detection_devices(CELLS)
    ratios = [first[key] / mismatch.sigma(*mismatch.device_size(devices[key])) for key in first]
    assert 0.6 < np.std(ratios) < 1.4
    with pytest.raises(detector.DetectorError, match="seed"):
        detector.detection_offsets(CELLS, -1)


def test_a_seed_is_the_same_in_every_deck():
    offsets = detector.detection_offsets(CELLS, 5)
    latch = detector.circuit_text(CELLS, [
        "Xrefbuf ref_in ref_clk vdd 0 refbuf", "Xretime div_raw clk div_clk vdd 0 retime",
        "Xbbpd ref_clk div_clk early vdd 0 bbpd"], offsets)
    top = (spice.ROOT / "circuits/pavett.sp").read_text()
    ports = len(mismatch.parse(top)[1]["pavett"].header.tokens) - 2
    loop = detector.circuit_text(CELLS + top, [
        "Xloop " + " ".join(f"p{k}" for k in range(ports)) + " pavett"], offsets)
    for text in (latch, loop):
        bbpd = [name for name in re.findall(r"^\.subckt (bbpd__\S+)", text, re.MULTILINE)]
        assert len(bbpd) == 1
        written = offsets_written(subcircuit_body(text, bbpd[0]))
        assert written["Nn_x_ref"] == pytest.approx(offsets["bbpd.nn_x_ref"], rel=1e-6)
        assert written["Np_tap"] == pytest.approx(offsets["bbpd.np_tap"], rel=1e-6)
    tap0 = subcircuit_body(loop, "ring_tap__xloop_xring_xtap0")
    assert offsets_written(tap0)["Ntp"] == pytest.approx(offsets["ring.xtap0.ntp"], rel=1e-6)
    tap5 = subcircuit_body(loop, "ring_tap__xloop_xring_xtap5")
    assert offsets_written(tap5)["Ntp"] == pytest.approx(offsets["ring.xtap5.ntp"], rel=1e-6)
    stage = subcircuit_body(loop, "ring_stage__xloop_xring_xstage0")
    assert "delvtrand" not in stage


def test_mismatch_on_a_netlist_without_the_path_fails():
    offsets = detector.detection_offsets(CELLS, 1)
    with pytest.raises(detector.DetectorError, match="no device"):
        detector.apply_offsets(CELLS + "Xout ph clk_out vdd 0 outbuf\n", offsets)
    with pytest.raises(detector.DetectorError, match="not defined"):
        detector.apply_offsets("Xbbpd a b c vdd 0 bbpd\n", offsets)
    with pytest.raises(detector.DetectorError, match="no subcircuit bbpd"):
        detector.detection_devices(CELLS.replace(".subckt bbpd ", ".subckt other "))


def test_select_lines_hold_the_divider_code_of_each_ratio():
    """N = 6 to 9 are codes 0 to 3 on n_sel1 n_sel0, the divider's own select."""
    def levels(ratio):
        lines = detector.select_lines(VDD, ratio)
        return {line.split()[1]: float(line.split()[3]) for line in lines}
    assert levels(6) == {"n_sel0": 0.0, "n_sel1": 0.0}
    assert levels(7) == {"n_sel0": VDD, "n_sel1": 0.0}
    assert levels(8) == {"n_sel0": 0.0, "n_sel1": VDD}
    assert levels(9) == {"n_sel0": VDD, "n_sel1": VDD}
    for ratio in (5, 10):
        with pytest.raises(ValueError, match="no ratio select"):
            detector.select_lines(VDD, ratio)


def test_path_deck_holds_the_retime_output_low_at_time_zero(tmp_path):
    """The retime flop's dynamic q_b is held at vdd through the operating point."""
    corner = spice.corner_standalone("tt", tmp_path)
    assert "v(xretime.q_b)=0.7000" in detector.quiet_start(corner)
