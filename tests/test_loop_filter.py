import re
import subprocess
from dataclasses import astuple, dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "tb"

FRAC = 10
ONE = 1 << FRAC
TOP = (1 << (6 + FRAC)) - 1
UNIT_CODE = 15                  # ki of one fine unit a cycle
LSB_CODE = 10                   # ki of one fraction LSB a cycle
TIMEOUT = 60


class SimulationError(Exception):
    pass


# HARNESS
def compile_bench(directory, sources, tops, parameters=None):
    image = directory / "bench.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    command += [f"-s{top}" for top in tops]
    for name, value in (parameters or {}).items():
        command.append(f"-P{name}={value}")
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not image.exists():
        raise SimulationError(f"iverilog failed:\n{result.stderr}")
    return image


def simulate(image, done, arguments=()):
    # Every bench ends by printing its count, so a run cut short never passes.
    result = subprocess.run(["vvp", "-n", str(image), *arguments],
                            capture_output=True, text=True, timeout=TIMEOUT)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or any("FATAL" in line or "ERROR" in line for line in lines):
        raise SimulationError(f"vvp failed:\n{result.stdout}\n{result.stderr}")
    finished = [line for line in lines if line.startswith("DONE ")]
    if finished != [f"DONE {done}"]:
        raise SimulationError(f"expected DONE {done}, got {finished}")
    return lines


def select(lines, tag, expected):
    rows = [line.split()[1:] for line in lines if line.startswith(tag + " ")]
    if len(rows) != expected:
        raise SimulationError(f"expected {expected} {tag} rows, got {len(rows)}")
    for row in rows:
        if any(re.search(r"[xXzZ]", field) for field in row):
            raise SimulationError(f"unknown value in {tag} {' '.join(row)}")
    return rows


@dataclass
class Cycle:
    run: int = 1
    inject: int = 0
    gear: int = 0
    kp_high: int = 0
    kp_low: int = 0
    ki_high: int = UNIT_CODE
    ki_low: int = 0
    load: int = 0
    load_value: int = 0
    early: int = 0
    early_late: int = None

    def line(self):
        fields = astuple(self)[:-1] + (self.early if self.early_late is None else self.early_late,)
        return " ".join(str(field) for field in fields)


@dataclass
class State:
    fine: int
    integ: int
    early_q: int
    at_low: int
    at_high: int
    at_min: int
    at_max: int


def run_filter(directory, cycles, text=None):
    image = compile_bench(directory, [BENCHES / "loop_filter_tb.sv", RTL / "loop_filter.sv"],
                          ["loop_filter_tb"], {"loop_filter_tb.FRAC": FRAC})
    stimulus = directory / "stimulus.txt"
    if text is None:
        text = f"{len(cycles)}\n" + "".join(cycle.line() + "\n" for cycle in cycles)
    stimulus.write_text(text)
    lines = simulate(image, len(cycles), [f"+stimulus={stimulus}"])
    reset = select(lines, "RESET", 1)[0]
    rows = select(lines, "CYCLE", len(cycles))
    states = [State(*(int(field) for field in row[1:])) for row in rows]
    return State(*(int(field) for field in reset[1:])), states


def preset(value, **fields):
    return Cycle(load=1, load_value=value, **fields)


def check_flags(states):
    for state in states:
        assert state.at_low == (state.fine <= 4)
        assert state.at_high == (state.fine >= 59)
        assert state.at_min == (state.fine == 0)
        assert state.at_max == (state.fine == 63)


