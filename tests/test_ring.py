from pathlib import Path

import numpy as np
import pytest

from pavett import ring, spice

PS = 1e-12
VDD = 0.7
EDGE = 10 * PS
DELAY = 3 * PS                      # sequencer delay from the ph0 edge to the gate
ROOT = Path(__file__).resolve().parent.parent


# SEQUENCER WAVEFORMS

def sequencer_run(periods_each, periods=2, settle=ring.SETTLE, start=ring.START, drop=None):
    """ph0 and gate as the stepped deck makes them, with ideal ring periods per setting.

    The ring runs at each setting's period from the falling edge that applies it.
    drop removes the gate pulse of one setting.
    """
    states = []
    for index, period in enumerate(periods_each):
        cycles = [0] * (start if index == 0 else settle) + [1] * periods
        states += [(period, gate if index != drop else 0) for gate in cycles]
    states.append((periods_each[-1], 0))
    falls = [100 * PS]
    for period, _ in states:
        falls.append(falls[-1] + period)
    falls = np.array(falls)

    corners, levels = [0.0], [VDD]
    for k in range(len(falls) - 1):
        rise = 0.5 * (falls[k] + falls[k + 1])
        corners += [falls[k] - EDGE / 2, falls[k] + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2]
        levels += [VDD, 0.0, 0.0, VDD]
    end = falls[-1] + 50 * PS
    corners.append(end)
    levels.append(VDD)
    t = np.union1d(np.linspace(0, end, 20000), corners)
    ph0 = np.interp(t, corners, levels)

    gate_times, gate_levels = [0.0], [0.0]
    for k, (_, gate) in enumerate(states):
        level = VDD * gate
        gate_times += [falls[k] + DELAY, falls[k] + DELAY + EDGE]
        gate_levels += [gate_levels[-1], level]
    gate_times.append(end)
    gate_levels.append(gate_levels[-1])
    gate = np.interp(t, gate_times, gate_levels)
    return t, ph0, gate


# CODES

def test_code_bits():
    bits = ring.code_bits(5, 3)
    assert bits[:6] == [1, 0, 1, 0, 0, 0]
    assert bits[6:] == [1, 1, 1] + [0] * 60
    assert ring.code_bits(63, 63) == [1] * 69
    assert ring.code_bits(0, 0) == [0] * 69


@pytest.mark.parametrize("band, fine", [(64, 0), (-1, 0), (0, 64), (True, 0), (3.0, 1), ("5", 2)])
def test_code_bits_refuses(band, fine):
    with pytest.raises(ValueError):
        ring.code_bits(band, fine)


