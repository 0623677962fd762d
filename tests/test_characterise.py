import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pavett import bench, characterise as ch, detector, spice

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 312.5 * PS
HALF = PERIOD / 2
WIDTH = 36 * PS
DELAY = 55 * PS             # start of the reference source's edge to pulse centre
INPUT_LAG = 20 * PS         # start of the source's edge to the reference input's mid-swing
START_PHASE = 17 * PS


def grid(stop, seed=3):
    """Time steps of 0.5 to 1.5 ps in random order, like an adaptive transient."""
    steps = np.random.default_rng(seed).uniform(0.5 * PS, 1.5 * PS, int(stop / (0.5 * PS)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def trapezoid(t, starts, stops, edge=8 * PS):
    """Logic pulses that cross VDD/2 at each start and stop."""
    v = np.zeros_like(t)
    for start, stop in zip(starts, stops):
        rise = np.clip((t - start) / edge + 0.5, 0, 1)
        fall = np.clip((t - stop) / edge + 0.5, 0, 1)
        v = np.maximum(v, VDD * (rise - fall))
    return v


def respond(offset):
    return float(np.clip(0.3 * offset, -5 * PS, 5 * PS))


def sweep_table(centres, period=PERIOD, response=respond, stop=None):
    """Injected-stage nodes whose crossings move earlier by response(offset) at each pulse."""
    half = period / 2
    t = grid(centres[-1] + 3 * period if stop is None else stop)
    moved, offsets, corrections = np.zeros_like(t), [], []
    total = 0.0
    for centre in centres:
        offset = ch.wrap(START_PHASE - total - centre, half)
        correction = response(offset)
        offsets.append(offset)
        corrections.append(correction)
        total += correction
        moved[t > centre] = total
    phase = 2 * np.pi * (t + moved - START_PHASE) / period
    table = {"time": t, "v(xring.pos0)": 0.35 + 0.3 * np.sin(phase),
             "v(xring.neg0)": 0.35 - 0.3 * np.sin(phase),
             "v(inj_pulse)": trapezoid(t, centres - WIDTH / 2, centres + WIDTH / 2),
             "v(ref_in)": trapezoid(t, centres - DELAY + INPUT_LAG,
                                    centres - DELAY + INPUT_LAG + 0.4 * NS)}
    return table, np.array(offsets), np.array(corrections)


def sweep_centres(count=32, period=PERIOD):
    rises = np.array(ch.cover_rises(period, count))
    return rises[0], rises + DELAY


# RING TABLE
def test_period_in_counts_whole_periods():
    rises = np.arange(10) * PERIOD
    falls = rises + PERIOD / 2
    period, count = ch.period_in([rises, falls], 0.0, 4.2 * PERIOD)
    assert period == pytest.approx(PERIOD)
    assert count == 4 + 3
    with pytest.raises(ValueError):
        ch.period_in([rises], 0.1 * PERIOD, 0.9 * PERIOD)


def test_fine_slope_and_codes():
    codes = [32, 12, 52]
    periods = [PERIOD * (1 + 0.0015 * (code - 32)) for code in codes]
    assert ch.fine_slope(codes, periods) == pytest.approx(-0.0015)
    assert ch.fine_slope(codes[::-1], periods[::-1]) == pytest.approx(-0.0015)
    with pytest.raises(ValueError):
        ch.fine_slope([32, 32], periods[:2])
    assert ch.code_for(3.2e9 * 1.015, -0.0015, 3.2e9) == 42
    assert ch.code_for(3.2e9, -0.0015, 3.2e9) == 32
    assert ch.code_for(3.2e9 * 2, -0.0015, 3.2e9) == 62
    assert ch.band_for([5e9, 4e9, 3.3e9, 3.1e9, 2e9], 3.2e9) == 2
    assert ch.band_for([5e9, 4e9, 3.25e9, 3.1e9, 2e9], 3.2e9) == 2


# INJECTION RESPONSE
def test_pulse_corrections_known_answer():
    first, centres = sweep_centres(12)
    table, offsets, corrections = sweep_table(centres)
    rises, falls = ch.differential_crossings(table, ch.INJECTED)
    crossings = np.sort(np.concatenate([rises, falls]))
    found, moved, immediate = ch.pulse_corrections(crossings, centres, [WIDTH] * 12, HALF,
                                                   ch.START, float(table["time"][-1]))
    assert found == pytest.approx(offsets, abs=0.02 * PS)
    assert moved == pytest.approx(corrections, abs=0.02 * PS)
    assert np.any(moved > 1 * PS) and np.any(moved < -1 * PS)
    # the synthetic ring moves at the centre, so only a crossing after it carries the move
    expected = np.where(offsets > 0, corrections, 0.0)
    assert immediate == pytest.approx(expected, abs=0.02 * PS)
    assert np.any(immediate > 1 * PS) and np.any(np.abs(immediate) < 0.02 * PS)


def test_response_table_keeps_columns_together():
    offsets = np.array([3, -1, 2, -1 + 1e-16]) * PS
    corrections = np.array([30, -10, 20, -11]) * PS
    immediates = np.array([300, -100, 200, -110]) * PS
    found, moved, carried = ch.response_table(offsets, corrections, HALF, immediates)
    assert found == pytest.approx(np.array([-1, 2, 3]) * PS)
    assert moved == pytest.approx(np.array([-10, 20, 30]) * PS)
    assert carried == pytest.approx(np.array([-100, 200, 300]) * PS)
    assert len(ch.response_table(offsets, corrections, HALF)) == 2


def test_dense_targets_and_gaps():
    targets = ch.dense_targets(36 * PS, 0.9 * PS)
    assert targets[0] == pytest.approx(-36 * PS) and targets[-1] == pytest.approx(36 * PS)
    assert np.max(np.diff(targets)) <= 0.9 * PS * (1 + 1e-9)
    assert np.all(np.diff(targets) > 0)
    with pytest.raises(ValueError):
        ch.dense_targets(0.0)
    offsets = np.array([-10, -9.5, -7, -6.2, 1, 1.5, 30]) * PS
    assert ch.largest_gap(offsets, -10 * PS, 10 * PS) == pytest.approx(8.5 * PS)
    assert ch.largest_gap(offsets[::-1], -10 * PS, 10 * PS) == pytest.approx(8.5 * PS)
    assert ch.largest_gap(offsets, -10 * PS, 1.2 * PS) == pytest.approx(7.2 * PS)
    assert ch.largest_gap(offsets, -20 * PS, 0) == pytest.approx(10 * PS)
    fill = ch.fill_targets(offsets, -10 * PS, 10 * PS, gap=1 * PS, count=100)
    assert ch.largest_gap(np.concatenate([offsets, fill]), -10 * PS, 10 * PS) <= 1 * PS
    assert fill == sorted(fill)
    # a short fill goes to the widest gap first
    few = ch.fill_targets(offsets, -10 * PS, 10 * PS, gap=1 * PS, count=3)
    assert len(few) == 3 and all(1.5 * PS < value < 10 * PS for value in few)
    with pytest.raises(ValueError):
        ch.largest_gap([float("nan")], -1 * PS, 1 * PS)


def test_analyse_sweep():
    first, centres = sweep_centres()
    table, offsets, corrections = sweep_table(centres)
    result = ch.analyse_sweep(table, VDD, centres - DELAY)
    order = np.argsort(offsets)
    assert result["offset_s"] == pytest.approx(offsets[order], abs=0.02 * PS)
    assert result["correction_s"] == pytest.approx(corrections[order], abs=0.02 * PS)
    assert result["pulse_width_s"] == pytest.approx(WIDTH, abs=0.1 * PS)
    assert result["pulse_delay_s"] == pytest.approx(DELAY, abs=0.1 * PS)
    assert result["half_period_s"] == pytest.approx(HALF, rel=1e-5)
    assert result["ring_hz"] == pytest.approx(1 / PERIOD, rel=1e-5)
    assert all(-HALF / 2 <= offset < HALF / 2 for offset in result["offset_s"])


def test_analyse_sweep_sign():
    first, centres = sweep_centres()
    table, offsets, corrections = sweep_table(centres, response=lambda offset: -respond(offset))
    result = ch.analyse_sweep(table, VDD, centres - DELAY)
    late = np.argmax(offsets)
    assert result["pulse_offsets_s"][late] > 0
    assert np.array(corrections)[late] < 0
    assert result["correction_s"][-1] == pytest.approx(corrections[late], abs=0.02 * PS)


def test_analyse_sweep_missing_input():
    first, centres = sweep_centres()
    table, _, _ = sweep_table(centres)
    del table["v(inj_pulse)"]
    with pytest.raises(ValueError, match="inj_pulse"):
        ch.analyse_sweep(table, VDD, centres - DELAY)
    table, _, _ = sweep_table(centres)
    table["v(inj_pulse)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        ch.analyse_sweep(table, VDD, centres - DELAY)


# LOCKED RUN
def locked_table(detector_offset, latency=30 * PS, period=PERIOD):
    # the first locked pulse sits on a rising crossing, after the probe pulse has moved the ring
    probe = ch.LOCK_PROBE + DELAY
    grid = START_PHASE - 0.3 * ch.wrap(START_PHASE - probe, period / 2)
    first = grid + math.ceil((ch.LOCK_FIRST + DELAY - grid) / period) * period - DELAY
    references = first + np.arange(ch.LOCK_CYCLES) * ch.T_REF
    centres = np.concatenate(([ch.LOCK_PROBE], references)) + DELAY
    table, offsets, _ = sweep_table(centres, period, response=lambda offset: 0.3 * offset,
                                    stop=references[-1] + ch.T_REF)
    centres, offsets = centres[1:], offsets[1:]
    t = table["time"]
    rises, _ = ch.differential_crossings(table, ch.INJECTED)
    clocking = np.array([rises[np.argmin(np.abs(rises - centre))] for centre in centres])
    divided = clocking + latency
    table["v(div_clk)"] = trapezoid(t, divided, divided + ch.T_REF / 2)
    detector = divided - offsets - detector_offset
    table["v(xbbpd.rep_edge)"] = trapezoid(t, detector, detector + ch.T_REF / 2)
    table["v(ref_clk)"] = trapezoid(t, references, references + ch.T_REF / 2)
    table["v(early)"] = np.full_like(t, VDD)
    return table, first, offsets


def test_analyse_locked():
    for offset in (3 * PS, -2 * PS):
        table, first, offsets = locked_table(offset)
        result = ch.analyse_locked(table, VDD, PERIOD, first)
        assert result["detector_offset_s"] == pytest.approx(offset, abs=0.05 * PS)
        # the divided edge comes from the crossing after each pulse has moved it by its share
        moved = np.where(offsets > 0, 0.3 * offsets, 0.0)
        assert result["immediate_s"] == pytest.approx(np.mean(moved[ch.LOCK_SETTLED:]), abs=0.05 * PS)
        assert result["detector_offset_unmoved_s"] == pytest.approx(
            offset + result["immediate_s"], abs=0.05 * PS)
        assert result["divider_latency_s"] == pytest.approx(30 * PS, abs=0.05 * PS)
        assert result["early"] == [1] * ch.LOCK_CYCLES


def test_analyse_locked_with_the_crossing_after_the_pulse():
    # a ring 0.2% slow walks towards 16.7 ps late, and each pulse moves a late crossing
    period = PERIOD * 1.002
    table, first, offsets = locked_table(3 * PS, period=period)
    result = ch.analyse_locked(table, VDD, period, first)
    assert np.all(offsets[ch.LOCK_SETTLED:] > 8 * PS)
    assert result["immediate_s"] == pytest.approx(np.mean(0.3 * offsets[ch.LOCK_SETTLED:]), abs=0.05 * PS)
    assert result["immediate_s"] > 3 * PS
    assert result["detector_offset_unmoved_s"] == pytest.approx(3 * PS + result["immediate_s"],
                                                                abs=0.05 * PS)


def test_analyse_locked_missing_edges():
    table, first, _ = locked_table(3 * PS)
    table["v(div_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        ch.analyse_locked(table, VDD, PERIOD, first)


# DIVIDER RUN
TO_FALL = 15 * PS           # ph0 fall to ckb rise
TO_RISE = 5 * PS            # ph0 rise to ckb fall
ENABLE_FALL = 90 * PS       # cnt_en source edge to the enable's fall at the NOR
ENABLE_RISE = 95 * PS


def divider_table(restart, flip_after=None, flip="cnt2", count=ch.COUNT_CYCLES + 1,
                  to_fall=TO_FALL, to_rise=TO_RISE):
    period = 1 / ch.CLOCK_HZ
    blocks, time = [], period
    for n in (6, 7, 8, 9):
        release = time + ch.RESET_CYCLES * period + period / 2
        blocks.append((time, release, n))
        time = release + (n / 2 + 4) * period
    count_start = time + (3 + ch.COUNT_PHASE) * period
    count_stop = count_start + ch.COUNT_CYCLES * period
    clock_stop = count_stop + 2 * period
    t = grid(count_stop + ch.HOLD_WINDOW)
    clock = period / 4 + np.arange(int(clock_stop / period) + 1) * period
    clock = clock[clock < clock_stop]
    table = {"time": t, "v(ph0)": trapezoid(t, clock, clock + period / 2, 4 * PS),
             "v(div_rst)": trapezoid(t, [0.0 - NS] + [b[0] for b in blocks[1:]],
                                     [b[1] for b in blocks])}
    divided = []
    for index, (start, release, n) in enumerate(blocks):
        first = np.searchsorted(clock, release)
        divided.append(clock[first + restart[n] - 1] + 25 * PS)
    divided = np.array(divided)
    table["v(div_clk)"] = trapezoid(t, divided, divided + period / 2)
    table["v(cnt_en)"] = trapezoid(t, [count_start], [count_stop])
    table["v(xdivider.ckb)"] = VDD - trapezoid(t, clock + to_rise, clock + period / 2 + to_fall,
                                               4 * PS)
    table["v(xdivider.enb)"] = VDD - trapezoid(t, [count_start + ENABLE_FALL],
                                               [count_stop + ENABLE_RISE])
    for k, name in enumerate(ch.COUNT_BITS):
        high = (count >> k) & 1
        level = np.full_like(t, VDD * high)
        if flip_after is not None and name == flip:
            level[t > count_stop + flip_after] = VDD * (1 - high)
        table[f"v({name})"] = level
    return table, blocks, count_stop, clock_stop


def test_settled_offset():
    injection = {"offset_s": list(np.array([-40, -20, 0, 20, 40]) * PS),
                 "correction_s": list(np.array([-1, -6, 0, 6, 1]) * PS)}
    assert ch.settled_offset(injection, 3 * PS) == pytest.approx(10 * PS)
    assert ch.settled_offset(injection, -1.5 * PS) == pytest.approx(-5 * PS)
    injection["correction_s"] = list(np.array([1, 6, 0, -6, -1]) * PS)
    with pytest.raises(ValueError):
        ch.settled_offset(injection, 3 * PS)


def test_analyse_divider():
    restart = {6: 4, 7: 5, 8: 6, 9: 6}
    table, blocks, count_stop, clock_stop = divider_table(restart, flip_after=8 * NS)
    result = ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    assert result["restart_cycles"] == restart
    assert result["count"] == 13
    assert result["count_hold_s"] == pytest.approx(8 * NS, abs=0.1 * NS)
    assert result["count_hold_bound"] is False


def test_analyse_divider_counts_at_the_gate():
    # the gate opens 75 ps after cnt_en, inside a ph0 high phase, and counts that pulse too
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6}, count=12)
    with pytest.raises(ValueError, match="12 ring cycles in a window of 13$"):
        ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6})
    assert ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)["count"] == 13


