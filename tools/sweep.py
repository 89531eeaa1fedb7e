#!/usr/bin/env python3
# ==========================================================================
# sweep.py  Every-code step sweep on transistors at typical
# ==========================================================================

import argparse
import csv
import hashlib
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from clatune_meas.figures import tuning_error
from clatune_meas.percycle import CODES, CYCLE, RANGES, TABLE_PATH, nominal_ratio, window
from clatune_meas.post import MEASUREMENT_ERRORS, measure_step, read_printed
from clatune_meas.windows import TableError, generator_line

CONFIG        = "signoff/review.toml"
BENCH         = "sweep"
CORNER        = "typ"
TABLE         = TABLE_PATH.relative_to(ROOT)
RUNS          = Path("build/sweep")
LIBRARY       = Path("build/cosim/pulsegen_cosim.so")
CSV_PATH      = Path("doc/sweep_typ.csv")
PNG_PATH      = Path("doc/sweep_typ.png")
RUN_LOG       = "sweep.log"
MAX_JOBS      = 8
REFERENCE     = 15
TRACKING_BAND = 4.0
Q_BAND        = (0.65, 0.76)
BAND_CODES    = (4, 15)
# Relative CPU per simulated microsecond, to start the longest runs first. The
# high range switches its windows eight times as often as the low range.
COST          = {"high": 4.0, "low": 1.0}
COLUMNS       = ("range", "code", "fc_khz", "fc_over_nominal", "tracking_pct",
                 "q", "gain_db", "dead_time_ns", "error")


class SweepError(Exception):
    pass


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def points():
    return [(name, code) for name in RANGES for code in CODES]


def folder_of(name, code):
    return RUNS / f"{name}_n{code}"


def sim_command(name, code):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "-j", "1",
            "--out", str(folder_of(name, code)),
            "--at", f"code={code}", "--at", f"lowrange={int(name == 'low')}"]


def table_line():
    try:
        return generator_line(TABLE)
    except TableError as error:
        raise SweepError(str(error)) from None


def library_digest():
    try:
        return hashlib.sha256(LIBRARY.read_bytes()).hexdigest()
    except OSError as error:
        raise SweepError(f"{LIBRARY}: cannot read: {error.strerror} (run make cosim)") from None


def check_library():
    if not LIBRARY.is_file():
        raise SweepError(f"{LIBRARY}: no such file (run make cosim)")
    if TABLE.stat().st_mtime > LIBRARY.stat().st_mtime:
        raise SweepError(f"{TABLE} is newer than {LIBRARY} (run make cosim)")


def run_one(name, code):
    """One signoff sim run, with the table and library it used written to its log."""
    command = sim_command(name, code)
    # The table and the library are read before the run starts, because
    # they can change under a sweep that takes an hour.
    header = {"table": table_line(), "library": library_digest()}
    result = subprocess.run(command, capture_output=True, text=True)
    header["status"] = str(result.returncode)
    lines = [f"command: {shlex.join(command)}"] + [f"{key}: {value}" for key, value in header.items()]
    folder = folder_of(name, code)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RUN_LOG).write_text("\n".join(lines) + "\n\n" + result.stdout + result.stderr)
    return name, code, result.returncode


def run_all(chosen, jobs):
    check_library()
    RUNS.mkdir(parents=True, exist_ok=True)

    # longest runs first
    order = sorted(chosen, key=lambda point: -COST[point[0]] * window(point[1], RANGES[point[0]]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_one, *point) for point in order]
        for run in as_completed(runs):
            name, code, status = run.result()
            print(f"{name} n = {code}: signoff sim exit status {status}", flush=True)


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def read_log(folder):
    path = folder / RUN_LOG
    try:
        text = path.read_text()
    except OSError:
        raise SweepError(f"{path}: no run log (run the sweep without --fit-only)") from None
    header = {}
    for line in text.split("\n\n", 1)[0].splitlines():
        key, colon, value = line.partition(": ")
        if colon:
            header[key] = value
    missing = [key for key in ("command", "table", "library", "status") if key not in header]
    if missing:
        raise SweepError(f"{path}: header lacks {', '.join(missing)}")
    return header


def fit_one(name, code):
    """Fit of one run folder, checked to hold the code and range asked for."""
    folder = folder_of(name, code)
    header = read_log(folder)
    if header["status"] != "0":
        raise SweepError(f"signoff sim exited with status {header['status']}, see {folder / RUN_LOG}")

    records = sorted(folder.glob(f"spec/{BENCH}/*/step.txt"))
    if len(records) != 1:
        raise SweepError(f"{folder}: expected one step.txt under spec/{BENCH}, found {len(records)}")
    record = records[0]
    run_log = record.parent / "run.log"
    for vector, expected in (("code_run", code), ("lowrange_run", int(name == "low"))):
        value = read_printed(run_log, vector)
        if value != expected:
            raise SweepError(f"{run_log}: {vector} is {value:g}, {expected} was asked for")

    # The configuration can take a drawn cell's extraction in place of its
    # schematic while a sweep runs, so every run's cells are compared.
    cells = (record.parent / "cells.spice").read_text()
    header["netlist"] = hashlib.sha256(cells.encode()).hexdigest()
    header["extracted"] = ", ".join(re.findall(r"(?m)^\* (\w+), extracted", cells)) or "none"

    cycles = RANGES[name]
    return measure_step(record, window(code, cycles), cycles * CYCLE), header


