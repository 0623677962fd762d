from pathlib import Path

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

def test_latched_state_sets_both_nodes_of_each_stage_equal(tmp_path):
    corner = spice.corner_standalone("tt", tmp_path)
    line = startup.latched_conditions(corner)
    ring_supply = spice.regulator_point(corner)["out"]
    assert 0.59 < ring_supply < 0.61
    high = f"{ring_supply:.4f}"
    assert f"v(xring.pos0)={high} v(xring.neg0)={high}" in line
    assert "v(xring.pos1)=0.0000 v(xring.neg1)=0.0000" in line
    assert f"v(xring.pos2)={high} v(xring.neg2)={high}" in line
    assert "v(xring.pos3)=0.0000 v(xring.neg3)=0.0000" in line
    assert f"v(vdd_ring)={ring_supply:.5f}" in line


def test_deck_starts_from_the_latched_state(tmp_path):
    corner = spice.corner_standalone("tt", tmp_path)
    text = startup.deck(corner, 63, 6e-9)
    conditions = [line for line in text.splitlines() if line.startswith(".ic")]
    assert conditions == [startup.latched_conditions(corner)]
    assert ".tran 2e-12 6e-09 uic" in text
    assert "Vband5 src_band5 0 0.7" in text


# POWER-UP

def settling(t, final=0.6, start=10e-9, tau=10e-9, sign=-1.0, ripple=0.02):
    """First-order approach to final from start, with ring-like ripple on top."""
    approach = final * (1 + sign * np.exp(-np.maximum(t - start, 0) / tau))
    return approach + ripple * np.sin(2 * np.pi * 3.2e9 * t)


def test_final_level_takes_the_ripple_off():
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.6 + 0.05 * np.sin(2 * np.pi * 3.2e9 * t)
    assert startup.final_level(t, v) == pytest.approx(0.6, abs=0.3e-3)
    assert startup.final_level(t, np.where(t < 17e-9, 0.0, 0.5)) == pytest.approx(0.5, abs=1e-6)
    assert startup.final_level(t, np.where(t < 17e-9, 0.5, 0.0)) == pytest.approx(0.0, abs=1e-6)


def test_supply_settles_after_ln100_time_constants():
    t = np.arange(0, 170e-9, 2e-12)
    # the 20 mV ripple alone would leave the 6 mV band, so the mean must take it off
    delay = startup.supply_settling(t, settling(t), 10e-9)
    assert delay == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)


def test_supply_settling_from_above():
    t = np.arange(0, 170e-9, 2e-12)
    delay = startup.supply_settling(t, settling(t, sign=0.5), 10e-9)
    assert delay == pytest.approx(10e-9 * np.log(50), abs=0.2e-9)


def test_supply_settling_counts_the_last_entry():
    t = np.arange(0, 170e-9, 2e-12)
    supply = settling(t, ripple=0.0)
    supply[(t > 100e-9) & (t < 103e-9)] *= 0.95
    assert startup.supply_settling(t, supply, 10e-9) == pytest.approx(93e-9, abs=0.6e-9)


def test_supply_still_moving_at_the_end_has_not_settled():
    t = np.arange(0, 170e-9, 2e-12)
    assert startup.supply_settling(t, settling(t, tau=60e-9), 10e-9) is None
    assert startup.supply_settling(t, 0.6 * t / t[-1] + 0.01, 10e-9) is None


def test_garbled_supply_fails():
    t = np.arange(0, 170e-9, 2e-12)
    supply = settling(t)
    with pytest.raises(ValueError):
        startup.supply_settling(t, supply[:-1], 10e-9)
    broken = supply.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        startup.supply_settling(t, broken, 10e-9)
    with pytest.raises(ValueError):
        startup.supply_settling(t, -supply, 10e-9)
    with pytest.raises(ValueError):
        startup.supply_settling(t, supply, 200e-9)
    with pytest.raises(ValueError):
        startup.final_level(t[:400], supply[:400])


