import functools
import json
import math
import os
from pathlib import Path

import cocotb

from pavett import cosim, logic_bench
from pavett.model import CornerParams
from pavett.cosim import (ACQUIRE, CODES, CONTROL, ENABLE, FAIL, FRACTION, GEARS, INJECT,
                          INJECT_ALLOWED, MANUAL, MANUAL_MODE, RATIO, SEARCH, STATUS, Harness,
                          drift, lock_time)

RESULTS = "PAVETT_LOGIC_RESULTS"
CORNERS = "PAVETT_LOGIC_CORNERS"
MODEL = "PAVETT_LOGIC_MODEL"

# Longest run of equal decisions that the lock detector lets pass
RUN_LIMIT = cosim.run_limit()
FRAC = cosim.FRAC
PRESET_CYCLES = cosim.PRESET_CYCLES
HOLD_CYCLES = 3000


def corner_file(name):
    folder = Path(os.environ.get(CORNERS, cosim.ROOT / "tests" / "cases"))
    return folder / f"corner_{name}.json"


def case(corner, n=8):
    """A logic-bench case: a fresh harness, one line of results, and a failure if a check failed.

    n may be a function of the corner figures that gives the case's N."""
    def decorate(body):
        @functools.wraps(body)
        async def run(dut):
            record = dict(case=body.__name__, corner=corner, n=None if callable(n) else n, finished=False)
            harness = None
            try:
                ratio = n(CornerParams.load(corner_file(corner))) if callable(n) else n
                record["n"] = ratio
                harness = Harness(dut, corner_file(corner), n=ratio, seed=1,
                                  model=os.environ.get(MODEL, "pavett.model"))
                await harness.start()
                figures = await body(harness) or {}
                record.update(harness.result(**figures))
                record["finished"] = True
            except Exception as error:
                checks = harness.checks if harness is not None else []
                record.update(passed=False, error=repr(error),
                              cycles=harness.cycle if harness is not None else 0,
                              checks_failed=1 + sum(not passed for passed, _ in checks))
                raise
            finally:
                if harness is not None:
                    harness.stop()
                path = os.environ.get(RESULTS)
                if path:
                    with open(path, "a") as handle:
                        handle.write(json.dumps(record) + "\n")
            assert record["passed"], f"{body.__name__}: {record['failed']}"
        return cocotb.test()(run)
    return decorate


# SHARED STEPS
async def locked_start(harness, n, limit=cosim.COLD_START_CYCLES + 400):
    """Calibrates at N and waits for lock; the cycle of the enable write and the lock time,
    counted from the supply's arrival when the calibration is a cold start."""
    start = await cosim.bring_up(harness, n)
    code = await harness.call("wait_lock", limit)
    cycles = lock_time(harness.column("lock"), cosim.lock_origin(harness, start))
    harness.check(code == 0, f"wait_lock at N = {n} returned {code}")
    harness.check(cycles is not None and cycles <= cosim.COLD_START_CYCLES,
                  f"lock at N = {n} in {cycles} cycles (limit {cosim.COLD_START_CYCLES})")
    return start, cycles


def searches(harness, start=0):
    """Band searches begun from start on."""
    states = harness.column("state", start)
    return sum(1 for index in range(1, len(states)) if states[index] == SEARCH and states[index - 1] != SEARCH)


def cleared_within(harness, start, limit):
    """Cycles from start until lock is low, or None."""
    lock = harness.column("lock", start, start + limit)
    return next((index for index, value in enumerate(lock) if not value), None)


