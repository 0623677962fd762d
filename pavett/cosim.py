import cmath
import importlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Event, ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ("fine_decoder.sv", "loop_filter.sv", "count_window.sv", "band_search.sv",
             "lock_detect.sv", "ctrl_regs.sv", "sequencer.sv", "ctrl_top.sv")
RTL = [ROOT / "rtl" / name for name in RTL_FILES]
TOP = "ctrl_top"
REQUEST = "PAVETT_COSIM_REQUEST"
LIBRARY = "PAVETT_BRINGUP_LIBRARY"
PORTS_ONLY = "PAVETT_COSIM_PORTS_ONLY"   # "1" for a netlist, whose hierarchy is gone

F_REF = 400e6
T_REF = 1 / F_REF
PERIOD_PS = 2500
TICK_PS = 625                 # model update a quarter cycle after the falling edge
BUS_WINDOW_PS = 300           # bus signals change only this soon after a tick
RELEASE_EDGES = 2             # falling edges from the rise of rst_n to the logic's release
FRAC = 10

# REGISTER MAP
RATIO, GEARS, CONTROL, MANUAL, FRACTION, STATUS, CODES, COUNT = range(8)
ENABLE, MANUAL_MODE, INJECT_ALLOWED = 1, 2, 4
RESET, SEARCH, ACQUIRE, TRACK, INJECT, FAIL = range(6)
STATE_NAMES = ("reset", "search", "acquire", "track", "inject", "fail")

# Limits of the specification, in reference cycles
COLD_START_CYCLES = 1600      # 4 us
RELOCK_CYCLES = 800           # 2 us


class CosimError(RuntimeError):
    pass


def rtl_constant(name, path):
    """A whole-number localparam of an RTL file, which must be defined exactly once."""
    found = re.findall(rf"localparam int {name}\s*=\s*(\d+);", Path(path).read_text())
    if len(found) != 1:
        raise CosimError(f"no single {name} in {path}")
    return int(found[0])


# GEAR SCALES
# ki is 2^(2 ki - 30) fine units a cycle, and the inject state's step is
# 2^INJECT_SHIFT times that of ki_low, both within the integrator's LSB and one unit.
KI_OFFSET = 30
KI_FLOOR = -16
INJECT_SHIFT = 11


def inject_step_units(ki_low):
    """Integral step of the inject state at a ki_low code, in fine units a cycle."""
    if isinstance(ki_low, bool) or not isinstance(ki_low, int) or not 0 <= ki_low <= 15:
        raise ValueError(f"ki_low must be a whole number from 0 to 15, got {ki_low!r}")
    return 2.0 ** min(max(2 * ki_low - KI_OFFSET + INJECT_SHIFT, KI_FLOOR), 0)


def reset_gears(path=ROOT / "rtl" / "ctrl_top.sv"):
    """The GEARS reset values of the control top, by field name."""
    text = Path(path).read_text()
    gears = {}
    for name in ("kp_high", "kp_low", "ki_high", "ki_low"):
        found = re.findall(rf"localparam logic \[\d:0\] {name.upper()}\s*=\s*\d+'d(\d+);", text)
        if len(found) != 1:
            raise CosimError(f"no single {name.upper()} in {path}")
        gears[name] = int(found[0])
    return gears


def run_limit(path=ROOT / "rtl" / "ctrl_top.sv"):
    """RUN_LIMIT of the control top: the longest run of equal decisions that keeps lock."""
    return rtl_constant("RUN_LIMIT", path)


def acquire_slot(path=ROOT / "rtl" / "sequencer.sv"):
    """ACQUIRE_CYCLES of the sequencer: the acquire state's slot in reference cycles."""
    return rtl_constant("ACQUIRE_CYCLES", path)


def proven_cycles(path=ROOT / "rtl" / "sequencer.sv"):
    """PROVEN_CYCLES of the sequencer: how long a lock holds before it clears the history."""
    return rtl_constant("PROVEN_CYCLES", path)


# MEASUREMENTS
def _binary(values, name):
    values = list(values)
    for value in values:
        if value not in (0, 1):
            raise ValueError(f"{name} holds {value!r}, not 0 or 1")
    return values


def lock_time(lock, start):
    """Cycles from start to the first rise of lock after it, or None.

    A lock still set at start must fall before a rise counts, so a relock is
    timed from its own rise and not from the lock it replaced."""
    lock = _binary(lock, "lock")
    if not 0 <= start < len(lock):
        raise ValueError(f"start {start} outside {len(lock)} samples")
    index = start
    if lock[index]:
        while index < len(lock) and lock[index]:
            index += 1
    for cycle in range(max(index, 1), len(lock)):
        if lock[cycle] and not lock[cycle - 1]:
            return cycle - start
    return None


def longest_run(decisions, windows):
    """Longest run of equal decisions inside any of the (start, stop) windows."""
    decisions = _binary(decisions, "decisions")
    longest = 0
    for start, stop in windows:
        if not 0 <= start <= stop <= len(decisions):
            raise ValueError(f"window {start}..{stop} outside {len(decisions)} samples")
        run = 0
        for index in range(start, stop):
            run = run + 1 if index > start and decisions[index] == decisions[index - 1] else 1
            longest = max(longest, run)
    return longest