def test_analyse_divider_single_cycle_bit():
    restart = {6: 4, 7: 5, 8: 6, 9: 6}
    table, blocks, count_stop, clock_stop = divider_table(restart, flip_after=5 * NS,
                                                          flip="cnt_ring")
    result = ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    assert result["count_hold_s"] == pytest.approx(5 * NS, abs=0.1 * NS)
    # 13 cycles: an inverted cnt_ring reads 12, and cnt_ring swapped with cnt0 reads 14
    for count in (12, 14):
        table, blocks, count_stop, clock_stop = divider_table(restart, count=count)
        with pytest.raises(ValueError, match="ring cycles in a window of 13$"):
            ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)

    table, blocks, count_stop, clock_stop = divider_table(restart)
    result = ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    assert result["count_hold_bound"] is True


def test_analyse_divider_missing_edge():
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6})
    table["v(div_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="crossing|divided edge"):
        ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6})
    table["v(cnt3)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError, match="ring cycles"):
        ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6})
    del table["v(cnt_ring)"]
    with pytest.raises(ValueError, match="cnt_ring"):
        ch.analyse_divider(table, VDD, blocks, count_stop, clock_stop)


# COUNT GATE
def gate_table(to_fall=TO_FALL, to_rise=TO_RISE):
    table, blocks, count_stop, clock_stop = divider_table({6: 4, 7: 5, 8: 6, 9: 6},
                                                          to_fall=to_fall, to_rise=to_rise)
    return table, count_stop - ch.COUNT_CYCLES / ch.CLOCK_HZ, count_stop