# COLD START
@case("ff_cold", n=6)
async def cold_start_worst_residue_ff_cold(harness):
    # Each run starts the detector and divider at another phase, so three seeds
    # are run at N = 6 and at N = 9, where one fine unit is the smallest.
    lock_cycles, residues, runs = [], [], []
    for index, (n, seed) in enumerate(((6, 1), (6, 2), (6, 3), (9, 1), (9, 2), (9, 3))):
        if index == 0:
            run = harness
        else:
            harness.stop()
            run = Harness(harness.dut, harness.params_path, n=n, seed=seed, model=harness.model_name)
            await run.start()
        params = run.params
        scale, units = cosim.worst_residue_scale(params.band_hz, params.fine_per_unit, n)
        run.loop.scale_frequency(scale)
        start, cycles = await locked_start(run, n)
        await run.tick(HOLD_CYCLES // 3)
        label = f"N = {n}, seed {seed}"
        run.check(searches(run, start) == 1, f"{label}: one band search only (no false loss of lock)")
        run.check(run.last.lock and not run.last.lol and not run.last.cal_fail,
                  f"{label}: lock held, lol and cal_fail low")
        runs.append(run.longest_normal_run(start))
        if run is not harness:
            harness.checks += run.checks
            run.stop()
        lock_cycles.append(cycles)
        residues.append(units)
    slowest = None if None in lock_cycles else max(lock_cycles)
    return dict(lock_cycles=slowest, residue_units=round(max(residues), 1), longest_run=max(runs))


@case("ss_hot", n=9)
async def cold_start_n9_ss_hot(harness):
    start, cycles = await locked_start(harness, 9)
    await harness.tick(HOLD_CYCLES // 3)
    harness.check(searches(harness, start) == 1, "one band search only")
    harness.check(harness.last.lock and not harness.last.lol and not harness.last.cal_fail,
                  "lock held, lol and cal_fail low")
    return dict(lock_cycles=cycles, longest_run=harness.longest_normal_run(start))


# REFERENCE PRECHARGE
# The ring regulator's reference filter is charged through its bypass, which ref_fast
# closes from reset for the first 64 cycles after the logic's release. The search must
# not count before the bypass opens, and only a reset closes it again.
PRECHARGE_CYCLES = 64


@case("tt", n=8)
async def cold_start_reference_precharge(harness):
    enable, cycles = await locked_start(harness, 8)
    released = harness.powered + cosim.RELEASE_EDGES
    ref_fast = harness.column("ref_fast")
    fall = ref_fast.index(0) if 0 in ref_fast else None
    harness.check(fall is not None, "ref_fast fell")
    fall = len(ref_fast) if fall is None else fall
    held = fall - released
    search = next((index for index, sample in enumerate(harness.samples) if sample.state == SEARCH), None)
    window = next((index for index, sample in enumerate(harness.samples) if sample.cnt_en), None)
    rise = lock_time(harness.column("lock"), 0)
    harness.check(all(ref_fast[:released]), "ref_fast high while rst_n and the synchronised reset are low")
    harness.check(held == PRECHARGE_CYCLES,
                  f"ref_fast high for {held} cycles from the release ({PRECHARGE_CYCLES} needed)")
    harness.check(enable < fall, f"calibration enabled at cycle {enable}, inside the precharge")
    harness.check(search is not None and fall <= search,
                  f"search entered at cycle {search}, ref_fast low from cycle {fall}")
    harness.check(window is not None and fall < window,
                  f"first count window opened at cycle {window}, ref_fast low from cycle {fall}")
    harness.check(rise is not None and fall < rise, f"lock at cycle {rise}, after the precharge")

    code = await harness.call("calibrate")
    harness.check(code == 0, f"recalibration returned {code}")
    code = await harness.call("wait_lock", cosim.COLD_START_CYCLES)
    harness.check(code == 0, f"wait_lock after the recalibration returned {code}")
    harness.check(not any(harness.column("ref_fast", fall)), "ref_fast stays low through the recalibration")
    return dict(lock_cycles=cycles, precharge_cycles=held,
                search_cycles=None if search is None else search - released,
                window_cycles=None if window is None else window - released)


# RELOCK
@case("tt", n=8)
async def relock_after_ratio_write(harness):
    await locked_start(harness, 8)
    await harness.tick(200)
    code = await harness.call("set_ratio", 6)
    harness.check(code == 0, f"set_ratio(6) returned {code}")
    start = [cycle for cycle, address, _ in harness.writes if address == RATIO][-1]
    await harness.run_until(lambda sample: sample.lock, cosim.RELOCK_CYCLES + 400)
    cycles = lock_time(harness.column("lock"), start)
    harness.check(cycles is not None and cycles <= cosim.RELOCK_CYCLES,
                  f"relock in {cycles} cycles (limit {cosim.RELOCK_CYCLES})")
    harness.check(harness.last.n_sel == 0, "n_sel follows the write of N = 6")
    harness.check(searches(harness, start) == 1, "the write reran the band search once")
    harness.check(not harness.last.lol and not harness.last.cal_fail, "lol and cal_fail low")
    return dict(lock_cycles=cycles)


# DRIFT ACROSS BANDS
# The drift runs at a quarter of the inject state's integral slew, which is several
# hundred times a temperature ramp but keeps the run short enough to simulate.
DRIFT_SHARE = 0.25


async def drift_case(harness, n, direction, bands=4):
    start, _ = await locked_start(harness, n)
    band = harness.last.band
    ki_low = (await harness.read(GEARS)) >> 10 & 0xF
    slew = cosim.inject_step_units(ki_low)
    per_cycle = 1 + direction * DRIFT_SHARE * slew * abs(harness.params.fine_per_unit[band])
    far = min(max(band + direction * bands, 0), 63)
    cycles = math.ceil(abs(math.log(harness.params.band_hz[far] / harness.params.band_hz[band])
                           / math.log(per_cycle)))
    before = (await harness.read(STATUS)) >> 8 & 0xF
    harness.hooks.append(drift(per_cycle, cycles))
    await harness.tick(cycles + 600)
    after = (await harness.read(STATUS)) >> 8 & 0xF
    handovers = (after - before) % 16
    moved = abs(harness.last.band - band)
    harness.check(moved >= 3, f"band moved by {moved} (at least 3)")
    harness.check(handovers >= 3, f"{handovers} hand-overs from inject to acquire (at least 3)")
    harness.check(harness.last.lock, "lock set at the end")
    harness.check(1 not in harness.column("cal_fail", start), "no cal_fail during the drift")
    return dict(bands=moved, handovers=handovers, drift_cycles=cycles, searches=searches(harness, start),
                longest_run=harness.longest_normal_run(start))


@case("ff_cold", n=8)
async def drift_down_three_bands_ff_cold(harness):
    return await drift_case(harness, 8, -1)


@case("ss_hot", n=8)
async def drift_up_three_bands_ss_hot(harness):
    return await drift_case(harness, 8, 1)


# LOSS OF LOCK
# Bounds in cycles from the event to lock falling. A runaway is seen by the
# pair count in the window under way or the next. A slip or a reference jump of
# a ring period is seen by the ring-cycle total two windows on. A slip whose lost
# edge falls in the two cycles between windows changes no window's count. The
# window is then held open through the run of equal decisions that follows, so
# the edge that the walk-back gains is counted, and lock clears two windows after
# the run ends, or at RUN_LIMIT.
RUNAWAY_BOUND = 70
SLIP_BOUND = RUN_LIMIT + 70
FINAL_ERROR_S = 5e-12


@case("tt", n=8)
async def supply_step_runaway(harness):
    await locked_start(harness, 8)
    await harness.tick(200)
    step = harness.cycle
    harness.loop.scale_frequency(1.05)
    await harness.tick(1200)
    cleared = cleared_within(harness, step, 200)
    harness.check(cleared is not None and cleared <= RUNAWAY_BOUND,
                  f"lock cleared {cleared} cycles after a 5% step (bound {RUNAWAY_BOUND})")
    harness.check(1 in harness.column("lol", step), "lol set")
    harness.check(harness.last.lock and not harness.last.cal_fail, "relocked, no cal_fail")
    return dict(cleared_cycles=cleared, relock_cycles=lock_time(harness.column("lock"), step))


@case("tt", n=8)
async def ring_slip_in_inject(harness):
    await locked_start(harness, 8)
    await harness.tick(300)
    slip = harness.cycle
    harness.loop.slip(ring_cycles=1)
    await harness.tick(1000)
    cleared = cleared_within(harness, slip, 300)
    harness.check(cleared is not None and cleared <= SLIP_BOUND,
                  f"lock cleared {cleared} cycles after one ring slip (bound {SLIP_BOUND})")
    harness.check(1 in harness.column("lol", slip), "lol set")
    harness.check(harness.last.lock and not harness.last.cal_fail, "relocked, no cal_fail")
    return dict(cleared_cycles=cleared, relock_cycles=lock_time(harness.column("lock"), slip))


@case("ss_hot", n=9)
async def ring_slip_in_inject_ss_hot(harness):
    # One slip at every other cycle of the 34-cycle window sequence, then at the
    # gap's other cycle, each after its own relock. Phases 31 and 32 fall in the gap.
    await locked_start(harness, 9)
    await harness.tick(300)
    cleared, first_runs = {}, {}
    for phase in [*range(0, 34, 2), 31]:
        opened = await harness.run_until(lambda sample: not sample.cnt_en, 80)
        opened = opened and await harness.run_until(lambda sample: sample.cnt_en, 80)
        harness.check(opened is not None, f"window opened before the slip at phase {phase}")
        await harness.tick(phase)
        slip = harness.cycle
        harness.loop.slip(ring_cycles=1)
        await harness.tick(SLIP_BOUND + 50)
        cleared[phase] = cleared_within(harness, slip, SLIP_BOUND + 50)
        first_runs[phase] = run_after(harness, slip, slip + (cleared[phase] or SLIP_BOUND))
        relocked = await harness.run_until(lambda sample: sample.lock, cosim.RELOCK_CYCLES)
        harness.check(relocked is not None, f"relocked after the slip at phase {phase}")
        harness.check(not harness.last.cal_fail, f"no cal_fail after the slip at phase {phase}")
        # A slip before the new lock has held PROVEN_CYCLES counts as a failed attempt,
        # and two on one band would end in FAIL, so each slip waits that long.
        await harness.tick(max(200, cosim.proven_cycles()))
    slowest = max(cleared, key=lambda phase: SLIP_BOUND + 1 if cleared[phase] is None else cleared[phase])
    harness.check(all(cycles is not None and cycles <= SLIP_BOUND for cycles in cleared.values()),
                  f"lock cleared within {SLIP_BOUND} cycles of every slip: {cleared}")
    return dict(cleared_cycles=cleared[slowest], slowest_phase=slowest, cleared_by_phase=cleared,
                first_run=max(first_runs.values()))


@case("tt", n=8)
async def reference_delay_one_ring_period(harness):
    await locked_start(harness, 8)
    await harness.tick(300)
    delay = harness.cycle
    ring_period = 1 / (8 * cosim.F_REF)
    harness.loop.delay_reference(ring_period)
    await harness.tick(1200)
    cleared = cleared_within(harness, delay, SLIP_BOUND + 50)
    relock = lock_time(harness.column("lock"), delay)
    last = harness.column("error_s", harness.cycle - 64)
    final = max(abs(error) for error in last)
    harness.check(cleared is not None and cleared <= SLIP_BOUND,
                  f"lock cleared {cleared} cycles after the delay (bound {SLIP_BOUND})")
    harness.check(1 in harness.column("lol", delay), "lol set")
    harness.check(relock is not None and relock <= SLIP_BOUND + cosim.RELOCK_CYCLES,
                  f"lock back {relock} cycles after the delay (bound {SLIP_BOUND + cosim.RELOCK_CYCLES})")
    harness.check(harness.last.lock, "lock set at the end")
    harness.check(final <= FINAL_ERROR_S, f"detector error within {final * 1e12:.1f} ps over the last 64 cycles")
    harness.check(1 not in harness.column("cal_fail", delay), "no cal_fail")
    return dict(cleared_cycles=cleared, relock_cycles=relock, final_error_ps=round(final * 1e12, 2))


@case("ff_cold", n=6)
async def reference_offset_300ppm(harness):
    start, _ = await locked_start(harness, 6)
    await harness.tick(300)
    offset = harness.cycle
    harness.loop.offset_reference(3e-4)
    await harness.tick(20000)
    harness.check(all(harness.column("lock", offset)), "lock kept for 20000 cycles at +300 ppm")
    harness.check(1 not in harness.column("lol", offset), "no lol")
    harness.check(searches(harness, offset) == 0, "no band search")
    excursion = max(abs(error) for error in harness.column("error_s", offset))
    return dict(longest_run=harness.longest_normal_run(start), excursion_ps=round(excursion * 1e12, 1))


# CALIBRATION FAILURES
@case("tt", n=8)
async def search_finds_no_band(harness):
    harness.loop.scale_frequency(0.5)
    await cosim.bring_up(harness, 8)
    code = await harness.call("wait_lock", 1000)
    harness.check(code == 3, f"wait_lock returned {code}, cal_fail (3) expected")
    harness.check(harness.last.cal_fail and harness.last.state == FAIL, "cal_fail set, state FAIL")
    harness.check(1 not in harness.column("inj_en"), "injection never enabled")
    harness.check(ACQUIRE not in harness.column("state"), "no acquire after the failed search")
    return dict(no_band_flag=harness.last.cal_fail)


@case("tt", n=8)
async def repeated_failure_same_band(harness):
    harness.force_early = 1
    start = await cosim.bring_up(harness, 8)
    code = await harness.call("wait_lock", 1600)
    harness.check(code == 3, f"wait_lock returned {code}, cal_fail (3) expected")
    harness.check(searches(harness, start) == 2, "two attempts on the same band, then FAIL")
    harness.check(harness.last.state == FAIL and 1 not in harness.column("inj_en"),
                  "state FAIL, injection never enabled")


@case("ff_cold", n=6)
async def band_step_past_end(harness):
    # 2.4 GHz needs fine code 66 in band 63, past the end of the range, so acquire
    # walks the code to 63 and its decision stays one-sided.
    params = harness.params
    harness.loop.scale_frequency(6 * cosim.F_REF / (params.band_hz[63] / (1 - params.fine_per_unit[63] * 34)))
    # A ring a few units past the end slips steadily, slowly enough for lock to
    # qualify, and the loss that follows can find the integral off the end. Such a
    # lock never holds PROVEN_CYCLES, so the second attempt on band 63 fails.
    start = await cosim.bring_up(harness, 6)
    failed = await harness.run_until(lambda sample: sample.state == FAIL, 2 * cosim.COLD_START_CYCLES)
    harness.check(failed is not None and harness.last.cal_fail, f"FAIL with cal_fail at cycle {failed}")
    harness.check(searches(harness, start) <= 2, "FAIL within two attempts on band 63")
    codes = [sample.fine for sample in harness.samples[start:] if sample.band == 63]
    harness.check(63 in codes, "band 63 and fine code 63 reached before FAIL")
    code = await harness.call("wait_lock", 8)
    harness.check(code == 3, f"wait_lock returned {code} after FAIL, cal_fail (3) expected")
    return dict(fail_cycles=None if failed is None else failed - start,
                locked_first=int(1 in harness.column("lock", start)))


# REGISTERS AND BRING-UP
@case("tt", n=8)
async def bad_ratio_through_bringup(harness):
    ratio = await harness.read(RATIO)
    for bad in (5, 10, 0):
        writes = len(harness.writes)
        code = await harness.call("set_ratio", bad)
        harness.check(code == 1, f"set_ratio({bad}) returned {code}, bad ratio (1) expected")
        harness.check(len(harness.writes) == writes, f"set_ratio({bad}) wrote nothing")
    harness.check(await harness.read(RATIO) == ratio, "RATIO unchanged")

    await harness.write(RATIO, 12)
    status = await harness.read(STATUS)
    harness.check(status >> 6 & 1, "a direct write of 12 sets ratio_error")
    harness.check(await harness.read(RATIO) == ratio, "and leaves RATIO unchanged")
    code = await harness.call("set_ratio", 7)
    harness.check(code == 0 and await harness.read(RATIO) == 7, "a valid N is then accepted")
    harness.check(not (await harness.read(STATUS)) >> 6 & 1, "and clears ratio_error")


@case("tt", n=8)
async def manual_inject_hold(harness):
    # Band 10 is far from 3.2 GHz, so the window count keeps lock low, and the state must hold all the same.
    band, fine, fraction = 10, 40, 700
    await harness.write(MANUAL, INJECT << 12 | fine << 6 | band)
    await harness.write(FRACTION, fraction)
    await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)
    await harness.tick(2)
    start = harness.cycle
    await harness.tick(400)
    samples = harness.samples[start:]
    harness.check(all(sample.state == INJECT for sample in samples), "state held at INJECT")
    harness.check(not any(sample.lock for sample in samples), "no lock with the count far from 16 N")
    harness.check(all(sample.band == band for sample in samples), "band held")
    harness.check(all(sample.inj_en and not sample.div_rst for sample in samples),
                  "inj_en high, div_rst low")
    codes = await harness.read(CODES)
    harness.check(codes & 0x3F == band, "CODES shows the band")
    first = [sample.fine for sample in samples[:8]]
    harness.check(set(first) <= {fine, fine + 1}, f"fine code starts at {fine}.{fraction}: {first}")


MANUAL_LOCK = 1 << 15
QUALIFY_CYCLES = 64


@case("tt", n=8)
async def manual_lock_preset_cleared_by_slip(harness):
    # The preset skips the 64-cycle entry rule only. Lock must rise at the write, hold
    # while the loop is in lock, clear on one ring slip by the loss rules, and then wait
    # for the entry rule. A manual acquire first clears lock and puts the restarted
    # divider back on the reference without injection.
    await locked_start(harness, 8)
    await harness.tick(PRESET_CYCLES)
    band = (await harness.read(CODES)) & 0x3F
    mean = sum(harness.column("fine", harness.cycle - PRESET_CYCLES)) / PRESET_CYCLES
    whole = min(int(mean), 62)
    fraction = min(round((mean - whole) * (1 << FRAC)), (1 << FRAC) - 1)
    await harness.write(MANUAL, ACQUIRE << 12 | whole << 6 | band)
    await harness.write(FRACTION, fraction)
    await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)
    await harness.tick(200)
    harness.check(not any(harness.column("lock", harness.cycle - 150)), "lock low in manual acquire")

    word = MANUAL_LOCK | INJECT << 12 | whole << 6 | band
    written = harness.cycle
    await harness.write(MANUAL, word)
    harness.check(await harness.read(MANUAL) == word, "MANUAL reads back with its lock bit")
    await harness.tick(300)
    lock = harness.column("lock", written)
    risen = lock.index(1) if 1 in lock else None
    harness.check(risen is not None and risen <= 4, f"lock preset {risen} cycles after the write")
    harness.check(risen is not None and all(lock[risen:]), "preset lock held through 300 cycles")
    harness.check(not any(harness.column("lol", written)), "lol low in lock")

    slip = harness.cycle
    harness.loop.slip(ring_cycles=1)
    await harness.tick(SLIP_BOUND + QUALIFY_CYCLES)
    cleared = cleared_within(harness, slip, SLIP_BOUND + 10)
    harness.check(cleared is not None and cleared <= SLIP_BOUND,
                  f"lock cleared {cleared} cycles after one ring slip (bound {SLIP_BOUND})")
    harness.check(1 in harness.column("lol", slip), "lol set")
    if cleared is not None:
        after = harness.column("lock", slip + cleared, slip + cleared + QUALIFY_CYCLES - 4)
        harness.check(not any(after), "no second preset: lock stays low through the entry rule")
    return dict(preset_cycles=risen, cleared_cycles=cleared)