def fit_all():
    fits, errors, headers = {}, {}, []
    for name, code in points():
        try:
            fits[name, code], header = fit_one(name, code)
            headers.append(header)
        except (SweepError, *MEASUREMENT_ERRORS) as error:
            errors[name, code] = " ".join(str(error).split())

    if not headers:
        raise SweepError(f"no run in {RUNS} has a usable log")

    # one table, library and netlist for every run
    for key in ("table", "library", "netlist"):
        seen = {header[key] for header in headers}
        if len(seen) > 1:
            mixed = f"the runs used {len(seen)} different {key}s (rerun the sweep)"
            errors |= {point: errors.get(point, mixed) for point in points()}
    return fits, errors, headers[0]


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def rows(fits, errors):
    result = []
    for name, cycles in RANGES.items():
        fc = {code: fits[name, code].fc for code in CODES if (name, code) in fits}
        tracking = tuning_error(fc, REFERENCE) if REFERENCE in fc else {}
        tracking[REFERENCE] = 0.0 if REFERENCE in fc else None
        for code in CODES:
            row = {"range": name, "code": code, "error": errors.get((name, code), "")}
            if (name, code) in fits:
                fit = fits[name, code]
                row |= {"fc_khz": f"{fit.fc / 1e3:.2f}",
                        "fc_over_nominal": f"{nominal_ratio(fit.fc, code, cycles):.4f}",
                        "q": f"{fit.q:.4f}",
                        "gain_db": f"{fit.gain_db:.3f}",
                        "dead_time_ns": f"{fit.dead_time * 1e9:.2f}"}
                if tracking.get(code) is None:
                    row["error"] = "; ".join(filter(None, [row["error"], f"no tracking, n = {REFERENCE} has no fit"]))
                else:
                    row["tracking_pct"] = f"{100 * tracking[code]:+.2f}"
            result.append(row)
    return result


def write_table(table_rows, command, header):
    CSV_PATH.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV_PATH, "w", newline="") as stream:
        stream.write(f"# Made by {command} from runs of signoff sim {CONFIG} {BENCH} --corner {CORNER} "
                     f"--at code=N --at lowrange=0|1, corner {CORNER}, extracted cells {header['extracted']}, "
                     f"window table {header['table']}\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(table_rows)


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def plot(table_rows):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.4), dpi=90, sharex=True)
    span = (BAND_CODES[0] - 0.3, BAND_CODES[1] + 0.3)
    top.fill_between(span, -TRACKING_BAND, TRACKING_BAND, color="0.85", label=f"±{TRACKING_BAND:g} %")
    bottom.fill_between(span, *Q_BAND, color="0.85", label=f"{Q_BAND[0]} to {Q_BAND[1]}")

    for name, marker in zip(RANGES, ("o", "s")):
        chosen = [row for row in table_rows if row["range"] == name]
        for axes, column in ((top, "tracking_pct"), (bottom, "q")):
            # A code with no value breaks the line.
            values = [float(row[column]) if row.get(column) else float("nan") for row in chosen]
            axes.plot([row["code"] for row in chosen], values, marker=marker, markersize=4, label=f"{name} range")

    top.axhline(0, color="0.5", linewidth=0.6)
    top.set_ylabel(f"fc(n)/fc({REFERENCE}) against n/{REFERENCE} (%)")
    top.set_title(f"Every-code step sweep, transistors, {CORNER} corner", fontsize=10)
    bottom.set_ylabel("Q")
    bottom.set_xlabel("code n")
    bottom.set_xticks(CODES)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    PNG_PATH.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG_PATH)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Step of every code in both ranges on transistors")
    parser.add_argument("--fit-only", action="store_true",
                        help="fit and plot the runs already in build/sweep, simulate nothing")
    parser.add_argument("--only", nargs="+", metavar="RANGE:CODE",
                        help="simulate these points alone (high:4 low:15), then fit every run")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, 1 to {MAX_JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs takes 1 to {MAX_JOBS}")
    chosen = points()
    if arguments.only:
        named = {f"{name}:{code}": (name, code) for name, code in points()}
        if unknown := [word for word in arguments.only if word not in named]:
            parser.error(f"--only: no point {', '.join(unknown)} (RANGE is high or low, CODE 2 to 15)")
        chosen = [named[word] for word in dict.fromkeys(arguments.only)]
    command = shlex.join(["python3", "tools/sweep.py", *argv])
    os.chdir(ROOT)

    try:
        if not arguments.fit_only:
            run_all(chosen, arguments.jobs)
        fits, errors, header = fit_all()
    except SweepError as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1

    table_rows = rows(fits, errors)
    write_table(table_rows, command, header)
    plot(table_rows)

    print(f"{'range':<6} {'n':>3} {'fc kHz':>9} {'fc/nom':>7} {'track %':>8} {'Q':>6} {'gain dB':>8} {'td ns':>7}")
    for row in table_rows:
        values = [row.get(column, "") for column in COLUMNS[2:-1]]
        print(f"{row['range']:<6} {row['code']:>3} " + " ".join(f"{value:>{width}}" for value, width
                                                             in zip(values, (9, 7, 8, 6, 8, 7)))
              + (f"  error: {row['error']}" if row["error"] else ""))
    print(f"wrote {CSV_PATH} and {PNG_PATH}")

    failed = [row for row in table_rows if row["error"]]
    if failed:
        print(f"sweep: error: {len(failed)} of {len(table_rows)} codes have no full result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