def test_sequence_tables():
    settings = [(0, 0), (0, 63), (1, 63)]
    tables, states = ring.sequence_tables(settings, periods=2)
    assert states == ring.START + 2 + 2 * (ring.SETTLE + 2) + 1
    assert len(tables) == -(-len(ring.OUTPUTS) // ring.GROUP)
    for table in tables:
        lines = table.splitlines()
        assert len(lines) == 2 * states
        assert max(len(line) for line in lines) < 200
    columns = [line.split()[1:-3] for line in tables[-1].splitlines()[::2]]
    gate, done = [c[-2] for c in columns], [c[-1] for c in columns]
    assert gate == ["0s"] * ring.START + ["1s"] * 2 + (["0s"] * ring.SETTLE + ["1s"] * 2) * 2 + ["0s"]
    assert done == ["0s"] * (states - 1) + ["1s"]
    last = tables[-1].splitlines()[-1].split()
    assert last[0] == last[-1] == str(states - 1)


# WINDOWS

def test_window_periods_known():
    expected = [170 * PS, 412.5 * PS, 771 * PS, 233 * PS]
    t, ph0, gate = sequencer_run(expected)
    measured = ring.window_periods(t, ph0, gate, VDD, len(expected), 2)
    assert measured == pytest.approx(expected, rel=1e-9)


def test_window_periods_three_periods():
    expected = [300 * PS, 150 * PS]
    t, ph0, gate = sequencer_run(expected, periods=3)
    assert ring.window_periods(t, ph0, gate, VDD, 2, 3) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(spice.SimulationError, match="holds 3 ph0 cycles"):
        ring.window_periods(t, ph0, gate, VDD, 2, 2)


def test_window_periods_missing_window():
    t, ph0, gate = sequencer_run([200 * PS, 300 * PS, 400 * PS], drop=1)
    with pytest.raises(spice.SimulationError, match="windows"):
        ring.window_periods(t, ph0, gate, VDD, 3, 2)


def test_window_periods_gate_stuck():
    t, ph0, gate = sequencer_run([200 * PS, 300 * PS])
    with pytest.raises((spice.SimulationError, ValueError)):
        ring.window_periods(t, ph0, np.zeros_like(gate), VDD, 2, 2)


def test_window_periods_dead_ring():
    t, _, gate = sequencer_run([200 * PS, 300 * PS])
    with pytest.raises((spice.SimulationError, ValueError)):
        ring.window_periods(t, np.full_like(t, VDD), gate, VDD, 2, 2)


# DECKS

@pytest.fixture(scope="module")
def corner(tmp_path_factory):
    return spice.corner_standalone("tt", tmp_path_factory.mktemp("corner"))


def test_clock_input_follows_divider(corner):
    lines = ring.clock_input(corner.netlist.read_text())
    devices = [line.split() for line in lines if line.startswith("N")]
    gated = [d for d in devices if d[2] == "ph0"]
    assert len(gated) == 2 and {d[5] for d in gated} == {"nmos_rvt", "pmos_rvt"}
    first = {d[1] for d in gated}
    assert len(devices) > 2 and all(d[2] in first for d in devices if d not in gated)
    assert all("{cwire}" in line for line in lines if line.startswith("C"))


def test_clock_input_missing_cell():
    with pytest.raises(spice.SimulationError, match="no subcircuit divider"):
        ring.clock_input(".subckt other a vdd vss\nN1 a a vss vss nmos_rvt l=20n nfin=1\n.ends\n")


def test_deck_lines_codes(corner):
    lines = ring.deck_lines(corner, 5, 3)
    text = "\n".join(lines)
    assert lines[0].startswith("Pavett ring")
    assert f"Vband0 src_band0 0 {VDD}" in text and "Vband1 src_band1 0 0.0" in text
    assert f"Vfine2 src_fine2 0 {VDD}" in text and "Vfine3 src_fine3 0 0.0" in text
    sources = [line for line in lines if line.startswith(("Rband", "Rfine"))]
    assert len(sources) == 69 and all(line.endswith(" 2000") for line in sources)
    assert sum(1 for line in lines if line.startswith("Xring ")) == 1
    assert not any(line.startswith((".tran", ".control")) for line in lines)


def test_deck_lines_mismatch_on_ring_only(corner):
    text = "\n".join(ring.deck_lines(corner, 0, 0, mismatch=3))
    offsets = [line for line in text.splitlines() if "delvtrand=" in line]
    assert offsets
    inside, outside, name = 0, 0, None
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            name = tokens[1].lower()
        elif tokens and tokens[0].lower() == ".ends":
            name = None
        elif tokens and tokens[0].lower().startswith("n") and "delvtrand=" in line:
            if name is not None and name.startswith("ring"):
                inside += 1
            else:
                outside += 1
    assert inside > 100 and outside == 0
    assert text != "\n".join(ring.deck_lines(corner, 0, 0, mismatch=4))


# RERUNS

def test_rerun_halves_the_step(monkeypatch, tmp_path):
    steps = []

    def once(corner, settings, folder, periods, mismatch, step):
        steps.append(step)
        (tmp_path / "ring.log").write_text("aborted")
        if len(steps) < 3:
            raise ring.NumericalAbort("timestep too small")
        return [1e-9]

    monkeypatch.setattr(ring, "_run_once", once)
    assert ring.run_stepped(None, [(0, 0)], tmp_path, step=2e-12) == [1e-9]
    assert steps == [2e-12, 1e-12, 0.5e-12]
    assert (tmp_path / "ring_abort0.log").exists() and (tmp_path / "ring_abort1.log").exists()


def test_rerun_gives_up(monkeypatch, tmp_path):
    def once(corner, settings, folder, periods, mismatch, step):
        (tmp_path / "ring.log").write_text("aborted")
        raise ring.NumericalAbort("timestep too small")

    monkeypatch.setattr(ring, "_run_once", once)
    with pytest.raises(spice.SimulationError, match="timestep too small"):
        ring.run_stepped(None, [(0, 0)], tmp_path)


def test_other_failures_are_not_rerun(monkeypatch, tmp_path):
    calls = []

    def once(corner, settings, folder, periods, mismatch, step):
        calls.append(step)
        raise spice.SimulationError("the sequence did not finish")

    monkeypatch.setattr(ring, "_run_once", once)
    with pytest.raises(spice.SimulationError, match="did not finish"):
        ring.run_stepped(None, [(0, 0)], tmp_path)
    assert len(calls) == 1


# TRANSISTOR RUN

def test_frequencies_ends_of_range(corner, tmp_path):
    """Schematic ring at tt: the fastest setting above the slowest, each in its range."""
    fast, slow = ring.frequencies(corner, [(0, 0), (63, 63)], tmp_path)
    assert 4.5e9 < fast < 8.5e9
    assert 0.8e9 < slow < 1.6e9


def test_frequencies_refuses_empty(corner, tmp_path):
    with pytest.raises(ValueError):
        ring.frequencies(corner, [], tmp_path)
