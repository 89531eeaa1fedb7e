#!/usr/bin/env python3
# ==========================================================================
# model.py  Real-number model against the transistors at n = 8
# ==========================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from clatune_meas.blockrun import BlockRunError, prepare_deck, run_ngspice
from clatune_meas.blocks import FRAME_NAMES, NAMES, BlockFigures, FiguresError, record_text
from clatune_meas.post import MEASUREMENT_ERRORS, measure_step

LEAVES = ("dtgm", "opamp", "clkdrv", "bias")
WINDOW = 2e-6
FRAME  = 50e-9
STOP   = 2.22e-6

RECORD = "figures.txt"

# block decks and the figures that the model takes from each
BLOCKS = {
    "frame": ("benches/frame.sp", FRAME_NAMES),
    "opamp": ("benches/opamp.sp", ("a0_db", "fu1_mhz", "fu2_mhz", "lag1_ns", "lag2_ns")),
    "cint":  ("benches/cint.sp",  ("c1_pf", "c2_pf")),
    "step":  ("benches/step8.sp", ()),
}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)} (run as a signoff command bench)")
    return [Path(os.environ[name]) for name in names]


# --------------------------------------------------------------------------
# Transistor-level blocks
# --------------------------------------------------------------------------

def simulate_block(name, folder, header, netlist):
    deck, names = BLOCKS[name]
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = prepare_deck((ROOT / deck).read_text(), header, netlist, LEAVES, ROOT)
    (run / "run.sp").write_text(text)
    return run_ngspice(run / "run.sp", run / "run.log", names)


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def block_values(blocks):
    values = {}
    for name in ("frame", "opamp", "cint"):
        values |= blocks[name]
    return values


def run_name():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return f"signoff model bench at {corner}, outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return (f"signoff model bench at {corner}, commit {done.stdout.strip()}"
            + (" with uncommitted changes" if changed else ""))


def simulate_model(folder, parameters):
    build = folder / "model"
    overrides = " ".join(f"-G{name}={value:.6e}" for name, value in parameters.items())
    command = ["make", "-s", "-f", "model/model.mk", "model-step",
               f"MODEL_DIR={build}", f"MODEL_OVERRIDES={overrides}",
               "MODEL_CODE=8", f"MODEL_STOP={STOP:.3e}", f"MODEL_RECORD={build / 'step_n8.txt'}"]
    with open(folder / "model.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BlockRunError(f"{folder / 'model.log'}: the model failed (exit code {done.returncode})")
    return build / "step_n8.txt"


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def main():
    folder, header, netlist = environment()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate_block, name, folder, header, netlist) for name in BLOCKS}
        blocks, errors = {}, []
        for name, job in jobs.items():
            try:
                blocks[name] = job.result()
            except (BlockRunError, OSError) as error:
                errors.append(f"{name}: {error}")
    if errors:
        raise BlockRunError("\n".join(errors))

    values = block_values(blocks)
    figures = BlockFigures.from_values(values)
    (folder / RECORD).write_text(record_text(values, run_name()))
    model = measure_step(simulate_model(folder, figures.model_parameters()), WINDOW, FRAME)
    transistors = measure_step(folder / "step" / "step_n8.txt", WINDOW, FRAME)

    printed = [
        ("fc8_err_pct",    100 * abs(model.fc / transistors.fc - 1)),
        ("q8_err_pct",     100 * abs(model.q / transistors.q - 1)),
        ("fc8_model_khz",  model.fc / 1e3),
        ("fc8_tran_khz",   transistors.fc / 1e3),
        ("q8_model",       model.q),
        ("q8_tran",        transistors.q),
        ("slope",          figures.slope),
        ("slope2",         figures.slope2),
        ("loss_ns",        figures.loss * 1e9),
        ("loss2_ns",       figures.loss2 * 1e9),
        ("start_loss_ns",  figures.start_loss * 1e9),
        ("gm_eff_ms",      figures.gm_eff * 1e3),
        ("c2_eff_pf",      figures.c2_eff * 1e12),
        ("fu1_mhz",        values["fu1_mhz"]),
        ("fu2_mhz",        values["fu2_mhz"]),
    ]
    printed += [(name, values[name]) for name in NAMES]
    for name, value in printed:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, FiguresError, OSError, *MEASUREMENT_ERRORS) as error:
        for line in str(error).splitlines():
            print(f"model: error: {line}", file=sys.stderr)
        sys.exit(1)
