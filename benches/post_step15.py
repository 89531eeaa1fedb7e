#!/usr/bin/env python3
# ==========================================================================
# post_step15.py  Fitted cutoff and Q of the code 15 step
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.post import measure_steps, report, run_folder

STEPS = {15: ("step_n15.txt", 2e-6, 50e-9)}


def measure():
    fit = measure_steps(run_folder(), STEPS)[15]
    return [
        ("q15",       fit.q),
        ("fc15_khz",  fit.fc / 1e3),
        ("gain15_db", fit.gain_db),
        ("td15_ns",   fit.dead_time * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(report("post_step15", measure))
