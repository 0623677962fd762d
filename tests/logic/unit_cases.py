import json
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from pavett.cosim import (ACQUIRE, CODES, CONTROL, COUNT, ENABLE, FAIL, FRACTION, GEARS, INJECT,
                          INJECT_ALLOWED, MANUAL, MANUAL_MODE, RATIO, RELEASE_EDGES, RESET, SEARCH,
                          STATUS, TRACK, Harness, proven_cycles, run_limit)

RUN_LIMIT = run_limit()
GEARS_RESET = 7 | 2 << 3 | 15 << 6 | 7 << 10
ALTERNATE = "01"


async def table_harness(dut, name, counts, early=ALTERNATE, start=0, n=8):
    path = Path(f"table_{name}.json")
    path.write_text(json.dumps(dict(counts=counts, early=early, start=start)))
    harness = Harness(dut, path, n=n, model="table_model")
    await harness.start()
    return harness


async def calibrate(harness, n=8):
    await harness.write(RATIO, n)
    await harness.write(CONTROL, ENABLE | INJECT_ALLOWED)


def entries(harness, state):
    """Sample indices at which the state was entered."""
    states = harness.column("state")
    return [index for index in range(1, len(states)) if states[index] == state and states[index - 1] != state]


def spans(harness, name, start=0, stop=None):
    """(first, length) of every run of 1 in a column."""
    values = harness.column(name, start, stop)
    found = []
    index = 0
    while index < len(values):
        if values[index]:
            first = index
            while index < len(values) and values[index]:
                index += 1
            found.append((start + first, index - first))
        index += 1
    return found


async def until_state(harness, state, limit):
    cycle = await harness.run_until(lambda sample: sample.state == state, limit)
    assert cycle is not None, f"state {state} not reached in {limit} cycles"
    return cycle


def sequence_hook(values):
    """Drives early from values, one a cycle, then hands back to the model."""
    left = list(values)

    def hook(harness):
        if left:
            harness.force_early = left.pop(0)
        else:
            harness.force_early = None
            harness.hooks.remove(hook)
    return hook


async def lock_on_table(harness, n=8):
    await calibrate(harness, n)
    cycle = await harness.run_until(lambda sample: sample.lock, 1200)
    assert cycle is not None, "no lock on the table"
    return cycle


# BAND SEARCH
async def search_result(dut, name, counts, n=8):
    harness = await table_harness(dut, name, counts, n=n)
    try:
        await calibrate(harness, n)
        cycle = await harness.run_until(lambda sample: sample.state in (ACQUIRE, FAIL), 400)
        assert cycle is not None, "the search did not end"
        search = entries(harness, SEARCH)[0]
        windows = spans(harness, "cnt_en", search, cycle)
        return harness, harness.last, search, cycle, windows
    finally:
        harness.stop()


@cocotb.test()
async def search_keeps_slower_band_when_nearer(dut):
    counts = [300 - 4 * band for band in range(64)]        # 42: 132, 43: 128
    _, last, search, end, windows = await search_result(dut, "slower", counts)
    assert last.state == ACQUIRE and last.band == 43, (last.state, last.band)
    assert len(windows) == 6 and all(length == 32 for _, length in windows), windows
    assert end - search <= 6 * 37 + 4, end - search


@cocotb.test()
async def search_keeps_faster_band_when_nearer(dut):
    counts = [209 - 4 * band for band in range(64)]        # 20: 129, 21: 125
    _, last, _, _, _ = await search_result(dut, "faster", counts)
    assert last.state == ACQUIRE and last.band == 20, (last.state, last.band)


@cocotb.test()
async def search_band_settles_before_each_window(dut):
    counts = [300 - 4 * band for band in range(64)]
    harness, _, _, _, windows = await search_result(dut, "settle", counts)
    bands = harness.column("band")
    trials = []
    for first, length in windows:
        held = set(bands[first - 2:first + length + 2])
        assert len(held) == 1, f"band moved within two cycles of the window at {first}: {held}"
        trials.append(bands[first])
    assert trials == [32, 48, 40, 44, 42, 43], trials