# LOOP FILTER
def test_reset_state(tmp_path):
    reset, _ = run_filter(tmp_path, [Cycle(run=0)])
    assert reset == State(32, 32 * ONE, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("mode", ["held", "balanced"])
@pytest.mark.parametrize("fraction", [0.3, 0.75])
def test_inject_mean_code(tmp_path, fraction, mode):
    start = 31 * ONE + round(fraction * ONE)
    if mode == "held":
        loop = [Cycle(run=0, inject=1, gear=1, kp_low=5) for _ in range(1024)]
    else:
        loop = [Cycle(inject=1, gear=1, kp_low=5, ki_low=7, early=1 - index % 2)
                for index in range(1024)]
    _, states = run_filter(tmp_path, [preset(start, run=0, inject=1)] + loop)
    codes = [state.fine for state in states[1:]]
    held = [state.integ for state in states[1:]]
    assert abs(sum(codes) / len(codes) - sum(held) / len(held) / ONE) <= 1 / 512
    assert set(codes) == {31, 32}
    assert states[-1].integ == start
    # ki_low 7 in inject is 1/32 unit a cycle, so the balanced loop alternates by 32 LSBs
    assert set(held) == ({start} if mode == "held" else {start, start + 32})


def test_sign_and_saturation(tmp_path):
    rising = [Cycle(early=1) for _ in range(40)]
    falling = [Cycle(early=0) for _ in range(80)]
    _, states = run_filter(tmp_path, [preset(32 * ONE)] + rising + falling)
    up = states[1:41]
    down = states[41:]

    assert [state.fine for state in up[:31]] == list(range(33, 64))
    assert [state.integ for state in up[:31]] == [(33 + index) * ONE for index in range(31)]
    assert all(state.integ == TOP and state.fine == 63 for state in up[31:])

    # Going down the integral keeps its saturated fraction, so the dither adds
    # one to the whole part in all but a few cycles.
    assert [state.integ for state in down[:63]] == [TOP - (index + 1) * ONE for index in range(63)]
    carries = [state.fine - state.integ // ONE for state in down[:63]]
    assert set(carries) <= {0, 1} and carries.count(0) <= 2
    assert all(state.integ == 0 and state.fine == 0 for state in down[63:])

    check_flags(states)
    for flag in ("at_low", "at_high", "at_min", "at_max"):
        assert {getattr(state, flag) for state in states} == {0, 1}


@pytest.mark.parametrize("gear", [0, 1])
def test_integral_step(tmp_path, gear):
    # ki 13 is 1/16 unit a cycle and ki 11 1/256
    steps = dict(ki_high=13, ki_low=11, gear=gear)
    cycles = [preset(20 * ONE)] + [Cycle(early=1, **steps) for _ in range(4)]
    cycles += [Cycle(early=0, **steps) for _ in range(6)]
    _, states = run_filter(tmp_path, cycles)
    step = 1 << (2 if gear else 6)
    expected = [20 * ONE + step * count for count in (1, 2, 3, 4, 3, 2, 1, 0, -1, -2)]
    assert [state.integ for state in states[1:]] == expected


@pytest.mark.parametrize("gear", [0, 1])
@pytest.mark.parametrize("ki, cycles_per_lsb", [(0, 64), (7, 64), (8, 16), (9, 4)])
def test_hidden_integral_bits(tmp_path, gear, ki, cycles_per_lsb):
    # Steps under one fraction LSB build up in the hidden bits, and ki 7 and under is 2^-16 unit.
    length = 160
    steps = dict(ki_high=ki, ki_low=ki, gear=gear)
    cycles = [preset(20 * ONE)] + [Cycle(early=1, **steps) for _ in range(length)]
    cycles += [Cycle(early=0, **steps) for _ in range(length)]
    _, states = run_filter(tmp_path, cycles)
    up = [20 * ONE + count // cycles_per_lsb for count in range(1, length + 1)]
    assert [state.integ for state in states[1:length + 1]] == up
    assert [state.integ for state in states[length + 1:]] == list(reversed(up[:-1])) + [20 * ONE]


@pytest.mark.parametrize("ki_low, step", [(5, 2), (6, 8), (7, 32), (8, 128), (9, 512), (10, ONE), (15, ONE)])
def test_inject_integral_step(tmp_path, ki_low, step):
    # 2^11 times the step of ki_low on its own scale, at most one unit
    gears = dict(inject=1, gear=1, ki_high=UNIT_CODE, ki_low=ki_low, kp_low=7)
    cycles = [preset(20 * ONE)] + [Cycle(early=1, **gears) for _ in range(4)]
    cycles += [Cycle(early=0, **gears) for _ in range(6)]
    _, states = run_filter(tmp_path, cycles)
    expected = [20 * ONE + step * count for count in (1, 2, 3, 4, 3, 2, 1, 0, -1, -2)]
    assert [state.integ for state in states[1:]] == expected


@pytest.mark.parametrize("sampled", [0, 1])
def test_falling_edge_sampling(tmp_path, sampled):
    cycles = [preset(32 * ONE)]
    cycles += [Cycle(early=sampled, early_late=1 - sampled) for _ in range(8)]
    _, states = run_filter(tmp_path, cycles)
    sign = 1 if sampled else -1
    assert [state.integ for state in states[1:]] == [(32 + sign * count) * ONE for count in range(1, 9)]
    assert all(state.early_q == sampled for state in states[1:])


def test_proportional_path(tmp_path):
    gears = dict(kp_high=7, kp_low=6, ki_high=LSB_CODE, ki_low=LSB_CODE)
    cycles = [preset(20 * ONE + ONE // 2)]
    cycles += [Cycle(gear=0, early=1, **gears), Cycle(gear=0, early=0, **gears)]
    cycles += [Cycle(gear=1, early=1, **gears), Cycle(gear=1, early=0, **gears)]
    cycles += [preset(62 * ONE), Cycle(early=1, **gears), preset(1 * ONE), Cycle(early=0, **gears)]
    inject = dict(gears, ki_high=0, ki_low=0)
    cycles += [preset(20 * ONE + ONE // 2)] + [Cycle(inject=1, early=1, **inject) for _ in range(8)]
    cycles += [Cycle(inject=1, early=0, **inject) for _ in range(8)]
    _, states = run_filter(tmp_path, cycles)
    codes = [state.fine for state in states]
    # kp 7 is eight units and kp 6 two; 20.5 dithers to 20 then 21 under the step
    assert codes[1:5] == [28, 13, 22, 19]
    assert codes[6] == 63 and codes[8] == 0
    assert set(codes[10:]) == {20, 21}


@pytest.mark.parametrize("gear", [0, 1])
@pytest.mark.parametrize("early", [0, 1])
@pytest.mark.parametrize("kp", [0, 1, 2, 3])
def test_proportional_fraction(tmp_path, gear, early, kp):
    # A step under one unit reaches the code only through the sigma-delta, whose
    # code sum stays within one unit of the sum of what it takes.
    length = 256
    gears = dict(kp_high=kp, kp_low=kp, ki_high=LSB_CODE, ki_low=LSB_CODE, gear=gear)
    _, states = run_filter(tmp_path, [preset(20 * ONE)] + [Cycle(early=early, **gears)] * length)
    sign = 1 if early else -1
    proportional = {0: 0, 1: 2, 2: 8, 3: 32}[kp]      # 2^(2 kp - 11) units
    taken = sum(20 * ONE + sign * (count + proportional) for count in range(1, length + 1))
    assert [state.integ for state in states[1:]] == [20 * ONE + sign * count for count in range(1, length + 1)]
    assert abs(sum(state.fine for state in states[1:]) - taken / ONE) < 1


def test_hold_and_load(tmp_path):
    start = 40 * ONE + 123
    cycles = [preset(start)]
    cycles += [Cycle(run=0, early=1, kp_high=4) for _ in range(4)]
    cycles += [Cycle(early=1, load=1, load_value=start, kp_high=4)]
    cycles += [Cycle(early=0, load=1, load_value=7 * ONE + 5, kp_high=4)]
    _, states = run_filter(tmp_path, cycles)
    assert all(state.integ == start and state.fine == 40 for state in states[:6])
    assert states[6].integ == 7 * ONE + 5 and states[6].fine == 7


# FINE DECODER
def test_fine_decoder(tmp_path):
    image = compile_bench(tmp_path, [BENCHES / "fine_decoder_tb.sv", RTL / "fine_decoder.sv"],
                          ["fine_decoder_tb"])
    rows = select(simulate(image, 64), "CODE", 64)
    for code, (printed, fine) in enumerate(rows):
        assert int(printed) == code
        assert fine == "0" * (63 - code) + "1" * code


# LINT
@pytest.mark.parametrize("top", ["loop_filter", "fine_decoder"])
def test_lint(top):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                             str(RTL / f"{top}.sv")],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr


# BROKEN INPUTS
def test_garbled_stimulus_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_filter(tmp_path, [Cycle(), Cycle()], text="2\n1 0 0 0 0 10 0 0 0 1 1\n1 0 0 q 0 10 0 0 0 1 1\n")


def test_short_stimulus_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_filter(tmp_path, [Cycle(), Cycle()], text="2\n1 0 0 0 0 10 0 0 0 1 1\n")


def test_missing_stimulus_fails(tmp_path):
    image = compile_bench(tmp_path, [BENCHES / "loop_filter_tb.sv", RTL / "loop_filter.sv"],
                          ["loop_filter_tb"])
    with pytest.raises(SimulationError):
        simulate(image, 1)


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((RTL / "fine_decoder.sv").read_text().replace("endmodule", ""))
    with pytest.raises(SimulationError):
        compile_bench(tmp_path, [BENCHES / "fine_decoder_tb.sv", broken], ["fine_decoder_tb"])


def test_unknown_or_missing_row_fails():
    with pytest.raises(SimulationError):
        select(["CYCLE 0 3x 0", "DONE 1"], "CYCLE", 1)
    with pytest.raises(SimulationError):
        select(["CYCLE 0 31 0", "DONE 2"], "CYCLE", 2)