# HOLD IN LOCK
async def hold_case(harness, n):
    start, cycles = await locked_start(harness, n)
    lock_cycle = harness.cycle
    await harness.tick(HOLD_CYCLES)
    harness.check(harness.column("lock", lock_cycle).count(0) == 0, "lock never dropped")
    harness.check(not harness.last.lol, "lol low")
    longest = harness.longest_normal_run(start)
    harness.check(longest <= RUN_LIMIT, f"longest run {longest} within the limit {RUN_LIMIT}")
    return dict(lock_cycles=cycles, longest_run=longest)


@case("tt", n=8)
async def hold_lock_tt(harness):
    return await hold_case(harness, 8)


@case("ss_hot", n=9)
async def hold_lock_ss_hot(harness):
    return await hold_case(harness, 9)


@case("ff_cold", n=6)
async def hold_lock_ff_cold(harness):
    return await hold_case(harness, 6)


# HOLD RANGE
# Ring steps of a share of the hold range at the N whose step is the most fine
# units, that is the longest run. A slow ring (+1) falls behind by share x
# hold of a reference period every cycle. The direction with the smaller hold
# range gives the shorter run, so the held case steps that way first and then
# the other way.
HOLD_SETTLE = 300
STEP_CYCLES = 600
# A step of up to about twice the hold range is taken up by the integral
# before the ring slips, so the step past the range is three times it.
PAST_SHARE = 3.0