def test_gate_delays():
    table, count_start, count_stop = gate_table()
    result = ch.gate_delays(table, VDD, count_start, count_stop)
    assert result["open_s"] == pytest.approx(ENABLE_FALL - TO_FALL, abs=0.3 * PS)
    assert result["close_s"] == pytest.approx(ENABLE_RISE - TO_RISE, abs=0.3 * PS)
    assert result["clock_fall_s"] == pytest.approx(TO_FALL, abs=0.3 * PS)
    assert result["clock_rise_s"] == pytest.approx(TO_RISE, abs=0.3 * PS)
    # the clock delays the other way round move both instants
    table, count_start, count_stop = gate_table(to_fall=TO_RISE, to_rise=TO_FALL)
    result = ch.gate_delays(table, VDD, count_start, count_stop)
    assert result["open_s"] == pytest.approx(ENABLE_FALL - TO_RISE, abs=0.3 * PS)
    assert result["close_s"] == pytest.approx(ENABLE_RISE - TO_FALL, abs=0.3 * PS)


def test_gate_delays_missing_or_wrong_enable():
    table, count_start, count_stop = gate_table()
    del table["v(xdivider.enb)"]
    with pytest.raises(ValueError, match="enb"):
        ch.gate_delays(table, VDD, count_start, count_stop)
    table, count_start, count_stop = gate_table()
    with pytest.raises(ValueError, match="gate opening"):
        ch.gate_delays(table, VDD, count_start + 1 * NS, count_stop)
    table, count_start, count_stop = gate_table()
    table["v(xdivider.ckb)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        ch.gate_delays(table, VDD, count_start, count_stop)


RING = 8 * ch.F_REF
SHIFT = -14 * PS            # ref_clk fall less half a period after rep_edge
TO_DIVIDED = 28 * PS        # ph0 rise to div_clk
DUTY = 0.45


def frame_table(duty=DUTY):
    period = 1 / RING
    first = 1.0 * NS
    t = grid(first + 4 * ch.T_REF)
    rises = first - 3 * period + 17 * PS + np.arange(4 * 8 + 3) * period
    references = first + np.arange(4) * ch.T_REF
    return {"time": t, "v(ph0)": trapezoid(t, rises, rises + duty * period, 4 * PS),
            "v(xbbpd.rep_edge)": trapezoid(t, references + 20 * PS, references + ch.T_REF / 2),
            "v(ref_clk)": trapezoid(t, references, references + 20 * PS + ch.T_REF / 2 + SHIFT),
            "v(div_clk)": trapezoid(t, rises[3::8] + TO_DIVIDED, rises[3::8] + 4 * period)}, first


def test_gate_frame():
    for duty in (DUTY, 0.55):
        table, first = frame_table(duty)
        frame = ch.gate_frame(table, VDD, first)
        assert frame["reference_shift_s"] == pytest.approx(SHIFT, abs=0.3 * PS)
        assert frame["ring_to_divided_s"] == pytest.approx(TO_DIVIDED, abs=0.3 * PS)
        assert frame["ring_duty"] == pytest.approx(duty, abs=0.003)


def test_gate_frame_missing_input():
    table, first = frame_table()
    del table["v(ph0)"]
    with pytest.raises(ValueError, match="ph0"):
        ch.gate_frame(table, VDD, first)
    table, first = frame_table()
    table["v(div_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        ch.gate_frame(table, VDD, first)


def test_count_gate_adds_the_paths():
    delays = {"open_s": 15 * PS, "close_s": 30 * PS}
    frame = {"reference_shift_s": SHIFT, "ring_to_divided_s": TO_DIVIDED, "ring_duty": DUTY}
    gate = ch.count_gate(delays, frame)
    common = SHIFT + ch.LOGIC_DELAY + TO_DIVIDED
    assert gate["close_s"] == pytest.approx(common + 30 * PS)
    assert gate["open_s"] == pytest.approx(common + 15 * PS)
    assert gate["ring_duty"] == DUTY
    assert ch.LOGIC_DELAY == 2 * bench.T_LOGIC


def test_gate_distances_known_answers():
    # N = 8: the falling reference edge is four ring periods after a rise, so a closing 40 ps
    # later is 40 ps past a rise; N = 7 puts it 0.112 of a period before the next
    gate = {"close_s": 40 * PS, "open_s": 60 * PS, "ring_duty": 0.5}
    found = ch.gate_distances(gate, ratios=(7, 8))
    assert found[8]["close_s"] == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert found[8]["open_s"] == pytest.approx(96.25 * PS, abs=1e-3 * PS)
    assert found[8]["distance_s"] == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert found[8]["share"] == pytest.approx(0.128, abs=1e-6)
    period = 1 / (7 * ch.F_REF)
    assert found[7]["close_s"] == pytest.approx(period - (1290 * PS - 3 * period), abs=1e-3 * PS)


def test_gate_distances_pick_the_nearer_side_either_way():
    near_open = {"close_s": 40 * PS, "open_s": 146.25 * PS, "ring_duty": 0.5}
    near_close = {"close_s": 10 * PS, "open_s": 60 * PS, "ring_duty": 0.5}
    assert ch.gate_distances(near_open, ratios=(8,))[8]["distance_s"] == pytest.approx(10 * PS)
    assert ch.gate_distances(near_close, ratios=(8,))[8]["distance_s"] == pytest.approx(10 * PS)
    # the duty moves only the opening
    moved = ch.gate_distances({**near_open, "ring_duty": 0.45}, ratios=(8,))[8]
    assert moved["open_s"] == pytest.approx(abs(10 * PS - 0.05 / RING), abs=1e-3 * PS)
    assert moved["close_s"] == pytest.approx(40 * PS)


def test_gate_distance_matches_the_model_gate_phase():
    params = ch.model.CornerParams.load(Path(__file__).parent / "cases/corner_tt.json")
    for gate_s in (40 * PS, -25 * PS, 170 * PS):
        params.count_gate_s = gate_s
        for n in (6, 7, 8, 9):
            period = 1 / (n * ch.F_REF)
            phase = ch.model.Loop(params, n=n)._gate_phase(0.0, period)
            found = ch.gate_distances({"close_s": gate_s, "open_s": 0.0, "ring_duty": 0.5},
                                      ratios=(n,))[n]["close_s"]
            assert found == pytest.approx(abs(phase - round(phase)) * period, abs=1e-15)


# CORNER FILE SOURCE
def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *args],
                   cwd=folder, check=True, capture_output=True)