def windows_in(states, wanted):
    """(start, stop) spans of consecutive samples whose state is in wanted."""
    spans = []
    start = None
    for index, state in enumerate(list(states) + [None]):
        if state in wanted and start is None:
            start = index
        elif state not in wanted and start is not None:
            spans.append((start, index))
            start = None
    return spans


# Acquire has settled once the bang-bang loop dithers about its balance. The pull-in from a
# search residue ends in one-sided runs of 5 to 50 cycles, and the high gear's dither holds
# a decision for 1 to 3.
SETTLE_RUN = 4
SETTLE_CHANGES = 8


def settle_cycle(decisions, longest=SETTLE_RUN, changes=SETTLE_CHANGES):
    """First cycle that starts a run of decisions after which no run is longer than longest
    and the decision changes at least changes times; None when there is none."""
    decisions = _binary(decisions, "decisions")
    starts = [index for index in range(len(decisions))
              if index == 0 or decisions[index] != decisions[index - 1]]
    ends = starts[1:] + [len(decisions)]
    settled = None
    for start, end in reversed(list(zip(starts, ends))):
        if end - start > longest:
            break
        settled = start
    if settled is None:
        return None
    if sum(1 for start in starts if start > settled) < changes:
        return None
    return settled


def acquire_settling(states, decisions, start=0):
    """Settle cycle of each acquire span from start on, counted from the span's first cycle.

    Returns a list with None for a span that never settled."""
    states = list(states)
    decisions = list(decisions)
    if len(states) != len(decisions):
        raise ValueError(f"{len(states)} states against {len(decisions)} decisions")
    if not 0 <= start <= len(states):
        raise ValueError(f"start {start} outside {len(states)} samples")
    spans = [(first + start, stop + start) for first, stop in windows_in(states[start:], {ACQUIRE})]
    return [settle_cycle(decisions[first:stop]) for first, stop in spans]


def gain(reference, response, cycles_per_period):
    """|response| / |reference| of the component at one modulation frequency.

    Both sequences hold one sample a reference cycle over a whole number of
    modulation periods."""
    if len(reference) != len(response) or not reference:
        raise ValueError("reference and response must be non-empty and of equal length")
    periods = len(reference) / cycles_per_period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"{len(reference)} samples are not a whole number of periods")
    omega = 2 * math.pi / cycles_per_period
    weights = [cmath.exp(-1j * omega * index) for index in range(len(reference))]
    reference_part = sum(value * weight for value, weight in zip(reference, weights))
    response_part = sum(value * weight for value, weight in zip(response, weights))
    if abs(reference_part) == 0:
        raise ValueError("the reference holds no component at this frequency")
    return abs(response_part) / abs(reference_part)


def kept_band(count, target):
    """Band that the logic's search keeps, with count(band) called in the order the logic counts."""
    kept = 0
    fast_count = slow_count = None
    for bit in range(5, -1, -1):
        trial = kept | (1 << bit)
        value = count(trial)
        if value > target:
            kept = trial
            fast_count = value
        else:
            slow_count = value
    if fast_count is None:
        fast_count = count(0)
    if slow_count is not None and abs(slow_count - target) < abs(fast_count - target):
        return kept + 1
    return kept


def search_counts(band_hz, scale):
    """count(band) of the divider's pair counter, cleared by div_rst before the search and
    advanced 32 reference cycles a window at fine code 32."""
    cycles = [0.0]

    def count(band):
        before = math.floor(cycles[0] / 2)
        cycles[0] += 32 * band_hz[band] * scale / F_REF
        return math.floor(cycles[0] / 2) - before
    return count


def search_residue(band_hz, fine_per_unit, n, scale):
    """Fine-code distance from mid-scale to N x 400 MHz in the band the search keeps, and that band."""
    band = kept_band(search_counts(band_hz, scale), 16 * n)
    ratio = n * F_REF / (band_hz[band] * scale)
    return abs((1 - 1 / ratio) / fine_per_unit[band]), band


def worst_residue_scale(band_hz, fine_per_unit, n, span=0.02, points=401):
    """Frequency scale within 1 +- span that leaves the largest search residue.

    Scales whose search ends in band 0 or 63 are left out: there the residue is
    the ring's range, not the search's."""
    if len(band_hz) != 64 or len(fine_per_unit) != 64:
        raise ValueError("the corner figures need 64 bands")
    best_scale, best_units = None, -1.0
    for index in range(points):
        scale = 1 - span + 2 * span * index / (points - 1)
        units, band = search_residue(band_hz, fine_per_unit, n, scale)
        if 0 < band < 63 and units > best_units:
            best_scale, best_units = scale, units
    if best_scale is None:
        raise ValueError(f"every scale within {span} puts N = {n} at the end of the band range")
    return best_scale, best_units


# HARNESS
@dataclass
class Sample:
    cycle: int
    state: int
    band: int
    fine: int
    inj_en: int
    div_rst: int
    cnt_en: int
    ref_fast: int
    n_sel: int
    lock: int
    lol: int
    cal_fail: int
    early: int
    cnt: int
    error_s: float
    integ: int


