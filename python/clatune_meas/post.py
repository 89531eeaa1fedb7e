# ==========================================================================
# post.py  Shared steps of the bench post scripts
# ==========================================================================

import os
import sys
from pathlib import Path

from .figures import FigureError
from .fit import FitError, fit_step
from .windows import TableError
from .waveform import WaveformError, read_waveform

MEASUREMENT_ERRORS = (WaveformError, FitError, FigureError, TableError)
STEP_COLUMNS       = ("time", "vout", "vin", "trk")


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def read_printed(path, name):
    """The value of one ngspice 'print NAME > file' line. Every error names the file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: cannot read: {error.strerror}") from None
    values = []
    for line in lines:
        left, equals, right = line.partition("=")
        if equals and left.strip() == name:
            try:
                values.append(float(right.split()[0]))
            except (ValueError, IndexError):
                raise FigureError(f"{path}: {name} is not a number: {line.strip()!r}") from None
    if len(values) != 1:
        raise FigureError(f"{path}: expected one line '{name} = number', found {len(values)}")
    if values[0] != values[0]:
        raise FigureError(f"{path}: {name} is NaN")
    return values[0]


def measure_step(path, window, frame):
    """Read one step record and fit it. Every error names the file."""
    record = read_waveform(path, columns=STEP_COLUMNS)
    try:
        return fit_step(record, window, frame)
    except (FitError, FigureError) as error:
        raise type(error)(f"{path}: {error}") from None


def measure_steps(folder, steps):
    """Fit every record of {key: (file name, window, frame)}.

    Every record is tried, so one run names all the bad files at once.
    """
    fits, errors = {}, []
    for key, (name, window, frame) in steps.items():
        try:
            fits[key] = measure_step(Path(folder) / name, window, frame)
        except MEASUREMENT_ERRORS as error:
            errors.append(str(error))
    if errors:
        raise FitError("\n".join(errors))
    return fits


def report(script, measure):
    """Run measure(), which returns (name, value) pairs, and print them.

    Figures are printed only when every one of them was measured. Otherwise
    the reason goes to stderr and the exit code is 1.
    """
    try:
        figures = measure()
    except MEASUREMENT_ERRORS as error:
        for line in str(error).splitlines():
            print(f"{script}: error: {line}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