@cocotb.test()
async def search_counts_band_zero_when_every_step_is_slow(dut):
    counts = [124 - band for band in range(64)]
    _, last, _, _, windows = await search_result(dut, "zero", counts)
    assert last.state == ACQUIRE and last.band == 0, (last.state, last.band)
    assert len(windows) == 7, windows
    _, last, _, _, _ = await search_result(dut, "zero_n9", counts, n=9)
    assert last.state == FAIL and last.cal_fail == 1, (last.state, last.cal_fail)


@cocotb.test()
async def search_fails_beyond_eight_percent(dut):
    # 8% of 16 N = 128 is 10.24 counts
    for count, state, band in ((118, ACQUIRE, 0), (117, FAIL, None), (138, ACQUIRE, 63), (139, FAIL, None)):
        _, last, _, _, _ = await search_result(dut, f"edge_{count}", [count] * 64)
        assert last.state == state, (count, last.state)
        assert last.cal_fail == (state == FAIL), (count, last.cal_fail)
        if band is not None:
            assert last.band == band, (count, last.band)


@cocotb.test()
async def window_count_wraps_modulo_512(dut):
    harness = await table_harness(dut, "wrap", [128] * 64, start=1000)
    try:
        await calibrate(harness)
        await until_state(harness, ACQUIRE, 400)
        assert await harness.read(COUNT) == 128
        assert harness.last.band == 0
    finally:
        harness.stop()


# SEQUENCE
@cocotb.test()
async def sequence_slots_and_divider_restart(dut):
    harness = await table_harness(dut, "sequence", [128] * 64)
    try:
        lock = await lock_on_table(harness)
        acquire = entries(harness, ACQUIRE)[0]
        track = entries(harness, TRACK)[0]
        inject = entries(harness, INJECT)[0]
        assert track - acquire == 180, track - acquire
        assert inject - track == 50, inject - track
        assert lock - inject == 64, lock - inject
        assert spans(harness, "div_rst", acquire) == [(acquire, 2)]
        assert not any(harness.column("div_rst", entries(harness, SEARCH)[0], acquire))
        injecting = [sample.inj_en for sample in harness.samples[track:]]
        assert injecting == [int(sample.state == INJECT) for sample in harness.samples[track:]]
        windows = spans(harness, "cnt_en", acquire, lock)[1:-1]
        assert len(windows) >= 3 and all(length == 32 for _, length in windows), windows
        gaps = [second[0] - (first[0] + first[1]) for first, second in zip(windows, windows[1:])]
        assert gaps and all(gap == 2 for gap in gaps), gaps
    finally:
        harness.stop()


@cocotb.test()
async def disable_returns_to_reset(dut):
    harness = await table_harness(dut, "disable", [128] * 64)
    try:
        await lock_on_table(harness)
        await harness.write(CONTROL, INJECT_ALLOWED)
        await harness.tick()
        last = harness.last
        assert (last.state, last.div_rst, last.band, last.fine, last.inj_en, last.lock, last.cnt_en) == \
            (RESET, 1, 32, 32, 0, 0, 0), last
    finally:
        harness.stop()


@cocotb.test()
async def ratio_write_restarts_search(dut):
    harness = await table_harness(dut, "ratio", [128] * 64)
    try:
        await harness.write(RATIO, 7)
        await harness.tick(20)
        assert set(harness.column("state")) == {RESET}, "a write while disabled starts nothing"
        await lock_on_table(harness, 8)
        await harness.write(RATIO, 8)
        await harness.tick()
        assert harness.last.state == SEARCH and harness.last.lock == 0
    finally:
        harness.stop()