class Harness:
    """ctrl_top closed around model.Loop, one model update a reference cycle."""

    def __init__(self, dut, params_path, n=8, seed=1, model="pavett.model", library=None):
        self.dut = dut
        self.n = n
        self.params_path = params_path
        self.model_name = model
        self.model = importlib.import_module(model)
        self.params = self.model.CornerParams.load(params_path)
        self.loop = self.model.Loop(self.params, n=n, seed=seed)
        self.library = library if library is not None else os.environ.get(LIBRARY)
        self.ports_only = os.environ.get(PORTS_ONLY) == "1"
        self._state = None
        self.powered = None
        self.samples = []
        self.writes = []
        self.checks = []
        self.hooks = []
        self.force_early = None
        self.failure = None
        self._tick_event = Event()
        self._last_tick = 0.0
        self._clock = None
        self._device = None

    # CLOCK AND MODEL
    async def start(self, reset_cycles=3):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.cnt.value = 0
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_write.value = 0
        self._clock = cocotb.start_soon(self._run_clock())
        await self.tick(reset_cycles)
        # Cold start counts from the supply's arrival, which releases rst_n. The last
        # sample before the release is taken as that cycle, so a lock time errs long.
        self.powered = self.cycle - 1
        dut.rst_n.value = 1
        # The reset synchroniser lets the logic go at the second falling edge, so the
        # first bus write is sampled at the third.
        await self.tick(RELEASE_EDGES)

    def stop(self):
        if self._device is not None:
            self._device.close()
            self._device = None
        if self._clock is not None:
            self._clock.cancel()
            self._clock = None

    async def _run_clock(self):
        half = PERIOD_PS // 2
        while True:
            await Timer(TICK_PS, "ps")
            tick = get_sim_time("ps")
            try:
                if self.ports_only:
                    self._state = await self._probe_state()
                self._update()
            except Exception as error:
                self.failure = error
            self._last_tick = get_sim_time("ps")
            event, self._tick_event = self._tick_event, Event()
            event.set()
            if self.failure is not None:
                return
            await Timer(half - TICK_PS - round(self._last_tick - tick), "ps")
            self.dut.ref_clk.value = 1
            await Timer(half, "ps")
            self.dut.ref_clk.value = 0

    def _update(self):
        dut = self.dut
        fine_bits = dut.fine.value.to_unsigned()
        fine = fine_bits.bit_count()
        if fine_bits != (1 << fine) - 1:
            raise CosimError(f"fine is no thermometer code: {fine_bits:063b}")
        outputs = dict(band=dut.band.value.to_unsigned(), fine=fine, inj_en=int(dut.inj_en.value),
                       div_rst=int(dut.div_rst.value), cnt_en=int(dut.cnt_en.value),
                       n_sel=dut.n_sel.value.to_unsigned())
        for hook in list(self.hooks):
            hook(self)
        early, cnt = self.loop.cycle(outputs["band"], outputs["fine"], outputs["inj_en"],
                                     outputs["div_rst"], outputs["cnt_en"], outputs["n_sel"])
        if self.force_early is not None:
            early = self.force_early
        dut.early.value = int(early)
        dut.cnt.value = int(cnt)
        if self.ports_only:
            state, integ = self._state, None
        else:
            state = dut.control.state.value.to_unsigned()
            integ = dut.filter.integ.value.to_unsigned()
        self.samples.append(Sample(
            cycle=len(self.samples), state=state,
            lock=int(dut.lock.value), lol=int(dut.lol.value), cal_fail=int(dut.cal_fail.value),
            ref_fast=int(dut.ref_fast.value), early=int(early), cnt=int(cnt),
            error_s=float(self.loop.error_s), integ=integ, **outputs))

    # A gate-level netlist keeps only its ports, so the state is read from STATUS
    # through the bus. No bus cycle is open at a tick, and the address is put back
    # long before the falling edge that samples a write.
    async def _probe_state(self):
        kept = self.dut.bus_addr.value
        self.dut.bus_addr.value = STATUS
        await ReadOnly()
        state = self.dut.bus_rdata.value.to_unsigned() & 0x7
        await Timer(1, "ps")
        self.dut.bus_addr.value = kept
        return state

    @property
    def cycle(self):
        return len(self.samples)

    @property
    def last(self):
        return self.samples[-1]

    async def tick(self, count=1):
        for _ in range(count):
            await self._tick_event.wait()
            if self.failure is not None:
                raise CosimError(f"closed loop stopped at cycle {self.cycle}: {self.failure!r}")

    async def run_until(self, condition, limit):
        """Ticks until condition(sample) holds; the cycle, or None after limit ticks."""
        for _ in range(limit):
            await self.tick()
            if condition(self.last):
                return self.last.cycle
        return None

    # BUS
    async def _align(self):
        if get_sim_time("ps") - self._last_tick > BUS_WINDOW_PS:
            await self.tick()

    async def read(self, address):
        await self._align()
        self.dut.bus_addr.value = address
        await ReadOnly()
        value = self.dut.bus_rdata.value.to_unsigned()
        await Timer(1, "ps")
        return value

    async def write(self, address, data):
        await self._align()
        self.dut.bus_addr.value = address
        self.dut.bus_wdata.value = data
        self.dut.bus_write.value = 1
        self.writes.append((self.cycle, address, data))
        await self.tick()
        self.dut.bus_write.value = 0

    async def wait(self, cycles):
        await self.tick(cycles)

    # BRING-UP LIBRARY
    @property
    def device(self):
        if self._device is None:
            from pavett import bringup
            self._device = bringup.Device(resume(self.read), resume(self.write), resume(self.wait),
                                          library=self.library).open()
        return self._device

    async def call(self, name, *arguments):
        """A blocking bring-up call, run under bridge while the loop keeps cycling."""
        return await bridge(getattr(self.device, name))(*arguments)

    # CHECKS
    def check(self, passed, text):
        self.checks.append((bool(passed), text))
        if not passed:
            self.dut._log.warning("check failed at cycle %d: %s", self.cycle, text)
        return bool(passed)

    def result(self, **figures):
        failed = [text for passed, text in self.checks if not passed]
        last = self.last
        return dict(passed=not failed, checks=len(self.checks), checks_failed=len(failed),
                    failed=failed, state=last.state, lock=last.lock, lol=last.lol,
                    cal_fail=last.cal_fail, band=last.band, fine=last.fine, cycles=self.cycle,
                    **figures)

    def column(self, name, start=0, stop=None):
        return [getattr(sample, name) for sample in self.samples[start:stop]]

    def longest_normal_run(self, start=0):
        """Longest run of equal decisions in track and inject from start on."""
        states = self.column("state", start)
        spans = windows_in(states, {TRACK, INJECT})
        return longest_run(self.column("early", start), spans)


