#!/usr/bin/env python3
# ==========================================================================
# post_tuning.py  Tuning error, Q and gain from high-range steps
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.figures import tuning_error, worst_abs
from clatune_meas.post import measure_steps, report, run_folder

FRAME = 50e-9
STEPS = {
    4:  ("step_n4.txt",  3e-6, FRAME),
    8:  ("step_n8.txt",  2e-6, FRAME),
    15: ("step_n15.txt", 2e-6, FRAME),
}


def measure():
    fits = measure_steps(run_folder(), STEPS)
    errors = tuning_error({code: fit.fc for code, fit in fits.items()})
    _, worst = worst_abs(errors)

    figures = [
        ("err_pct",  100 * abs(worst)),
        ("err4_pct", 100 * errors[4]),
        ("err8_pct", 100 * errors[8]),
        ("q8",       fits[8].q),
        ("gain_db",  fits[8].gain_db),
        ("fc8_khz",  fits[8].fc / 1e3),
    ]
    for code in (4, 15):
        figures += [(f"fc{code}_khz", fits[code].fc / 1e3), (f"q{code}", fits[code].q)]
    for code, fit in fits.items():
        figures += [(f"td{code}_ns", fit.dead_time * 1e9), (f"k{code}_sign", 1.0 if fit.gain > 0 else -1.0)]
    return figures


if __name__ == "__main__":
    sys.exit(report("post_tuning", measure))
