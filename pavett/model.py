import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_REF = 400e6
T_REF = 1 / F_REF
BAND_COUNT = 64
FINE_MID = 32
FINE_MAX = 63
COUNT_MODULO = 1024            # single ring cycles; the pair count is its upper nine bits
PAIR_MODULO = 512
# The count windows open and close at the logic's falling reference edge, and the divider's gate
# acts a little later. A corner file may give that delay as count_gate_s.
COUNT_GATE_S = 50e-12
RATIOS = (6, 7, 8, 9)
REFERENCE_FLOOR_DBC = -150.0
JITTER_BAND_HZ = (100e3, 200e6)


class CornerFileError(ValueError):
    pass


# CORNER PARAMETERS
def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerFileError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise CornerFileError(f"{name} is not finite")
    if positive and value <= 0:
        raise CornerFileError(f"{name} must be positive, got {value}")
    return value


def _numbers(values, name, length=None, minimum=1):
    if not isinstance(values, list):
        raise CornerFileError(f"{name} is not a list")
    if length is not None and len(values) != length:
        raise CornerFileError(f"{name} has {len(values)} entries, {length} are needed")
    if len(values) < minimum:
        raise CornerFileError(f"{name} has {len(values)} entries, at least {minimum} are needed")
    return np.array([_number(value, f"{name}[{k}]") for k, value in enumerate(values)])


@dataclass
class Injection:
    """Correction of the ring's phase by one pulse, against the crossing's offset from the pulse centre.

    A positive offset is a late crossing, and a positive correction moves the ring earlier.
    The response repeats every half ring period, because the pulse shorts both nodes of a stage.
    immediate_s is the part of the correction that the crossing itself already carries, which
    the divided edge of the same reference cycle shows: near all of it for a crossing after
    the pulse, near none for one before. A table without it reads zero.
    """
    offset_s: np.ndarray
    correction_s: np.ndarray
    pulse_width_s: float
    half_period_s: float
    beta: float
    immediate_s: np.ndarray = None

    @classmethod
    def from_json(cls, entry, name="injection"):
        if not isinstance(entry, dict):
            raise CornerFileError(f"{name} is not a table")
        for key in ("offset_s", "correction_s", "pulse_width_s", "half_period_s"):
            if key not in entry:
                raise CornerFileError(f"{name} has no {key}")
        offset = _numbers(entry["offset_s"], f"{name}.offset_s", minimum=4)
        correction = _numbers(entry["correction_s"], f"{name}.correction_s", len(offset))
        width = _number(entry["pulse_width_s"], f"{name}.pulse_width_s", positive=True)
        half = _number(entry["half_period_s"], f"{name}.half_period_s", positive=True)
        if np.any(np.diff(offset) <= 0):
            raise CornerFileError(f"{name}.offset_s is not strictly increasing")
        if offset[0] < -half / 2 or offset[-1] >= half / 2:
            raise CornerFileError(f"{name}.offset_s leaves the half period of {half:.4g} s")
        beta = entry.get("beta")
        beta = fit_beta(offset, correction, width) if beta is None else _number(beta, f"{name}.beta")
        immediate = np.zeros_like(offset)
        if "immediate_s" in entry:
            immediate = _numbers(entry["immediate_s"], f"{name}.immediate_s", len(offset))
        return cls(offset, correction, width, half, beta, immediate)

    def correction(self, offset):
        """Correction at a crossing offset already wrapped into the half period."""
        return self._read(self.correction_s, offset)

    def immediate(self, offset):
        """Part of the correction that the crossing at this offset carries in its own cycle."""
        if self.immediate_s is None:
            return 0.0
        return self._read(self.immediate_s, offset)

    def _read(self, column, offset):
        inside = min(max(offset, -self.half_period_s / 2), self.half_period_s / 2)
        return float(np.interp(inside, self.offset_s, column, period=self.half_period_s))

    def to_json(self):
        entry = {"offset_s": self.offset_s.tolist(), "correction_s": self.correction_s.tolist(),
                 "pulse_width_s": self.pulse_width_s, "half_period_s": self.half_period_s,
                 "beta": self.beta}
        if self.immediate_s is not None:
            entry["immediate_s"] = self.immediate_s.tolist()
        return entry