# BAND STEPS
@cocotb.test()
async def band_step_moves_integral_back_at_the_same_edge(dut):
    counts = [128 + 2 * (40 - band) for band in range(64)]  # the search keeps band 40
    for early, step in ((1, 1), (0, -1)):
        harness = await table_harness(dut, f"step_{early}", counts)
        try:
            harness.force_early = early
            await calibrate(harness)
            await until_state(harness, ACQUIRE, 400)
            assert harness.last.band == 40
            cycle = await harness.run_until(lambda sample: sample.band != 40, 150)
            assert cycle is not None, "no band step"
            before, after = harness.samples[cycle - 1], harness.samples[cycle]
            assert after.band == 40 + step, after.band
            # The code before the step holds the proportional step and a dither carry, the one after neither.
            kp = 1 << (2 * (GEARS_RESET & 7) - 11)    # 2^(2 kp - 11) units, whole from kp 6 up
            if step > 0:
                assert before.fine >= 59 and before.fine - 22 - kp <= after.fine <= before.fine - 20 - kp, (before, after)
            else:
                assert before.fine <= 4 and before.fine + 20 + kp <= after.fine <= before.fine + 22 + kp, (before, after)
        finally:
            harness.stop()


@cocotb.test()
async def band_step_past_zero_fails(dut):
    # In band 0 the code runs down to 0 with no band step, the decision stays
    # one-sided through acquire, and the first attempt fails with the integral at 0.
    harness = await table_harness(dut, "past_zero", [128] * 64)
    try:
        harness.force_early = 0
        await calibrate(harness)
        await until_state(harness, FAIL, 1000)
        assert harness.last.cal_fail == 1 and harness.last.band == 0
        assert len(entries(harness, SEARCH)) == 1
        codes = {sample.fine for sample in harness.samples if sample.band == 0 and sample.state == ACQUIRE}
        assert {0, 1, 2, 3} <= codes, sorted(codes)
    finally:
        harness.stop()


@cocotb.test()
async def band_step_past_63_fails(dut):
    harness = await table_harness(dut, "past_63", [128 + 2 * (60 - band) for band in range(64)])
    try:
        harness.force_early = 1
        await calibrate(harness)
        await until_state(harness, FAIL, 1000)
        assert harness.last.cal_fail == 1 and harness.last.band == 63
        assert len(entries(harness, SEARCH)) == 1
        codes = {sample.fine for sample in harness.samples if sample.band == 63 and sample.state == ACQUIRE}
        assert {60, 61, 62, 63} <= codes, sorted(codes)
    finally:
        harness.stop()


@cocotb.test()
async def handover_goes_back_to_acquire_and_keeps_lock(dut):
    harness = await table_harness(dut, "handover", [128] * 64)
    try:
        await lock_on_table(harness)
        await harness.write(GEARS, GEARS_RESET & ~(0xF << 10) | 10 << 10)
        band = harness.last.band
        harness.hooks.append(sequence_hook([1, 1, 0] * 200))
        cycle = await harness.run_until(lambda sample: sample.state == ACQUIRE, 400)
        assert cycle is not None, "no hand-over"
        harness.hooks.clear()
        harness.force_early = None
        before, after = harness.samples[cycle - 1], harness.samples[cycle]
        assert before.state == INJECT and before.fine >= 59 and after.band == band + 1, (before, after)
        assert before.fine - 22 <= after.fine <= before.fine - 20, (before, after)
        assert after.inj_en == 0 and after.lock == 1
        track = await until_state(harness, TRACK, 200)
        assert track - cycle == 178, track - cycle
        await until_state(harness, INJECT, 150)
        assert (await harness.read(STATUS)) >> 8 & 0xF == 1
        assert all(harness.column("lock", cycle)), "lock held through the hand-over"
        assert not any(harness.column("div_rst", cycle)), "the divider keeps running"
        assert not any(harness.column("lol", cycle)) and not any(harness.column("cal_fail", cycle))
        assert entries(harness, SEARCH) == [entries(harness, SEARCH)[0]], "no new search"
    finally:
        harness.stop()


