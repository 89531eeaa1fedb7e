#!/usr/bin/env python3
# ==========================================================================
# model_sweep.py  Stepped-sine sweep of every code on the model
# ==========================================================================

import argparse
import csv
import math
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from clatune_meas.blocks import FiguresError, read_record
from clatune_meas.figures import range_error, tuning_error
from clatune_meas.passband import PassbandError, fit_passband, read_response
from clatune_meas.percycle import CODES, CYCLE, HIGH_CYCLES, RANGES, TABLE_PATH, nominal_ratio, window
from clatune_meas.post import MEASUREMENT_ERRORS, measure_step
from clatune_meas.windows import TableError, generator_line

BUILD         = Path("build/model_sweep")
BINARY        = BUILD / "Vmodel_tb"
RUNS          = BUILD / "runs"
TABLE         = TABLE_PATH.relative_to(ROOT)
CSV_PATH      = Path("doc/model_sweep.csv")
RESPONSE_PNG  = Path("doc/model_sweep_response.png")
TRACKING_PNG  = Path("doc/model_sweep_tracking.png")
MAX_JOBS      = 2
AMPLITUDE     = 0.1
REFERENCE     = 15
TRACKING_BAND = 5.0
Q_BAND        = (0.636, 0.778)

# The model takes the block figures of the model bench at the typical corner
# (make figures). The windows switch only on clock edges and every substep
# is solved exactly, so the output read once a frame does not depend on the
# substep count. One substep a half cycle runs 6 to 12 times as fast as the
# default of ten.
FIGURES  = Path("doc/block_figures_typ.txt")
NAMES    = ("GM0", "C1", "C2", "A0", "LAG1", "LAG2", "RESIDUAL", "SAMPLE_GAIN", "LOSS", "SUBSTEPS")
SUBSTEPS = "1"

# Test frequencies over the nominal fc (n x 100 kHz high, n x 12.5 kHz low)
RATIOS = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0,
          1.1, 1.2, 1.35, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0)

# Settling over 3 / fc leaves exp(-3 x 2 pi / (2 Q)), below 1e-5 for Q up
# to 0.8, of the transient from the previous point. The window holds at
# least 64 frames, so a point moves by less than 1 % to make it coherent.
SETTLE_PERIODS    = 3.0
MIN_WINDOW_FRAMES = 64

COLUMNS = ("range", "code", "fc_khz", "fc_over_nominal", "tracking_pct", "q", "gain_db",
           "rms_db", "worst_db", "worst_khz", "step_fc_khz", "step_tracking_pct", "step_q", "error")


class SweepError(Exception):
    pass


# --------------------------------------------------------------------------
# Points
# --------------------------------------------------------------------------

def nominal_fc(code, cycles):
    return code * 100e3 * HIGH_CYCLES / cycles


def sweep_points(code, cycles):
    """(frequency, settle frames, window frames) of every test frequency.

    Each frequency is moved to a whole number of periods in a whole number
    of frames, so that the frame-rate images fall on other DFT bins.
    """
    frame = cycles * CYCLE
    fc = nominal_fc(code, cycles)
    settle = math.ceil(SETTLE_PERIODS / (fc * frame))
    points = []
    for ratio in RATIOS:
        target = ratio * fc
        periods = max(1, math.ceil(MIN_WINDOW_FRAMES * frame * target))
        frames = max(1, round(periods / (target * frame)))
        points.append((periods / (frames * frame), settle, frames))
    return points


def write_points(path, points):
    with open(path, "w") as stream:
        for frequency, settle, frames in points:
            stream.write(f"{frequency!r} {settle} {frames}\n")


# --------------------------------------------------------------------------
# Build and runs
# --------------------------------------------------------------------------

