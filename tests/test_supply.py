import math
import re

import numpy as np
import pytest

from pavett import fin_op, measure, ring, spice, supply

FREQUENCY = np.logspace(1, 10, 721)     # 80 points a decade


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_crossing(gain, first, second):
    """Unity crossing of the two-pole loop, solved from |T|^2 = 1 as a quadratic in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(square)


# LOOP GAIN

def test_two_pole_loop_has_its_known_phase_margin_and_crossing():
    gain, first, second = 1000.0, 1e5, 1e8
    crossing = two_pole_crossing(gain, first, second)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    loop = two_pole(gain, first, second)
    assert 40 < expected < 60
    assert supply.phase_margin(FREQUENCY, loop) == pytest.approx(expected, abs=0.3)
    assert supply.unity_crossing(FREQUENCY, loop)[0] == pytest.approx(crossing, rel=0.01)


def test_phase_margin_follows_the_second_pole():
    # the second pole at half the frequency takes the margin from about 52 to 38 degrees
    wide = supply.phase_margin(FREQUENCY, two_pole(1000.0, 1e5, 1e8))
    narrow = supply.phase_margin(FREQUENCY, two_pole(1000.0, 1e5, 5e7))
    assert wide - narrow > 10


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative"):
        supply.phase_margin(FREQUENCY, -two_pole(1000.0, 1e5, 1e8))


def test_loop_that_never_crosses_one_fails():
    with pytest.raises(ValueError, match="never falls"):
        supply.unity_crossing(FREQUENCY[:300], two_pole(1000.0, 1e5, 1e8, FREQUENCY[:300]))
    with pytest.raises(ValueError, match="not above 1"):
        supply.unity_crossing(FREQUENCY, two_pole(0.5, 1e5, 1e8))


def test_garbled_response_fails():
    loop = two_pole(1000.0, 1e5, 1e8)
    with pytest.raises(ValueError):
        supply.phase_margin(FREQUENCY[:-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        supply.phase_margin(FREQUENCY, broken)
    with pytest.raises(ValueError):
        supply.phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(ValueError):
        supply.phase_margin([], [])


# REJECTION

def test_single_zero_rejection_at_each_tone():
    # out/vdd = 0.01 (1 + j f / 10 MHz): 40 dB at low frequency, 3 dB less at the zero
    transfer = 0.01 * (1 + 1j * FREQUENCY / 1e7)
    for tone in (2e6, 10e6, 40e6, 100e6):
        expected = 40 - 10 * math.log10(1 + (tone / 1e7) ** 2)
        assert supply.rejection_db(FREQUENCY, transfer, tone) == pytest.approx(expected, abs=0.05)
    assert supply.rejection_db(FREQUENCY, transfer, FREQUENCY[0]) == pytest.approx(40, abs=1e-3)


def test_rejection_outside_the_sweep_fails():
    transfer = 0.01 * np.ones(FREQUENCY.size)
    with pytest.raises(ValueError, match="outside"):
        supply.rejection_db(FREQUENCY, transfer, 20e9)
    with pytest.raises(ValueError):
        supply.rejection_db(FREQUENCY, np.zeros(FREQUENCY.size), 1e6)


def test_filter_time_constant():
    transfer = 0.857 / (1 + 2j * math.pi * FREQUENCY * 23e-6)
    assert supply.filter_time_constant(FREQUENCY, transfer) == pytest.approx(23e-6, rel=0.005)
    with pytest.raises(ValueError, match="never falls"):
        supply.filter_time_constant(FREQUENCY, 0.857 * np.ones(FREQUENCY.size))


# RING LOAD

def test_load_fit_known_line_in_any_order():
    supplies = np.array([0.61, 0.59, 0.60])
    currents = 1e-3 + 6e-3 * (supplies - 0.60)
    fit = supply.load_fit(supplies, currents, 3.2e9, 0.60)
    assert fit["current"] == pytest.approx(1e-3, rel=1e-9)
    assert fit["conductance"] == pytest.approx(6e-3, rel=1e-6)
    assert fit["capacitance"] == pytest.approx(1e-3 / (0.6 * 3.2e9), rel=1e-9)


def test_load_fit_keeps_the_sign_of_the_slope():
    supplies = np.array([0.59, 0.60, 0.61])
    fit = supply.load_fit(supplies, 1e-3 - 2e-3 * (supplies - 0.60), 3.2e9, 0.60)
    assert fit["conductance"] == pytest.approx(-2e-3, rel=1e-6)


def test_load_fit_garbled_input_fails():
    with pytest.raises(ValueError, match="two different"):
        supply.load_fit([0.6, 0.6], [1e-3, 1e-3], 3.2e9, 0.6)
    with pytest.raises(ValueError, match="nominal"):
        supply.load_fit([0.59, 0.61], [1e-3, 1.1e-3], 3.2e9, 0.6)
    with pytest.raises(ValueError):
        supply.load_fit([0.59, 0.6, 0.61], [1e-3, np.nan, 1.1e-3], 3.2e9, 0.6)
    with pytest.raises(ValueError):
        supply.load_fit([0.59, 0.6, 0.61], [1e-3, -1e-3, 1.1e-3], 3.2e9, 0.6)
    with pytest.raises(ValueError):
        supply.load_fit([0.59, 0.6, 0.61], [1e-3, 1e-3, 1.1e-3], 0.0, 0.6)


def test_nearest_band_on_a_linear_period():
    def frequency(band):
        return 1 / (200e-12 + 10e-12 * band)
    # 3.2 GHz is 312.5 ps, band 11.25
    assert supply.nearest_band({0: frequency(0), 32: frequency(32)}) == 11
    assert supply.nearest_band({32: frequency(32), 0: frequency(0)}) == 11
    assert supply.nearest_band({0: frequency(0), 11: frequency(11), 32: frequency(32)}) == 11
    assert supply.nearest_band({0: frequency(0), 32: frequency(32)}, target=6e9) == 0
    assert supply.nearest_band({0: frequency(0), 32: frequency(32)}, target=0.5e9) == 63


def test_nearest_band_garbled_input_fails():
    with pytest.raises(ValueError):
        supply.nearest_band({0: 4e9})
    with pytest.raises(ValueError, match="does not grow"):
        supply.nearest_band({0: 2e9, 32: 4e9})
    with pytest.raises(ValueError):
        supply.nearest_band({0: 4e9, 32: 0.0})


# MARGINS

def test_worst_margin_in_both_orders():
    assert supply.worst_margin([3.0, -1.5, 2.0]) == -1.5
    assert supply.worst_margin([2.0, -1.5, 3.0][::-1]) == -1.5
    with pytest.raises(ValueError):
        supply.worst_margin([])


def figures(dc=31.0, tones=(29.0, 29.0, 25.0, 16.0), phase=50.0):
    result = {"phase_margin_deg": phase, "rejection_db_dc": dc}
    for name, value in zip(("2mhz", "10mhz", "40mhz", "100mhz"), tones):
        result[f"rejection_db_{name}"] = value
    return result


def test_margins_against_the_aims_at_tt():
    result = supply.margins(figures(), "tt")
    assert result["phase_margin_margin_deg"] == pytest.approx(5.0)
    assert result["rejection_margin_db_dc"] == pytest.approx(31.0 - 30.2)
    assert result["rejection_margin_db_10mhz"] == pytest.approx(29.0 - 28.0)
    assert result["rejection_margin_db_worst"] == pytest.approx(0.4)     # 2 MHz, 29 - 28.6
    missed = supply.margins(figures(tones=(29.0, 29.0, 20.0, 16.0), phase=40.0), "tt")
    assert missed["rejection_margin_db_worst"] == pytest.approx(20.0 - 23.3)
    assert missed["phase_margin_margin_deg"] == pytest.approx(-5.0)


def test_margins_at_a_corner_without_tone_aims():
    result = supply.margins(figures(), "ff_cold")
    assert "rejection_margin_db_40mhz" not in result
    assert result["rejection_margin_db_dc"] == pytest.approx(31.0 - 31.4)
    assert set(supply.margins(figures(), "ss_cold")) == {"phase_margin_margin_deg"}


def test_operating_point_figures():
    frequency = FREQUENCY
    response = {"loop": two_pole(1000.0, 1e5, 1e8), "held": 0.02 * np.ones(frequency.size),
                "free": 0.03 * np.ones(frequency.size),
                "filter": 0.857 / (1 + 2j * math.pi * frequency * 23e-6)}
    values = {"supply": 0.7, "out": 0.6, "supply_current": 2e-3, "load_current": 1.5e-3}
    result = supply.regulator_figures(values, frequency, response)
    assert result["quiescent_ua"] == pytest.approx(500)
    assert result["dropout_mv"] == pytest.approx(100)
    assert result["power_mw"] == pytest.approx(0.5 * 0.7 + 1.5 * 0.1)
    assert result["rejection_db_dc"] == pytest.approx(-20 * math.log10(0.02))
    assert result["rejection_db_40mhz"] == pytest.approx(-20 * math.log10(0.03))
    with pytest.raises(ValueError, match="out"):
        supply.regulator_figures({k: v for k, v in values.items() if k != "out"}, frequency, response)


# RESULT FILES

def test_read_values():
    text = "noise\nsupply_op out 0.598\nsupply_op supply_current 1.9E-03\nother 1 2\n"
    assert supply.read_values(text, "supply_op") == {"out": 0.598, "supply_current": 1.9e-3}


@pytest.mark.parametrize("text", ["", "supply_op out\n", "supply_op out abc\n", "supply_op out nan\n",
                                  "supply_op out 1\nsupply_op out 2\n"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        supply.read_values(text, "supply_op")


def test_empty_results_table_fails(tmp_path):
    path = tmp_path / "supply_ac.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_table(path)


# DECKS

def test_corner_section_and_parameters(tmp_path):
    corner = spice.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for deck in (supply.RING_DECK, supply.AC_DECK):
        text = supply.corner_section(deck.read_text(), corner)
        assert f".include {corner.header}" in text and "$PDK_ROOT/asap7/models/ngspice" not in text
        assert "../circuits" not in text
    text = supply.set_params(supply.RING_DECK.read_text(), {"band": 7, "ring_supply": 0.5899})
    assert re.search(r"^\.param band=7 fine=32 ring_supply=0\.5899 ", text, re.M)
    with pytest.raises(spice.SimulationError):
        supply.set_params(text, {"nokit_param": 1})
    with pytest.raises(spice.SimulationError):
        supply.corner_section("title\n.end\n", corner)


def test_ring_load_deck_has_the_neighbours_of_the_ring_bench():
    """The ring load deck carries the neighbours as pavett/ring.py builds them."""
    netlist = "".join((spice.ROOT / "circuits" / f"{block}.sp").read_text() + "\n"
                      for block in spice.BLOCKS)
    def normal(line):
        fields = line.split()
        return " ".join(fields[:-1] + [f"{float(fields[-1]):g}"]) if fields[-1][0].isdigit() else line
    expected = [normal(line) for line in ring.load_lines(netlist) if not line.startswith("*")]
    deck = supply.RING_DECK.read_text()
    section = deck[deck.index("* NEXT STAGES"):deck.index("* START")]
    found = [normal(line) for line in section.splitlines() if line.strip() and not line.startswith("*")]
    assert found == expected


# FIN OPERATING POINTS

def test_fin_points_known_values():
    text = ("fin_op device vdd vg ids gm gds cgg\n"
            "fin_op pass_rvt20_1 0.665 0.405 -5E-07 8.5E-06 1.7E-06 3.3E-17\n"
            "fin_op pair_lvt20_2 0.665 0.282 2E-06 3.1E-05 2.7E-06 3.2E-17\n"
            "fin_op_end\n")
    passing, pair = fin_op.read_points(text)
    assert passing["role"] == "pass" and passing["device"] == "rvt20"
    assert passing["drive_v"] == pytest.approx(0.26)         # Vsg of the pmos
    assert passing["current_ua"] == pytest.approx(0.5)
    assert passing["gain"] == pytest.approx(5.0)
    assert passing["gm_per_a"] == pytest.approx(17.0)
    assert passing["cgg_af"] == pytest.approx(33.0)
    assert pair["drive_v"] == pytest.approx(0.282)            # Vgs of the nmos


@pytest.mark.parametrize("text", ["", "fin_op_end\n", "fin_op pass_rvt20_1 0.665 0.4 -5E-07 8E-06\n",
                                  "fin_op pass_rvt20_1 0.665 0.4 -5E-07 8E-06 nan 3E-17\n",
                                  "fin_op pass_rvt20_1 0.665 0.4 -5E-07 8E-06 0 3E-17\n",
                                  "fin_op nokit_rvt20_1 0.665 0.4 -5E-07 8E-06 2E-06 3E-17\n"])
def test_garbled_fin_points_fail(text):
    with pytest.raises(ValueError):
        fin_op.read_points(text)


def test_precharge_margin():
    result = supply.margins(dict(figures(), reference_residual_mv=0.03), "tt")
    assert result["reference_residual_margin_mv"] == pytest.approx(0.07)


# RATED LOAD

def test_rated_load_scales_every_part_of_the_fit():
    fit = {"current": 1e-3, "conductance": 6e-3, "capacitance": 0.5e-12}
    rated = supply.rated_load(fit, 3e-3)
    assert rated["current"] == pytest.approx(3e-3)
    assert rated["conductance"] == pytest.approx(18e-3)
    assert rated["capacitance"] == pytest.approx(1.5e-12)
    assert supply.rated_load(fit)["current"] == pytest.approx(supply.RATED_CURRENT)


def test_rated_load_garbled_fit_fails():
    with pytest.raises(ValueError):
        supply.rated_load({"current": 0.0, "conductance": 6e-3, "capacitance": 0.5e-12})
    with pytest.raises(ValueError):
        supply.rated_load({"current": np.nan, "conductance": 6e-3, "capacitance": 0.5e-12})
    with pytest.raises(KeyError):
        supply.rated_load({"current": 1e-3, "conductance": 6e-3})


def test_rated_figure_names():
    assert supply.rated_name("phase_margin_deg") == "phase_margin_rated_deg"
    assert supply.rated_name("unity_gain_mhz") == "unity_gain_rated_mhz"
    assert supply.rated_name("rejection_db_10mhz") == "rejection_rated_db_10mhz"
    assert supply.rated_name("vdd_ring_v") == "vdd_ring_rated_v"
    assert supply.rated_name("dropout_mv") == "dropout_rated_mv"


def rated_figures(dc=31.0, tones=(29.0, 29.0, 25.0, 16.0), phase=50.0):
    return {supply.rated_name(name): value for name, value in figures(dc, tones, phase).items()}


def test_rated_margins_pick_the_worst_in_both_orders():
    # the 2 MHz margin is the worst in the first case and the 40 MHz one in the second
    first = supply.margins(rated_figures(tones=(29.0, 29.0, 25.0, 16.0), phase=40.0), "tt", "_rated")
    second = supply.margins(rated_figures(tones=(29.4, 29.0, 23.5, 16.0)), "tt", "_rated")
    assert first["rejection_rated_margin_db_worst"] == pytest.approx(29.0 - 28.6)
    assert second["rejection_rated_margin_db_worst"] == pytest.approx(23.5 - 23.3)
    assert first["phase_margin_rated_margin_deg"] == pytest.approx(-5.0)
    assert "reference_residual_margin_mv" not in first
    assert not any("rated" in name for name in supply.margins(figures(), "tt"))


def test_rated_margins_without_the_rated_figures_fail():
    with pytest.raises(KeyError):
        supply.margins(figures(), "tt", "_rated")


# START-UP

TIME = np.linspace(0, 400e-9, 8001)       # 50 ps steps


def test_first_order_rise_settles_at_its_known_time():
    # 1% of a first-order step is reached after tau ln(100), 4.6 tau
    start, tau = 10e-9, 12e-9
    value = 0.6 * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))
    expected = tau * math.log(100)
    assert supply.settling_time(TIME, value, start) == pytest.approx(expected, abs=0.1e-9)


def test_overshoot_settles_from_above():
    # starting 50% high, the error falls to 1% after tau ln(50)
    start, tau = 10e-9, 20e-9
    value = 0.6 * (1 + 0.5 * np.exp(-np.clip(TIME - start, 0, None) / tau))
    expected = tau * math.log(50)
    assert supply.settling_time(TIME, value, start) == pytest.approx(expected, abs=0.1e-9)


def test_signal_already_settled_at_the_start():
    assert supply.settling_time(TIME, 0.6 * np.ones(TIME.size), 10e-9) == 0.0


def test_signal_still_moving_at_the_end_fails():
    value = 0.6 * (1 - np.exp(-TIME / 80e-9))
    with pytest.raises(ValueError, match="before the end"):
        supply.settling_time(TIME, value, 10e-9)


def test_garbled_settling_record_fails():
    value = 0.6 * (1 - np.exp(-TIME / 10e-9))
    with pytest.raises(ValueError):
        supply.settling_time(TIME[:-1], value, 10e-9)
    with pytest.raises(ValueError):
        supply.settling_time(TIME[::-1], value, 10e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        supply.settling_time(TIME, broken, 10e-9)
    with pytest.raises(ValueError, match="outside"):
        supply.settling_time(TIME, value, 500e-9)
    with pytest.raises(ValueError, match="not positive"):
        supply.settling_time(TIME, np.zeros(TIME.size), 10e-9)
    with pytest.raises(ValueError):
        supply.settling_time([], [], 0.0)


def test_settled_in_precharge():
    assert supply.settled_in_precharge(149e-9) == 1
    assert supply.settled_in_precharge(151e-9) == 0
    assert supply.settled_in_precharge(0.0) == 1
    with pytest.raises(ValueError):
        supply.settled_in_precharge(-1e-9)
    with pytest.raises(ValueError):
        supply.settled_in_precharge(math.nan)


def startup_corner(tmp_path):
    return spice.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_startup_deck_takes_its_parameters(tmp_path):
    text = supply.corner_section(supply.STARTUP_DECK.read_text(), startup_corner(tmp_path))
    text = supply.set_params(text, {"ramp": 10e-9, "hold": 160e-9, "tstop": 400e-9,
                                    "load_resistance": 200.0, "load_capacitance": 1.5e-12})
    assert re.search(r"^\.param ramp=1e-08 hold=1\.6e-07 tstop=4e-07 load_resistance=200 ", text, re.M)
    assert "../circuits" not in text


def test_startup_run_without_its_end_fails(tmp_path, monkeypatch):
    load = {"current": 3e-3, "capacitance": 1.5e-12}
    monkeypatch.setattr(spice, "run", lambda *args: "pavett_tend = 4e-07\n")
    with pytest.raises(spice.SimulationError, match="end"):
        supply.regulator_startup(startup_corner(tmp_path), load, 0.6, tmp_path / "startup")
    monkeypatch.setattr(spice, "run", lambda *args: "pavett_tend = 4e-07\nsupply_startup_end\n")
    with pytest.raises(ValueError):
        supply.regulator_startup(startup_corner(tmp_path), load, 0.6, tmp_path / "startup")
