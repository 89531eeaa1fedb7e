# ==========================================================================
# waveform.py  Reader for ngspice wrdata records
# ==========================================================================

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path, columns=("time", "vout", "vin"), min_points=16):
    """Read a wrdata record written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the names in the header line.
    Every name in `columns` must be present, and time must rise strictly.
    """
    path = Path(path)

    def fail(reason):
        raise WaveformError(f"{path}: {reason}")

    if not path.is_file():
        fail("no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot be read ({error})")

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        fail("file is empty")

    # header line
    names = lines[0].split()
    if _is_number(names[0]):
        fail("no header line of vector names (set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        fail(f"repeated names in the header {names} (set wr_singlescale before wrdata)")
    missing = [name for name in columns if name not in names]
    if missing:
        fail(f"header {names} lacks {missing}")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            fail(f"line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            fail(f"line {number} holds text where numbers belong: {line.strip()[:60]!r}")
    if len(rows) < min_points:
        fail(f"only {len(rows)} points, at least {min_points} are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        fail(f"line {row} holds a value that is not finite")

    record = {name: data[:, index] for index, name in enumerate(names)}
    time = record[columns[0]]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        fail(f"{columns[0]} does not increase at line {row}")
    return record


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
