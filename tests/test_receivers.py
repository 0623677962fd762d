import numpy as np
import pytest

from pavett import measure, receivers, spice

VDD = 0.7
VDD_RING = 0.6
PERIOD = 277.8e-12
START = 100e-12
RESET_END = START + 7.75 * PERIOD
CLOCK_STOP = START + 63.85 * PERIOD
STOP = CLOCK_STOP + 2e-9
EDGE = 20e-12
TIME = np.arange(0.0, STOP, 1e-12)

# known delays in seconds: (output rise, output fall) after their input edges
DELAYS = {
    "ring": {"divider": (30e-12, 40e-12), "retime": (20e-12, 26e-12), "outbuf": (22e-12, 30e-12)},
    "full": {"divider": (25e-12, 33e-12), "retime": (18e-12, 24e-12), "outbuf": (25e-12, 25e-12)},
}
STATIC = {"ring": {"div": 50e-9, "ret": 8e-9, "out": 3e-9},
          "full": {"div": 20e-9, "ret": 6e-9, "out": 1e-9}}


def wave(rises, falls, high, low=0.0, start_high=False):
    """Trapezoid pulses that cross mid-level exactly at the given times."""
    marks = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    level = high if start_high else low
    points = [(0.0, level)]
    for time, target in marks:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    points.append((STOP, level))
    x, y = zip(*points)
    return np.interp(TIME, x, y)


def clock_edges():
    rises = START + (np.arange(64) + 0.5) * PERIOD
    falls = START + np.arange(64) * PERIOD
    return rises, falls


def synthetic_table(ratio=9, ring_top=VDD, ring_bottom=0.0, held_input=None):
    rises, falls = clock_edges()
    table = {"time": TIME}
    for clock, supply in (("ring", VDD_RING), ("full", VDD)):
        delays = DELAYS[clock]
        top = ring_top if clock == "ring" else VDD
        bottom = ring_bottom if clock == "ring" else 0.0
        pin = wave(rises, falls, supply, start_high=True)
        if clock == "ring" and held_input is not None:
            pin[TIME > CLOCK_STOP + 0.5e-9] = held_input
        for name in ("ck_div", "ck_ret", "ck_out"):
            table[f"v({name}_{clock})"] = pin

        # divided edges on every ratio-th clock rise, falling five rises later
        starts = np.arange(10, 64 - 6, ratio)
        rise, fall = delays["divider"]
        table[f"v(raw_{clock})"] = wave(rises[starts] + rise, rises[starts + 5] + fall, top, bottom)
        rise, fall = delays["retime"]
        table[f"v(div_clk_{clock})"] = wave(rises[starts + 1] + rise, rises[starts + 6] + fall,
                                            top, bottom)

        # outbuf inverts: its output falls after an input rise
        rise, fall = delays["outbuf"]
        table[f"v(clk_out_{clock})"] = wave(falls[1:] + rise, rises + fall, top, bottom,
                                            start_high=True)

        for short, level in STATIC[clock].items():
            table[f"i_{short}_{clock}"] = np.where(TIME > CLOCK_STOP, level, 30e-6)
    return table


VALUES = {"vdd": VDD, "vdd_ring": VDD_RING, "period": PERIOD, "first_edge": START,
          "reset_end": RESET_END, "clock_stop": CLOCK_STOP, "ratio": 9}


# WHOLE RUN

@pytest.fixture(scope="module")
def result():
    return receivers.figures(synthetic_table(), VALUES)


def test_delays_have_their_known_values(result):
    for clock, blocks in DELAYS.items():
        for receiver, (rise, fall) in blocks.items():
            assert result[receiver][f"delay_rise_{clock}_ps"] == pytest.approx(1e12 * rise, abs=0.05)
            assert result[receiver][f"delay_fall_{clock}_ps"] == pytest.approx(1e12 * fall, abs=0.05)
    assert result["outbuf"]["delay_fall_shift_ps"] == pytest.approx(5.0, abs=0.05)
    assert result["divider"]["delay_rise_shift_ps"] == pytest.approx(5.0, abs=0.05)


def test_static_currents_are_read_while_the_clock_rests(result):
    assert result["divider"]["static_ring_na"] == pytest.approx(50.0, rel=1e-6)
    assert result["divider"]["static_extra_na"] == pytest.approx(30.0, rel=1e-6)
    assert result["retime"]["static_extra_na"] == pytest.approx(2.0, rel=1e-6)
    assert result["outbuf"]["static_extra_na"] == pytest.approx(2.0, rel=1e-6)


def test_divider_count_and_duty(result):
    assert result["divider"]["edges_ring"] == 4
    assert result["divider"]["ratio_error_ring"] < 1e-6
    # high from the input's fall plus 22 ps to its next rise plus 30 ps
    assert result["outbuf"]["duty_ring"] == pytest.approx(0.5 + 8e-12 / PERIOD, abs=1e-4)
    assert result["outbuf"]["duty_full"] == pytest.approx(0.5, abs=1e-4)
    assert all(margin >= 0 for *_, margin in receivers.checks(result))