@cocotb.test()
async def handover_count_saturates_at_15(dut):
    harness = await table_harness(dut, "saturate", [128] * 64)
    try:
        await lock_on_table(harness)
        # Both gears barely move in acquire and track, and the low gear in inject
        # climbs a third of a unit a cycle, so every pass through inject hands over.
        await harness.write(GEARS, 10 << 10)
        harness.hooks.append(sequence_hook([1, 1, 0] * 4000))
        counts = []
        for _ in range(17):
            cycle = await harness.run_until(lambda sample: sample.state == ACQUIRE, 700)
            assert cycle is not None, f"hand-over {len(counts) + 1} did not come"
            counts.append((await harness.read(STATUS)) >> 8 & 0xF)
            await until_state(harness, INJECT, 600)
        assert counts == list(range(1, 16)) + [15, 15], counts
        assert all(harness.column("lock", entries(harness, ACQUIRE)[1]))
    finally:
        harness.stop()


@cocotb.test()
async def handover_acquire_failure_is_loss_of_lock(dut):
    harness = await table_harness(dut, "handover_fail", [128] * 64)
    try:
        await lock_on_table(harness)
        await harness.write(GEARS, GEARS_RESET & ~(0xF << 10) | 10 << 10)
        harness.force_early = 1
        cycle = await harness.run_until(lambda sample: sample.state == ACQUIRE, 400)
        assert cycle is not None, "no hand-over"
        search = await until_state(harness, SEARCH, 200)
        assert search - cycle == 178, search - cycle
        assert harness.last.lol == 1 and harness.last.cal_fail == 0 and harness.last.lock == 0
        assert all(harness.column("lock", cycle, search))
    finally:
        harness.stop()


# LOSS OF LOCK
@cocotb.test()
async def run_limit_clears_lock(dut):
    for length, lost in ((RUN_LIMIT, False), (RUN_LIMIT + 1, True)):
        harness = await table_harness(dut, f"run_{length}", [128] * 64)
        try:
            await lock_on_table(harness)
            start = harness.cycle
            harness.hooks.append(sequence_hook([1, 0] * 10 + [1] * length + [0, 1] * 20))
            await harness.tick(20 + length + 40)
            assert (1 in harness.column("lol", start)) == lost, (length, lost)
            assert (SEARCH in harness.column("state", start)) == lost
        finally:
            harness.stop()


@cocotb.test()
async def pair_count_within_one_of_16n(dut):
    # Lock in track, where the pair count is the only count rule.
    harness = await table_harness(dut, "count", [128] * 64)
    try:
        await harness.write(RATIO, 8)
        await harness.write(CONTROL, ENABLE)
        cycle = await harness.run_until(lambda sample: sample.lock, 1200)
        assert cycle is not None and harness.last.state == TRACK
        start = harness.cycle
        harness.loop.params.counts[:] = [129] * 64
        await harness.tick(120)
        assert all(harness.column("lock", start)), "a count one above holds lock"
        harness.loop.params.counts[:] = [130] * 64
        cleared = await harness.run_until(lambda sample: not sample.lock, 80)
        assert cleared is not None, "a count two above clears lock"
        assert harness.last.lol == 1
    finally:
        harness.stop()


async def window_opened(harness, limit=80):
    """Waits until cnt_en has been high for ten cycles of a new window; that cycle."""
    cycle = await harness.run_until(lambda sample: sample.cnt_en == 0, limit)
    assert cycle is not None
    cycle = await harness.run_until(lambda sample: sample.cnt_en == 1, limit)
    assert cycle is not None
    await harness.tick(10)
    return harness.cycle


