import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import replay_lock  # noqa: E402

LOG = """# ring band 3 fine 32: 3.2583 GHz
# ring band 3 fine 40: 3.2000 GHz
# codes: band 3, fine 40 + 0.004, one fine unit 0.216%
# injection at band 3 fine 40: ring 3.2001 GHz
# locked at band 3 fine 40: detector offset -6.28 ps, crossing offset 0.66 ps (aimed at 1.19 ps for a drift of -0.08 ps), divider latency 29.5 ps, early 111111
# pre-run at fine 40: ring 3.20067 GHz, reference path to the detector 117.1 ps
# preset corrected by +0.416 fine units to 40 + 0.421, aiming at 3.19776 GHz
"""


def test_read_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    found = replay_lock.read_log(path)
    assert found["codes"].band == 3 and found["codes"].fine == 40
    assert found["codes"].frac == pytest.approx(0.421)
    assert found["unit"] == pytest.approx(0.00216)
    assert found["f_free"] == pytest.approx(3.20067e9)
    assert found["locked"]["detector_offset_s"] == pytest.approx(-6.28e-12, abs=1e-16)
    assert found["locked"]["divider_latency_s"] == pytest.approx(29.5e-12, abs=1e-16)
    assert found["searched"][3, 32] == pytest.approx(3.2583e9)
    path.write_text("\n".join(line for line in LOG.splitlines() if "pre-run" not in line))
    with pytest.raises(ValueError, match="f_free"):
        replay_lock.read_log(path)


def test_reference_rises():
    deck = "Vref ref_src 0 PWL(0 0 1e-9 0 1.04e-9 0.7 2e-9 0.7 2.04e-9 0 3e-9 0 3.04e-9 0.7)\n"
    assert replay_lock.reference_rises(deck) == pytest.approx([1e-9, 3e-9], abs=1e-18)
    with pytest.raises(ValueError):
        replay_lock.reference_rises("Vsupply vdd 0 0.7\n")