def test_a_short_swing_is_missed():
    result = receivers.figures(synthetic_table(ring_top=0.6, ring_bottom=0.05), VALUES)
    margins = {name: margin for name, _, _, margin in receivers.checks(result)}
    assert result["divider"]["top_ring_v"] == pytest.approx(0.6, abs=1e-9)
    assert margins["divider.top_ring_v"] == pytest.approx(0.6 - 0.95 * VDD, abs=1e-9)
    assert margins["outbuf.bottom_ring_v"] == pytest.approx(0.05 * VDD - 0.05, abs=1e-9)


def test_a_divider_at_the_wrong_ratio_is_missed():
    result = receivers.figures(synthetic_table(ratio=8), VALUES)
    margins = {name: margin for name, _, _, margin in receivers.checks(result)}
    assert result["divider"]["ratio_error_ring"] == pytest.approx(1.0, abs=1e-6)
    assert margins["divider.ratio_error_ring"] < 0
    # the synthetic divider stops early, so three edges fall in the window
    assert result["divider"]["edges_ring"] == 3
    assert margins["divider.edges_ring"] < 0


# FAILURES

def test_a_missing_column_fails():
    table = synthetic_table()
    del table["i_ret_full"]
    with pytest.raises(ValueError, match="i_ret_full"):
        receivers.figures(table, VALUES)


def test_an_input_that_does_not_rest_at_its_supply_fails():
    with pytest.raises(ValueError, match="rests at"):
        receivers.figures(synthetic_table(held_input=0.3), VALUES)


def test_a_clock_too_short_for_the_window_fails():
    with pytest.raises(ValueError, match="clock edges"):
        receivers.figures(synthetic_table(), dict(VALUES, reset_end=START + 20 * PERIOD))


def test_echoed_settings_must_all_parse():
    good = "\n".join(f"receivers {name} {value}" for name, value in VALUES.items())
    assert receivers.run_values(good)["ratio"] == 9
    with pytest.raises(ValueError, match="ratio"):
        receivers.run_values(good.replace("receivers ratio 9", ""))
    with pytest.raises(ValueError, match="not a number"):
        receivers.run_values(good.replace("receivers ratio 9", "receivers ratio nine"))
    with pytest.raises(ValueError):
        receivers.run_values("no results here")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "receivers.txt"
    path.write_text("time v(raw_ring)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_a_deck_without_its_corner_section_fails(tmp_path):
    corner = spice.Corner("tt", 0.7, 25, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        receivers.deck_text("title\n.param vdd=0.7\n", corner, 0.6)
    text = receivers.deck_text(receivers.DECK.read_text(), corner, 0.6)
    assert ".param vdd_ring=0.6\n" in text
    assert "7nm_FF.pm" not in text and ".temp" not in text


# MEASUREMENT PIECES

def test_delay_takes_the_last_input_edge_before_each_output():
    inputs = np.array([0.0, 1.0, 2.0, 3.0])
    assert receivers.delays(inputs, np.array([1.25, 3.5])) == pytest.approx([0.25, 0.5])
    with pytest.raises(ValueError):
        receivers.delays(inputs[1:], np.array([0.5, 1.25]))


def test_rail_levels_take_the_worst_pulse_in_either_order():
    t = np.linspace(0, 12, 1201)
    for tops in ((0.70, 0.66), (0.66, 0.70)):
        for bottoms in ((0.00, 0.03), (0.03, 0.00)):
            # the partial pulses at either end sit at the rails and must be left out
            levels = [0.0, tops[0], bottoms[0], tops[1], bottoms[1], 0.70, 0.0]
            x, y = [0.0], [levels[0]]
            for k, level in enumerate(levels[1:], start=1):
                x += [2 * k - 1.1, 2 * k - 0.9]
                y += [y[-1], level]
            x.append(12.0)
            y.append(y[-1])
            top, bottom = receivers.rail_levels(t, np.interp(t, x, y), 0.7, 0.5, 11.9)
            assert top == pytest.approx(0.66)
            assert bottom == pytest.approx(0.03)


def test_mean_level_weights_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 4.0])
    v = np.array([1.0, 1.0, 3.0, 3.0])
    assert receivers.mean_level(t, v, 0.0, 4.0) == pytest.approx((1.0 + 0.2 + 2.9 * 3) / 4)
    with pytest.raises(ValueError):
        receivers.mean_level(t, v, 0.0, 5.0)


def test_division_reports_the_worst_interval_in_either_order():
    for gaps in ((9, 10, 9), (9, 9, 8)):
        rises = np.cumsum([1.0, *gaps])
        count, error = receivers.division(rises, 1.0, 9, 0.0, 100.0)
        assert count == 4 and error == pytest.approx(1.0)


def test_duty_cycle_is_not_its_complement():
    rises = np.arange(5) * 10.0
    falls = rises + 3.0
    assert receivers.duty_cycle(rises, falls) == pytest.approx(0.3)
    assert receivers.duty_cycle(falls, rises[1:]) == pytest.approx(0.7)
