import math

import pytest

from pavett import osc

GHZ = 1e9


def ladder(top=6.0, ratio=0.975, span=0.12):
    """64 bands, each a fine range of `span` (relative) below a top that falls by `ratio`."""
    table, fast = [], top * GHZ
    for _ in range(64):
        table.append((fast, fast * (1 - span)))
        fast *= ratio
    return table


def drop(table, band, shift):
    """Move a band and every slower one down by shift, which shrinks one overlap only."""
    for k in range(band, len(table)):
        table[k] = (table[k][0] - shift, table[k][1] - shift)


def points_of(table):
    return [(band, fine, hz) for band, (fast, slow) in enumerate(table)
            for fine, hz in ((0, fast), (63, slow))]


# TABLE

def test_band_table_round_trip():
    table = ladder()
    assert osc.band_table(points_of(table)) == table


def test_band_table_any_order():
    table = ladder()
    assert osc.band_table(list(reversed(points_of(table)))) == table


@pytest.mark.parametrize("change", ["missing", "twice", "nan", "zero", "string", "band64", "fine5"])
def test_band_table_refuses(change):
    points = points_of(ladder())
    if change == "missing":
        points.pop(17)
    elif change == "twice":
        points.append(points[3])
    elif change == "nan":
        points[5] = (points[5][0], points[5][1], math.nan)
    elif change == "zero":
        points[5] = (points[5][0], points[5][1], 0.0)
    elif change == "string":
        points[5] = (points[5][0], points[5][1], "3.2e9")
    elif change == "band64":
        points.append((64, 0, 1e9))
    elif change == "fine5":
        points[5] = (points[5][0], 5, points[5][2])
    with pytest.raises(ValueError):
        osc.band_table(points)


def test_band_table_fine_code_backwards():
    points = points_of(ladder())
    band, _, fast = points[20]
    _, _, slow = points[21]
    points[20], points[21] = (band, 0, slow), (band, 63, fast)
    with pytest.raises(ValueError, match="band 10"):
        osc.band_table(points)


def test_settings_cover_every_band_once():
    order = osc.settings()
    assert len(order) == 128 and len(set(order)) == 128
    assert order[:4] == [(0, 0), (0, 63), (1, 63), (1, 0)]
    # only one code group changes from one setting to the next
    assert all(a[0] == b[0] or a[1] == b[1] for a, b in zip(order, order[1:]))


# OVERLAP

def test_overlap_known():
    # band k+1 starts 2.5% below band k, whose fine range ends 12% below its top
    table = ladder(ratio=0.975, span=0.12)
    pct, first, second = osc.worst_overlap(table)
    assert pct == pytest.approx(100 * (0.975 - 0.88) / (0.12 * 0.975), rel=1e-9)
    assert second == first + 1


def test_overlap_narrower_band_counts():
    # band 1 has half the fine range of band 0 and sits inside it: overlap is 100%
    table = [(5.0 * GHZ, 4.0 * GHZ), (4.8 * GHZ, 4.3 * GHZ)]
    assert osc.worst_overlap(table) == pytest.approx((100.0, 0, 1))
    table = [(4.8 * GHZ, 4.3 * GHZ), (4.6 * GHZ, 3.6 * GHZ)]
    # shared 4.6 - 4.3 = 0.3 of the narrower 0.5
    assert osc.worst_overlap(table)[0] == pytest.approx(60.0)


@pytest.mark.parametrize("where", [3, 60])
def test_overlap_worst_pair_either_end(where):
    table = ladder(ratio=0.975, span=0.12)
    fast, slow = table[where + 1]
    drop(table, where + 1, 0.08 * fast)
    pct, first, second = osc.worst_overlap(table)
    assert (first, second) == (where, where + 1)
    fast_a, slow_a = table[where]
    fast_b, slow_b = table[where + 1]
    expected = 100 * (fast_b - slow_a) / min(fast_a - slow_a, fast_b - slow_b)
    assert pct == pytest.approx(expected)
    assert pct < 100 * (0.975 - 0.88) / (0.12 * 0.975) - 20


