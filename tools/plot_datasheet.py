#!/usr/bin/env python3
# ==========================================================================
# plot_datasheet.py  Datasheet plots from sweeps and a sign-off run
# ==========================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(ROOT / "tools"))

from plot_step import step_curve

CORNERS      = ("typ", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 27, 105)
NOISE_PARTS  = (
    ("cells_nv",          "cells in the on phase, N/n folded"),
    ("ktc_nv",            "sampled kT/C"),
    ("opamp_held_nv",     "op-amp noise held by the cells"),
    ("virtual_ground_nv", "virtual-ground network"),
)
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def read_sweep(path, tracking="tracking_pct", quality="q"):
    """Rows of a sweep record by (range, code), comment lines skipped."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = {}
    for row in csv.DictReader(lines):
        if row.get("error"):
            continue
        rows[(row["range"], int(row["code"]))] = (float(row[tracking]), float(row[quality]))
    if not rows:
        sys.exit(f"plot_datasheet: {path} holds no fitted code")
    return rows


def read_figures(path, names):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"plot_datasheet: {path} does not print {', '.join(missing)}")
    return values


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

def plot_tracking(transistor_csv, model_csv, output):
    # The model's steps are fitted as the transistors' are, so both read the same way.
    sources = (("transistors, make sweep", read_sweep(transistor_csv), "o", "-"),
               ("model, make model-sweep", read_sweep(model_csv, "step_tracking_pct", "step_q"), "s", "--"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    for label, rows, marker, style in sources:
        for band in ("high", "low"):
            codes = sorted(code for kind, code in rows if kind == band)
            tracking = [rows[(band, code)][0] for code in codes]
            quality = [rows[(band, code)][1] for code in codes]
            name = f"{label}, {band} range"
            top.plot(codes, tracking, marker=marker, linestyle=style, markersize=4, label=name)
            bottom.plot(codes, quality, marker=marker, linestyle=style, markersize=4, label=name)
    top.axhspan(-5, 5, color="0.9", zorder=0)
    top.set_ylabel("fc(n)/fc(15) against n/15 (%)")
    top.set_title("Tracking and Q of every code, typical corner")
    bottom.axhspan(0.636, 0.778, color="0.9", zorder=0)
    bottom.set_ylabel("Q")
    bottom.set_xlabel("code n")
    bottom.set_xticks(range(2, 16))
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_model_step(run, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, path in (("transistors", Path(run) / "step" / "step_n8.txt"),
                        ("model", Path(run) / "model" / "step_n8.txt")):
        axes.plot(*step_curve(path), label=label)
    axes.set_xlim(-0.1, 2.0)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("vout / step")
    axes.set_title("Step at n = 8, high range, typical corner")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output)


def plot_noise(noise_folder, output):
    names = [name for name, _ in NOISE_PARTS]
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    labels, bottoms = [], None
    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            log = Path(noise_folder) / f"{corner}_temp_{temperature}" / "post.log"
            rows.append(read_figures(log, names + ["vn_nv"]))
            labels.append(f"{corner}\n{temperature} C")
    positions = range(len(rows))
    bottoms = [0.0] * len(rows)
    # The parts add in power, so each bar is stacked in nV^2/Hz.
    for name, text in NOISE_PARTS:
        heights = [row[name] ** 2 for row in rows]
        axes.bar(positions, heights, bottom=bottoms, label=text)
        bottoms = [low + height for low, height in zip(bottoms, heights)]
    axes.axhline(50 ** 2, color="k", linewidth=0.8, linestyle="--", label="limit, 50 nV/rtHz")
    axes.set_xticks(list(positions))
    axes.set_xticklabels(labels, fontsize=7)
    axes.set_ylabel("input noise at 200 kHz (nV$^2$/Hz)")
    axes.set_title("Noise estimate at n = 15, high range")
    axes.set_ylim(0, 3600)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/clatune/spec",
                        help="spec folder of a signoff run of signoff/clatune.toml")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)
    plot_tracking("doc/sweep_typ.csv", "doc/model_sweep.csv", out / "tracking_typ.png")
    plot_model_step(run / "model" / "typ", out / "model_step_typ.png")
    plot_noise(run / "noise", out / "noise_breakdown.png")
    print(f"wrote {out}/tracking_typ.png, {out}/model_step_typ.png and {out}/noise_breakdown.png from {run}")


if __name__ == "__main__":
    main()
