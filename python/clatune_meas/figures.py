# ==========================================================================
# figures.py  Tuning, range and HD3 figures
# ==========================================================================

import numpy as np

HD3_POINTS = 4096


class FigureError(ValueError):
    pass


# --------------------------------------------------------------------------
# Ratios
# --------------------------------------------------------------------------

def worst_abs(values):
    """Key and value of the entry of largest magnitude, sign kept."""
    if not values:
        raise FigureError("no values to pick the worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def tuning_error(fc, reference=15):
    """Relative error of fc[n]/fc[reference] against n/reference for every other code."""
    errors = {code: (fc[code] / fc[reference]) / (code / reference) - 1
              for code in fc if code != reference}
    return errors


def range_error(fc_low, fc_high, ratio=1 / 8):
    return (fc_low / fc_high) / ratio - 1


# --------------------------------------------------------------------------
# Harmonics
# --------------------------------------------------------------------------

def harmonics(time, signal, start, period, orders=(1, 3)):
    """Peak amplitudes (complex) of the given harmonics over exactly one period."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < start + period * (1 - 1e-9):
        raise FigureError(
            f"record spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
            f"the period {start * 1e6:.3f} to {(start + period) * 1e6:.3f} us is not covered")
    grid = start + period * np.arange(HD3_POINTS) / HD3_POINTS
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / HD3_POINTS
    return {order: spectrum[order] for order in orders}


def hd3_dbc(time, signal, start, period):
    """HD3 in dBc and the peak amplitude of the fundamental."""
    amplitude = harmonics(time, signal, start, period)
    first, third = abs(amplitude[1]), abs(amplitude[3])
    if first == 0:
        raise FigureError("no fundamental in the record")
    if third == 0:
        raise FigureError("third harmonic is exactly zero, HD3 cannot be given in dBc")
    return 20 * np.log10(third / first), first