def ring_step(harness, share, hold, direction):
    harness.loop.scale_frequency(1 / (1 + direction * share * hold))


def run_after(harness, start, stop=None):
    """Longest run of equal decisions from start on, whatever the state."""
    early = harness.column("early", start, stop)
    return cosim.longest_run(early, [(0, len(early))])


def hold_ranges(harness):
    """(hold range, direction) at the harness's N, the smaller first."""
    return sorted((logic_bench.hold_range(harness.params, harness.n, direction), direction)
                  for direction in (1, -1))


@case("tt", n=logic_bench.longest_step_ratio)
async def ring_step_in_hold_range_tt(harness):
    return await held_step_case(harness)


@case("ss_hot", n=logic_bench.longest_step_ratio)
async def ring_step_in_hold_range_ss_hot(harness):
    return await held_step_case(harness)


@case("ff_cold", n=logic_bench.longest_step_ratio)
async def ring_step_in_hold_range_ff_cold(harness):
    return await held_step_case(harness)


async def held_step_case(harness):
    await locked_start(harness, harness.n)
    lock = harness.cycle
    figures = dict(run_limit=RUN_LIMIT)
    for hold, direction in hold_ranges(harness):
        await harness.tick(HOLD_SETTLE)
        step = harness.cycle
        ring_step(harness, logic_bench.HOLD_SHARE, hold, direction)
        await harness.tick(STEP_CYCLES)
        name = "slow" if direction > 0 else "fast"
        figures.update({f"hold_range_{name}_pct": round(hold * 100, 4),
                        f"step_{name}_pct": round(logic_bench.HOLD_SHARE * hold * 100, 4),
                        f"step_run_{name}": run_after(harness, step)})
    figures["step_run"] = max(figures["step_run_slow"], figures["step_run_fast"])
    harness.check(all(harness.column("lock", lock)), "lock kept through both steps")
    harness.check(1 not in harness.column("lol", lock), "no lol")
    harness.check(searches(harness, lock) == 0, "no band search")
    return figures


