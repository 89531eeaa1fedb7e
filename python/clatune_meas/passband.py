# ==========================================================================
# passband.py  Biquad fit of a measured passband magnitude
# ==========================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

FC_FACTORS      = (0.7, 1.0, 1.4)
Q_STARTS        = (0.5, 0.8, 1.3)
Q_BOUNDS        = (0.05, 20.0)
FC_REACH        = 100.0
RMS_LIMIT_DB    = 1.0
MIN_POINTS      = 5
MAX_EVALUATIONS = 400
RESPONSE_HEADER = ("frequency", "gain", "phase")


class PassbandError(ValueError):
    pass


@dataclass
class PassbandFit:
    fc: float
    q: float
    gain: float
    rms_db: float
    worst_db: float
    worst_frequency: float
    points: int

    @property
    def gain_db(self):
        return 20 * np.log10(self.gain)


def magnitude(frequency, fc, q, gain=1.0):
    """|gain w0^2 / (s^2 + s w0/q + w0^2)| at s = j 2 pi frequency."""
    x = np.asarray(frequency, dtype=float) / fc
    return gain / np.sqrt((1 - x * x) ** 2 + (x / q) ** 2)


def worst(values):
    """Index of the entry of largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise PassbandError("no values to pick the worst from")
    return int(np.argmax(np.abs(values)))


# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------

def checked(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or gain.ndim != 1 or frequency.shape != gain.shape:
        raise PassbandError(f"frequency and gain must be two lists of equal length, "
                            f"got shapes {frequency.shape} and {gain.shape}")
    if len(frequency) < MIN_POINTS:
        raise PassbandError(f"only {len(frequency)} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise PassbandError("frequency or gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PassbandError("frequencies must be positive and rise strictly")
    if np.any(gain <= 0):
        raise PassbandError("gains must be positive magnitudes")
    return frequency, gain


def read_response(path):
    """frequency, gain and phase arrays of a 'frequency,gain,phase' CSV record."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise PassbandError(f"{path}: cannot be read ({error})") from None
    if not lines:
        raise PassbandError(f"{path}: file is empty")
    header = tuple(name.strip() for name in lines[0].split(","))
    if header != RESPONSE_HEADER:
        raise PassbandError(f"{path}: header {lines[0]!r}, expected {','.join(RESPONSE_HEADER)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(RESPONSE_HEADER):
            raise PassbandError(f"{path}: line {number} has {len(fields)} fields, {len(RESPONSE_HEADER)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PassbandError(f"{path}: line {number} holds text where numbers belong: {line[:60]!r}") from None
    if not rows:
        raise PassbandError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise PassbandError(f"{path}: line {row} holds a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

def fit_passband(frequency, gain):
    """Fit gain, fc and Q of a lowpass biquad to a magnitude response, in dB.

    The points must reach from below fc to above it. The worst deviation is
    the signed dB difference of largest size between the points and the fit.
    """
    frequency, gain = checked(frequency, gain)
    measured_db = 20 * np.log10(gain)

    # start values
    level = gain[0]
    below = np.flatnonzero(gain < level / np.sqrt(2))
    if len(below) and below[0] > 0:
        index = below[0]
        span = np.log(gain[index - 1] / gain[index])
        fraction = np.log(gain[index - 1] * np.sqrt(2) / level) / span if span > 0 else 0.5
        fc_guess = np.exp(np.log(frequency[index - 1])
                          + fraction * np.log(frequency[index] / frequency[index - 1]))
    else:
        fc_guess = np.sqrt(frequency[0] * frequency[-1])

    lower = [-np.inf, np.log(frequency[0] / FC_REACH), np.log(Q_BOUNDS[0])]
    upper = [np.inf, np.log(frequency[-1] * FC_REACH), np.log(Q_BOUNDS[1])]

    def residual(p):
        return 20 * np.log10(magnitude(frequency, np.exp(p[1]), np.exp(p[2]))) + p[0] - measured_db

    # multistart
    best = None
    for fc_factor in FC_FACTORS:
        for q_start in Q_STARTS:
            p0 = [20 * np.log10(level), np.log(fc_guess * fc_factor), np.log(q_start)]
            p0[1] = np.clip(p0[1], lower[1] + 1e-3, upper[1] - 1e-3)
            result = least_squares(residual, p0, bounds=(lower, upper), xtol=1e-12, ftol=1e-12,
                                   gtol=1e-12, max_nfev=MAX_EVALUATIONS)
            if best is None or result.cost < best.cost:
                best = result
    p = best.x
    fc, q = float(np.exp(p[1])), float(np.exp(p[2]))

    # plausibility
    if best.status <= 0:
        raise PassbandError(f"fit did not converge in {MAX_EVALUATIONS} evaluations")
    if not frequency[0] < fc < frequency[-1]:
        raise PassbandError(f"fitted fc {fc:.4g} Hz lies outside the measured band "
                            f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if p[2] <= lower[2] + 1e-6 or p[2] >= upper[2] - 1e-6:
        raise PassbandError("fitted Q sits at its bound")
    deviation = -best.fun
    rms = float(np.sqrt(np.mean(deviation ** 2)))
    if rms > RMS_LIMIT_DB:
        raise PassbandError(f"rms deviation is {rms:.2f} dB, the response is not a lowpass biquad")

    index = worst(deviation)
    return PassbandFit(
        fc=fc,
        q=q,
        gain=float(10 ** (p[0] / 20)),
        rms_db=rms,
        worst_db=float(deviation[index]),
        worst_frequency=float(frequency[index]),
        points=len(frequency),
    )