@cocotb.test()
async def ring_cycle_offset_that_returns_keeps_lock(dut):
    harness = await table_harness(dut, "returns", [128] * 64)
    try:
        await lock_on_table(harness)
        await harness.tick(80)
        start = await window_opened(harness)
        harness.loop.add_cycles(1)
        await window_opened(harness)
        harness.loop.add_cycles(-1)
        await harness.tick(150)
        assert all(harness.column("lock", start)), "a one-window offset keeps lock"
        assert harness.last.state == INJECT
    finally:
        harness.stop()


@cocotb.test()
async def ring_cycle_offset_that_stays_clears_lock(dut):
    for cycles in (1, -1):
        harness = await table_harness(dut, f"stays_{cycles}", [128] * 64)
        try:
            await lock_on_table(harness)
            await harness.tick(80)
            start = await window_opened(harness)
            harness.loop.add_cycles(cycles)
            cleared = await harness.run_until(lambda sample: not sample.lock, 100)
            assert cleared is not None, f"an offset of {cycles} that stays clears lock"
            # the window under way and the next one, each 34 cycles
            assert cleared - start <= 2 * 34, cleared - start
            assert harness.last.lol == 1 and harness.last.state == SEARCH
        finally:
            harness.stop()


@cocotb.test()
async def count_off_before_lock_fails_twice_then_cal_fail(dut):
    harness = await table_harness(dut, "count_off", [130] * 64)
    try:
        await calibrate(harness)
        await until_state(harness, FAIL, 2000)
        assert len(entries(harness, SEARCH)) == 2
        assert 1 not in harness.column("lock") and 1 not in harness.column("inj_en")
    finally:
        harness.stop()


async def fail_once_then_lock(harness):
    """One failed attempt with the decision held early, then the loop left to lock."""
    harness.force_early = 1
    await calibrate(harness)
    await until_state(harness, ACQUIRE, 400)
    await until_state(harness, SEARCH, 400)
    harness.force_early = None
    await harness.run_until(lambda sample: sample.lock, 600)


@cocotb.test()
async def history_clears_on_lock(dut):
    harness = await table_harness(dut, "history", [128] * 64)
    try:
        await fail_once_then_lock(harness)
        await harness.tick(proven_cycles())
        harness.force_early = 1
        cycle = await harness.run_until(lambda sample: sample.state == SEARCH, RUN_LIMIT + 80)
        assert cycle is not None and harness.last.lol == 1
        await until_state(harness, ACQUIRE, 400)
        fail = await harness.run_until(lambda sample: sample.state in (FAIL, SEARCH), 400)
        assert fail is not None and harness.last.state == SEARCH, "one failure after a lock is no cal_fail"
        await until_state(harness, FAIL, 800)
    finally:
        harness.stop()


@cocotb.test()
async def short_lock_keeps_history(dut):
    # A lock lost before it has held PROVEN_CYCLES leaves the history as it was, so
    # the failure that follows on the same band is final.
    harness = await table_harness(dut, "short", [128] * 64)
    try:
        await fail_once_then_lock(harness)
        harness.force_early = 1
        cycle = await harness.run_until(lambda sample: sample.state in (FAIL, SEARCH), RUN_LIMIT + 80)
        assert cycle is not None and harness.last.state == FAIL, "the second failure on the band is final"
        assert harness.last.cal_fail == 1 and harness.last.lol == 1
    finally:
        harness.stop()


@cocotb.test()
async def failure_history_holds_two_bands(dut):
    # Attempts on bands 40, 44 and 48 fail in turn and rerun the search. A fourth on
    # 44, one of the last two failed bands, sets cal_fail.
    harness = await table_harness(dut, "alternate", [128] * 64)
    try:
        harness.force_early = 1
        plan = [40, 44, 48, 44]
        harness.loop.params.counts[:] = [128 + 2 * (plan[0] - band) for band in range(64)]
        await calibrate(harness)
        attempts = []
        while len(attempts) < 4:
            await until_state(harness, ACQUIRE, 600)
            attempts.append(harness.last.band)
            if len(attempts) < 4:
                harness.loop.params.counts[:] = [128 + 2 * (plan[len(attempts)] - band) for band in range(64)]
            cycle = await harness.run_until(lambda sample: sample.state != ACQUIRE, 400)
            assert cycle is not None, "acquire did not end"
            assert (harness.last.state == FAIL) == (len(attempts) == 4), (attempts, harness.last.state)
        assert attempts == plan, attempts
        assert harness.last.cal_fail == 1 and harness.last.lol == 0
    finally:
        harness.stop()


