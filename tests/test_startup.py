import numpy as np
import pytest

from pavett import spice, startup

VDD = 0.7


def growing(t, period=1e-9, ramp=2e-9):
    """Sine whose amplitude rises linearly to vdd over ramp."""
    return VDD * np.minimum(1.0, t / ramp) * np.sin(2 * np.pi * t / period)


def chirped(periods):
    """Full-swing differential with the given cycle periods, one after the other."""
    starts = np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0, starts[-1], 1e-12)
    cycle = np.searchsorted(starts, t, "right") - 1
    phase = (t - starts[cycle]) / np.asarray(periods)[cycle]
    return t, VDD * np.sin(2 * np.pi * phase), starts


# START TIME

def test_start_after_the_swing_reaches_80_percent():
    t = np.arange(0, 8e-9, 1e-12)
    # cycle 1 peaks at 0.625 vdd, cycle 2 at full swing, so the start is the end of cycle 2
    assert startup.start_time(t, growing(t), VDD) == pytest.approx(3e-9, abs=2e-12)


def test_start_waits_for_the_period_to_settle():
    t, wave, starts = chirped([1.2e-9, 1.1e-9, 1.05e-9, 1.02e-9, 1.005e-9] + [1e-9] * 4)
    # 1.005 ns is within 1% of the final 1 ns, 1.02 ns is not
    assert startup.start_time(t, wave, VDD) == pytest.approx(starts[5], abs=2e-12)


def test_start_needs_confirming_cycles():
    t, wave, _ = chirped([1.2e-9, 1.1e-9, 1e-9, 1e-9])
    assert startup.start_time(t, wave, VDD) is None


def test_small_or_flat_ring_has_not_started():
    t = np.arange(0, 8e-9, 1e-12)
    assert startup.start_time(t, 0.5 * VDD * np.sin(2 * np.pi * t / 1e-9), VDD) is None
    assert startup.start_time(t, np.zeros(t.size), VDD) is None


def test_garbled_waveform_fails():
    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(ValueError):
        startup.start_time(t, growing(t)[:-1], VDD)
    wave = growing(t)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        startup.start_time(t, wave, VDD)
    with pytest.raises(ValueError):
        startup.start_time(t, growing(t), -VDD)


# WORST BAND

def test_worst_is_the_latest_start_in_either_order():
    assert startup.worst({0: 0.3e-9, 32: 1.2e-9, 63: 0.8e-9}) == 1.2e-9
    assert startup.worst({63: 0.8e-9, 32: 1.2e-9, 0: 0.3e-9}) == 1.2e-9
    assert startup.worst({0: 2e-9, 63: 1e-9}) == 2e-9
    assert startup.worst({63: 1e-9, 0: 2e-9}) == 2e-9


def test_a_band_that_did_not_start_has_no_start_time():
    assert startup.worst({0: 0.3e-9, 32: None}) is None
    with pytest.raises(ValueError):
        startup.worst({})


# DECK

def test_latched_state_sets_both_nodes_of_each_stage_equal():
    line = startup.latched_conditions(VDD)
    assert "v(xring.pos0)=0.7000 v(xring.neg0)=0.7000" in line
    assert "v(xring.pos1)=0.0000 v(xring.neg1)=0.0000" in line
    assert "v(xring.pos2)=0.7000 v(xring.neg2)=0.7000" in line
    assert "v(xring.pos3)=0.0000 v(xring.neg3)=0.0000" in line


def test_deck_starts_from_the_latched_state(tmp_path):
    corner = spice.corner_standalone("tt", tmp_path)
    text = startup.deck(corner, 63, 6e-9)
    conditions = [line for line in text.splitlines() if line.startswith(".ic")]
    assert conditions == [startup.latched_conditions(corner.vdd)]
    assert ".tran 2e-12 6e-09 uic" in text
    assert "Vband5 src_band5 0 0.7" in text
