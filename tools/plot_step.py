#!/usr/bin/env python3
# ==========================================================================
# plot_step.py  Step responses of a step bench as a PNG
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from clatune_meas.fit import find_step
from clatune_meas.waveform import read_waveform


def step_curve(path):
    """Time after the step in us, and vout from its level before the step over the step height."""
    record = read_waveform(path)
    t_step, amplitude = find_step(record["time"], record["vin"])
    before = record["vout"][record["time"] < t_step]
    base = before[-1] if len(before) else 0.0
    return 1e6 * (record["time"] - t_step), (record["vout"] - base) / amplitude


def main(folder, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    records = sorted(Path(folder).glob("step_n*.txt"), key=lambda path: int(path.stem[6:]))
    if not records:
        sys.exit(f"plot_step: no step_n*.txt in {folder}")
    for path in records:
        axes.plot(*step_curve(path), label=f"n = {path.stem[6:]}")
    axes.set_xlim(-0.1, 3.0)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("vout / step")
    axes.set_title("Step response, high range, typical corner, extracted dtgm")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_step.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