# MANUAL MODE
@cocotb.test()
async def manual_track_makes_no_transition(dut):
    harness = await table_harness(dut, "manual", [128] * 64)
    try:
        await harness.write(MANUAL, TRACK << 12 | 30 << 6 | 17)
        await harness.write(FRACTION, 0x3FF)
        await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)
        await harness.tick()
        assert (harness.last.state, harness.last.band, harness.last.fine) in ((TRACK, 17, 30), (TRACK, 17, 31))
        start = harness.cycle
        harness.force_early = 1
        await harness.tick(200)
        assert set(harness.column("state", start)) == {TRACK}
        assert set(harness.column("band", start)) == {17}
        assert max(harness.column("fine", start)) > 31, "the loop runs in manual track"
        assert 1 not in harness.column("inj_en", start)
    finally:
        harness.stop()


# REFERENCE PRECHARGE
PRECHARGE_CYCLES = 64
RESET_CYCLES = 8


def precharge_fall(harness, released, asserted=0):
    """Cycles from the logic's release to the first sample with ref_fast low after it.

    ref_fast must be high from the sample at which the reset was asserted on."""
    values = harness.column("ref_fast")
    assert all(values[asserted:released]), "ref_fast high through the reset"
    assert 0 in values[released:], "ref_fast never fell"
    return values.index(0, released) - released


@cocotb.test()
async def precharge_holds_reset_for_64_cycles(dut):
    harness = await table_harness(dut, "precharge", [128] * 64)
    try:
        await calibrate(harness)
        released = harness.powered + RELEASE_EDGES
        search = await until_state(harness, SEARCH, 100)
        assert harness.last.ref_fast == 0, f"search entered at cycle {search} with ref_fast high"
        fall = released + precharge_fall(harness, released)
        assert fall - released == PRECHARGE_CYCLES, fall - released
        assert search == fall + 1, (search, fall)
        assert set(harness.column("state", 0, search)) == {RESET}
        await until_state(harness, ACQUIRE, 300)
        window = spans(harness, "cnt_en")[0][0]
        assert window == search + 3, (window, search)
        assert not any(harness.column("ref_fast", fall)), "ref_fast stays low"
    finally:
        harness.stop()


@cocotb.test()
async def late_enable_keeps_eight_reset_cycles(dut):
    harness = await table_harness(dut, "late_enable", [128] * 64)
    try:
        await harness.tick(100)
        released = harness.powered + RELEASE_EDGES
        assert precharge_fall(harness, released) == PRECHARGE_CYCLES
        await calibrate(harness)
        enable = harness.writes[-1][0]
        search = await until_state(harness, SEARCH, 100)
        assert search - enable == RESET_CYCLES, search - enable
    finally:
        harness.stop()


@cocotb.test()
async def ratio_write_waits_for_precharge(dut):
    harness = await table_harness(dut, "precharge_ratio", [128] * 64)
    try:
        await calibrate(harness, 9)
        await harness.tick(20)
        await harness.write(RATIO, 7)
        await harness.tick(3)
        assert harness.last.state == RESET and harness.last.ref_fast == 1 and harness.last.n_sel == 1
        released = harness.powered + RELEASE_EDGES
        search = await until_state(harness, SEARCH, 100)
        assert search == released + PRECHARGE_CYCLES + 1, (search, released)
        assert harness.last.n_sel == 1
    finally:
        harness.stop()