# MODEL PERTURBATIONS
def drift(per_cycle, cycles):
    """A hook that scales the ring frequency by per_cycle each cycle, for cycles cycles."""
    left = [cycles]

    def hook(harness):
        if left[0] > 0:
            harness.loop.scale_frequency(per_cycle)
            left[0] -= 1
        else:
            harness.hooks.remove(hook)
    return hook


def phase_modulation(amplitude_s, cycles_per_period, cycles):
    """A hook that moves the reference edge by amplitude_s sin(2 pi k / cycles_per_period)."""
    state = dict(index=0, position=0.0, reference=[])

    def hook(harness):
        index = state["index"]
        if index >= cycles:
            harness.hooks.remove(hook)
            return
        target = amplitude_s * math.sin(2 * math.pi * (index + 1) / cycles_per_period)
        harness.loop.delay_reference(target - state["position"])
        state["position"] = target
        state["reference"].append(target)
        state["index"] = index + 1
    hook.state = state
    return hook


# CASES FOR THE MODEL BENCH
async def bring_up(harness, n, gears=None):
    """Program N (and gears) and start the calibration; the cycle of the enable write."""
    harness.check(await harness.call("set_ratio", n) == 0, f"set_ratio({n}) accepted")
    if gears is not None:
        harness.check(await harness.call("set_gears", *gears) == 0, "set_gears accepted")
    code = await harness.call("calibrate")
    harness.check(code == 0, "calibrate accepted")
    enable_writes = [cycle for cycle, address, data in harness.writes
                     if address == CONTROL and data & ENABLE]
    return enable_writes[-1]


def lock_origin(harness, enable):
    """Cycle a lock time counts from for a calibration enabled at cycle enable.

    A calibration that the reference precharge still holds is a cold start, timed from
    the supply's arrival so that the precharge lies inside it. Any later one is timed
    from its enable write."""
    if harness.powered is None or not 0 <= enable < harness.cycle:
        raise CosimError(f"no sample at the enable write (cycle {enable})")
    return harness.powered if harness.samples[enable].ref_fast else enable


def worst_residue(harness, n):
    """Scales the ring to leave the largest search residue at N; the scale and the residue."""
    params = harness.params
    scale, units = worst_residue_scale(params.band_hz, params.fine_per_unit, n)
    harness.loop.scale_frequency(scale)
    return scale, units


def settling_figures(harness, start, slot):
    """Worst acquire settle cycle from start on, with its check against the slot."""
    settles = acquire_settling(harness.column("state"), harness.column("early"), start)
    unsettled = sum(settle is None for settle in settles)
    worst = None if unsettled or not settles else max(settles)
    harness.check(settles and not unsettled and worst <= slot,
                  f"acquire settled within its slot of {slot} cycles in each of its "
                  f"{len(settles)} spans (worst {worst}, {unsettled} unsettled)")
    return dict(acquire_cycles=worst, acquire_spans=len(settles), acquire_slot=slot)


async def cold_start(harness, n, worst=False, limit=COLD_START_CYCLES + 400):
    scale, units = worst_residue(harness, n) if worst else (1.0, None)
    start = await bring_up(harness, n)
    code = await harness.call("wait_lock", limit)
    origin = lock_origin(harness, start)
    cycles = lock_time(harness.column("lock"), origin)
    harness.check(origin == harness.powered, "the calibration started inside the reference precharge")
    harness.check(code == 0, f"wait_lock returned {code}")
    harness.check(cycles is not None and cycles <= COLD_START_CYCLES,
                  f"cold start at N = {n} locked in {cycles} cycles from the supply's arrival "
                  f"(limit {COLD_START_CYCLES})")
    return harness.result(lock_cycles=cycles, lock_us=None if cycles is None else cycles * T_REF * 1e6,
                          scale=scale, residue_units=units,
                          **settling_figures(harness, start, acquire_slot()))