def build(parameters):
    words = " ".join(f"{name}={value}" for name, value in parameters.items())
    command = ["make", "--no-print-directory", "-f", "model/model.mk", "model",
               f"MODEL_DIR={BUILD}", f"MODEL_PARAMS={words}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"model build failed:\n{result.stdout}{result.stderr}")
    return words


def run_one(name, code):
    cycles = RANGES[name]
    folder = RUNS / f"{name}_n{code}"
    folder.mkdir(parents=True, exist_ok=True)
    points_path, response_path = folder / "points.txt", folder / "response.csv"
    write_points(points_path, sweep_points(code, cycles))
    response_path.unlink(missing_ok=True)
    command = [str(BINARY), "+stimulus=sine", f"+range={int(name == 'low')}", f"+code={code}",
               f"+amplitude={AMPLITUDE}", "+reading=frame", f"+points={points_path}", f"+response={response_path}"]
    run_model(command, folder / "run.log", f"{name} n = {code}: model")
    return read_response(response_path), run_step(name, code, folder)


def run_model(command, log, what):
    """One run of the model binary, with its command and output in log."""
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(f"command: {shlex.join(command)}\nstatus: {result.returncode}\n\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{what} exited with status {result.returncode}, see {log}")


def run_step(name, code, folder):
    """The step that tools/sweep.py runs on transistors, on the model, and its fit."""
    cycles = RANGES[name]
    low = name == "low"
    step_time = 216.30e-9 + 200e-9 * low
    span = window(code, cycles)
    stop = 218.75e-9 + 200e-9 * low + span + 10e-9
    record = folder / "step.txt"
    record.unlink(missing_ok=True)
    command = [str(BINARY), "+stimulus=step", f"+range={int(low)}", f"+code={code}",
               f"+step_time={step_time:.5e}", f"+stop={stop:.5e}", f"+record={record}"]
    run_model(command, folder / "step.log", f"{name} n = {code}: model step")
    try:
        return measure_step(record, span, cycles * CYCLE)
    except MEASUREMENT_ERRORS as error:
        raise SweepError(f"{name} n = {code}: step fit: {error}") from None


def run_all(jobs):
    RUNS.mkdir(parents=True, exist_ok=True)
    chosen = [(name, code) for name in RANGES for code in CODES]
    responses, steps, errors = {}, {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {point: pool.submit(run_one, *point) for point in chosen}
        for point, run in runs.items():
            try:
                responses[point], steps[point] = run.result()
            except (SweepError, PassbandError) as error:
                errors[point] = " ".join(str(error).split())
    return responses, steps, errors


# --------------------------------------------------------------------------
# Fits and table
# --------------------------------------------------------------------------

def fit_all(responses, errors):
    fits = {}
    for point, (frequency, gain, _) in responses.items():
        try:
            fits[point] = fit_passband(frequency, gain)
        except PassbandError as error:
            errors[point] = " ".join(str(error).split())
    return fits


def rows(fits, steps, errors):
    result = []
    for name, cycles in RANGES.items():
        fc = {code: fits[name, code].fc for code in CODES if (name, code) in fits}
        tracking = tuning_error(fc, REFERENCE) if REFERENCE in fc else {}
        if REFERENCE in fc:
            tracking[REFERENCE] = 0.0
        step_fc = {code: steps[name, code].fc for code in CODES if (name, code) in steps}
        step_tracking = tuning_error(step_fc, REFERENCE) if REFERENCE in step_fc else {}
        if REFERENCE in step_fc:
            step_tracking[REFERENCE] = 0.0
        for code in CODES:
            row = {"range": name, "code": code, "error": errors.get((name, code), "")}
            if (name, code) in fits:
                fit = fits[name, code]
                row |= {"fc_khz": f"{fit.fc / 1e3:.3f}",
                        "fc_over_nominal": f"{nominal_ratio(fit.fc, code, cycles):.4f}",
                        "q": f"{fit.q:.4f}",
                        "gain_db": f"{fit.gain_db:.4f}",
                        "rms_db": f"{fit.rms_db:.4f}",
                        "worst_db": f"{fit.worst_db:+.4f}",
                        "worst_khz": f"{fit.worst_frequency / 1e3:.3f}"}
                if code in tracking:
                    row["tracking_pct"] = f"{100 * tracking[code]:+.3f}"
                else:
                    row["error"] = row["error"] or f"no tracking, n = {REFERENCE} has no fit"
            if (name, code) in steps:
                row |= {"step_fc_khz": f"{steps[name, code].fc / 1e3:.3f}", "step_q": f"{steps[name, code].q:.4f}"}
                if code in step_tracking:
                    row["step_tracking_pct"] = f"{100 * step_tracking[code]:+.3f}"
            result.append(row)
    return result


def write_table(table_rows, command, words):
    CSV_PATH.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV_PATH, "w", newline="") as stream:
        stream.write(f"# Made by {command} from the real-number model (Verilator, model_tb) with {words}, "
                     f"window table {generator_line(TABLE)}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(table_rows)


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

def plot_response(responses):
    figure, panels = plt.subplots(2, 1, figsize=(6.0, 6.0), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for axes, name in zip(panels, RANGES):
        for code, colour in zip(CODES, colours):
            if (name, code) not in responses:
                continue
            frequency, gain, _ = responses[name, code]
            axes.semilogx(frequency / 1e3, 20 * np.log10(gain), color=colour, linewidth=1.0,
                          label=f"{code}" if code in (2, 4, 8, 15) else None)
        axes.axhline(-3, color="0.5", linewidth=0.6, linestyle=":")
        axes.set_ylim(-30, 3)
        axes.set_ylabel("gain (dB)")
        axes.set_title(f"{name} range, model", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(title="n", fontsize=8, title_fontsize=8, loc="lower left")
    panels[-1].set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(RESPONSE_PNG)
    plt.close(figure)


def plot_tracking(table_rows):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.4), dpi=90, sharex=True)
    span = (CODES[0] - 0.3, CODES[-1] + 0.3)
    top.fill_between(span, -TRACKING_BAND, TRACKING_BAND, color="0.85", label=f"±{TRACKING_BAND:g} %")
    bottom.fill_between(span, *Q_BAND, color="0.85", label="0.707 ±10 %")
    # The ranges give the same figures, so the low range is drawn dashed on top.
    for name, marker, style in zip(RANGES, ("o", "s"), ("-", "--")):
        chosen = [row for row in table_rows if row["range"] == name]
        for axes, column in ((top, "tracking_pct"), (bottom, "q")):
            values = [float(row[column]) if row.get(column) else float("nan") for row in chosen]
            axes.plot([row["code"] for row in chosen], values, marker=marker, markersize=4,
                      linestyle=style, fillstyle="none" if style == "--" else "full", label=f"{name} range")
    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel(f"fc(n)/fc({REFERENCE}) against n/{REFERENCE} (%)")
    top.set_title("Passband fit of every code, model", fontsize=10)
    bottom.set_ylabel("Q")
    bottom.set_xlabel("code n")
    bottom.set_xticks(CODES)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(TRACKING_PNG)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def typical_parameters():
    try:
        figures, run = read_record(ROOT / FIGURES)
    except FiguresError as error:
        raise SweepError(str(error)) from None
    parameters = {name: f"{value:.6e}" for name, value in figures.model_parameters().items()}
    return parameters | {"SUBSTEPS": SUBSTEPS}, run


def parse_parameters(words):
    parameters, run = typical_parameters()
    for word in words or []:
        name, equals, value = word.partition("=")
        if not equals or name not in NAMES:
            raise SweepError(f"--param {word!r} is not NAME=VALUE with NAME one of {', '.join(NAMES)}")
        try:
            number = float(value)
        except ValueError:
            raise SweepError(f"--param {word!r} holds no number") from None
        if not math.isfinite(number) or (number < 0 and name != "LOSS"):
            raise SweepError(f"--param {word!r} must be finite and, but for LOSS, not negative")
        parameters[name] = value
    return parameters, run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Stepped-sine sweep of every code in both ranges on the model")
    parser.add_argument("--param", action="append", metavar="NAME=VALUE",
                        help=f"model parameter in SI units, one of {', '.join(NAMES)} (repeatable)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, 1 to {MAX_JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs takes 1 to {MAX_JOBS}")
    command = shlex.join(["python3", "tools/model_sweep.py", *argv])
    os.chdir(ROOT)

    try:
        parameters, run = parse_parameters(arguments.param)
        words = build(parameters)
        responses, steps, errors = run_all(arguments.jobs)
    except SweepError as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        return 1

    fits = fit_all(responses, errors)
    table_rows = rows(fits, steps, errors)
    try:
        write_table(table_rows, command, f"{words} (block figures of {run}{', changed by --param' if arguments.param else ''})")
    except TableError as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        return 1
    plot_response(responses)
    plot_tracking(table_rows)

    print(f"model {words}")
    print(f"{'range':<6} {'n':>3} {'fc kHz':>9} {'fc/nom':>7} {'track %':>8} {'Q':>7} {'gain dB':>8} "
          f"{'rms dB':>7} {'worst dB':>9}")
    for row in table_rows:
        values = [row.get(column, "") for column in COLUMNS[2:9]]
        print(f"{row['range']:<6} {row['code']:>3} " + " ".join(
            f"{value:>{width}}" for value, width in zip(values, (9, 7, 8, 7, 8, 7, 9)))
              + (f"  error: {row['error']}" if row["error"] else ""))
    if ("low", REFERENCE) in fits and ("high", REFERENCE) in fits:
        error = range_error(fits["low", REFERENCE].fc, fits["high", REFERENCE].fc)
        print(f"range error at n = {REFERENCE}: {100 * error:+.3f} %")
    print(f"wrote {CSV_PATH}, {RESPONSE_PNG} and {TRACKING_PNG}")

    failed = [row for row in table_rows if row["error"]]
    if failed:
        print(f"model_sweep: error: {len(failed)} of {len(table_rows)} codes have no full result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
