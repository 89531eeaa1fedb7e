#!/usr/bin/env python3
# ==========================================================================
# post_codes.py  Tracking of every code from its own step
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from clatune_meas.figures import FigureError, tuning_error, worst_abs
from clatune_meas.percycle import window
from clatune_meas.post import measure_steps, report, run_folder
from clatune_meas.timing import HIGH_CYCLES
from clatune_meas.tracking import record_text
from clatune_meas.windows import TABLE_PATH, read_table

FRAME   = 50e-9
CODES   = tuple(range(4, 16))
RECORD  = "n{code}/step.txt"
BINDING = (4, 8)
RECORD_NAME = "tracking.txt"


def steps():
    return {code: (RECORD.format(code=code), window(code, HIGH_CYCLES), FRAME) for code in CODES}


def run_name():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    where = ", ".join(f"{name} {os.environ[f'SIGNOFF_{name.upper()}']}" for name in ("temp", "vdd", "vddd")
                      if os.environ.get(f"SIGNOFF_{name.upper()}"))
    where = f"{corner} ({where})" if where else corner
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return f"signoff codes bench at {where}, outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return (f"signoff codes bench at {where}, commit {done.stdout.strip()}"
            + (" with uncommitted changes" if changed else ""))


def measure():
    folder = run_folder()
    fits = measure_steps(folder, steps())
    errors = tuning_error({code: fit.fc for code, fit in fits.items()})
    _, binding = worst_abs({code: errors[code] for code in BINDING})
    worst_code, every = worst_abs(errors)

    figures = [
        ("err_pct",    100 * abs(binding)),
        ("every_pct",  100 * abs(every)),
        ("worst_code", worst_code),
        ("fc15_khz",   fits[15].fc / 1e3),
    ]
    figures += [(f"err{code}_pct", 100 * errors[code]) for code in CODES[:-1]]
    figures += [(f"q{code}", fits[code].q) for code in CODES]

    damping, coupling = read_table(TABLE_PATH)
    text = record_text(errors, {code: fit.q for code, fit in fits.items()}, damping, coupling, run_name())
    try:
        (folder / RECORD_NAME).write_text(text)
    except OSError as error:
        raise FigureError(f"{folder / RECORD_NAME}: cannot be written ({error.strerror})") from None
    return figures


if __name__ == "__main__":
    sys.exit(report("post_codes", measure))
