#!/usr/bin/env python3
# ==========================================================================
# post_noise.py  Input-referred noise estimate at 200 kHz
# ==========================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.noise import POSITIONS, noise_sum
from clatune_meas.post import read_printed, report, run_folder
from clatune_meas.windows import read_table

CODE        = 15
CYCLES      = 16
FREQUENCY   = 200e3
TABLE       = Path(__file__).resolve().parents[1] / "rtl" / "pulsegen_table.sv"
PARTS       = ("temp_c", "c_int1", "cell_200k", "cell_white", "ieq1", "ieq2", "out1_rms", "out2_rms",
               "c_hold", "gm0")


def measure():
    folder = run_folder()
    part = {name: read_printed(folder / f"noise_{name}.txt", name) for name in PARTS}
    damping_half, coupling_half = read_table(TABLE)
    gm0, c1 = part["gm0"], part["c_int1"]
    gm = gm0 * CODE / CYCLES
    gm3 = gm0 * damping_half[CODE] / 2 / CYCLES
    coupling_gain = abs(complex(gm3, 2 * math.pi * FREQUENCY * c1)) / gm

    # Flicker noise is not folded, so only the white part takes N/n.
    cell_white_nv = 1e9 * part["cell_white"] / gm0
    cell_200k_nv = 1e9 * part["cell_200k"] / gm0
    flicker_nv = math.sqrt(max(cell_200k_nv ** 2 - cell_white_nv ** 2, 0.0))
    gains = {"input": 1.0, "feedback": 1.0, "damping": gm3 / gm, "coupling": coupling_gain}
    direct = {f"flicker_{position}": flicker_nv * gains[position] for position in POSITIONS}

    # The injection pushes i into vgp and pulls it from vgn, a differential 2 i.
    direct["vg1_direct"] = 1e9 * 2 * part["ieq1"] / gm
    direct["vg2_direct"] = 1e9 * 2 * part["ieq2"] / gm * coupling_gain

    total, terms = noise_sum(
        code=CODE, cycles=CYCLES, cell_on_nv=cell_white_nv, opamp1_out_nv=0.0,
        opamp2_out_nv=0.0, unity1_hz=0.0, unity2_hz=0.0, frequency=FREQUENCY, gm0=gm0,
        c1=c1, c_hold=part["c_hold"], temp_c=part["temp_c"], direct_nv=direct,
        opamp_rms_uv=(1e6 * part["out1_rms"], 1e6 * part["out2_rms"]),
        damping_cycles=damping_half[CODE] / 2, coupling_cycles=coupling_half[CODE] / 2)

    groups = {"cells": ("cell_", "flicker_"), "ktc": ("ktc_",), "opamp_held": ("opamp_",),
              "virtual_ground": ("vg1_", "vg2_")}
    figures = [("vn_nv", total), ("gm0_ms", 1e3 * gm0), ("c_hold_pf", 1e12 * part["c_hold"]),
               ("coupling_half", coupling_half[CODE])]
    for group, prefixes in groups.items():
        power = sum(value ** 2 for name, value in terms.items() if name.startswith(prefixes))
        figures.append((f"{group}_nv", math.sqrt(power)))
    return figures


if __name__ == "__main__":
    sys.exit(report("post_noise", measure))