async def relock(harness, n, start_n, worst=False, hold=200, limit=RELOCK_CYCLES + 400):
    scale, units = worst_residue(harness, n) if worst else (1.0, None)
    await bring_up(harness, start_n)
    code = await harness.call("wait_lock", COLD_START_CYCLES + 400)
    harness.check(code == 0, f"first lock at N = {start_n}")
    await harness.tick(hold)
    code = await harness.call("set_ratio", n)
    harness.check(code == 0, f"set_ratio({n}) accepted")
    start = [cycle for cycle, address, _ in harness.writes if address == RATIO][-1]
    await harness.call("wait_lock", 4)
    await harness.run_until(lambda sample: sample.lock, limit)
    cycles = lock_time(harness.column("lock"), start)
    harness.check(cycles is not None and cycles <= RELOCK_CYCLES,
                  f"relock from N = {start_n} to {n} in {cycles} cycles (limit {RELOCK_CYCLES})")
    harness.check(not harness.last.cal_fail, "no cal_fail after the relock")
    return harness.result(lock_cycles=cycles, lock_us=None if cycles is None else cycles * T_REF * 1e6,
                          scale=scale, residue_units=units,
                          **settling_figures(harness, start, acquire_slot()))


CASE_NAME = re.compile(r"(cold_start|relock)(_worst)?_n([6-9])(?:_s([1-9]\d*))?")


def _case_plan(name):
    """(N to start at, seed, the case's coroutine) of a model-bench case.

    Names are cold_start_nN or relock_nN (relock from N + 1, or from 8 for N = 9), with
    _worst after the kind for the ring scaled to the largest search residue at N, and _sS
    for the model's seed S (1 when left out)."""
    match = CASE_NAME.fullmatch(name)
    if match is None:
        raise CosimError(f"unknown case {name}: use cold_start_nN or relock_nN with N = 6 to 9, "
                         "optionally with _worst after the kind and _sS at the end")
    kind, worst, n, seed = match[1], bool(match[2]), int(match[3]), int(match[4] or 1)
    if kind == "cold_start":
        return n, seed, lambda harness: cold_start(harness, n, worst)
    # A locked loop forgets its seed, so each seed also writes N at another phase of the
    # count window and of the dither.
    start_n = n + 1 if n < 9 else 8
    hold = 200 + 13 * (seed - 1)
    return start_n, seed, lambda harness: relock(harness, n, start_n, worst, hold)


# SCENARIOS
EVENT_EXPECTATIONS = {"held": bool, "lock_within": int}      # per event
FINAL_EXPECTATIONS = {"lock": bool, "lol": bool, "cal_fail": bool}


def _expectations(table, kinds, where):
    if not isinstance(table, dict):
        raise CosimError(f"{where}: expect must be a table")
    unknown = set(table) - set(kinds)
    if unknown:
        raise CosimError(f"{where}: unknown expectations {sorted(unknown)}")
    for key, value in table.items():
        # bool is an int in Python, so the two are told apart here
        if type(value) is not kinds[key] or (kinds[key] is int and value <= 0):
            raise CosimError(f"{where}: expectation {key} = {value!r} is no {kinds[key].__name__}"
                             + (" above 0" if kinds[key] is int else ""))
    if table.get("held") and "lock_within" in table:
        raise CosimError(f"{where}: held and lock_within exclude each other")
    return dict(table)


def load_scenario(path):
    path = Path(path)
    with open(path, "rb") as handle:
        scenario = tomllib.load(handle)
    known = {"corner", "params", "n", "seed", "cycles", "event", "expect"}
    unknown = set(scenario) - known
    if unknown:
        raise CosimError(f"{path}: unknown keys {sorted(unknown)}")
    if "params" in scenario:
        params = ROOT / scenario["params"]
    elif "corner" in scenario:
        params = ROOT / "tests" / "cases" / f"corner_{scenario['corner']}.json"
    else:
        raise CosimError(f"{path}: give corner or params")
    if not isinstance(scenario.get("cycles"), int) or scenario["cycles"] <= 0:
        raise CosimError(f"{path}: cycles must be a positive whole number")
    events = scenario.get("event", [])
    actions = {"calibrate": set(), "ratio": {"value"}, "delay": {"seconds"}, "scale": {"factor"},
               "drift": {"per_cycle", "cycles"}, "slip": {"ring_cycles"}, "reference": {"ppm", "cycles"}}
    for event in events:
        action = event.get("action")
        if action not in actions or not isinstance(event.get("cycle"), int):
            raise CosimError(f"{path}: bad event {event}")
        missing = actions[action] - set(event)
        extra = set(event) - actions[action] - {"action", "cycle", "expect"}
        if missing or extra:
            raise CosimError(f"{path}: event {event} misses {sorted(missing)} or has {sorted(extra)}")
        if action == "reference" and (not isinstance(event["ppm"], (int, float)) or isinstance(event["ppm"], bool)
                                      or not abs(event["ppm"]) < 1e5 or type(event["cycles"]) is not int
                                      or event["cycles"] <= 0):
            raise CosimError(f"{path}: reference event {event} needs a ppm under 1e5 and whole cycles above 0")
        event["expect"] = _expectations(event.get("expect", {}), EVENT_EXPECTATIONS,
                                        f"{path}, {action} at cycle {event['cycle']}")
    expect = _expectations(scenario.get("expect", {}), FINAL_EXPECTATIONS, f"{path}")
    return dict(params=str(params), n=int(scenario.get("n", 8)), seed=int(scenario.get("seed", 1)),
                cycles=scenario["cycles"], events=sorted(events, key=lambda event: event["cycle"]),
                expect=expect)