@pytest.mark.parametrize("worse, milder", [(3, 50), (50, 3)])
def test_overlap_two_thin_pairs(worse, milder):
    table = ladder(ratio=0.975, span=0.12)
    drop(table, worse + 1, 0.06 * table[worse + 1][0])
    drop(table, milder + 1, 0.03 * table[milder + 1][0])
    assert osc.worst_overlap(table)[1:] == (worse, worse + 1)


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_overlap_narrower_band_either_side(order):
    wide, narrow = (5.0 * GHZ, 4.0 * GHZ), (4.2 * GHZ, 3.8 * GHZ)
    table = [wide, narrow] if order == "wide_first" else [(4.2 * GHZ, 3.8 * GHZ), (4.0 * GHZ, 3.0 * GHZ)]
    pct, _, _ = osc.worst_overlap(table)
    assert pct == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    table = [(5.0 * GHZ, 4.5 * GHZ), (4.4 * GHZ, 4.0 * GHZ)]
    assert osc.worst_overlap(table)[0] == pytest.approx(-25.0)


def test_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        osc.worst_overlap([(5 * GHZ, 4 * GHZ)])


# RANGE

def test_span_known():
    table = ladder(top=6.0, ratio=0.975, span=0.12)
    fmin, fmax = osc.span(table)
    assert fmax == pytest.approx(6.0 * GHZ)
    assert fmin == pytest.approx(6.0 * GHZ * 0.975 ** 63 * 0.88)


def test_span_unordered_bands():
    # a band out of order still sets the ends
    table = [(4 * GHZ, 3 * GHZ), (7 * GHZ, 6 * GHZ), (2 * GHZ, 1 * GHZ), (3 * GHZ, 2.5 * GHZ)]
    assert osc.span(table) == (1 * GHZ, 7 * GHZ)
    assert osc.span(table[::-1]) == (1 * GHZ, 7 * GHZ)


def test_bands_used_and_fine_unit():
    table = [(5.0 * GHZ, 4.0 * GHZ), (3.8 * GHZ, 3.4 * GHZ), (3.0 * GHZ, 2.7 * GHZ),
             (2.5 * GHZ, 2.2 * GHZ), (2.3 * GHZ, 2.0 * GHZ)]
    assert osc.bands_used(table) == [1, 2, 3]
    unit = osc.fine_unit_pct(table, [1, 2, 3])
    assert unit == pytest.approx(100 * 0.3 / 63 / 2.35)
    with pytest.raises(ValueError):
        osc.bands_used([(8 * GHZ, 7 * GHZ)])


def test_figures_and_margins():
    figures = osc.figures_of(ladder(top=6.0, ratio=0.975, span=0.12))
    rows = {"fmin_ghz": {"name": "fmin", "max": 2.4}, "fmax_ghz": {"name": "fmax", "min": 3.6},
            "overlap_pct": {"name": "band_overlap", "min": 30}}
    result = osc.margins(figures, rows)
    assert result["fmin_margin_ghz"] == pytest.approx(2.4 - figures["fmin_ghz"])
    assert result["fmax_margin_ghz"] == pytest.approx(figures["fmax_ghz"] - 3.6)
    assert result["overlap_margin_pct"] == pytest.approx(figures["overlap_pct"] - 30)
    assert result["fmax_margin_ghz"] > 0 and result["fmin_margin_ghz"] > 0


def test_limits_from_locked_rows():
    rows = osc.limits()
    assert rows["fmin_ghz"]["max"] == 2.4 and rows["fmax_ghz"]["min"] == 3.6
    assert rows["overlap_pct"]["min"] == 30


def test_limits_missing_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "fmin"\nfigure = "osc.fmin_ghz"\nmax = 2.4\n')
    with pytest.raises(ValueError, match="fmax"):
        osc.limits(path)


# FILES

def test_table_file_round_trip(tmp_path):
    points = points_of(ladder())
    osc.write_table(tmp_path / "t.csv", "ss_hot", points)
    corner, read = osc.read_table(tmp_path / "t.csv")
    assert corner == "ss_hot"
    flat = [hz for pair in osc.band_table(read) for hz in pair]
    assert flat == pytest.approx([hz for pair in ladder() for hz in pair], rel=1e-8)


@pytest.mark.parametrize("text", ["", "band,fine\n1,2\n", "corner,band,fine,frequency_hz\ntt,1,0\n",
                                  "corner,band,fine,frequency_hz\ntt,1,0,fast\n",
                                  "corner,band,fine,frequency_hz\ntt,1,0,1e9\nff,1,63,9e8\n"])
def test_table_file_garbled(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        osc.read_table(path)


def test_table_file_missing(tmp_path):
    with pytest.raises(ValueError):
        osc.read_table(tmp_path / "none.csv")


def test_main_outside_signoff_needs_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert osc.main([]) == 1
    assert "osc bench failed" in capsys.readouterr().err
