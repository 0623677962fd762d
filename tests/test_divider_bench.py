import numpy as np
import pytest

from pavett import divider_bench as bench
from pavett import measure, ring

VDD = 0.7
STEP = 1e-12


def clock_edges(period, high, count):
    rises = np.arange(count) * period
    return rises, rises + high


# EXPECTED CYCLES

def test_eleven_cycles_in_a_window():
    rises, falls = clock_edges(200e-12, 100e-12, 50)
    assert bench.expected_cycles(rises, falls, 1.05e-9, 3.05e-9) == (11, 11)


def test_twelve_cycles_in_a_longer_window():
    rises, falls = clock_edges(200e-12, 100e-12, 50)
    assert bench.expected_cycles(rises, falls, 0.85e-9, 3.05e-9) == (12, 12)


def test_window_edge_on_a_clock_edge_allows_both_counts():
    rises, falls = clock_edges(200e-12, 100e-12, 50)
    assert bench.expected_cycles(rises, falls, 1.09e-9, 3.25e-9) == (11, 12)


def test_high_intervals_are_counted_not_low_ones():
    # 30% duty: the window holds one high interval but two low ones
    rises, falls = clock_edges(100e-12, 30e-12, 40)
    assert bench.expected_cycles(rises, falls, 1.04e-9, 1.14e-9, guard=5e-12) == (1, 1)
    assert bench.expected_cycles(falls[:-1], rises[1:], 1.04e-9, 1.14e-9, guard=5e-12) == (2, 2)


def test_window_outside_the_clock_fails():
    rises, falls = clock_edges(200e-12, 100e-12, 10)
    with pytest.raises(ValueError):
        bench.expected_cycles(rises, falls, 1.0e-9, 3.0e-9)
    with pytest.raises(ValueError):
        bench.expected_cycles(rises, falls, 1.0e-9, 0.5e-9)
    with pytest.raises(ValueError):
        bench.expected_cycles([], [], 1.0e-9, 2.0e-9)


# COUNT READ

def count_bits(t, value):
    return [np.full(t.size, VDD * (value >> k & 1)) for k in range(bench.BITS)]


def test_count_read_from_the_bits():
    t = np.linspace(0, 1e-9, 11)
    assert bench.read_count(t, count_bits(t, 361), 0.5e-9, VDD) == 361
    assert bench.read_count(t, count_bits(t, 301), 0.5e-9, VDD) == 301
    half = np.full(t.size, VDD)
    assert bench.read_cycles(t, count_bits(t, 361), half, 0.5e-9, VDD) == 723


def test_count_bit_between_the_rails_fails():
    t = np.linspace(0, 1e-9, 11)
    bits = count_bits(t, 5)
    bits[3] = np.full(t.size, 0.4)
    with pytest.raises(ValueError, match="cnt3"):
        bench.read_count(t, bits, 0.5e-9, VDD)


def test_count_read_needs_every_bit_and_a_time_inside():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        bench.read_count(t, count_bits(t, 5)[:8], 0.5e-9, VDD)
    with pytest.raises(ValueError):
        bench.read_count(t, count_bits(t, 5), 2e-9, VDD)


# DIVIDE RATIO

def test_ratio_counts_ring_cycles_per_divided_period():
    clock = np.arange(100) * 100e-12
    assert bench.ratios(clock, clock[3::6] + 20e-12, 0, 9e-9) == [6] * 14
    assert bench.ratios(clock, clock[3::9] + 20e-12, 0, 9e-9) == [9] * 9


# WHOLE RUN

FAST_PERIOD, SLOW_PERIOD = 150e-12, 400e-12
PLAN = [bench.Segment(bench.FAST, 9, reset=1.0e-9, span=3.5e-9),
        bench.Segment(bench.FAST, 6, reset=0.8e-9, window=1.2e-9),
        bench.Segment(bench.SLOW, 6, settle=0.5e-9, window=2.0e-9)]


GATE_DELAY = 20e-12         # cnt_en to the enable at the gate's NOR
CLOCK_DELAY = 6e-12         # ph0 to the clock at the NOR


def delayed(t, wave, delay):
    return np.interp(t - delay, t, wave)