def reference_offset(fraction, cycles):
    """A hook that offsets the reference frequency by fraction for cycles cycles, then sets it back."""
    left = [cycles]

    def hook(harness):
        if left[0] == cycles:
            harness.loop.offset_reference(fraction)
        if left[0] == 0:
            harness.loop.offset_reference(0.0)
            harness.hooks.remove(hook)
        left[0] -= 1
    return hook


def judge(scenario, events, last):
    """(met, text) for every expectation of a scenario, from its event records and last sample."""
    verdicts = []
    for event, record in zip(scenario["events"], events):
        label = f"{record['action']} at cycle {record['cycle']}"
        expect = event.get("expect", {})
        if "held" in expect:
            verdicts.append((record["held"] == expect["held"],
                             f"{label}: lock {'held' if record['held'] else 'not held'}, "
                             f"{'held' if expect['held'] else 'not held'} expected"))
        if "lock_within" in expect:
            cycles = record["lock_cycles"]
            verdicts.append((cycles is not None and cycles <= expect["lock_within"],
                             f"{label}: lock after {cycles} cycles, within {expect['lock_within']} expected"))
    for name, wanted in scenario["expect"].items():
        value = bool(getattr(last, name))
        verdicts.append((value == wanted, f"final {name} {int(value)}, {int(wanted)} expected"))
    return verdicts


async def play_scenario(harness, scenario):
    timed = []
    for event in scenario["events"]:
        if harness.cycle < event["cycle"]:
            await harness.tick(event["cycle"] - harness.cycle)
        action = event["action"]
        start = harness.cycle
        if action == "calibrate":
            start = lock_origin(harness, await bring_up(harness, scenario["n"]))
        elif action == "ratio":
            code = await harness.call("set_ratio", event["value"])
            harness.check(code == 0, f"set_ratio({event['value']}) returned {code}")
        elif action == "delay":
            harness.loop.delay_reference(event["seconds"])
        elif action == "scale":
            harness.loop.scale_frequency(event["factor"])
        elif action == "drift":
            harness.hooks.append(drift(event["per_cycle"], event["cycles"]))
        elif action == "slip":
            harness.loop.slip(ring_cycles=event["ring_cycles"])
        elif action == "reference":
            harness.hooks.append(reference_offset(event["ppm"] * 1e-6, event["cycles"]))
        timed.append((action, start))
    if harness.cycle < scenario["cycles"]:
        await harness.tick(scenario["cycles"] - harness.cycle)
    lock = harness.column("lock")
    events = []
    ends = [start for _, start in timed[1:]] + [len(lock)]
    for (action, start), end in zip(timed, ends):
        span = lock[start:end]
        held = bool(span) and all(span)
        cycles = None if held or not span else lock_time(span, 0)
        events.append(dict(action=action, cycle=start, held=held, lock_cycles=cycles))
    last = harness.last
    verdicts = judge(scenario, events, last)
    for met, text in verdicts:
        harness.check(met, text)
    return harness.result(events=events, state_name=STATE_NAMES[last.state] if last.state < 6 else "?",
                          expectations=len(verdicts), expectations_met=sum(met for met, _ in verdicts),
                          handovers=(await harness.read(STATUS)) >> 8 & 0xF,
                          longest_run=harness.longest_normal_run())


# MANUAL HOLD
async def hold_at_balance(harness, state):
    """Holds the locked loop in the manual state at the mean code of its last PRESET_CYCLES.

    The integral then starts at its balance, and a slow low gear needs no long walk to it
    from a whole code."""
    await harness.tick(PRESET_CYCLES)
    band = (await harness.read(CODES)) & 0x3F
    mean = sum(harness.column("fine", harness.cycle - PRESET_CYCLES)) / PRESET_CYCLES
    whole = min(int(mean), 62)
    fraction = min(round((mean - whole) * (1 << FRAC)), (1 << FRAC) - 1)
    await harness.write(MANUAL, band | whole << 6 | state << 12)
    await harness.write(FRACTION, fraction)
    await harness.write(CONTROL, ENABLE | MANUAL_MODE | INJECT_ALLOWED)


