# ---------------------------------------------------------------------------
# mdscalc.py : minimum detectable signal from detector and noise figures
# ---------------------------------------------------------------------------
"""Arithmetic of the sensitivity estimate.

The detector output is taken at two input powers and fitted as a power law
V = a P^b (b is 1 in the square-law region). The noise at the comparator is
the chain's output noise integrated over the band plus the comparator's own
input-referred noise, both integrated by ngspice's .noise. The minimum detectable signal is the power at which the
baseband signal at the comparator is sqrt(10) times the rms noise (10 dB SNR).
"""

import math
import re

SNR_DB = 10.0


def dbm_to_watts(dbm):
    return 1e-3 * 10.0 ** (dbm / 10.0)


def watts_to_dbm(watts):
    if watts <= 0:
        raise ValueError(f"power must be positive, got {watts}")
    return 10.0 * math.log10(watts / 1e-3)


def open_circuit_amplitude(dbm, r_source=50.0):
    """Peak open-circuit voltage of a source that delivers dbm into a match."""
    return 2.0 * math.sqrt(2.0 * r_source * dbm_to_watts(dbm))


def fit_power_law(p1_watts, v1, p2_watts, v2):
    """Coefficients a and b of V = a P^b through two points."""
    if min(p1_watts, p2_watts, v1, v2) <= 0:
        raise ValueError("powers and detector outputs must be positive")
    if p1_watts == p2_watts:
        raise ValueError("the two powers must differ")
    b = math.log(v2 / v1) / math.log(p2_watts / p1_watts)
    a = v1 / p1_watts ** b
    return a, b


def mds_dbm(p1_dbm, v1, p2_dbm, v2, gain, noise_rms):
    """Input power for SNR_DB at the comparator, in dBm."""
    if gain <= 0 or noise_rms <= 0:
        raise ValueError("gain and noise must be positive")
    a, b = fit_power_law(dbm_to_watts(p1_dbm), v1, dbm_to_watts(p2_dbm), v2)
    needed = math.sqrt(10.0 ** (SNR_DB / 10.0)) * noise_rms / gain
    return watts_to_dbm((needed / a) ** (1.0 / b))


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text, names):
    """Values printed as 'name = number'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} is not finite")
    return {name: found[name] for name in names}
