#!/usr/bin/env python3
# ==========================================================================
# post_hd3.py  HD3 over one coherent period at 500 kHz
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from clatune_meas.figures import FigureError, harmonics, hd3_dbc
from clatune_meas.post import report, run_folder
from clatune_meas.waveform import read_waveform

RECORD    = "hd3.txt"
START     = 1e-6
PERIOD    = 2e-6
VIN_PEAK  = 0.150
TOLERANCE = 0.05


def measure():
    path = run_folder() / RECORD
    record = read_waveform(path)
    try:
        # stimulus check
        drive = abs(harmonics(record["time"], record["vin"], START, PERIOD)[1])
        if abs(drive / VIN_PEAK - 1) > TOLERANCE:
            raise FigureError(
                f"vin carries {2e3 * drive:.1f} mVppd at 500 kHz, {2e3 * VIN_PEAK:.0f} mVppd is expected")

        dbc, fundamental = hd3_dbc(record["time"], record["vout"], START, PERIOD)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None

    return [
        ("hd3_dbc", dbc),
        ("fund_mv", 1e3 * fundamental),
        ("gain_db", 20 * np.log10(fundamental / drive)),
    ]


if __name__ == "__main__":
    sys.exit(report("post_hd3", measure))