REQUIRED = ("corner", "source", "f_ref", "band_hz", "fine_per_unit", "injection",
            "detector_offset_s", "count_hold_s", "divider_latency_s")


@dataclass
class CornerParams:
    corner: str
    source: str
    f_ref: float
    band_hz: np.ndarray
    fine_per_unit: np.ndarray
    injection: Injection
    injection_by_n: dict
    detector_offset_s: float
    detector_offset_by_n: dict
    count_hold_s: float
    divider_latency_s: float
    pulse_delay_s: float
    restart_cycles: dict
    count_hold_bound: bool
    count_gate_s: float
    extra: dict

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise CornerFileError(f"cannot read {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise CornerFileError(f"{path} is not valid JSON: {error}") from error
        try:
            return cls.from_json(data)
        except CornerFileError as error:
            raise CornerFileError(f"{path}: {error}") from None

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict):
            raise CornerFileError("the corner file does not hold a table")
        missing = [key for key in REQUIRED if key not in data]
        if missing:
            raise CornerFileError("missing " + ", ".join(missing))
        for key in ("corner", "source"):
            if not isinstance(data[key], str) or not data[key]:
                raise CornerFileError(f"{key} must be a non-empty string")
        band_hz = _numbers(data["band_hz"], "band_hz", BAND_COUNT)
        if np.any(band_hz <= 0):
            raise CornerFileError("band_hz holds a frequency that is not positive")
        fine = _numbers(data["fine_per_unit"], "fine_per_unit", BAND_COUNT)
        if np.any(fine >= 0) or np.any(fine * FINE_MID <= -1):
            raise CornerFileError("fine_per_unit must lie between -1/32 and 0 in every band")
        injection = Injection.from_json(data["injection"])
        by_n = {}
        for key, entry in data.get("injection_by_n", {}).items():
            if not key.isdigit() or int(key) not in RATIOS:
                raise CornerFileError(f"injection_by_n has a key {key!r} that is not N = 6 to 9")
            by_n[int(key)] = Injection.from_json(entry, f"injection_by_n.{key}")
        restart = {}
        for key, value in data.get("restart_cycles", {}).items():
            if not key.isdigit() or int(key) not in RATIOS:
                raise CornerFileError(f"restart_cycles has a key {key!r} that is not N = 6 to 9")
            cycles = _number(value, f"restart_cycles.{key}", positive=True)
            if cycles != int(cycles):
                raise CornerFileError(f"restart_cycles.{key} is not a whole number")
            restart[int(key)] = int(cycles)
        offsets = {}
        for key, value in data.get("detector_offset_by_n", {}).items():
            if not key.isdigit() or int(key) not in RATIOS:
                raise CornerFileError(f"detector_offset_by_n has a key {key!r} that is not N = 6 to 9")
            offsets[int(key)] = _number(value, f"detector_offset_by_n.{key}")
        bound = data.get("count_hold_bound", False)
        if not isinstance(bound, bool):
            raise CornerFileError("count_hold_bound must be true or false")
        known = set(REQUIRED) | {"injection_by_n", "restart_cycles", "pulse_delay_s",
                                 "count_hold_bound", "count_gate_s", "detector_offset_by_n"}
        return cls(
            corner=data["corner"], source=data["source"],
            f_ref=_number(data["f_ref"], "f_ref", positive=True),
            band_hz=band_hz, fine_per_unit=fine, injection=injection, injection_by_n=by_n,
            detector_offset_s=_number(data["detector_offset_s"], "detector_offset_s"),
            detector_offset_by_n=offsets,
            count_hold_s=_number(data["count_hold_s"], "count_hold_s", positive=True),
            divider_latency_s=_number(data["divider_latency_s"], "divider_latency_s"),
            pulse_delay_s=_number(data.get("pulse_delay_s", 0.0), "pulse_delay_s"),
            restart_cycles=restart, count_hold_bound=bound,
            count_gate_s=_number(data.get("count_gate_s", COUNT_GATE_S), "count_gate_s"),
            extra={key: value for key, value in data.items() if key not in known})

    def ring_hz(self, band, fine_code):
        """Free-running ring frequency. The fine loads add capacitance, so the period is linear in the code."""
        _code(band, "band", BAND_COUNT - 1)
        _code(fine_code, "fine code", FINE_MAX)
        return float(self.band_hz[band] / (1 - self.fine_per_unit[band] * (fine_code - FINE_MID)))

    def table(self, n):
        """Injection table measured at ratio n, or the nearest measured one."""
        if n in self.injection_by_n:
            return self.injection_by_n[n]
        if self.injection_by_n:
            return self.injection_by_n[min(self.injection_by_n, key=lambda m: (abs(m - n), m))]
        return self.injection

    def correction_s(self, n, offset):
        """Injection correction at ratio n, interpolated between the measured ratios around it."""
        return self._blend(n, lambda table: table.correction(offset))

    def immediate_s(self, n, offset):
        return self._blend(n, lambda table: table.immediate(offset))

    def detector_offset(self, n):
        """Detector offset measured at ratio n, the file's single offset where there is none."""
        return self.detector_offset_by_n.get(n, self.detector_offset_s)

    def beta(self, n):
        return self._blend(n, lambda table: table.beta)

    def _blend(self, n, read):
        measured = self.injection_by_n
        lower = [m for m in measured if m < n]
        upper = [m for m in measured if m > n]
        if n in measured or not lower or not upper:
            return read(self.table(n))
        below, above = max(lower), min(upper)
        weight = (n - below) / (above - below)
        return (1 - weight) * read(measured[below]) + weight * read(measured[above])


