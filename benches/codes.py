#!/usr/bin/env python3
# ==========================================================================
# codes.py  High-range steps of every code 4 to 15
# ==========================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "python"))

from clatune_meas.blockrun import BlockRunError, prepare_deck, run_ngspice
from clatune_meas.windows import TABLE_PATH

LEAVES = ("dtgm", "opamp", "clkdrv", "bias")
DECK   = "benches/sweep.sp"
CODES  = tuple(range(4, 16))
JOBS   = 4
LIBRARY = ROOT / "build" / "cosim" / "pulsegen_cosim.so"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)} (run as a signoff command bench)")
    return [Path(os.environ[name]) for name in names]


def simulate(code, folder, header, netlist):
    """One step. The code goes in last, so it wins over the deck's default."""
    run = folder / f"n{code}"
    run.mkdir(parents=True, exist_ok=True)
    text = prepare_deck((ROOT / DECK).read_text(), header, netlist, LEAVES, ROOT)
    body, end = text.rstrip().rsplit("\n", 1)
    if end.strip().lower() != ".end":
        raise BlockRunError(f"{DECK} does not end in .end")
    text = f"{body}\n.param code={code}\n.param lowrange=0\n.end\n"
    (run / "run.sp").write_text(text)
    values = run_ngspice(run / "run.sp", run / "run.log", ("code_run", "lowrange_run"))
    if values["code_run"] != code or values["lowrange_run"] != 0:
        raise BlockRunError(f"{run / 'run.log'}: ran code {values['code_run']:g}, "
                            f"low range {values['lowrange_run']:g}, not code {code} high range")


def main():
    folder, header, netlist = environment()
    # The tracking record names the table file, so the library must be built from it.
    if not LIBRARY.is_file() or TABLE_PATH.stat().st_mtime > LIBRARY.stat().st_mtime:
        raise BlockRunError(f"{LIBRARY} is missing or older than {TABLE_PATH} (run make cosim)")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        # longest steps first
        jobs = {code: pool.submit(simulate, code, folder, header, netlist) for code in CODES}
        errors = []
        for code, job in jobs.items():
            try:
                job.result()
            except (BlockRunError, OSError) as error:
                errors.append(f"n = {code}: {error}")
    if errors:
        raise BlockRunError("\n".join(errors))

    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_codes.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return done.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, OSError) as error:
        for line in str(error).splitlines():
            print(f"codes: error: {line}", file=sys.stderr)
        sys.exit(1)