def test_in_precharge_needs_both_before_ref_fast_falls():
    assert startup.in_precharge(40e-9, 150e-9) == 1
    assert startup.in_precharge(150e-9, 40e-9) == 1
    assert startup.in_precharge(40e-9, 151e-9) == 0
    assert startup.in_precharge(151e-9, 40e-9) == 0
    assert startup.in_precharge(None, 40e-9) == 0
    assert startup.in_precharge(40e-9, None) == 0
    with pytest.raises(ValueError):
        startup.in_precharge()
    with pytest.raises(ValueError):
        startup.in_precharge(40e-9, float("nan"))
    with pytest.raises(ValueError):
        startup.in_precharge(float("inf"), 40e-9)


def test_powerup_figures_give_the_margin_to_the_precharge_end():
    figures = startup.powerup_figures(40e-9, 100e-9)
    assert figures["powerup_supply_ns"] == pytest.approx(40)
    assert figures["powerup_supply_margin_ns"] == pytest.approx(110)
    assert figures["powerup_ring_ns"] == pytest.approx(100)
    assert figures["powerup_ring_margin_ns"] == pytest.approx(50)
    assert figures["powerup_in_precharge"] == 1
    figures = startup.powerup_figures(40e-9, None)
    assert figures["powerup_ring_ns"] == pytest.approx(160)
    assert figures["powerup_ring_margin_ns"] == pytest.approx(-10)
    assert figures["powerup_in_precharge"] == 0


def write_powerup(path, columns):
    t = np.arange(0, startup.POWERUP_STOP, 2e-12)
    supply = settling(t, ripple=0.0)
    wave = supply * np.sin(2 * np.pi * t / 0.3125e-9)
    vectors = {"time": t, "v(xring.pos0)": 0.3 + wave / 2, "v(xring.neg0)": 0.3 - wave / 2,
               "v(vdd_ring)": supply}
    names = [name for name in vectors if name in columns]
    rows = np.column_stack([vectors[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


def test_powerup_run_refers_the_swing_to_the_final_supply(tmp_path, monkeypatch):
    def fake(make_deck, folder, name, tstop, log):
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_powerup(Path(folder) / "powerup.txt",
                      ("time", "v(xring.pos0)", "v(xring.neg0)", "v(vdd_ring)"))

    monkeypatch.setattr(startup, "simulate", fake)
    corner = spice.corner_standalone("tt", tmp_path)
    supply, ring_delay = startup.run_powerup(corner, tmp_path, lambda text: None)
    assert supply == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)
    # the swing reaches 0.8 of 0.6 V at ln 5 time constants, and the start is within two
    # cycles of it; against the 0.7 V supply it would be past 26 ns
    assert 10e-9 * np.log(5) < ring_delay < 10e-9 * np.log(5) + 0.7e-9


def test_powerup_run_without_its_supply_fails(tmp_path, monkeypatch):
    def fake(make_deck, folder, name, tstop, log):
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_powerup(Path(folder) / "powerup.txt", ("time", "v(xring.pos0)", "v(xring.neg0)"))

    monkeypatch.setattr(startup, "simulate", fake)
    corner = spice.corner_standalone("tt", tmp_path)
    with pytest.raises(ValueError, match="vdd_ring"):
        startup.run_powerup(corner, tmp_path, lambda text: None)


def test_powerup_deck_ramps_every_supply_from_0_volts(tmp_path):
    corner = spice.corner_standalone("tt", tmp_path)
    lines = startup.powerup_deck(corner, 170e-9).splitlines()
    assert not [line for line in lines if line.startswith(".ic")]
    assert "Vsupply vdd 0 pwl(0 0 1e-08 0.7)" in lines
    assert "Vring vdd_reg 0 pwl(0 0 1e-08 0.7)" in lines
    assert "Vfast ref_fast 0 pwl(0 0 1e-08 0.7 1.6e-07 0.7 1.601e-07 0)" in lines
    assert "Xldo ref_fast vdd_ring ldo_vref vdd_ring vdd_reg 0 ldo" in lines
    assert "Vband5 src_band5 0 pwl(0 0 1e-08 0.7)" in lines
    assert "Vband0 src_band0 0 0.0" in lines
    assert "Vfine31 src_fine31 0 pwl(0 0 1e-08 0.7)" in lines
    assert "Vfine32 src_fine32 0 0.0" in lines
    assert ".tran 2e-12 1.7e-07 uic" in lines