async def past_step_case(harness):
    (hold, direction), _ = hold_ranges(harness)
    await locked_start(harness, harness.n)
    await harness.tick(HOLD_SETTLE)
    step = harness.cycle
    ring_step(harness, PAST_SHARE, hold, direction)
    await harness.tick(STEP_CYCLES + 400)
    cleared = cleared_within(harness, step, STEP_CYCLES)
    harness.check(cleared is not None, f"lock cleared {cleared} cycles after a step past the hold range")
    harness.check(1 in harness.column("lol", step), "lol set")
    harness.check(harness.last.lock, "relocked")
    harness.check(1 not in harness.column("cal_fail", step), "no cal_fail")
    return dict(hold_range_pct=round(hold * 100, 4), step_pct=round(PAST_SHARE * hold * 100, 4),
                direction=direction, cleared_cycles=cleared,
                relock_cycles=lock_time(harness.column("lock"), step))


@case("tt", n=logic_bench.longest_step_ratio)
async def ring_step_past_hold_range_tt(harness):
    return await past_step_case(harness)


@case("ss_hot", n=logic_bench.longest_step_ratio)
async def ring_step_past_hold_range_ss_hot(harness):
    return await past_step_case(harness)


@case("ff_cold", n=logic_bench.longest_step_ratio)
async def ring_step_past_hold_range_ff_cold(harness):
    return await past_step_case(harness)