@cocotb.test()
async def recalibration_leaves_precharge_open(dut):
    harness = await table_harness(dut, "recalibrate", [128] * 64)
    try:
        await lock_on_table(harness)
        fall = harness.column("ref_fast").index(0)
        await harness.write(CONTROL, INJECT_ALLOWED)
        await harness.tick(3)
        await calibrate(harness)
        enable = harness.writes[-1][0]
        search = await until_state(harness, SEARCH, 100)
        assert search - enable == RESET_CYCLES, search - enable
        assert not any(harness.column("ref_fast", fall)), "a recalibration keeps the bypass open"

        # Only a reset closes the bypass again, asserted at once.
        dut.rst_n.value = 0
        asserted = harness.cycle
        await Timer(1, "ps")
        assert dut.ref_fast.value == 1
        await harness.tick(2)
        dut.rst_n.value = 1
        released = harness.cycle - 1 + RELEASE_EDGES
        await harness.tick(PRECHARGE_CYCLES + 4)
        assert precharge_fall(harness, released, asserted) == PRECHARGE_CYCLES
    finally:
        harness.stop()


@cocotb.test()
async def manual_mode_ignores_precharge(dut):
    harness = await table_harness(dut, "precharge_manual", [128] * 64)
    try:
        await harness.write(MANUAL, INJECT << 12 | 30 << 6 | 17)
        await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)
        entered = harness.writes[-1][0] + 1
        await harness.tick(80)
        assert entries(harness, INJECT) == [entered], entries(harness, INJECT)
        assert harness.samples[entered].ref_fast == 1 and harness.samples[entered].inj_en == 1
        released = harness.powered + RELEASE_EDGES
        assert precharge_fall(harness, released) == PRECHARGE_CYCLES
        assert set(harness.column("state", entered)) == {INJECT}
    finally:
        harness.stop()


# RESET SYNCHRONISER
@cocotb.test()
async def reset_synchroniser(dut):
    harness = await table_harness(dut, "reset", [128] * 64)
    try:
        await harness.write(RATIO, 7)
        assert await harness.read(RATIO) == 7

        # Asserted at once, with no clock edge.
        dut.rst_n.value = 0
        await Timer(1, "ps")
        assert dut.reset_n.value == 0 and await harness.read(RATIO) == 8
        await harness.tick(2)

        # Released at the second falling edge: writes at the first two edges are lost.
        dut.rst_n.value = 1
        taken = []
        for value in (6, 7, 9):
            await harness.write(RATIO, value)
            taken.append(await harness.read(RATIO))
            released = int(dut.reset_n.value)
            assert released == (value != 6), (value, released)
        assert taken == [8, 8, 9], taken
    finally:
        harness.stop()


# REGISTERS
@cocotb.test()
async def register_map(dut):
    harness = await table_harness(dut, "registers", [128] * 64)
    try:
        reset = [await harness.read(address) for address in range(8)]
        assert reset == [8, GEARS_RESET, 4, 32 << 6 | 32, 0, 0, 32 << 6 | 32, 0], reset
        for address, written, read in ((GEARS, 0xFFFF, 0x3FFF), (MANUAL, 0xFFFF, 0xFFFF),
                                       (FRACTION, 0xFFFF, 0x3FF), (RATIO, 9, 9)):
            await harness.write(address, written)
            assert await harness.read(address) == read, (address, hex(await harness.read(address)))
        assert harness.last.n_sel == 3
        await harness.write(STATUS, 0xFFFF)
        assert await harness.read(STATUS) == 0
        await harness.write(RATIO, 0x18)
        assert await harness.read(RATIO) == 9 and (await harness.read(STATUS)) >> 6 & 1
        await harness.write(RATIO, 6)
        assert await harness.read(RATIO) == 6 and not (await harness.read(STATUS)) >> 6 & 1
        assert (await harness.read(CODES)) == 32 << 6 | 32
    finally:
        harness.stop()
