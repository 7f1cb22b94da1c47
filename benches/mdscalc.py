# ---------------------------------------------------------------------------
# mdscalc.py : minimum detectable signal from detector and noise figures
# ---------------------------------------------------------------------------
"""Arithmetic of the sensitivity estimate.

The detector output is taken at two input powers and fitted as a power law
V = a P^b (b is 1 in the square-law region). The noise at the comparator is
the chain's output noise integrated over the band plus the comparator's own
input-referred noise, both integrated by ngspice's .noise, added in power.
The minimum detectable signal is the power at which the baseband signal at
the comparator is sqrt(10) times the rms noise (10 dB SNR).
"""

import math
import re

SNR_DB = 10.0

# The slope is near 1 in the square-law region (1.05 to 1.10 measured at
# -50 and -56 dBm) and falls towards 0.5 at large signal. A slope outside
# this range means the small output was not resolved.
EXPONENT_RANGE = (0.4, 1.5)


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
    if not EXPONENT_RANGE[0] <= b <= EXPONENT_RANGE[1]:
        raise ValueError(f"power-law exponent {b:.3f} is outside {EXPONENT_RANGE}")
    a = v1 / p1_watts ** b
    return a, b


# A transient level counts as final when its mean one microsecond earlier is
# within this share of the level.
SETTLE_LIMIT = 0.01


def check_settled(level_v, move_v, limit=SETTLE_LIMIT):
    """Raise unless a detector level moved by less than limit of itself."""
    if not (math.isfinite(level_v) and math.isfinite(move_v)) or level_v <= 0:
        raise ValueError(f"detector level {level_v} V with a move of {move_v} V is not a settled output")
    if abs(move_v) >= limit * level_v:
        raise ValueError(f"detector output still moves by {100 * abs(move_v) / level_v:.2f} % "
                         f"of its level in the last microsecond (at most {100 * limit:g} %)")


def noise_bandwidth(t_int, band_low):
    """Noise bandwidth 1 / (2 t_int) of a comparator that integrates for t_int."""
    if not t_int > 0:
        raise ValueError(f"integration time must be positive, got {t_int}")
    bandwidth = 1.0 / (2.0 * t_int)
    if bandwidth <= band_low:
        raise ValueError(f"noise bandwidth {bandwidth:g} Hz is below the band's low edge {band_low:g} Hz")
    return bandwidth


def decade_start(low, high, points):
    """Start of a decade sweep that ends exactly on high and begins at or below low.

    ngspice stops a decade sweep at the last grid point below its stop
    frequency, so a sweep started at low would end up to one step short.
    """
    if not 0 < low < high or points < 1:
        raise ValueError(f"bad sweep {low:g} to {high:g} Hz at {points} points a decade")
    steps = math.ceil(points * math.log10(high / low) - 1e-9)
    return high / 10.0 ** (steps / points)


def total_noise(*variances):
    """rms sum of independent noise variances in V^2."""
    if not variances or any(not (math.isfinite(v) and v >= 0) for v in variances):
        raise ValueError(f"noise variances must be finite and non-negative, got {variances}")
    total = math.sqrt(sum(variances))
    if total <= 0:
        raise ValueError("total noise is zero")
    return total


def snr_db(detector_v, gain, noise_rms):
    """SNR at the comparator for a detector output, in dB."""
    if detector_v <= 0 or gain <= 0 or noise_rms <= 0:
        raise ValueError("detector output, gain and noise must be positive")
    return 20.0 * math.log10(detector_v * gain / noise_rms)


def mds_dbm(p1_dbm, v1, p2_dbm, v2, gain, noise_rms):
    """Input power for SNR_DB at the comparator, in dBm."""
    if gain <= 0 or noise_rms <= 0:
        raise ValueError("gain and noise must be positive")
    a, b = fit_power_law(dbm_to_watts(p1_dbm), v1, dbm_to_watts(p2_dbm), v2)
    needed = math.sqrt(10.0 ** (SNR_DB / 10.0)) * noise_rms / gain
    return watts_to_dbm((needed / a) ** (1.0 / b))


# A failed operating point falls back to a transient one, which ngspice
# reports as a note, not as an error. A singular matrix during gmin stepping
# is only a warning when source stepping then converges, so it is not on the
# list. A transient that cannot recover ends in timestep too small.
FAILURE = re.compile(r"^\s*error\b|transient op started|timestep too small"
                     r"|simulation interrupted|not (?:yet )?(?:found|defined)",
                     re.IGNORECASE | re.MULTILINE)


def simulation_problem(log):
    """The first line of an ngspice log that shows a failed run, or None."""
    match = FAILURE.search(log)
    if match is None:
        return None
    start = log.rfind("\n", 0, match.start()) + 1
    end = log.find("\n", match.end())
    return log[start:end if end >= 0 else len(log)].strip()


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