# RUN LIMIT
# The run rule must let every step of HOLD_SHARE of the hold range pass, at
# every corner, N and direction. Each run holds manual inject with the codes
# of its own lock, so that no loss-of-lock rule cuts the run short. The
# windows are for an inject integral of 1/32 unit a cycle and lengthen with a slower one.
SIZING_SETTLE = 300
SIZING_CYCLES = 600
SIZING_TAIL = 100              # cycles after the run that show that it ended


async def step_run(harness, n, direction, scale=1):
    await locked_start(harness, n)
    await cosim.hold_at_balance(harness, INJECT)
    await harness.tick(SIZING_SETTLE * scale)
    step = harness.cycle
    ring_step(harness, logic_bench.HOLD_SHARE, logic_bench.hold_range(harness.params, n, direction), direction)
    await harness.tick(SIZING_CYCLES * scale)
    harness.check(all(state == INJECT for state in harness.column("state", step)),
                  f"N = {n}, direction {direction:+d}: manual inject held")
    run = run_after(harness, step)
    harness.check(run <= SIZING_CYCLES * scale - SIZING_TAIL,
                  f"N = {n}, direction {direction:+d}: the run of {run} ended inside the window")
    return run


@case("tt", n=6)
async def run_limit_from_hold_range(harness):
    ki_low = (await harness.read(GEARS)) >> 10 & 0xF
    scale = max(1, round(1 / (32 * cosim.inject_step_units(ki_low))))
    runs = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        for n in (6, 7, 8, 9):
            for direction in (1, -1):
                run = harness
                if runs:
                    harness.stop()
                    run = Harness(harness.dut, corner_file(corner), n=n, seed=1, model=harness.model_name)
                    await run.start()
                runs[f"{corner} N{n} {direction:+d}"] = await step_run(run, n, direction, scale)
                if run is not harness:
                    harness.checks += run.checks
                    run.stop()
    longest = max(runs.values())
    sized = logic_bench.sized_run_limit(longest)
    worst = max(runs, key=runs.get)
    # A limit under the band lets a held step clear lock; one far over it delays the
    # loss of lock after a slip that falls between two count windows.
    low, high = (math.ceil(share * longest) for share in logic_bench.RUN_BAND)
    harness.check(low <= RUN_LIMIT <= high,
                  f"RUN_LIMIT is {RUN_LIMIT}, against {low} to {high} from the longest run {longest} "
                  f"({worst}) at ki_low {ki_low}; {logic_bench.RUN_MARGIN} x that run sizes it at {sized}")
    return dict(runs=runs, step_run=longest, step_run_at=worst, ki_low=ki_low, run_limit=RUN_LIMIT,
                sized_run_limit=sized)


# HAND-OVERS WITH BANDS OF 17 AND 24 UNITS
# The band table is rebuilt so that each band lies a fixed number of fine units
# from the next, about the band nearest N x f_ref, so the move-back of 21 units
# misses by 4 or by 3. The drift spans enough bands for three hand-overs from
# a fine code near mid-scale.
def spaced_bands(params, n, units):
    middle = int(min(range(64), key=lambda band: abs(params.band_hz[band] - n * cosim.F_REF)))
    for band in range(middle + 1, 64):
        params.band_hz[band] = params.band_hz[band - 1] * (1 + params.fine_per_unit[band] * units)
    for band in range(middle - 1, -1, -1):
        params.band_hz[band] = params.band_hz[band + 1] / (1 + params.fine_per_unit[band + 1] * units)


def handover_spans(harness, start):
    """(first, stop) of every hand-over from start on: the band steps out of inject, each to
    the return to inject."""
    samples = harness.samples[start:]
    spans = []
    for index in range(1, len(samples)):
        if samples[index - 1].state == INJECT and samples[index].band != samples[index - 1].band:
            stop = next((later for later in range(index, len(samples)) if samples[later].state == INJECT),
                        len(samples))
            spans.append((start + index, start + stop))
    return spans


