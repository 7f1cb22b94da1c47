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


def test_power_law_rejects_unresolved_slope():
    # a slope of 2 or 0.3 means the small output was lost in numerical noise
    with pytest.raises(ValueError, match="exponent"):
        mdscalc.fit_power_law(1e-8, 1e-4, 1e-9, 1e-6)
    with pytest.raises(ValueError, match="exponent"):
        mdscalc.fit_power_law(1e-8, 1e-4, 1e-9, 1e-4 * 10 ** -0.3)


def test_mds_linear_law_either_order():
    # V grows as sqrt(P): 1 mV at -50 dBm, gain 1, 100 uV rms noise.
    # 10 dB needs 316 uV, a tenth of the power of -50 dBm.
    v56 = 1e-3 * 10 ** -0.3
    forward = mdscalc.mds_dbm(-50, 1e-3, -56, v56, 1.0, 1e-4)
    backward = mdscalc.mds_dbm(-56, v56, -50, 1e-3, 1.0, 1e-4)
    assert forward == pytest.approx(-60.0, abs=0.01)
    assert backward == pytest.approx(forward)


def test_mds_rejects_bad_gain_and_noise():
    with pytest.raises(ValueError):
        mdscalc.mds_dbm(-50, 1e-4, -56, 2.5e-5, 0.0, 1e-5)
    with pytest.raises(ValueError):
        mdscalc.mds_dbm(-50, 1e-4, -56, 2.5e-5, 2.0, -1e-5)


def test_noise_bandwidth():
    assert mdscalc.noise_bandwidth(0.5e-6, 4e3) == pytest.approx(1e6)
    assert mdscalc.noise_bandwidth(0.25e-6, 4e3) == pytest.approx(2e6)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            mdscalc.noise_bandwidth(bad, 4e3)
    # an integration longer than the band's own time scale is not a comparator
    with pytest.raises(ValueError, match="below"):
        mdscalc.noise_bandwidth(1e-3, 4e3)


def test_total_noise_adds_power():
    assert mdscalc.total_noise(3e-6, 1e-6) == pytest.approx(2e-3)
    assert mdscalc.total_noise(4e-6) == pytest.approx(2e-3)
    for bad in ((), (-1e-6, 1e-6), (float("nan"), 1e-6), (float("inf"),), (0.0, 0.0)):
        with pytest.raises(ValueError):
            mdscalc.total_noise(*bad)


def test_snr():
    assert mdscalc.snr_db(1e-3, 2.0, 2e-4) == pytest.approx(20.0)
    assert mdscalc.snr_db(1e-3, 1.0, 1e-3 / 10 ** 0.5) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        mdscalc.snr_db(-1e-3, 2.0, 2e-4)
    with pytest.raises(ValueError):
        mdscalc.snr_db(1e-3, 2.0, 0.0)


def test_read_figures_garbled():
    with pytest.raises(ValueError, match="not printed"):
        mdscalc.read_figures("gain = nan\n", ["gain"])
    with pytest.raises(ValueError):
        mdscalc.read_figures("gain = 1.2.3\n", ["gain"])
    with pytest.raises(ValueError):
        mdscalc.read_figures("gain = e\n", ["gain"])
    # the echo of a meas line carries its window and is not a figure
    with pytest.raises(ValueError, match="not printed"):
        mdscalc.read_figures("gain   =  1.5e+00 from=  1e-06 to=  2e-06\n", ["gain"])


def test_simulation_problem():
    clean = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
             "Warning: V(i1,c) greater than vmax\ngain = 1.5\n")
    assert mdscalc.simulation_problem(clean) is None
    recovered = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdet.rise_src6\n"
                 "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                 "Note: Source stepping completed\n")
    assert mdscalc.simulation_problem(recovered) is None
    failed_op = ("Note: Starting true gmin stepping\nNote: Starting source stepping\n"
                 "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert mdscalc.simulation_problem(failed_op) == "Note: Transient op started"
    assert "too small" in mdscalc.simulation_problem("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert mdscalc.simulation_problem("Error: no such vector g20k\n") == "Error: no such vector g20k"
    assert mdscalc.simulation_problem("ERROR: fatal error in ngspice, exit(1)\n") is not None


def test_decade_start_lands_on_the_top():
    start = mdscalc.decade_start(4e3, 1e6, 20)
    steps = 20 * math.log10(1e6 / start)
    assert steps == pytest.approx(round(steps))
    assert 4e3 / 10 ** (1 / 20) < start <= 4e3
    assert mdscalc.decade_start(1e3, 1e6, 20) == pytest.approx(1e3)
    assert mdscalc.decade_start(4e3, 775053, 20) == pytest.approx(775053 / 10 ** (46 / 20))
    with pytest.raises(ValueError):
        mdscalc.decade_start(1e6, 4e3, 20)
    with pytest.raises(ValueError):
        mdscalc.decade_start(4e3, 1e6, 0)


def test_check_settled():
    mdscalc.check_settled(3.1e-3, 2e-5)
    mdscalc.check_settled(3.1e-3, -2e-5)
    # 2 % left to go, or a level that fell, is not final
    with pytest.raises(ValueError, match="still moves"):
        mdscalc.check_settled(3.1e-3, 6.2e-5)
    with pytest.raises(ValueError, match="still moves"):
        mdscalc.check_settled(3.1e-3, -6.2e-5)
    for level, move in ((0.0, 0.0), (-3e-3, 1e-6), (float("nan"), 0.0), (3e-3, float("nan"))):
        with pytest.raises(ValueError):
            mdscalc.check_settled(level, move)