# BANDWIDTH SWEEP
PRESET_CYCLES = 128
# The mean code in inject misses the balance without injection by more than the low
# gear's proportional step of 1/128 unit can hold, and its integral of 2^-16 unit a
# cycle would take thousands of cycles to close that. Track therefore starts with
# these low gears (kp_low, ki_low, cycles), each two codes faster than the next.
PULL_IN = ((6, 13, 150), (4, 11, 250), (3, 9, 250))


async def sweep(harness, mode, frequencies_hz, amplitude_s, response="phase", settle=400, least_cycles=400,
                gears=None):
    """Gain at each modulation frequency, in manual track or inject, at the reset
    gears or at gears (kp_high, kp_low, ki_high, ki_low) written after lock.

    Each frequency runs for whole periods over at least least_cycles cycles.
    response "phase": divided-edge phase against reference phase. response
    "frequency": the free-running frequency that the integral alone sets (its
    fraction included, through the corner's ring table) against the reference
    frequency, so neither the proportional step nor the dither enters."""
    if mode not in ("track", "inject"):
        raise CosimError(f"mode must be track or inject, not {mode}")
    if response not in ("phase", "frequency"):
        raise CosimError(f"response must be phase or frequency, not {response}")
    await bring_up(harness, harness.n)
    code = await harness.call("wait_lock", COLD_START_CYCLES + 400)
    if code != 0:
        raise CosimError(f"no lock before the sweep (code {code})")
    if gears is not None and await harness.call("set_gears", *gears) != 0:
        raise CosimError(f"gears {gears} refused")
    await hold_at_balance(harness, TRACK if mode == "track" else INJECT)
    if mode == "track":
        kept = await harness.read(GEARS)
        for kp_low, ki_low, cycles in PULL_IN:
            await harness.write(GEARS, kept & ~(0x7 << 3 | 0xF << 10) | kp_low << 3 | ki_low << 10)
            await harness.tick(cycles)
        await harness.write(GEARS, kept)
    await harness.tick(settle)

    gains = []
    for frequency in frequencies_hz:
        cycles_per_period = F_REF / frequency
        periods = max(2, math.ceil(least_cycles / cycles_per_period))
        cycles = round(periods * cycles_per_period)
        cycles_per_period = cycles / periods
        hook = phase_modulation(amplitude_s, cycles_per_period, cycles)
        start = harness.cycle
        harness.hooks.append(hook)
        await harness.tick(cycles + 1)
        reference = hook.state["reference"]
        if response == "phase":
            error = harness.column("error_s", start, start + cycles)
            measured = [value + shift for value, shift in zip(error, reference)]
        else:
            # A later reference edge is a longer period, a lower frequency.
            previous = [0.0] + reference[:-1]
            reference = [-(now - before) / T_REF for now, before in zip(reference, previous)]
            params = harness.params
            measured = []
            for sample in harness.samples[start:start + cycles]:
                code = sample.integ / (1 << FRAC) - 32
                ring = params.band_hz[sample.band] / (1 - params.fine_per_unit[sample.band] * code)
                measured.append(ring / (harness.n * F_REF) - 1)
        gains.append(gain(reference, measured, cycles_per_period))
        await harness.tick(settle // 4)
    return gains


# LOCKED RECORD
async def locked_record(harness, cycles, settle):
    """Error after each pulse and ring period of each cycle over cycles of the locked loop,
    settle cycles after the logic reports lock."""
    await bring_up(harness, harness.n)
    code = await harness.call("wait_lock", COLD_START_CYCLES + 400)
    if code != 0:
        raise CosimError(f"no lock before the record (code {code})")
    await harness.tick(settle)
    start = harness.cycle
    await harness.tick(cycles)
    samples = harness.samples[start:start + cycles]
    if any(not sample.inj_en or not sample.lock for sample in samples):
        raise CosimError("the loop left lock or injection during the record")
    return dict(error_s=[sample.error_s for sample in samples],
                period_s=[1 / (harness.params.ring_hz(sample.band, sample.fine) * harness.loop.scale)
                          for sample in samples],
                fine=[sample.fine for sample in samples])


# SIMULATOR ENTRY
@cocotb.test()
async def cosim_request(dut):
    """Runs the jobs of the request file named by PAVETT_COSIM_REQUEST."""
    request = json.loads(Path(os.environ[REQUEST]).read_text())
    results = {}
    for job in request["jobs"]:
        harness = Harness(dut, request["params"], n=job.get("n", 8),
                          seed=job.get("seed", request.get("seed", 1)),
                          model=request.get("model", "pavett.model"))
        try:
            await harness.start()
            if job["kind"] == "case":
                results[job["name"]] = await job_case(harness, job["name"])
            elif job["kind"] == "scenario":
                results[job["name"]] = await play_scenario(harness, job["scenario"])
            elif job["kind"] == "sweep":
                results[job["name"]] = await sweep(harness, job["mode"], job["frequencies_hz"],
                                                   job["amplitude_s"], job.get("response", "phase"),
                                                   gears=job.get("gears"), settle=job.get("settle", 400),
                                                   least_cycles=job.get("least_cycles", 400))
            elif job["kind"] == "locked":
                results[job["name"]] = await locked_record(harness, job["cycles"], job["settle"])
            else:
                raise CosimError(f"unknown job {job['kind']}")
        except Exception as error:
            results[job["name"]] = dict(passed=False, error=repr(error), cycles=harness.cycle,
                                        checks_failed=1 + sum(not passed for passed, _ in harness.checks))
        finally:
            harness.stop()
        await Timer(PERIOD_PS, "ps")
    Path(request["results"]).write_text(json.dumps(results, indent=1))


async def job_case(harness, name):
    _, _, run = _case_plan(name)
    return await run(harness)


# LAUNCHER
def bringup_library(folder):
    """Builds the bring-up library from sw/ into folder; its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "libpavett.so"
    source = ROOT / "sw" / "pavett.cpp"
    if not source.is_file():
        raise CosimError(f"{source} is missing")
    command = ["g++", "-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared",
               "-o", str(library), str(source)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not library.is_file():
        raise CosimError(f"g++ failed on {source}:\n{result.stderr}")
    return library


def _icarus(dump):
    from cocotb_tools.runner import Icarus, get_runner
    if not dump:
        return get_runner("icarus")

    # The runner passes -none to vvp, which silences $dumpvars in the sources.
    class DumpingIcarus(Icarus):
        def _test_command(self):
            commands = super()._test_command()
            for command in commands:
                if "-none" not in command:
                    raise CosimError("the cocotb runner no longer passes -none to vvp")
                command[command.index("-none")] = "-vcd"
            return commands
    return DumpingIcarus()


def simulate(folder, test_module, environment, testcase=None, sources=None, build_args=(), dump=False):
    """Builds ctrl_top under Icarus in folder and runs the cocotb module; the results.xml path.

    sources replaces the RTL (a netlist and its cell models), build_args go to
    iverilog, and dump keeps the VCD that the sources' own $dumpvars write."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = RTL if sources is None else [Path(source) for source in sources]
    for source in sources:
        if not source.is_file():
            raise CosimError(f"{source} is missing")
    for path in (str(ROOT), str(ROOT / "tests" / "logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # The runner exits the interpreter when the simulator fails, so that is caught too.
    try:
        runner = _icarus(dump)
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     build_args=list(build_args), timescale=("1ps", "1ps"), log_file=folder / "build.log")
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, extra_env={key: str(value) for key, value in environment.items()},
                    results_xml=str(results), testcase=testcase, seed=1, log_file=folder / "sim.log")
    except (RuntimeError, OSError, subprocess.SubprocessError, SystemExit) as error:
        raise CosimError(f"Icarus run failed ({error!r}); see {folder}") from None
    if not results.is_file():
        raise CosimError(f"the simulation wrote no {results}")
    return results


def _request(folder, params_path, jobs, model="pavett.model", seed=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise CosimError(f"corner figures {params_path} are missing")
    results = folder / "cosim_results.json"
    if results.exists():
        results.unlink()
    request = folder / "cosim_request.json"
    request.write_text(json.dumps(dict(params=str(params_path), jobs=jobs, model=model, seed=seed,
                                       results=str(results)), indent=1))
    library = bringup_library(folder)
    simulate(folder, "pavett.cosim", {REQUEST: request, LIBRARY: library})
    if not results.is_file():
        raise CosimError(f"the simulation wrote no {results}; see {folder / 'sim.log'}")
    return json.loads(results.read_text())


def run_cases(params_path, cases, folder, model="pavett.model"):
    """Runs model-bench cases (see _case_plan) closed around the model; a dict per case."""
    jobs = []
    for name in cases:
        n, seed, _ = _case_plan(name)
        jobs.append(dict(kind="case", name=name, n=n, seed=seed))
    return _request(folder, params_path, jobs, model=model)


def run_scenario(scenario_path, folder, model="pavett.model"):
    scenario = load_scenario(scenario_path)
    job = dict(kind="scenario", name=Path(scenario_path).stem, n=scenario["n"], scenario=scenario)
    results = _request(folder, scenario["params"], [job], model=model, seed=scenario["seed"])
    return results[job["name"]]


def record_locked(params_path, n, folder, cycles, settle=400, model="pavett.model"):
    """Errors after each pulse and ring periods over cycles of the locked loop at N = n."""
    job = dict(kind="locked", name="locked", n=n, cycles=cycles, settle=settle)
    result = _request(folder, params_path, [job], model=model)["locked"]
    if "error" in result:
        raise CosimError(f"locked record failed: {result['error']}")
    return result


def sweep_bandwidth(params_path, mode, frequencies_hz, amplitude_s, folder, n=8, response="phase",
                    model="pavett.model", gears=None, settle=400, least_cycles=400):
    """Gain at each frequency of a sinusoidal reference phase modulation of amplitude_s,
    in manual track or inject; see sweep for the two responses.

    The loop is bang-bang, so the gain depends on amplitude_s as well as on frequency."""
    job = dict(kind="sweep", name="sweep", n=n, mode=mode, frequencies_hz=list(frequencies_hz),
               amplitude_s=amplitude_s, response=response, gears=gears, settle=settle,
               least_cycles=least_cycles)
    result = _request(folder, params_path, [job], model=model)["sweep"]
    if isinstance(result, dict):
        raise CosimError(f"sweep failed: {result.get('error')}")
    return result