def test_circuits_commit(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/ring.sp").write_text("* ring\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "ring")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path,
                            capture_output=True, text=True).stdout.strip()
    (tmp_path / "notes.txt").write_text("outside circuits\n")
    assert ch.circuits_commit(tmp_path) == commit
    (tmp_path / "circuits/ring.sp").write_text("* ring changed\n")
    with pytest.raises(ValueError, match="uncommitted"):
        ch.circuits_commit(tmp_path)
    git(tmp_path, "checkout", "-q", "--", "circuits")
    (tmp_path / "circuits/extra.sp").write_text("* new\n")
    with pytest.raises(ValueError, match="uncommitted"):
        ch.circuits_commit(tmp_path)


def test_circuits_commit_outside_a_repository(tmp_path):
    with pytest.raises(ValueError, match="git"):
        ch.circuits_commit(tmp_path)


def test_cover_rises_walk_the_half_period():
    rises = np.diff(ch.cover_rises(PERIOD, 20))
    assert np.all(rises >= ch.SWEEP_PERIODS * PERIOD)
    assert np.all(rises < (ch.SWEEP_PERIODS + 0.5) * PERIOD)
    shares = np.sort((rises / HALF) % 1)
    assert shares[0] < 0.1 and shares[-1] > 0.9
    assert ch.cover_rises(PERIOD, 20) == ch.cover_rises(PERIOD, 20)


