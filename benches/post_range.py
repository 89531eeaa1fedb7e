#!/usr/bin/env python3
# ==========================================================================
# post_range.py  Low over high range cutoff at code 15
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.figures import range_error
from clatune_meas.post import measure_steps, report, run_folder

STEPS = {
    "low":  ("step_low15.txt",  6e-6, 400e-9),
    "high": ("step_high15.txt", 2e-6, 50e-9),
}


def measure():
    fits = measure_steps(run_folder(), STEPS)
    error = range_error(fits["low"].fc, fits["high"].fc)
    return [
        ("err_pct",      100 * abs(error)),
        ("err_sign_pct", 100 * error),
        ("fc_low_khz",   fits["low"].fc / 1e3),
        ("fc_high_khz",  fits["high"].fc / 1e3),
        ("q_low",        fits["low"].q),
        ("q_high",       fits["high"].q),
        ("td_low_ns",    fits["low"].dead_time * 1e9),
        ("td_high_ns",   fits["high"].dead_time * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(report("post_range", measure))