def _code(value, name, top):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ValueError(f"{name} must be a whole number from 0 to {top}, got {value!r}")


def fill_fine_slopes(band_hz, measured):
    """Fine slope in every band from the bands where it was measured.

    The slope relative to the band's frequency is interpolated linearly in the band code and
    held beyond the measured bands, because one fine unit is a fixed capacitance and its relative
    effect grows with the band's frequency.
    """
    band_hz = np.asarray(band_hz, dtype=float)
    if band_hz.shape != (BAND_COUNT,):
        raise ValueError(f"band_hz must hold {BAND_COUNT} frequencies")
    if not measured:
        raise ValueError("no band with a measured fine slope")
    bands = sorted(measured)
    for band in bands:
        _code(band, "band", BAND_COUNT - 1)
    ratios = [measured[band] / band_hz[band] for band in bands]
    return np.interp(np.arange(BAND_COUNT), bands, ratios) * band_hz


def fit_beta(offset_s, correction_s, pulse_width_s):
    """Slope of the injection response at the pulse centre.

    A cubic is fitted to the points within half the pulse width of the centre (0.6 of it when
    fewer than five lie that close), because the response already bends there and a straight
    line would read the slope low.
    """
    offset = np.asarray(offset_s, dtype=float)
    correction = np.asarray(correction_s, dtype=float)
    if offset.shape != correction.shape or offset.ndim != 1:
        raise ValueError("offset and correction must be 1-D arrays of one length")
    for share in (0.5, 0.6):
        inside = np.abs(offset) <= share * pulse_width_s
        if np.count_nonzero(inside) >= 5:
            return float(np.polyfit(offset[inside], correction[inside], 3)[2])
    raise ValueError("fewer than five points of the injection response within 0.6 of the pulse "
                     "width of its centre")


