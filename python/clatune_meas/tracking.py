# ==========================================================================
# tracking.py  Measured tracking of every code and its record
# ==========================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .windows import ENTRIES, HALF_MAX, HALF_MIN

CODES = tuple(range(4, 16))
LINE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
RUN   = re.compile(r"^#\s*run:\s*(\S.*)$")
TABLE_NAMES = ("damping_half", "coupling_half")


class TrackingError(ValueError):
    pass


@dataclass(frozen=True)
class Tracking:
    errors:   dict     # code: fc(n)/fc(15) against n/15, as a fraction, 4 to 14
    q:        dict     # code: fitted Q, 4 to 15
    damping:  tuple    # the window table that the run used, half cycles by code
    coupling: tuple
    run:      str


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def record_text(errors, q, damping, coupling, run):
    lines = ["# Tracking of every code, written by benches/codes.py (make tracking keeps it).",
             f"# run: {run}"]
    lines += [f"err{code}_pct = {100 * errors[code]:.4f}" for code in CODES[:-1]]
    lines += [f"q{code} = {q[code]:.4f}" for code in CODES]
    lines += [f"damping_half = {' '.join(str(value) for value in damping)}",
              f"coupling_half = {' '.join(str(value) for value in coupling)}"]
    return "\n".join(lines) + "\n"


def parse_tracking(text, source="record"):
    values, runs = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        run = RUN.match(line)
        if run:
            runs.append(run.group(1).strip())
            continue
        if line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise TrackingError(f"{source}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text_value = match.groups()
        if name in values:
            raise TrackingError(f"{source}:{number}: {name} is given twice")
        values[name] = (number, text_value)
    if len(runs) != 1:
        raise TrackingError(f"{source}: expected one '# run:' line, found {len(runs)}")

    def number_of(name):
        if name not in values:
            raise TrackingError(f"{source}: {name} is missing")
        line, text_value = values.pop(name)
        try:
            value = float(text_value)
        except ValueError:
            raise TrackingError(f"{source}:{line}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise TrackingError(f"{source}:{line}: {name} is not finite")
        return value

    def table_of(name):
        if name not in values:
            raise TrackingError(f"{source}: {name} is missing")
        line, text_value = values.pop(name)
        try:
            entries = tuple(int(item) for item in text_value.split())
        except ValueError:
            raise TrackingError(f"{source}:{line}: {name} holds a value that is not a whole number") from None
        if len(entries) != ENTRIES or not all(HALF_MIN <= entry <= HALF_MAX for entry in entries):
            raise TrackingError(f"{source}:{line}: {name} needs {ENTRIES} entries of {HALF_MIN} to {HALF_MAX}")
        return entries

    errors = {code: number_of(f"err{code}_pct") / 100 for code in CODES[:-1]}
    q = {code: number_of(f"q{code}") for code in CODES}
    bad = [code for code, value in q.items() if not 0 < value < 5]
    if bad:
        raise TrackingError(f"{source}: Q of codes {bad} is out of range")
    damping, coupling = (table_of(name) for name in TABLE_NAMES)
    if values:
        raise TrackingError(f"{source}: unknown names {', '.join(sorted(values))}")
    return Tracking(errors, q, damping, coupling, runs[0])


def read_tracking(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TrackingError(f"{path}: cannot be read ({error})") from None
    return parse_tracking(text, str(path))