def synthetic_run(plan=PLAN, fast=FAST_PERIOD, slow=SLOW_PERIOD, extra=None, gate=GATE_DELAY,
                  counted_gate=None):
    """Waveforms of a run in which the divider behaves as it should.

    extra maps a segment index to cycles wrongly added to that window's count. The count
    follows a gate that acts counted_gate after cnt_en (gate when None).
    """
    timings, tstop = bench.timeline(plan)
    t = np.arange(0, tstop, STEP)
    period = {bench.FAST: fast, bench.SLOW: slow}
    starts = [timing.start for timing in timings]
    rises, now = [], 13e-12
    while now < tstop:
        rises.append(now)
        now += period[timings[np.searchsorted(starts, now, "right") - 1].codes]
    rises = np.array(rises)
    clock = np.zeros(t.size)
    for rise, following in zip(rises, np.append(rises[1:], tstop)):
        clock[(t >= rise) & (t < rise + (following - rise) / 2)] = VDD
    table = {"time": t, "v(ph0)": clock}
    waves = bench.control_waves(timings)
    for name in ("div_rst", "cnt_en"):
        table[f"v({name})"] = VDD * np.interp(t, *zip(*waves[name]))
    table[bench.GATE_ENABLE] = VDD - delayed(t, table["v(cnt_en)"], gate + CLOCK_DELAY)
    table[bench.GATE_CLOCK] = VDD - delayed(t, clock, CLOCK_DELAY)
    lag = gate if counted_gate is None else counted_gate

    measured = measure.crossings(t, clock, VDD / 2, "rise")
    falls = measure.crossings(t, clock, VDD / 2, "fall")
    divided = np.zeros(t.size)
    state = np.zeros(t.size, dtype=int)
    parity = np.zeros(t.size, dtype=int)
    held = 0
    for k, timing in enumerate(timings):
        if timing.reset:
            # the divider runs from this release to the next reset, whatever the codes do
            stop = next((later.start for later in timings[k + 1:] if later.reset), tstop)
            running = measured[(measured > timing.release) & (measured < stop)]
            for edge, following in zip(running[::timing.n], running[1::timing.n]):
                divided[(t >= edge + 20e-12) & (t < following + 20e-12)] = VDD
            held = 0
            state[t >= timing.start] = 0
            parity[t >= timing.start] = 0
        if timing.enable_start is not None:
            on = measure.crossings(t, table["v(cnt_en)"], VDD / 2, "rise")
            off = measure.crossings(t, table["v(cnt_en)"], VDD / 2, "fall")
            index = int(np.argmin(np.abs(on - timing.enable_start)))
            opened, closed = on[index] + lag, off[index] + lag
            cycles, _ = bench.expected_cycles(measured, falls, opened, closed)
            # stage 0 toggles at each gck fall, the last one clipped by the closing gate
            toggles = falls[(falls > opened) & (falls < closed)]
            if np.interp(closed, t, clock) > VDD / 2:
                toggles = np.append(toggles, closed)
            inside = (t >= opened) & (t < closed)
            parity[inside] = held + np.searchsorted(toggles, t[inside], "right")
            held = (held + cycles + (extra or {}).get(k, 0)) % 1024
            state[t >= off[index]] = held
            parity[t >= closed] = held
    table["v(div_raw)"] = divided
    table[bench.RING_BIT] = VDD * (parity & 1)
    for bit in range(bench.BITS):
        table[f"v(cnt{bit})"] = VDD * (state >> (bit + 1) & 1)
    return table, timings


def test_correct_run_has_no_errors():
    table, timings = synthetic_run()
    result = bench.analyse(table, timings, VDD)
    assert result["count_errors"] == 0
    assert result["ratio_errors"] == 0
    assert result["windows"] == 2
    segments = result["segments"]
    assert [s.get("cycles") for s in segments] == [None, 8, 5]
    assert segments[1]["frequency"] == pytest.approx(1 / FAST_PERIOD, rel=1e-3)
    assert segments[2]["frequency"] == pytest.approx(1 / SLOW_PERIOD, rel=1e-3)


