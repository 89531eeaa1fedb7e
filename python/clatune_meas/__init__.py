# ==========================================================================
# __init__.py  Measurement code of the clatune benches
# ==========================================================================

from .waveform import WaveformError, read_waveform
from .fit import FitError, StepFit, find_step, fit_step
from .figures import hd3_dbc, range_error, tuning_error, worst_abs
from .noise import noise_sum

__all__ = [
    "FitError",
    "StepFit",
    "WaveformError",
    "find_step",
    "fit_step",
    "hd3_dbc",
    "noise_sum",
    "range_error",
    "read_waveform",
    "tuning_error",
    "worst_abs",
]
