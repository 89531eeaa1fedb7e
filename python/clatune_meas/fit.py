# ==========================================================================
# fit.py  Biquad step fit with free dead time
# ==========================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .biquad import step_response

GRID_POINTS     = 8192
F0_STARTS       = (0.6, 1.0, 1.6)
Q_STARTS        = (0.5, 0.8, 1.3)
Q_BOUNDS        = (0.05, 20.0)
F0_BOUNDS       = (0.02, 1000.0)
RMS_LIMIT       = 0.2
MAX_EVALUATIONS = 200
COARSE          = 8


class FitError(ValueError):
    pass


@dataclass
class StepFit:
    fc: float
    q: float
    gain: float
    dead_time: float
    rms: float
    offset: float
    t_step: float
    amplitude: float
    window: float

    @property
    def gain_db(self):
        return 20 * np.log10(abs(self.gain))


# --------------------------------------------------------------------------
# Step detection
# --------------------------------------------------------------------------

def find_step(time, vin):
    """Time of the one edge in vin (its mid-level crossing) and its signed height."""
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    low, high = vin[0], vin[-1]
    height = high - low
    if abs(height) <= 1e-3 * max(np.max(np.abs(vin)), 1e-9):
        raise FitError("vin holds no step (equal levels at the start and the end)")

    middle = 0.5 * (low + high)
    above = (vin - middle) * np.sign(height) > 0
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if len(crossings) != 1:
        raise FitError(f"vin crosses its mid level {len(crossings)} times, a single step is expected")

    index = crossings[0]
    fraction = (middle - vin[index]) / (vin[index + 1] - vin[index])
    t_step = time[index] + fraction * (time[index + 1] - time[index])
    return float(t_step), float(height)


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

def fit_step(time, vout, t_step, amplitude, window, frame, free_dead_time=True):
    """Fit y0 + K amplitude s(t - t_step - td) over (t_step, t_step + window].

    K, fc, Q and td (within one frame either way) are free, as is y0.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    t_end = t_step + window
    if time[-1] < t_end - 1e-6 * window:
        raise FitError(
            f"record ends at {time[-1] * 1e6:.4f} us, before the fit window ends at {t_end * 1e6:.4f} us")
    if time[0] > t_step:
        raise FitError("record starts after the step")

    # uniform grid, normalised to the window and the step
    x = np.arange(1, GRID_POINTS + 1) / GRID_POINTS
    before = max(time[0], t_step - frame)
    if t_step > before:
        start = np.mean(np.interp(np.linspace(before, t_step, 257), time, vout))
    else:
        start = float(np.interp(t_step, time, vout))
    u = (np.interp(t_step + window * x, time, vout) - start) / amplitude

    # start values
    settled = float(np.mean(u[-GRID_POINTS // 10:]))
    if not np.isfinite(settled) or abs(settled) < 1e-6:
        raise FitError("vout does not respond to the step")
    half = np.flatnonzero(u / settled >= 0.5)
    x_half = x[half[0]] if len(half) else 0.5
    # A Butterworth step crosses half its final value near w0 t = 1.43.
    f0_guess = 1.43 / (2 * np.pi * x_half)

    reach = frame / window
    lower = [-np.inf, -np.inf, np.log(F0_BOUNDS[0]), np.log(Q_BOUNDS[0])]
    upper = [np.inf, np.inf, np.log(F0_BOUNDS[1]), np.log(Q_BOUNDS[1])]
    if free_dead_time:
        lower.append(-reach)
        upper.append(reach)

    def residual(p, x, u):
        delay = p[4] if free_dead_time else 0.0
        return p[0] + p[1] * step_response(x - delay, np.exp(p[2]), np.exp(p[3])) - u

    def solve(p0, x, u):
        return least_squares(residual, p0, args=(x, u), bounds=(lower, upper), x_scale=1.0,
                             xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=MAX_EVALUATIONS)

    # multistart on a coarse grid, then the full grid from the best start
    coarse = slice(COARSE - 1, None, COARSE)
    best = None
    for f0_factor in F0_STARTS:
        for q_start in Q_STARTS:
            f0_start = np.clip(f0_guess * f0_factor, 1.01 * F0_BOUNDS[0], 0.99 * F0_BOUNDS[1])
            p0 = [0.0, settled, np.log(f0_start), np.log(q_start)]
            if free_dead_time:
                p0.append(0.0)
            result = solve(p0, x[coarse], u[coarse])
            if best is None or result.cost < best.cost:
                best = result
    best = solve(best.x, x, u)
    p = best.x

    # plausibility
    if best.status <= 0:
        raise FitError(f"fit did not converge in {MAX_EVALUATIONS} evaluations")
    delay = p[4] if free_dead_time else 0.0
    if free_dead_time and abs(delay) >= reach * (1 - 1e-3):
        raise FitError(f"fitted dead time {delay * window * 1e9:.1f} ns sits at its bound of one frame")
    for name, value, (low, high) in (("fc", p[2], F0_BOUNDS), ("Q", p[3], Q_BOUNDS)):
        if value <= np.log(low) + 1e-6 or value >= np.log(high) - 1e-6:
            raise FitError(f"fitted {name} sits at its bound")
    rms_relative = np.sqrt(np.mean(best.fun ** 2))
    if rms_relative > RMS_LIMIT * abs(p[1]):
        raise FitError(
            f"rms residual is {100 * rms_relative / abs(p[1]):.1f} % of the fitted step, "
            f"the record is not a biquad step")

    return StepFit(
        fc=float(np.exp(p[2]) / window),
        q=float(np.exp(p[3])),
        gain=float(p[1]),
        dead_time=float(delay * window),
        rms=float(rms_relative * abs(amplitude)),
        offset=float(start + p[0] * amplitude),
        t_step=float(t_step),
        amplitude=float(amplitude),
        window=float(window),
    )
