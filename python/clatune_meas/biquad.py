# ==========================================================================
# biquad.py  Unit step response of the lowpass biquad
# ==========================================================================

import numpy as np


def step_response(t, f0, q):
    """Unit step response of w0^2 / (s^2 + s w0/q + w0^2), zero for t < 0.

    Every q > 0 is served. The overdamped branch is written with expm1 so
    that it meets the critically damped case without cancellation.
    """
    t = np.asarray(t, dtype=float)
    w0 = 2 * np.pi * f0
    alpha = w0 / (2 * q)
    beta_squared = w0 * w0 - alpha * alpha
    x = np.maximum(t, 0.0)

    # underdamped
    if beta_squared > 0:
        beta = np.sqrt(beta_squared)
        decay = np.exp(-alpha * x)
        sine_over_beta = x * np.sinc(beta * x / np.pi)
        response = 1 - decay * (np.cos(beta * x) + alpha * sine_over_beta)

    # overdamped and critical
    else:
        beta = np.sqrt(-beta_squared)
        slow = np.exp(-(alpha - beta) * x)
        fast = np.exp(-(alpha + beta) * x)
        if beta > 0:
            sinh_over_beta = fast * np.expm1(2 * beta * x) / (2 * beta)
        else:
            sinh_over_beta = x * fast
        cosh = 0.5 * (slow + fast)
        response = 1 - cosh - alpha * sinh_over_beta

    return np.where(t > 0, response, 0.0)