def test_centre_targets():
    targets = ch.centre_targets(40 * PS, 8)
    assert targets == pytest.approx(np.array([5, -5, 10, -10, 15, -15, 20, -20]) * PS)


def test_gap_targets():
    offsets = np.array([-70, -60, -10, 0, 10, 60]) * PS
    targets = ch.gap_targets(offsets, HALF, 3)
    assert targets == pytest.approx(np.array([-35, 35, 73.125]) * PS)
    assert ch.gap_targets(offsets[::-1], HALF, 3) == pytest.approx(targets)
    with pytest.raises(ValueError):
        ch.gap_targets([], HALF, 1)


def test_aimed_rises_hit_their_targets():
    targets = ch.centre_targets(WIDTH, 12)
    first = ch.START + ch.FREE_PERIODS * PERIOD
    rises = ch.aimed_rises(START_PHASE, PERIOD, targets, respond, DELAY, first)
    table, offsets, corrections = sweep_table(np.array(rises) + DELAY)
    assert offsets == pytest.approx(targets, abs=1e-15)
    assert np.all(np.diff(rises) >= ch.SWEEP_PERIODS * PERIOD)
    result = ch.analyse_sweep(table, VDD, rises)
    assert result["pulse_offsets_s"] == pytest.approx(targets, abs=0.02 * PS)


