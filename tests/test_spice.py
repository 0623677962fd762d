import pytest

from pavett import spice

RC = """RC test
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.tran 10p {tstop}
.control
run
{after}
.endc
.end
"""


def deck(tstop="3n", after=None):
    return RC.format(tstop=tstop, after=spice.end_marker() if after is None else after)


def test_run_reaches_tstop(tmp_path):
    text = spice.run(deck(), tmp_path, "rc", 3e-9)
    assert "pavett_tend = 3" in text
    assert (tmp_path / ".spiceinit").read_text().startswith("osdi ")


def test_run_short_transient(tmp_path):
    with pytest.raises(spice.SimulationError, match="stopped at"):
        spice.run(deck(tstop="2n"), tmp_path, "rc", 3e-9)


def test_run_no_end_marker(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not report its end"):
        spice.run(deck(after="echo done"), tmp_path, "rc", 3e-9)


def test_run_fatal_error(tmp_path):
    broken = "broken\n.include no_such_file.sp\n.tran 1p 1n\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(broken, tmp_path, "broken", 1e-9)


def test_corner_from_environment_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.corner_from_environment()


def test_corner_standalone(tmp_path):
    corner = spice.corner_standalone("ss_hot", tmp_path)
    header = corner.header.read_text()
    assert "7nm_SS.pm" in header and ".temp 125" in header and "cap_scale=1.15" in header
    assert corner.vdd == pytest.approx(0.665)
    assert ".subckt ring" in corner.netlist.read_text()
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.corner_standalone("nokit_corner", tmp_path)


def test_unset_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.prepare(tmp_path)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.corner_standalone("tt", tmp_path)


def test_bench_corner_reads_signoff_when_unnamed(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError, match="not run by signoff"):
        spice.bench_corner(None, tmp_path)
    corner = spice.bench_corner("ss_hot", tmp_path)
    assert corner.name == "ss_hot" and corner.folder == (tmp_path / "ss_hot").resolve()
    assert "7nm_SS.pm" in corner.header.read_text()


@pytest.mark.parametrize("load, most, least, expected", [
    (0.2, 4, 1, 4),     # idle machine: the most asked for
    (6.4, 4, 1, 2),     # two cores left
    (7.6, 4, 1, 1),     # busy machine: one at a time
    (11.0, 4, 2, 2),    # oversubscribed: never under least
    (3.0, 2, 1, 2),
])
def test_spare_cores(monkeypatch, load, most, least, expected):
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (load, 0.0, 0.0))
    assert spice.spare_cores(most, least) == expected