def test_window_is_timed_at_the_gate():
    table, timings = synthetic_run(gate=160e-12)
    opens, closes, to_fall, to_rise = bench.gate_instants(table, VDD)
    on = np.array([timing.enable_start for timing in timings if timing.enable_start is not None])
    assert to_fall == pytest.approx(CLOCK_DELAY, abs=0.5e-12)
    assert to_rise == pytest.approx(CLOCK_DELAY, abs=0.5e-12)
    assert opens - on == pytest.approx(np.full(2, 160e-12 + ring.T_EDGE / 2), abs=1e-12)
    result = bench.analyse(table, timings, VDD)
    assert result["count_errors"] == 0
    assert [s.get("expected") for s in result["segments"]] == [None, (8, 8), (6, 6)]
    # a count that follows cnt_en itself, not the gate 160 ps later, is wrong
    table, timings = synthetic_run(gate=160e-12, counted_gate=0.0)
    result = bench.analyse(table, timings, VDD)
    assert [s.get("cycles") for s in result["segments"]] == [None, 8, 5]
    assert result["count_errors"] == 2


def test_enable_rising_from_its_initial_condition_is_no_window():
    table, timings = synthetic_run()
    t = table["time"]
    table[bench.GATE_ENABLE] = np.where(t < 50e-12, 0.0, table[bench.GATE_ENABLE])
    assert bench.analyse(table, timings, VDD)["count_errors"] == 0
    # a glitch between the windows is
    gap = timings[1].enable_stop + 1e-9
    table[bench.GATE_ENABLE] = np.where((t > gap) & (t < gap + 0.1e-9), 0.0,
                                        table[bench.GATE_ENABLE])
    with pytest.raises(ValueError, match="gate opens"):
        bench.analyse(table, timings, VDD)


def test_missing_gate_node_fails():
    table, timings = synthetic_run()
    del table[bench.GATE_ENABLE]
    with pytest.raises(ValueError, match="enb"):
        bench.analyse(table, timings, VDD)


def test_wrong_count_is_an_error_in_either_window():
    for k in (1, 2):
        table, timings = synthetic_run(extra={k: 2})
        assert bench.analyse(table, timings, VDD)["count_errors"] == 1


def test_wrong_ratio_is_an_error():
    table, timings = synthetic_run()
    timings[1].n = 7
    assert bench.analyse(table, timings, VDD)["ratio_errors"] > 0


def test_divided_glitch_at_the_code_change_is_an_error():
    table, timings = synthetic_run()
    t = table["time"]
    glitch = (t > timings[2].start + 0.3e-9) & (t < timings[2].start + 0.35e-9)
    table["v(div_raw)"] = np.where(glitch, VDD, table["v(div_raw)"])
    assert bench.analyse(table, timings, VDD)["ratio_errors"] > 0


def test_single_cycle_bit_is_checked_in_every_window():
    # 8 and 5 cycles: the odd window leaves cnt_ring high, the even one moves only the pairs
    table, timings = synthetic_run()
    t = table["time"]
    assert bench.read_cycles(t, [table[f"v(cnt{k})"] for k in range(bench.BITS)],
                             table[bench.RING_BIT], timings[2].read, VDD) == 13


def test_inverted_single_cycle_bit_is_an_error():
    table, timings = synthetic_run()
    table[bench.RING_BIT] = VDD - table[bench.RING_BIT]
    result = bench.analyse(table, timings, VDD)
    assert result["count_errors"] == 2
    assert result["segments"][1]["cycles"] == 8


def test_single_cycle_bit_swapped_with_the_first_pair_bit_is_an_error():
    table, timings = synthetic_run()
    table[bench.RING_BIT], table["v(cnt0)"] = table["v(cnt0)"], table[bench.RING_BIT]
    result = bench.analyse(table, timings, VDD)
    assert result["count_errors"] == 2
    assert [s.get("cycles") for s in result["segments"]] == [None, 8, 6]


def test_single_cycle_bit_stuck_low_is_an_error():
    table, timings = synthetic_run()
    table[bench.RING_BIT] = np.zeros(table["time"].size)
    result = bench.analyse(table, timings, VDD)
    assert result["count_errors"] == 2
    assert result["segments"][2]["cycles"] == 4


def test_single_cycle_bit_that_misses_one_toggle_inside_a_window_is_an_error():
    table, timings = synthetic_run()
    t = table["time"]
    rises = measure.crossings(t, table["v(ph0)"], VDD / 2, "rise")
    rise = rises[rises > timings[1].enable_start + 0.5e-9][0]
    wrong = (t > rise - 20e-12) & (t < rise + 20e-12)
    table[bench.RING_BIT] = np.where(wrong, VDD - table[bench.RING_BIT], table[bench.RING_BIT])
    log = []
    result = bench.analyse(table, timings, VDD, log.append)
    assert result["count_errors"] == 1
    assert "cnt_ring wrong at 1 ring edges" in log[1]