def test_aim_order_puts_a_steep_target_before_each_shallow_one():
    def slope(offset):
        return 0.3 if abs(offset) < 10 * PS else -0.1
    targets = np.array([-30, -20, -5, 0, 5, 20, 30, 40]) * PS
    order = ch.aim_order(list(targets[::-1]), slope)
    assert order == pytest.approx(np.array([-5, -30, 0, -20, 5, 20, 0, 30, 0, 40]) * PS, abs=1e-18)
    for earlier, later in zip(order, order[1:]):
        assert slope(earlier) >= ch.STEEP_SLOPE or slope(later) >= ch.STEEP_SLOPE
    assert ch.aim_order([], slope) == []


def test_aim_refit_finds_the_grid_and_the_half_period():
    # aims from a grid 2 ps early and a half period 0.1% short, with a prediction 10% low
    targets = ch.aim_order(ch.dense_targets(WIDTH, 3 * PS), lambda offset: 0.3)
    first = ch.START + ch.FREE_PERIODS * PERIOD

    def low(offset):
        return 0.9 * respond(offset)
    grid, half = START_PHASE - 2 * PS, HALF * 0.999
    rises = ch.aimed_rises(grid, 2 * half, targets, low, DELAY, first,
                           spacing=ch.dense_spacing(HALF, WIDTH))
    table, offsets, corrections = sweep_table(np.array(rises) + DELAY)
    assert max(abs(offsets - targets)) > 5 * PS
    found_grid, found_half = ch.aim_refit(targets, offsets, [low(t) for t in targets], corrections,
                                          np.array(rises) + DELAY, grid, half)
    assert found_half == pytest.approx(HALF, rel=1e-6)
    assert ch.wrap(found_grid - START_PHASE, HALF) == pytest.approx(0, abs=0.1 * PS)
    # aimed again from the refit, with the true corrections predicted, every pulse lands
    rises = ch.aimed_rises(found_grid, 2 * found_half, targets, respond, DELAY, first,
                           spacing=ch.dense_spacing(HALF, WIDTH))
    table, offsets, _ = sweep_table(np.array(rises) + DELAY)
    assert offsets == pytest.approx(targets, abs=0.2 * PS)
    assert np.min(np.diff(rises)) >= ch.dense_spacing(HALF, WIDTH)
    with pytest.raises(ValueError):
        ch.aim_refit(targets[:2], offsets[:2], [0, 0], [0, 0], rises[:2], grid, half)


