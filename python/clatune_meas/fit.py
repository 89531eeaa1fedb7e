# ==========================================================================
# fit.py  Biquad fit of a step read once a frame
# ==========================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .biquad import step_response

F0_STARTS       = (0.6, 1.0, 1.6)
Q_STARTS        = (0.5, 0.8, 1.3)
DELAY_STARTS    = (0.0, 1.0)
Q_BOUNDS        = (0.05, 20.0)
F0_BOUNDS       = (0.02, 1000.0)
DELAY_FRAMES    = (-1.0, 2.0)
RMS_LIMIT       = 0.2
MAX_EVALUATIONS = 400
TRK_SWING       = 0.5
PERIOD_SLACK    = 0.02
MIN_READINGS    = 8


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
    t_sample: float
    amplitude: float
    window: float
    readings: int

    @property
    def gain_db(self):
        return 20 * np.log10(abs(self.gain))


# --------------------------------------------------------------------------
# Step and track edges
# --------------------------------------------------------------------------

def crossings(time, values, level):
    """Interpolated times at which values rise through and fall through level."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return instants[rising], instants[~rising]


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
    edges = np.flatnonzero(above[1:] != above[:-1])
    if len(edges) != 1:
        raise FitError(f"vin crosses its mid level {len(edges)} times, a single step is expected")

    index = edges[0]
    fraction = (middle - vin[index]) / (vin[index + 1] - vin[index])
    t_step = time[index] + fraction * (time[index + 1] - time[index])
    return float(t_step), float(height)


def track_edges(time, trk, frame):
    """Rising and falling edges of trk, checked to repeat once a frame."""
    trk = np.asarray(trk, dtype=float)
    swing = np.max(trk) - np.min(trk)
    if swing < TRK_SWING:
        raise FitError(f"trk swings {swing:.3f} V, no track pulses (at least {TRK_SWING} V expected)")
    rising, falling = crossings(time, trk, 0.5 * (np.max(trk) + np.min(trk)))
    if len(rising) < 2 or len(falling) < 2:
        raise FitError(f"trk holds {len(rising)} rising and {len(falling)} falling edges, too few for a step")
    for name, edges in (("rising", rising), ("falling", falling)):
        periods = np.diff(edges)
        if np.max(np.abs(periods / frame - 1)) > PERIOD_SLACK:
            worst = periods[np.argmax(np.abs(periods / frame - 1))]
            raise FitError(f"trk {name} edges are {worst * 1e9:.2f} ns apart, "
                           f"the frame is {frame * 1e9:.2f} ns")
    return rising, falling


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

def fit_step(record, window, frame, free_dead_time=True):
    """Fit offset + K amplitude s(t - t_sample - td) to vout read at each rising edge of trk.

    The step must fall inside a track cycle, and its sample is the next
    falling edge of trk. The offset is the reading that opens that track
    cycle. K, fc, Q and td are free, td between -1 and +2 frames.
    """
    time = np.asarray(record["time"], dtype=float)
    vout = np.asarray(record["vout"], dtype=float)
    t_step, amplitude = find_step(time, record["vin"])
    rising, falling = track_edges(time, record["trk"], frame)

    # step inside a track cycle
    opening = rising[rising <= t_step]
    closing = falling[falling > t_step]
    if not len(opening) or not len(closing) or np.any((falling > opening[-1]) & (falling <= t_step)):
        raise FitError(f"the step at {t_step * 1e9:.2f} ns is not inside a track cycle")
    t_sample = float(closing[0])
    t_end = t_sample + window
    if time[-1] < t_end - 1e-6 * window:
        raise FitError(
            f"record ends at {time[-1] * 1e6:.4f} us, before the fit window ends at {t_end * 1e6:.4f} us")

    # one reading a frame, just before each track cycle
    instants = rising[(rising > t_sample) & (rising <= t_end)]
    expected = int(round(window / frame))
    if abs(len(instants) - expected) > 1 or len(instants) < MIN_READINGS:
        raise FitError(f"{len(instants)} track cycles in the fit window, {expected} expected")
    offset = float(np.interp(opening[-1], time, vout))
    x = (instants - t_sample) / window
    u = (np.interp(instants, time, vout) - offset) / amplitude

    # start values
    settled = float(np.mean(u[-max(2, len(u) // 8):]))
    if not np.isfinite(settled) or abs(settled) < 1e-6:
        raise FitError("vout does not respond to the step")
    half = np.flatnonzero(u / settled >= 0.5)
    x_half = x[half[0]] if len(half) else 0.5
    # A Butterworth step crosses half its final value near w0 t = 1.43.
    f0_guess = 1.43 / (2 * np.pi * x_half)

    reach = np.array(DELAY_FRAMES) * frame / window
    lower = [-np.inf, np.log(F0_BOUNDS[0]), np.log(Q_BOUNDS[0])]
    upper = [np.inf, np.log(F0_BOUNDS[1]), np.log(Q_BOUNDS[1])]
    if free_dead_time:
        lower.append(reach[0])
        upper.append(reach[1])

    def residual(p):
        delay = p[3] if free_dead_time else 0.0
        with np.errstate(over="ignore", invalid="ignore"):
            model = p[0] * step_response(x - delay, np.exp(p[1]), np.exp(p[2]))
        return np.nan_to_num(model, nan=1e6, posinf=1e6, neginf=-1e6) - u

    # multistart
    best = None
    for f0_factor in F0_STARTS:
        for q_start in Q_STARTS:
            for delay_start in DELAY_STARTS if free_dead_time else (None,):
                f0_start = np.clip(f0_guess * f0_factor, 1.01 * F0_BOUNDS[0], 0.99 * F0_BOUNDS[1])
                p0 = [settled, np.log(f0_start), np.log(q_start)]
                if free_dead_time:
                    p0.append(delay_start * frame / window)
                result = least_squares(residual, p0, bounds=(lower, upper), xtol=1e-12, ftol=1e-12,
                                       gtol=1e-12, max_nfev=MAX_EVALUATIONS)
                if best is None or result.cost < best.cost:
                    best = result
    p = best.x

    # plausibility
    if best.status <= 0:
        raise FitError(f"fit did not converge in {MAX_EVALUATIONS} evaluations")
    delay = p[3] if free_dead_time else 0.0
    span = reach[1] - reach[0]
    if free_dead_time and min(delay - reach[0], reach[1] - delay) <= 1e-3 * span:
        raise FitError(f"fitted dead time {delay * window * 1e9:.1f} ns sits at its bound "
                       f"({DELAY_FRAMES[0]:+.0f} to {DELAY_FRAMES[1]:+.0f} frames)")
    for name, value, (low, high) in (("fc", p[1], F0_BOUNDS), ("Q", p[2], Q_BOUNDS)):
        if value <= np.log(low) + 1e-6 or value >= np.log(high) - 1e-6:
            raise FitError(f"fitted {name} sits at its bound")
    rms_relative = np.sqrt(np.mean(best.fun ** 2))
    if rms_relative > RMS_LIMIT * abs(p[0]):
        raise FitError(
            f"rms residual is {100 * rms_relative / abs(p[0]):.1f} % of the fitted step, "
            f"the record is not a biquad step")

    return StepFit(
        fc=float(np.exp(p[1]) / window),
        q=float(np.exp(p[2])),
        gain=float(p[0]),
        dead_time=float(delay * window),
        rms=float(rms_relative * abs(amplitude)),
        offset=offset,
        t_step=float(t_step),
        t_sample=t_sample,
        amplitude=float(amplitude),
        window=float(window),
        readings=len(instants),
    )