async def spaced_drift_case(harness, units, bands):
    spaced_bands(harness.params, harness.n, units)
    figures = await drift_case(harness, harness.n, 1, bands)
    start = [cycle for cycle, address, _ in harness.writes if address == CONTROL][-1]
    spans = handover_spans(harness, start)
    half_period = 1 / (2 * harness.n * cosim.F_REF)
    excursions = [max(abs(error) for error in harness.column("error_s", first, stop)) for first, stop in spans]
    harness.check(len(spans) == figures["handovers"], f"{len(spans)} band steps out of inject, "
                  f"{figures['handovers']} hand-overs counted")
    for (first, stop), excursion in zip(spans, excursions):
        harness.check(harness.samples[first].state == ACQUIRE, f"the hand-over at {first} enters acquire")
        harness.check(all(harness.column("lock", first, stop)), f"lock kept through the hand-over at {first}")
        harness.check(excursion < half_period,
                      f"phase excursion {excursion * 1e12:.1f} ps in the hand-over at {first} "
                      f"(half a ring period {half_period * 1e12:.1f} ps)")
    harness.check(1 not in harness.column("lol", start), "no lol")
    return dict(figures, band_units=units, excursion_ps=[round(value * 1e12, 1) for value in excursions])


@case("ss_hot", n=8)
async def drift_across_bands_of_17_units_ss_hot(harness):
    return await spaced_drift_case(harness, 17, bands=5)


@case("ss_hot", n=8)
async def drift_across_bands_of_24_units_ss_hot(harness):
    return await spaced_drift_case(harness, 24, bands=4)


# WRITES OF N, FAILURE HISTORY AND BAND ENDS
GAPS = (20, 50, 100, 150, 200)


def entered(harness, state, start=0):
    """Cycles from start on at which the state was entered."""
    states = harness.column("state")
    return [index for index in range(max(start, 1), len(states))
            if states[index] == state and states[index - 1] != state]


async def ratio_write(harness, n):
    """A direct write of RATIO; the cycle the harness records for it."""
    await harness.write(RATIO, n)
    return harness.writes[-1][0]


@case("tt", n=8)
async def two_ratio_writes_at_five_gaps(harness):
    # A write of N = 9 from lock, then N = 6 while the search for 9 runs.
    times = {}
    for index, gap in enumerate(GAPS):
        run = harness
        if index > 0:
            harness.stop()
            run = Harness(harness.dut, harness.params_path, n=8, seed=1, model=harness.model_name)
            await run.start()
        await locked_start(run, 8)
        await run.tick(200)
        first = await ratio_write(run, 9)
        await run.tick(gap - 1)
        second = await ratio_write(run, 6)
        run.check(second - first == gap, f"gap {gap}: writes {second - first} cycles apart")
        await run.run_until(lambda sample: sample.lock, cosim.RELOCK_CYCLES + 400)
        cycles = lock_time(run.column("lock"), second)
        times[gap] = cycles
        run.check(cycles is not None and cycles <= cosim.RELOCK_CYCLES,
                  f"gap {gap}: relock in {cycles} cycles after the second write (limit {cosim.RELOCK_CYCLES})")
        run.check(1 not in run.column("cal_fail", first), f"gap {gap}: no cal_fail")
        run.check(run.last.n_sel == 0, f"gap {gap}: n_sel follows N = 6")
        if run is not harness:
            harness.checks += run.checks
            run.stop()
    worst = None if None in times.values() else max(times.values())
    return dict(lock_cycles=worst, relock_cycles=" ".join(f"{gap}:{cycles}" for gap, cycles in times.items()))


@case("tt", n=8)
async def ratio_write_before_search_end(harness):
    # The search length from a write to acquire is measured at each N, then the
    # second write of each pair is placed 0 to 3 cycles before the first search
    # would end. A write one cycle before the end once let the old band through.
    await cosim.bring_up(harness, 8)
    harness.check(await harness.run_until(lambda sample: sample.state == ACQUIRE, 600) is not None,
                  "first search ends")
    lengths, bands = {}, {}
    for n in (9, 6):
        write = await ratio_write(harness, n)
        end = await harness.run_until(lambda sample: sample.state == ACQUIRE, 600)
        harness.check(end is not None, f"search at N = {n} ends")
        lengths[n], bands[n] = (end or write) - write, harness.last.band
    harness.check(bands[9] != bands[6], f"N = 9 and 6 keep different bands ({bands[9]}, {bands[6]})")

    for early in range(4):
        first = await ratio_write(harness, 9)
        await harness.tick(lengths[9] - early - 2)
        second = await ratio_write(harness, 6)
        await harness.run_until(lambda sample: sample.state == ACQUIRE and sample.cycle > second, 600)
        acquires = entered(harness, ACQUIRE, first + 1)
        label = f"write {early} cycles before the end"
        harness.check(acquires and acquires[0] == second + lengths[6],
                      f"{label}: acquire at {acquires[:1]}, a whole search after the write ({second + lengths[6]})")
        harness.check(acquires and harness.samples[acquires[0]].band == bands[6],
                      f"{label}: acquire on the band of N = 6 ({bands[6]})")
    return dict(searches=searches(harness))


