import math
import re

import numpy as np
import pytest

from pavett import mismatch, spice

CELLS = """.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2 $ pull down
Np y a vdd vdd pmos_rvt l=40n
+ nfin=4 $ pull up
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends
"""
TOP = """Xa in out vdd 0 pair
Xb out last vdd 0 inv
"""


def flat(count, nfin, length):
    return "".join(f"N{k} d g 0 0 nmos_rvt l={length} nfin={nfin}\n" for k in range(count))


# SIGMA
def test_sigma_known_sizes():
    assert mismatch.sigma(1, 20e-9) == pytest.approx(0.030)
    assert mismatch.sigma(4, 40e-9) == pytest.approx(0.030 / math.sqrt(8))
    assert mismatch.sigma(48, 40e-9) == pytest.approx(0.030 / math.sqrt(96))


def test_drawn_spread_follows_size():
    small = np.array(list(mismatch.offsets(flat(2000, 1, "20n"), 3).values()))
    large = np.array(list(mismatch.offsets(flat(2000, 8, "40n"), 3).values()))
    assert np.std(small) == pytest.approx(0.030, rel=0.06)
    assert np.std(large) == pytest.approx(0.030 / 4, rel=0.06)
    assert abs(np.mean(small)) < 0.003


# DRAWS
def test_same_seed_same_draws():
    assert mismatch.apply(CELLS + TOP, 7) == mismatch.apply(CELLS + TOP, 7)
    assert mismatch.offsets(CELLS + TOP, 7) != mismatch.offsets(CELLS + TOP, 8)


def test_file_order_does_not_matter():
    reordered = TOP.splitlines()[1] + "\n" + TOP.splitlines()[0] + "\n" + CELLS
    assert mismatch.offsets(reordered, 5) == mismatch.offsets(CELLS + TOP, 5)


def test_instances_get_their_own_draws():
    values = mismatch.offsets(CELLS + TOP, 2)
    assert set(values) == {"xa.x1.nn", "xa.x1.np", "xa.x2.nn", "xa.x2.np", "xb.nn", "xb.np"}
    assert len(set(values.values())) == 6

    text = mismatch.apply(CELLS + TOP, 2)
    assert "Xa in out vdd 0 pair__xa" in text
    assert ".subckt inv__xa_x1 a y vdd vss" in text and ".subckt inv__xa_x2 a y vdd vss" in text
    written = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    assert sorted(written) == pytest.approx(sorted(values.values()), rel=1e-6)
    assert "delvtrand=" not in text.split(".subckt inv__")[0].split("Xa in")[0]


def test_select_filter():
    everything = mismatch.offsets(CELLS + TOP, 4)
    nmos = mismatch.offsets(CELLS + TOP, 4, select=lambda name: name.endswith(".nn"))
    assert set(nmos) == {"xa.x1.nn", "xa.x2.nn", "xb.nn"}
    assert all(nmos[name] == everything[name] for name in nmos)
    text = mismatch.apply(CELLS + TOP, 4, select=lambda name: name.startswith("xb."))
    assert text.count("delvtrand=") == 2
    with pytest.raises(mismatch.NetlistError, match="selects no device"):
        mismatch.apply(CELLS + TOP, 4, select=lambda name: False)


# GARBLED INPUT
@pytest.mark.parametrize("line, message", [
    ("N1 d g 0 0 nmos_rvt l=20n", "no nfin"),
    ("N1 d g 0 0 nmos_rvt nfin=2", "no l="),
    ("N1 d g 0 0 nmos_rvt l=20n nfin=two", "not a number"),
    ("N1 d g 0 nmos_rvt l=20n nfin=2", "4 nodes"),
    ("N1 d g 0 0 nmos_rvt l=20n nfin=2.5", "not a device size"),
    ("N1 d g 0 0 nmos_rvt l=20 nfin=2", "not a device size"),
    ("N1 d g 0 0 nmos_rvt l=20n nfin=2 delvtrand=0.01", "already"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(mismatch.NetlistError, match=message):
        mismatch.apply(line + "\n", 1)


@pytest.mark.parametrize("text, message", [
    ("Xa in out vdd 0 missing\n", "not defined"),
    (".subckt inv a y\nNn y a 0 0 nmos_rvt l=20n nfin=2\n", "no .ends"),
    ("R1 a b 1k\n", "no device"),
    ("", "no device"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(mismatch.NetlistError, match=message):
        mismatch.apply(text, 1)


def test_bad_seed_fails():
    with pytest.raises(mismatch.NetlistError, match="seed"):
        mismatch.apply(CELLS + TOP, -1)


# NGSPICE
def test_ngspice_takes_the_offset(tmp_path):
    """A positive delvtrand makes an ASAP7 nmos stronger, a negative one weaker."""
    cards = spice.kit_root() / "asap7/models/ngspice/7nm_TT.pm"
    netlist = ("Vd d 0 0.7\nVg g 0 0.35\n"
               "Nplain d g s0 s0 nmos_rvt l=20n nfin=2\nV0 s0 0 0\n"
               "Nmoved d g s1 s1 nmos_rvt l=20n nfin=2\nV1 s1 0 0\n")
    offset = mismatch.offsets(netlist, 1)["nmoved"]
    moved = mismatch.apply(netlist, 1, select=lambda name: name == "nmoved")
    deck = (f"delvtrand check\n.include {cards}\n{moved}.tran 1p 2p\n.control\nrun\n"
            "let ratio = i(v1)[0] / i(v0)[0]\necho current_ratio = $&ratio\n"
            + spice.end_marker() + ".endc\n.end\n")
    log = spice.run(deck, tmp_path, "delvtrand", 2e-12)
    ratio = float(re.search(r"current_ratio = (\S+)", log).group(1))
    # 2 fins at Vgs = 0.35 V: about 1.7 times the current for +30 mV
    assert abs(offset) > 0.002
    assert (ratio > 1) == (offset > 0)
    assert abs(math.log(ratio)) > 0.5 * abs(offset) / 0.030 * math.log(1.7)
