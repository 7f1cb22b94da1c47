# ---------------------------------------------------------------------------
# test_mdscalc.py : known answers for the sensitivity arithmetic
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mdscalc  # noqa: E402


def test_power_units():
    assert mdscalc.dbm_to_watts(-30) == pytest.approx(1e-6)
    assert mdscalc.watts_to_dbm(1e-9) == pytest.approx(-60)
    assert mdscalc.open_circuit_amplitude(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    with pytest.raises(ValueError):
        mdscalc.watts_to_dbm(0)


def test_power_law_either_order():
    a, b = mdscalc.fit_power_law(1e-8, 3e-8 * 1e4, 1e-9, 3e-9 * 1e4)
    assert b == pytest.approx(1.0)
    assert a == pytest.approx(3e4)
    a2, b2 = mdscalc.fit_power_law(1e-9, 3e-9 * 1e4, 1e-8, 3e-8 * 1e4)
    assert (a2, b2) == pytest.approx((a, b))
    a3, b3 = mdscalc.fit_power_law(1e-8, 4e-4, 1e-9, 1e-4)
    assert b3 == pytest.approx(math.log10(4))


def test_power_law_rejects_bad_points():
    with pytest.raises(ValueError):
        mdscalc.fit_power_law(1e-8, -1e-4, 1e-9, 1e-5)
    with pytest.raises(ValueError):
        mdscalc.fit_power_law(1e-8, 1e-4, 1e-8, 2e-4)


def test_mds_known_answer():
    # square law with 1e4 V/W, gain 2, noise 10 uV rms:
    # 10 dB needs 31.6 uV at the comparator, 15.8 uV at the detector, 1.58 nW
    forward = mdscalc.mds_dbm(-50, 1e-4, -56, 1e-4 * 10 ** -0.6, 2.0, 1e-5)
    backward = mdscalc.mds_dbm(-56, 1e-4 * 10 ** -0.6, -50, 1e-4, 2.0, 1e-5)
    assert forward == pytest.approx(-58.01, abs=0.01)
    assert backward == pytest.approx(forward)
    # twice the gain buys 3 dB in the square law
    assert mdscalc.mds_dbm(-50, 1e-4, -56, 1e-4 * 10 ** -0.6, 4.0, 1e-5) == pytest.approx(-61.02, abs=0.01)


def test_read_figures():
    text = "note: something\ngain = 1.5\nchain_v2 = 2e-10\n"
    assert mdscalc.read_figures(text, ["gain", "chain_v2"]) == {"gain": 1.5, "chain_v2": 2e-10}
    with pytest.raises(ValueError, match="not printed"):
        mdscalc.read_figures("gain = 1.5\n", ["gain", "chain_v2"])
    with pytest.raises(ValueError, match="not printed"):
        mdscalc.read_figures("gain = abc\n", ["gain"])
    with pytest.raises(ValueError, match="twice"):
        mdscalc.read_figures("gain = 1\ngain = 2\n", ["gain"])
    with pytest.raises(ValueError):
        mdscalc.read_figures("", ["gain"])