@case("tt", n=8)
async def manual_ratio_write_clears_lol_and_cal_fail(harness):
    await locked_start(harness, 8)
    await harness.tick(100)
    harness.force_early = 1
    failed = await harness.run_until(lambda sample: sample.state == FAIL, 2000)
    harness.check(failed is not None and harness.last.lol and harness.last.cal_fail,
                  "lock lost, then cal_fail after repeated failures")
    harness.force_early = None
    codes = await harness.read(CODES)
    await harness.write(MANUAL, codes & 0xFFF | cosim.TRACK << 12)
    await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)
    await harness.tick(20)
    harness.check(harness.last.lol and harness.last.cal_fail, "manual mode alone keeps lol and cal_fail")
    write = await ratio_write(harness, 8)
    await harness.tick(3)
    harness.check(not harness.last.lol and not harness.last.cal_fail, "a write of N clears lol and cal_fail")
    status = await harness.read(STATUS)
    harness.check(status >> 4 & 3 == 0, "STATUS shows lol and cal_fail low")
    harness.check(set(harness.column("state", write)) == {cosim.TRACK}, "the manual state is held")


@case("tt", n=8)
async def failures_alternating_between_two_bands(harness):
    # Every attempt fails (decisions held at early), and the ring is moved by two
    # bands' worth at each acquire, so the searches alternate between two bands.
    harness.force_early = 1
    start = await cosim.bring_up(harness, 8)
    attempts = []
    for _ in range(5):
        cycle = await harness.run_until(lambda sample: sample.state in (ACQUIRE, FAIL), 1200)
        if cycle is None or harness.last.state == FAIL:
            break
        band = harness.last.band
        attempts.append(band)
        params = harness.params
        if len(attempts) == 1:
            factor = params.band_hz[band] / params.band_hz[band + 2]
        harness.loop.scale_frequency(factor if len(attempts) % 2 else 1 / factor)
        await harness.run_until(lambda sample: sample.state != ACQUIRE, 400)
    harness.check(harness.last.state == FAIL and harness.last.cal_fail, f"cal_fail after attempts on {attempts}")
    harness.check(len(attempts) == 3 and attempts[0] == attempts[2] != attempts[1],
                  f"three attempts, on bands A, B, A: {attempts}")
    harness.check(searches(harness, start) == 3, "three searches")
    harness.check(1 not in harness.column("inj_en", start), "injection never enabled")
    return dict(bands=attempts)


def code_ring_hz(params, band, code):
    """Ring frequency at a fine code that may lie past either end of the range."""
    return params.band_hz[band] / (1 - params.fine_per_unit[band] * (code - 32))


async def drift_to(harness, band, code):
    """Drifts the ring at a quarter of the inject integral's slew until N x 400 MHz needs code in band."""
    params = harness.params
    ki_low = (await harness.read(GEARS)) >> 10 & 0xF
    slew = cosim.inject_step_units(ki_low)
    ratio = harness.n * cosim.F_REF / code_ring_hz(params, band, code) / harness.loop.scale
    per_cycle = 1 + math.copysign(DRIFT_SHARE * slew * abs(params.fine_per_unit[band]), ratio - 1)
    cycles = math.ceil(math.log(ratio) / math.log(per_cycle))
    harness.hooks.append(drift(per_cycle, cycles))
    await harness.tick(cycles)


@case("ff_cold", n=6)
async def band_ends_use_whole_fine_range(harness):
    # Band 63 at N = 6 and band 0 at N = 9, locked away from the end: a drift that
    # needs an end code keeps lock, and a drift beyond the range fails only after
    # the code has reached 63 or 0.
    plans = ((6, 63, 48, 61.5, 66), (9, 0, 16, 2.5, -3))
    reached = []
    for index, (n, band, start_code, end_code, beyond) in enumerate(plans):
        run = harness
        if index > 0:
            harness.stop()
            run = Harness(harness.dut, harness.params_path, n=n, seed=1, model=harness.model_name)
            await run.start()
        run.loop.scale_frequency(n * cosim.F_REF / code_ring_hz(run.params, band, start_code))
        await locked_start(run, n)
        label = f"N = {n}, band {band}"
        run.check(run.last.band == band, f"{label}: locked in band {run.last.band}")

        held = run.cycle
        await drift_to(run, band, end_code)
        await run.tick(600)
        codes = run.column("fine", held)
        ends = range(60, 64) if band == 63 else range(0, 4)
        run.check(all(run.column("lock", held)) and not run.last.lol and not run.last.cal_fail,
                  f"{label}: lock held, no lol or cal_fail, with code {end_code} needed")
        run.check(any(code in ends for code in codes), f"{label}: fine codes {min(codes)} to {max(codes)}")

        beyond_start = run.cycle
        await drift_to(run, band, beyond)
        failed = await run.run_until(lambda sample: sample.state == FAIL, 4000)
        run.check(failed is not None and run.last.cal_fail, f"{label}: FAIL and cal_fail beyond the range")
        end = 63 if band == 63 else 0
        lost = next((index for index, sample in enumerate(run.samples[beyond_start:]) if not sample.lock), None)
        reaching = [sample.fine for sample in run.samples[beyond_start:beyond_start + (lost or 0)]
                    if sample.band == band]
        run.check(end in reaching, f"{label}: fine code {end} reached in band {band} before lock was lost")
        reached.append(min(codes) if band == 0 else max(codes))
        if run is not harness:
            harness.checks += run.checks
            run.stop()
    return dict(end_codes=reached)