def test_ring_with_neighbours(monkeypatch):
    lines = ["title", "Xring a b ring", "Rinj low inj_pulse 2000", "Xretime low ph0 div_clk vdd 0 retime",
             "Xoutbuf ph2 clk_out vdd 0 outbuf"]
    monkeypatch.setattr(ch.ring, "deck_lines", lambda corner, band, fine: list(lines))
    body = ch.ring_with_neighbours(None, 17, 41)
    assert "Rinj low inj_pulse 2000" not in body and "title" not in body
    assert ch.DRIVEN[0] in body and ch.DRIVEN[1] in body
    assert "Xoutbuf ph2 clk_out vdd 0 outbuf" in body
    monkeypatch.setattr(ch.ring, "deck_lines", lambda corner, band, fine: lines[:2] + lines[3:])
    with pytest.raises(ch.spice.SimulationError):
        ch.ring_with_neighbours(None, 17, 41)


# DETECTION-PATH MISMATCH
class Stopped(Exception):
    pass


@pytest.fixture(scope="module")
def kit_corner(tmp_path_factory):
    return spice.corner_standalone("ff_cold", tmp_path_factory.mktemp("corner"))


def free_body(corner, seed):
    return ch.lock_body(corner, 39, 40, [ch.LOCK_PROBE], [], 0.0, 0.0, seed)