# SAMPLED LOOP
class Loop:
    """The ring, divider, injection and detector, advanced one reference cycle a call.

    error_s is the divided edge minus the reference edge at the detector as the ring would place
    it without this cycle's pulse, so it is negative when the divided edge is early. The injected
    stage crosses error_s - detector_offset_s from the pulse centre. detected_s is the error that
    the detector sees, with the part of the pulse's correction that the crossing already carries.
    """

    def __init__(self, params, n=8, seed=1):
        if n not in RATIOS:
            raise ValueError(f"N must be 6 to 9, got {n}")
        self.params = params
        self.n = n
        self.rng = np.random.default_rng(seed)
        self.t_ref = 1 / params.f_ref
        self.error_s = float(self.rng.uniform(-self.t_ref / 2, self.t_ref / 2))
        self.scale = 1.0
        self.reference_offset = 0.0
        self.pending_delay_s = 0.0
        self.counter = 0
        self.pending_slip = 0
        self.held_cycles = 0
        self.phase = self._gate_phase(self.error_s, self.t_ref / n)
        self.divider_held = False
        self.ring_hz = 0.0
        self.correction = 0.0
        self.immediate = 0.0
        self.detected_s = self.error_s
        self.cycles = 0

    # EVENTS
    def delay_reference(self, seconds):
        self.pending_delay_s += float(seconds)

    def scale_frequency(self, factor):
        factor = float(factor)
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"frequency factor must be positive, got {factor}")
        self.scale *= factor

    def offset_reference(self, fraction):
        """Reference frequency raised by fraction (300e-6 for +300 ppm) from the next cycle on."""
        fraction = float(fraction)
        if not (math.isfinite(fraction) and abs(fraction) < 0.5):
            raise ValueError(f"reference offset must be finite and under 0.5, got {fraction}")
        self.reference_offset = fraction

    def slip(self, ring_cycles=1):
        """A positive count loses ring cycles, so the divided edge comes later."""
        period = 1 / self.ring_hz if self.ring_hz else self.t_ref / self.n
        self.error_s += ring_cycles * period
        self.pending_slip += ring_cycles

    @property
    def count(self):
        """Ring cycles counted, ten bits: the divider's first stage and its pair count."""
        return self.counter % COUNT_MODULO

    @property
    def pair_count(self):
        return (self.counter // 2) % PAIR_MODULO

    # ONE REFERENCE CYCLE
    def cycle(self, band, fine_code, inj_en, div_rst, cnt_en, n_sel):
        _code(n_sel, "n_sel", 3)
        for value, name in ((inj_en, "inj_en"), (div_rst, "div_rst"), (cnt_en, "cnt_en")):
            if value not in (0, 1, True, False):
                raise ValueError(f"{name} must be 0 or 1, got {value!r}")
        n = 6 + int(n_sel)
        params = self.params
        self.ring_hz = params.ring_hz(band, fine_code) * self.scale
        period = 1 / self.ring_hz

        # ring over one reference period
        t_ref = self.t_ref / (1 + self.reference_offset)
        error = self.error_s + n * period - t_ref - self.pending_delay_s
        advance = (t_ref + self.pending_delay_s) / period

        # divider restart
        if self.divider_held and not div_rst:
            error = self._restart(n, period) - self.pending_delay_s
        self.pending_delay_s = 0.0
        self.divider_held = bool(div_rst)

        span = n * period
        error = (error + span / 2) % span - span / 2

        # injection
        # The crossing that clocks the divided edge is moved by the pulse around it, so the
        # detector sees this cycle's error less the part of the correction it already carries.
        self.correction = 0.0
        self.immediate = 0.0
        if inj_en:
            half = period / 2
            offset = (error - params.detector_offset(n) + half / 2) % half - half / 2
            self.correction = params.correction_s(n, offset)
            self.immediate = params.immediate_s(n, offset)
        self.detected_s = error - self.immediate

        # detector
        # A held divider gives div_clk no rising edge, so the reference always wins the race.
        early = 0 if div_rst else int(self.detected_s < 0)

        error -= self.correction
        advance += self.correction / period
        self.error_s = error

        # ring-cycle count
        # The count takes the ring edges that pass the gate, so an injection that pulls the ring
        # earlier adds to it. A count held too long takes one random jump, as a leaking stage
        # flips, and counts on from there. A hold that outlasted its measuring window is known
        # good only that long, and the count is then left alone.
        ahead = self.phase + advance - self.pending_slip
        self.pending_slip = 0
        gate = self._gate_phase(error, period)
        gate += round(ahead - gate)
        edges = math.floor(gate) - math.floor(self.phase)
        self.phase = gate
        if div_rst:
            self.counter = 0
            self.held_cycles = 0
        elif cnt_en:
            self.counter += edges
            self.held_cycles = 0
        else:
            self.held_cycles += 1
            if (not params.count_hold_bound
                    and (self.held_cycles - 1) * self.t_ref <= params.count_hold_s
                    < self.held_cycles * self.t_ref):
                self.counter += 2 * int(self.rng.integers(1, PAIR_MODULO))
        self.n = n
        self.cycles += 1
        return early, self.count

    def _gate_phase(self, error, period):
        """Ring phase at the count gate, in ring cycles, whole at a ring edge.

        The divided edge is a ring edge, error_s after the reference edge, and the gate acts
        count_gate_s after the falling reference edge. Only the fraction is meaningful.
        """
        return (self.t_ref / 2 + self.params.count_gate_s - error) / period

    def _restart(self, n, period):
        """Divided edge after div_rst falls, against the next reference edge.

        The logic releases div_rst at the falling reference edge, half a period in, and the
        first divided edge follows restart_cycles ring edges later, counting the first edge
        after the release as one.
        """
        params = self.params
        if n not in params.restart_cycles:
            raise CornerFileError(f"the corner file gives no restart_cycles for N = {n}")
        cycles = params.restart_cycles[n]
        crossing = self.error_s - params.detector_offset(n) + params.pulse_delay_s
        release = self.t_ref / 2
        first = crossing + math.ceil((release - crossing) / period) * period
        return (first + (cycles - 1) * period + params.detector_offset(n) - params.pulse_delay_s
                - self.t_ref)


# HOLD RANGE
def correction_extremes(params, n):
    """Largest and smallest injection correction at ratio n, in seconds.

    The response at an unmeasured ratio is a blend of its neighbours' tables, which is linear
    between their offsets and their clamps, so the extremes lie among those points.
    """
    if n not in RATIOS:
        raise ValueError(f"N must be 6 to 9, got {n}")
    tables = [params.injection, *params.injection_by_n.values()]
    points = set()
    for table in tables:
        points.update(float(offset) for offset in table.offset_s)
        points.update((-table.half_period_s / 2, table.half_period_s / 2))
    corrections = [params.correction_s(n, offset) for offset in sorted(points)]
    return max(corrections), min(corrections)


def hold_range(params, n):
    """Largest frequency offsets of the free-running ring that the injection holds at ratio n.

    Returns (slow, fast) as fractions of N x f_ref. A ring slow by s drifts late by
    T s / (1 - s) a reference period and needs that much positive correction, a ring fast by
    s needs T s / (1 + s) negative, so the table's extremes bound the two directions.
    """
    largest, smallest = correction_extremes(params, n)
    period = 1 / params.f_ref
    if not largest > 0:
        raise ValueError(f"the injection table at N = {n} never corrects a slow ring")
    if not smallest < 0:
        raise ValueError(f"the injection table at N = {n} never corrects a fast ring")
    if max(largest, -smallest) >= period:
        raise ValueError(f"the injection table at N = {n} corrects by a whole reference period")
    return largest / (period + largest), -smallest / (period + smallest)


BALANCE_RESOLUTION = 1e-24   # s: a frequency error of 4e-16 at a 2.5 ns reference period
MAX_BISECTIONS = 200         # a half period of 10 ns to that resolution takes 54


def balance_offset(params, n):
    """Crossing offset from the pulse centre at the loop's balance at ratio n, in seconds.

    The integral path sets the ring where the detector's decisions average out, where the
    detector sees zero. The crossing then lies the detector offset plus its own move away
    from the pulse centre, o = immediate(o) - detector offset: the root of
    g(o) = immediate(o) - detector offset - o, found by bisection over the half period. g is
    continuous, and positive at -half/2 and negative at +half/2 while the move and the
    detector offset stay under a quarter period. A measured move is noisy: between close
    offsets of a dense table its slope reaches +-3, where a plain iteration of o cycles
    (the lock bench at ss_hot with detection-path seed 1). Bisection takes one root, and
    any other lies within that noise of it.
    """
    if n not in RATIOS:
        raise ValueError(f"N must be 6 to 9, got {n}")
    half = params.table(n).half_period_s
    detector = params.detector_offset(n)

    def excess(offset):
        return params.immediate_s(n, offset) - detector - offset

    low, high = -half / 2, half / 2
    if not (excess(low) > 0 > excess(high)):
        raise ValueError(f"the balance at N = {n} does not lie within the half period: the "
                         "crossing's own move and the detector offset reach a quarter period")
    for _ in range(MAX_BISECTIONS):
        middle = 0.5 * (low + high)
        if high - low < BALANCE_RESOLUTION:
            return middle
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    raise ValueError(f"the balance at N = {n} was not resolved in {MAX_BISECTIONS} bisections")


def balance_correction(params, n):
    """Injection correction at the loop's balance at ratio n, in seconds.

    The injection gives this correction every reference period at the balance, and a ring
    step from there has the table's extremes less this correction to use.
    """
    return params.correction_s(n, balance_offset(params, n))


# STEP RESPONSE
def respond(params, n, band, start_code, start_error_s, cycles, next_code, step_s=0.0,
            step_cycle=None):
    """Detector error of each cycle of the injection-locked loop, the codes set by next_code.

    The first cycle's error before its pulse is start_error_s, and the model runs on from
    there with no restart. next_code(k, early) gives the code that the logic sets at the
    falling reference edge of cycle k, so cycle k + 1 runs at the mean of the periods of the
    codes of cycles k - 1 and k, and the first cycle at start_code. The reference is delayed
    by step_s from cycle step_cycle on. Each error is the one that the cycle's decision sees.
    """
    loop = Loop(params, n=n)

    def period(code):
        return 1 / params.ring_hz(band, code)

    loop.error_s = start_error_s - (n * period(start_code) - loop.t_ref)
    halves = (start_code, start_code)
    errors = []
    for k in range(cycles):
        # the code changes at the falling edge, so each half period has its own
        mean = (period(halves[0]) + period(halves[1])) / 2
        loop.scale_frequency(period(halves[1]) / mean / loop.scale)
        if k == step_cycle:
            loop.delay_reference(step_s)
        early, _ = loop.cycle(band, halves[1], 1, 0, 0, n - 6)
        errors.append(loop.detected_s)
        halves = (halves[1], int(next_code(k, early)))
    return np.array(errors)


def replay(params, n, band, fine_codes, start_error_s, step_s=0.0, step_cycle=None,
           start_code=None):
    """respond() with the fine codes given, fine_codes[k] set after cycle k.

    The first cycle runs at start_code, the first of the list when it is None.
    """
    codes = [int(code) for code in fine_codes]
    if not codes:
        raise ValueError("no fine codes to replay")
    start = codes[0] if start_code is None else int(start_code)
    return respond(params, n, band, start, start_error_s, len(codes),
                   lambda k, early: codes[k], step_s, step_cycle)


def step_mismatch_pct(model_errors, transistor_errors, step_s, pre_cycles=4):
    """Largest difference between two phase-step responses, as a percentage of the step.

    The first pre_cycles entries of each response precede the step, and each response has
    the mean of those entries removed before the two are compared.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape:
        raise ValueError("the two responses must be 1-D and of one length")
    if isinstance(pre_cycles, bool) or int(pre_cycles) != pre_cycles or pre_cycles < 1:
        raise ValueError(f"pre_cycles must be a positive whole number, got {pre_cycles}")
    if model_errors.size <= pre_cycles:
        raise ValueError(f"{model_errors.size} cycles, more than the {pre_cycles} before the step "
                         "are needed")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a response holds a value that is not finite")
    step_s = float(step_s)
    if not math.isfinite(step_s) or step_s == 0:
        raise ValueError(f"the step must be finite and not zero, got {step_s}")
    model_errors = model_errors - np.mean(model_errors[:pre_cycles])
    transistor_errors = transistor_errors - np.mean(transistor_errors[:pre_cycles])
    return float(np.max(np.abs(model_errors - transistor_errors)) / abs(step_s) * 100)


# NOISE
def injection_bandwidth_hz(beta, f_ref=F_REF):
    """3 dB point of the sampled injection response beta / (1 - (1 - beta) z^-1)."""
    beta = float(beta)
    if not 0 < beta <= 1:
        raise ValueError(f"beta must lie in (0, 1], got {beta}")
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta)) if beta < 1 else -1.0
    if cosine <= -1:
        return f_ref / 2
    return math.acos(cosine) / (2 * math.pi) * f_ref


def _ring_noise(ring_noise, offset_hz):
    if callable(ring_noise):
        return np.asarray(ring_noise(offset_hz), dtype=float) * np.ones_like(offset_hz)
    frequencies, levels = (np.asarray(column, dtype=float) for column in ring_noise)
    if frequencies.ndim != 1 or frequencies.shape != levels.shape or frequencies.size < 2:
        raise ValueError("the ring noise table needs two 1-D columns of at least 2 points")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the ring noise offsets must be positive and increasing")
    if np.any(offset_hz < frequencies[0]) or np.any(offset_hz > frequencies[-1]):
        raise ValueError("an offset lies outside the ring noise table")
    return np.interp(np.log10(offset_hz), np.log10(frequencies), levels)


def ilpll_phase_noise_dbc(offset_hz, n, ring_noise, injection_bw_hz, loop_bw_hz=None,
                          reference_dbc=REFERENCE_FLOOR_DBC):
    """Output phase noise of the sub-harmonically injection-locked loop, in dBc/Hz.

    Equation 2 of Plessas, Gioulekas and Kalivas, "Phase noise performance of fully
    differential sub-harmonic injection-locked PLL", with N^2 for its sub-harmonic factor of 4,
    the injection bandwidth for its locking term, and a first-order closed-loop transfer H
    of loop_bw_hz (none when it is None). ring_noise is the free-running ring's phase noise in
    dBc/Hz, a function of the offset or a table (offsets, levels) read in log frequency.
    """
    offset = np.asarray(offset_hz, dtype=float)
    if np.any(offset <= 0):
        raise ValueError("offsets must be positive")
    if injection_bw_hz <= 0:
        raise ValueError("the injection bandwidth must be positive")
    s_ref = 2 * 10 ** (reference_dbc / 10)
    s_ring = 2 * 10 ** (_ring_noise(ring_noise, offset) / 10)
    omega = 2 * math.pi * offset
    omega_lock = 2 * math.pi * injection_bw_hz
    if loop_bw_hz is None:
        transfer = np.zeros_like(omega, dtype=complex)
    else:
        transfer = 1 / (1 + 1j * offset / loop_bw_hz)
    shaping = np.abs(1 - transfer) ** 2
    total = (n ** 2 * s_ref * omega_lock ** 2 / (omega_lock ** 2 + omega ** 2) * shaping
             + omega ** 2 * s_ring / (omega_lock ** 2 + omega ** 2) * shaping
             + n ** 2 * s_ref * np.abs(transfer) ** 2)
    return 10 * np.log10(total / 2)


def rms_jitter_s(offset_hz, noise_dbc, f_out, band=JITTER_BAND_HZ):
    """rms jitter from single-sideband phase noise in dBc/Hz, integrated over band."""
    offset = np.asarray(offset_hz, dtype=float)
    noise = np.asarray(noise_dbc, dtype=float)
    if offset.ndim != 1 or offset.shape != noise.shape or offset.size < 2:
        raise ValueError("offsets and noise must be 1-D arrays of one length, at least 2 points")
    if np.any(np.diff(offset) <= 0) or not np.all(np.isfinite(noise)):
        raise ValueError("offsets must increase and the noise must be finite")
    low, high = band
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4001)
    level = np.interp(np.log10(grid), np.log10(offset), noise)
    variance = np.trapezoid(2 * 10 ** (level / 10), grid)
    return math.sqrt(variance) / (2 * math.pi * f_out)


# SPURS
def spur_dbc(f_out, beta, epsilon_s, dither_s=0.0):
    """Reference spur from the edge pattern that repeats every reference period.

    A settled misalignment epsilon makes the injection move the ring by beta * epsilon once a
    period, and the ring drifts back in between, a sawtooth of that peak-to-peak size. The
    sigma-delta's dither is added to it at its worst, in phase. The sawtooth's fundamental is
    1/pi of its peak-to-peak value, so the sideband is f_out times the peak-to-peak time.
    """
    jump = abs(beta * epsilon_s) + abs(dither_s)
    if not (math.isfinite(jump) and f_out > 0):
        raise ValueError("spur_dbc needs a finite jump and a positive output frequency")
    if jump == 0:
        return float("-inf")
    return 20 * math.log10(f_out * jump)


def dither_jump_s(fine_per_unit, f_ref=F_REF):
    """Edge movement from the sigma-delta, half of one fine unit's drift over a reference period."""
    return abs(fine_per_unit) / f_ref / 2


def edge_errors(errors_s, periods_s, n, f_ref=F_REF):
    """Time-interval error of every output ring edge of a locked run, in seconds.

    errors_s[k] is the divided edge's error after cycle k's pulse and periods_s[k] the ring
    period of cycle k. Between pulses the ring runs free, so the edges of cycle k + 1 sit at
    errors_s[k] plus whole periods of periods_s[k + 1], each against its ideal place at a
    multiple of 1 / (n f_ref). Returns n edges for each cycle after the first.
    """
    errors = np.asarray(errors_s, dtype=float)
    periods = np.asarray(periods_s, dtype=float)
    if errors.ndim != 1 or errors.shape != periods.shape or errors.size < 2:
        raise ValueError("errors and periods must be 1-D and of one length, at least 2")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("errors must be finite and periods positive")
    if n not in RATIOS:
        raise ValueError(f"N must be 6 to 9, got {n}")
    steps = np.arange(1, n + 1)
    ideal = 1 / (n * f_ref)
    return (errors[:-1, None] + steps[None, :] * (periods[1:, None] - ideal)).ravel()


# Flat-top window of the SR785 kind: a tone between bins reads within 0.02 dB, and its main
# lobe spans about five bins either side, which are left out near the carrier.
FLAT_TOP = (1.0, 1.93, 1.29, 0.388, 0.028)
CARRIER_BINS = 6


def sidebands_dbc(edge_errors_s, f_out, edge_rate_hz):
    """Single-sideband level in dBc against offset from the carrier, from edge time errors.

    The errors become phase 2 pi f_out e, and a tone of peak phase A reads 20 log10(A / 2).
    The mean is removed and bins within CARRIER_BINS of the carrier are left out. Returns
    (offsets in Hz, levels in dBc) up to half of edge_rate_hz.
    """
    errors = np.asarray(edge_errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 4 * CARRIER_BINS:
        raise ValueError(f"{errors.size} edge errors, at least {4 * CARRIER_BINS} are needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an edge error is not finite")
    if not (f_out > 0 and edge_rate_hz > 0):
        raise ValueError("the output frequency and the edge rate must be positive")
    phase = 2 * math.pi * f_out * (errors - np.mean(errors))
    k = np.arange(errors.size)
    window = sum((-1) ** order * weight * np.cos(2 * math.pi * order * k / errors.size)
                 for order, weight in enumerate(FLAT_TOP))
    spectrum = np.abs(np.fft.rfft(phase * window)) / np.sum(window)
    offsets = np.fft.rfftfreq(errors.size, 1 / edge_rate_hz)
    keep = slice(CARRIER_BINS, None)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(spectrum[keep])
    return offsets[keep], levels


def largest_sideband(edge_errors_s, f_out, edge_rate_hz):
    """(level in dBc, offset in Hz) of the largest sideband."""
    offsets, levels = sidebands_dbc(edge_errors_s, f_out, edge_rate_hz)
    k = int(np.argmax(levels))
    return float(levels[k]), float(offsets[k])