def test_count_that_does_not_hold_is_an_error():
    table, timings = synthetic_run()
    t = table["time"]
    late = (t > timings[1].read - 1e-9) & (t < timings[1].read + 0.05e-9)
    table["v(cnt0)"] = np.where(late, VDD - table["v(cnt0)"], table["v(cnt0)"])
    assert bench.analyse(table, timings, VDD)["count_errors"] == 1


def test_count_left_after_a_reset_is_an_error():
    table, timings = synthetic_run()
    t = table["time"]
    stuck = (t > timings[1].release) & (t < timings[1].enable_start + 0.05e-9)
    table["v(cnt2)"] = np.where(stuck, VDD, table["v(cnt2)"])
    assert bench.analyse(table, timings, VDD)["count_errors"] == 1


def test_short_reset_fails():
    table, timings = synthetic_run(fast=400e-12)
    with pytest.raises(ValueError, match="under div_rst"):
        bench.analyse(table, timings, VDD)


def test_missing_or_garbled_waveform_fails(tmp_path):
    table, timings = synthetic_run()
    del table["v(cnt4)"]
    with pytest.raises(ValueError, match="cnt4"):
        bench.analyse(table, timings, VDD)
    table, timings = synthetic_run()
    del table[bench.RING_BIT]
    with pytest.raises(ValueError, match="cnt_ring"):
        bench.analyse(table, timings, VDD)
    path = tmp_path / "divider.txt"
    path.write_text("time v(ph0)\n0 0\n1e-12 zero\n")
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_missing_window_fails():
    table, timings = synthetic_run()
    table["v(cnt_en)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError):
        bench.analyse(table, timings, VDD)


# STIMULUS

def test_ratio_changes_only_under_reset():
    timings, _ = bench.timeline(bench.PLAN)
    waves = bench.control_waves(timings)
    for name in ("n_sel0", "n_sel1"):
        assert waves[name][0][1] == 1 and waves[name][-1][1] == 0
        for when, _ in waves[name][1:]:
            assert np.interp(when, *zip(*waves["div_rst"])) == 1


def test_codes_step_to_the_slow_end_with_the_divider_running():
    timings, _ = bench.timeline(bench.PLAN)
    waves = bench.control_waves(timings)
    assert waves["band5"][0][1] == 0 and waves["band5"][-1][1] == 1
    assert waves["fine62"][0][1] == 0 and waves["fine62"][-1][1] == 1
    change = waves["band5"][-1][0]
    assert np.interp(change, *zip(*waves["div_rst"])) == 0
    assert np.interp(change, *zip(*waves["cnt_en"])) == 0
    assert timings[2].enable_start - change > 2e-9


def test_plan_without_a_first_reset_or_changing_n_is_refused():
    with pytest.raises(ValueError):
        bench.timeline([bench.Segment(bench.FAST, 6, settle=1e-9, window=1e-9)])
    with pytest.raises(ValueError):
        bench.timeline([bench.Segment(bench.FAST, 6, reset=1e-9, window=1e-9),
                        bench.Segment(bench.SLOW, 9, settle=1e-9, window=1e-9)])


def test_count_read_two_reference_cycles_after_the_window():
    timings, tstop = bench.timeline(bench.PLAN)
    assert timings[1].read - timings[1].enable_stop == pytest.approx(5e-9)
    assert timings[1].read < timings[2].start
    assert timings[-1].read < tstop


# NUMERICAL ABORTS

def fake_runs(monkeypatch, tmp_path, outcomes):
    """spice.run stand-in that writes a log and fails or passes in the given order."""
    steps = []

    def run(text, folder, name, tstop):
        steps.append(float(text))
        log = outcomes.pop(0)
        (tmp_path / f"{name}.log").write_text(log)
        if log != "fine":
            raise bench.spice.SimulationError(f"ngspice exit code 1, see {name}.log")
        return log

    monkeypatch.setattr(bench.spice, "run", run)
    return steps


def test_numerical_abort_is_rerun_at_a_smaller_step(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["Timestep too small; time = 1.8e-10", "fine"])
    assert bench.simulate(str, tmp_path, "divider", 1e-9) == "fine"
    assert steps == [2e-12, 1.5e-12]
    assert (tmp_path / "divider_abort0.log").is_file()


def test_other_failures_and_the_last_abort_are_not_rerun(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt"])
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate(str, tmp_path, "divider", 1e-9)
    assert steps == [2e-12]
    steps = fake_runs(monkeypatch, tmp_path, ["timestep too small"] * 3)
    with pytest.raises(bench.spice.SimulationError):
        bench.simulate(str, tmp_path, "divider", 1e-9)
    assert steps == [2e-12, 1.5e-12, 1e-12]


# LONG COUNT

LONG_WINDOWS = ((1.05e-9, 5.05e-9), (6.05e-9, 10.05e-9))


def synthetic_long_count(period=200e-12, windows=LONG_WINDOWS, end=12e-9, left=0, drop=0,
                         flips=()):
    t = np.arange(0, end, period / 20)
    clock = np.where((t % period) < period / 2, VDD, 0.0)
    enable = np.zeros(t.size)
    steps = []
    for on, off in windows:
        enable[(t >= on) & (t < off)] = VDD
        for rise in np.arange(0, end, period):
            if rise + period / 2 > on and rise < off:
                steps.append(min(rise + period / 2, off))
    cycles = left + np.searchsorted(np.sort(steps), t, side="right")
    cycles = np.where(t > windows[-1][0], cycles - drop, cycles)
    table = {"time": t, "v(clk)": clock, "v(cnt_en)": enable,
             bench.RING_BIT: VDD * (cycles & 1),
             bench.GATE_ENABLE: VDD - delayed(t, enable, CLOCK_DELAY),
             bench.GATE_CLOCK: VDD - delayed(t, clock, CLOCK_DELAY)}
    for k in range(bench.BITS):
        bit = (cycles >> (k + 1)) & 1
        for flipped, when in flips:
            if flipped == k:
                bit = np.where(t >= when, 1 - bit, bit)
        table[f"v(cnt{k})"] = VDD * bit
    return table


def test_long_count_reads_every_held_count():
    result = bench.check_long_count(synthetic_long_count(), VDD, windows=2)
    assert result == {"long_count_errors": 0, "long_count_reads": 4, "long_count_cycles": 42}


def test_upper_bit_flipping_either_way_is_an_error():
    # 21 pairs = 0b10101 at the end: cnt3 flips up and cnt4 flips down inside window 1
    flips = [((3, 8e-9),), ((4, 8e-9),)]
    for flip in flips:
        result = bench.check_long_count(synthetic_long_count(flips=flip), VDD, windows=2)
        assert result["long_count_errors"] == 2
    result = bench.check_long_count(synthetic_long_count(flips=((3, 5.8e-9),)), VDD, windows=2)
    assert result["long_count_errors"] == 3


def test_one_cycle_short_or_a_count_after_reset_is_an_error():
    result = bench.check_long_count(synthetic_long_count(drop=1), VDD, windows=2)
    assert result["long_count_errors"] == 2
    result = bench.check_long_count(synthetic_long_count(left=4), VDD, windows=2)
    assert result["long_count_errors"] == 5


def test_long_count_bit_between_the_rails_is_an_error():
    table = synthetic_long_count()
    table["v(cnt2)"] = np.full(table["time"].size, VDD / 2)
    assert bench.check_long_count(table, VDD, windows=2)["long_count_errors"] == 5


def test_long_count_missing_wave_or_window_fails():
    table = synthetic_long_count()
    del table["v(cnt8)"]
    with pytest.raises(ValueError, match="cnt8"):
        bench.check_long_count(table, VDD, windows=2)
    with pytest.raises(ValueError, match="windows planned"):
        bench.check_long_count(synthetic_long_count(), VDD, windows=3)


def test_long_count_reaches_the_top_bit_and_rests_its_clock_long():
    windows, tstop = bench.long_timeline()
    pairs = sum(round((off - on) / bench.LONG_PERIOD) for on, off in windows) // 2
    assert pairs >= 1 << (bench.BITS - 1)
    assert tstop - windows[0][0] >= 100e-9
    for on, off in windows:
        assert off - on == pytest.approx(32 * 2.5e-9, rel=1e-3)
        phase = (on % bench.LONG_PERIOD) / bench.LONG_PERIOD
        assert phase == pytest.approx(0.5, abs=1e-6)
