#!/usr/bin/env python3
# ==========================================================================
# run_times.py  Minutes of every sign-off run, by bench
# ==========================================================================

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# A run is a folder whose command line (run.log.cmd for a deck, command.log.cmd
# for a command bench) is written as it starts, and it ends with the newest
# file below it. Each run holds one core, so its wall time stands for its CPU
# time while no more runs go at once than there are cores.

STARTS = ("run.log.cmd", "command.log.cmd")


def runs(root):
    for folder in sorted({command.parent for name in STARTS for command in root.rglob(name)}):
        parts = folder.relative_to(root).parts
        # A fault's runs sit below its own folder and count under its name.
        for kind in ("faults", "spec"):
            if kind in parts and len(parts) > parts.index(kind) + 2:
                label = parts[parts.index(kind) + 1]
                break
        else:
            continue
        files = [path for path in folder.rglob("*") if path.is_file()]
        start = min(path.stat().st_mtime for path in files)
        end = max(path.stat().st_mtime for path in files)
        yield parts[0], kind, label, (end - start) / 60


def table(root):
    totals = defaultdict(lambda: [0, 0.0])
    for config, kind, bench, minutes in runs(root):
        entry = totals[(config, kind, bench)]
        entry[0] += 1
        entry[1] += minutes
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of every sign-off run, by bench")
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    totals = table(root)
    if not totals:
        sys.exit(f"run_times: no sign-off runs under {root}")
    print(f"{'configuration':<14} {'part':<6} {'bench':<18} {'runs':>4} {'minutes':>8}")
    for (config, kind, bench), (count, minutes) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{config:<14} {kind:<6} {bench:<18} {count:>4} {minutes:>8.1f}")
    print(f"{'all runs':<40} {sum(count for count, _ in totals.values()):>4} "
          f"{sum(minutes for _, minutes in totals.values()):>8.1f}")


if __name__ == "__main__":
    main()