def detection_values(corner, seed, cells=("injgen", "retime", "bbpd", "ring", "divider")):
    offsets = detector.detection_offsets(Path(corner.netlist).read_text(), seed)
    return [f"delvtrand={value:.6e}" for key, value in offsets.items()
            if key.split(".")[0] in cells]


def test_locked_deck_carries_the_seed(kit_corner):
    plain = "\n".join(free_body(kit_corner, None))
    seeded = "\n".join(free_body(kit_corner, 6))
    assert "delvtrand" not in plain and f".include {kit_corner.netlist}" in plain
    assert f".include {kit_corner.netlist}" not in seeded
    values = detection_values(kit_corner, 6)
    assert len(values) > 20 and all(value in seeded for value in values)
    assert "\n".join(free_body(kit_corner, 6)) == seeded
    assert not any(value in "\n".join(free_body(kit_corner, 7)) for value in values)


def test_locked_deck_matches_the_loop_deck(kit_corner, tmp_path):
    """The same seed gives the detector and the injection generator the same offsets in the
    locked-offset deck as in the lock run's loop deck."""
    loop = bench.loop_deck(kit_corner, tmp_path / "lock_top.vvp", "0 0 1e-9 0", 2e-9,
                           ["v(early)"], seed=6)
    locked = "\n".join(free_body(kit_corner, 6))
    values = detection_values(kit_corner, 6, ("injgen", "bbpd", "retime"))
    assert values and all(value in loop and value in locked for value in values)


def test_with_mismatch_refuses(kit_corner):
    body = free_body(kit_corner, None)
    assert ch.with_mismatch(kit_corner, body, None) == body
    cut = [line for line in body if line != f".include {kit_corner.netlist}"]
    with pytest.raises(spice.SimulationError, match="exactly once"):
        ch.with_mismatch(kit_corner, cut, 6)
    with pytest.raises(spice.SimulationError, match="exactly once"):
        ch.with_mismatch(kit_corner, body + [f".include {kit_corner.netlist}"], 6)
    for seed in (-1, "6", 2.5):
        with pytest.raises(detector.DetectorError):
            ch.with_mismatch(kit_corner, body, seed)


@pytest.mark.parametrize("seed", [None, 6])
def test_locked_offsets_pass_the_seed(monkeypatch, kit_corner, tmp_path, seed):
    """Both runs of the locked offsets carry the seed, the free run and the locked run."""
    centre = ch.LOCK_PROBE + DELAY
    free, _, _ = sweep_table(np.array([centre]), stop=ch.LOCK_FIRST)
    decks = []

    def simulate(folder, name, body, tstop, probes):
        decks.append("\n".join(body))
        if len(decks) == 1:
            return free
        raise Stopped

    monkeypatch.setattr(ch, "simulate", simulate)
    offsets = np.linspace(-HALF / 2, HALF / 2, 21)
    injection = {"offset_s": list(offsets), "correction_s": [respond(x) for x in offsets]}
    with pytest.raises(Stopped):
        ch.locked_offsets(kit_corner, 39, 40, injection, tmp_path, lambda text: None, seed)
    assert len(decks) == 2
    for deck in decks:
        assert ("delvtrand" in deck) is (seed is not None)
    if seed is not None:
        assert all(value in decks[1] for value in detection_values(kit_corner, seed))


@pytest.mark.parametrize("seed", [None, 6])
def test_injection_response_passes_the_seed(monkeypatch, kit_corner, tmp_path, seed):
    decks = []

    def simulate(folder, name, body, tstop, probes):
        decks.append("\n".join(body))
        raise Stopped

    monkeypatch.setattr(ch, "simulate", simulate)
    with pytest.raises(Stopped):
        ch.injection_response(kit_corner, 39, 40, tmp_path, PERIOD, lambda text: None, seed=seed)
    assert ("delvtrand" in decks[0]) is (seed is not None)
