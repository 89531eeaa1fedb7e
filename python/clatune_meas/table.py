# ==========================================================================
# table.py  Steering window table of the pulse generator
# ==========================================================================

import argparse
import math
import shlex
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.optimize import minimize_scalar

from .blocks import FiguresError, read_record
from .figures import tuning_error
from .percycle import Filter, poles, step_fit
from .timing import CODES, CYCLE, HIGH_CYCLES
from .tracking import CODES as TRACKED, TrackingError, read_tracking
from .windows import ENTRIES, HALF_MAX, HALF_MIN, render

TARGET_Q   = 1 / math.sqrt(2)
Q_WEIGHT   = 0.25
Q_BAND     = (0.64, 0.775)
REACH      = 4
REFINED    = 4


# --------------------------------------------------------------------------
# Target poles
# --------------------------------------------------------------------------

def target_poles(code, scale=1.0, q=TARGET_Q, frame=HIGH_CYCLES * CYCLE):
    """Pole pair per frame of the Butterworth prototype at k n 100 kHz."""
    w0t = 2 * math.pi * scale * code * 100e3 * frame
    decay = w0t / (2 * q)
    angle = w0t * math.sqrt(1 - 1 / (4 * q * q))
    pole = complex(math.exp(-decay) * math.cos(angle), math.exp(-decay) * math.sin(angle))
    return pole, pole.conjugate()


def pole_sum_product(pair):
    return (pair[0] + pair[1]).real, (pair[0] * pair[1]).real


# --------------------------------------------------------------------------
# Widths
# --------------------------------------------------------------------------

def with_widths(filt, code, damping, coupling):
    damping_table = list(filt.damping or [2 * n if n >= 2 else 4 for n in range(ENTRIES)])
    coupling_table = list(filt.coupling)
    damping_table[code] = damping
    coupling_table[code] = coupling
    return replace(filt, damping=tuple(damping_table), coupling=tuple(coupling_table))


def miss(filt, code, damping, coupling, scale, use_damping, fit_ratio=(1.0, 1.0)):
    """Distance of the dominant poles from the target, in log fc and, with damping, log Q.

    fit_ratio is the step fit's fc and Q over the poles' at this code, so
    that the target is met as the step fits read it. Without a damping table
    only w0 is met. Meeting the pole product instead would hold w0/Q, and the
    lag lowers Q, so fc would land well below target.
    """
    _, fc, q = poles(with_widths(filt, code, damping, coupling), code)
    if not (fc > 0 and q > 0):
        return math.inf
    error = math.log(fit_ratio[0] * fc / (scale * code * 100e3))
    if use_damping:
        return math.hypot(error, Q_WEIGHT * math.log(fit_ratio[1] * q / TARGET_Q))
    return abs(error)


def choose(filt, code, scale=1.0, use_damping=False, fit_ratio=(1.0, 1.0)):
    """Damping and coupling widths in half cycles that best meet the target at one code."""
    dampings = range(HALF_MIN, HALF_MAX + 1) if use_damping else (2 * code,)
    best = None
    for damping in dampings:
        for coupling in range(HALF_MIN, HALF_MAX + 1):
            error = miss(filt, code, damping, coupling, scale, use_damping, fit_ratio)
            if best is None or error < best[0]:
                best = (error, damping, coupling)
    return best[1], best[2]


def fit_ratios(filt, damping, coupling):
    """Step fit's fc and Q over the poles' at every code of the high range."""
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))
    ratios = {}
    for code in CODES:
        _, fc, q = poles(tabled, code)
        fit = step_fit(tabled, code, HIGH_CYCLES)
        ratios[code] = (fit.fc / fc, fit.q / q)
    return ratios


def build(filt, scale=1.0, use_damping=False, fit_passes=0):
    """Damping and coupling tables of 16 entries, entries 0 and 1 repeating entry 2.

    Each fit pass reads the step fits of the last table and aims the poles
    where those fits meet the target, because the rows judge step fits and a
    staircase fit reads fc and Q a few percent off its poles at some codes.
    """
    damping, coupling = [0] * ENTRIES, [0] * ENTRIES
    ratios = {code: (1.0, 1.0) for code in CODES}
    for _ in range(fit_passes + 1):
        for code in CODES:
            damping[code], coupling[code] = choose(filt, code, scale, use_damping, ratios[code])
        for code in (0, 1):
            damping[code], coupling[code] = damping[2], coupling[2]
        ratios = fit_ratios(filt, damping, coupling)
    return damping, coupling


def suggest_c1(filt, coupling, scale=1.0):
    """C1 that best meets the target pole sum over the codes, damping width n."""
    targets = {code: pole_sum_product(target_poles(code, scale))[0] for code in CODES}

    def cost(log_c1):
        trial = replace(filt, c1=math.exp(log_c1), coupling=tuple(coupling), damping=None)
        return sum((pole_sum_product(poles(trial, code)[0])[0] - targets[code]) ** 2 for code in CODES)

    middle = math.log(filt.c1)
    result = minimize_scalar(cost, bounds=(middle - 1.0, middle + 1.0), method="bounded",
                             options={"xatol": 1e-5})
    return math.exp(result.x)


# --------------------------------------------------------------------------
# Centring over measured corners
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    filt:     Filter    # block figures of the corner
    offsets:  dict      # code: measured tracking less the calculation's, with the run's table
    q_scales: dict      # code: measured Q over the calculation's
    name:     str


def corner_of(figures, tracking, name):
    """A corner from its block figures and the transistors' tracking measured there.

    The calculation runs with the table of the measured run, so each offset
    is what the calculation misses at that code and corner.
    """
    filt = Filter(**figures.filter_fields(), damping=tracking.damping, coupling=tracking.coupling)
    fits = {code: step_fit(filt, code, HIGH_CYCLES) for code in TRACKED}
    calculated = tuning_error({code: fit.fc for code, fit in fits.items()})
    offsets = {code: tracking.errors[code] - calculated[code] for code in TRACKED[:-1]}
    q_scales = {code: tracking.q[code] / fits[code].q for code in TRACKED}
    return Corner(filt, offsets, q_scales, name)


def predicted(corner, damping, coupling):
    """Tracking and Q that the transistors would read at a corner with this table."""
    filt = replace(corner.filt, damping=tuple(damping), coupling=tuple(coupling))
    fits = {code: step_fit(filt, code, HIGH_CYCLES) for code in TRACKED}
    errors = tuning_error({code: fit.fc for code, fit in fits.items()})
    tracking = {code: errors[code] + corner.offsets[code] for code in TRACKED[:-1]}
    q = {code: fits[code].q * corner.q_scales[code] for code in TRACKED}
    return tracking, q, fits


def centre(corners, damping, coupling, use_damping=False, passes=2, reach=REACH, keep=REFINED):
    """Widths of codes 4 to 15 that hold the worst corner's tracking nearest n/15.

    Every Q that the corners would read stays within Q_BAND. Code 15 sets
    each corner's reference, so each entry of code 15 within reach of the
    built one is tried with codes 4 to 14 placed for it, and the entry whose
    worst code stands nearest n/15 is kept. Each pass aims the poles where
    the last table's step fits land, as build() does.
    """
    damping, coupling = list(damping), list(coupling)
    for _ in range(passes):
        states = []
        for corner in corners:
            _, _, fits = predicted(corner, damping, coupling)
            tabled = replace(corner.filt, damping=tuple(damping), coupling=tuple(coupling))
            ratios = {}
            for code in TRACKED:
                _, fc, q = poles(tabled, code)
                ratios[code] = (fits[code].fc / fc, fits[code].q / q)
            states.append((corner, ratios))

        def reading(code, trial_damping, trial_coupling):
            """(fc, Q) that each corner would read for one entry."""
            readings = []
            for corner, ratios in states:
                _, fc, q = poles(with_widths(corner.filt, code, trial_damping, trial_coupling), code)
                if not (fc > 0 and q > 0):
                    return None
                readings.append((ratios[code][0] * fc, ratios[code][1] * q * corner.q_scales[code]))
            return readings

        def entries(code):
            base_damping = damping[code] if use_damping else 2 * code
            dampings = (range(max(HALF_MIN, base_damping - reach), min(HALF_MAX, base_damping + reach) + 1)
                        if use_damping else (base_damping,))
            for trial_damping in dampings:
                for trial_coupling in range(max(HALF_MIN, coupling[code] - reach),
                                            min(HALF_MAX, coupling[code] + reach) + 1):
                    found = reading(code, trial_damping, trial_coupling)
                    if found and all(Q_BAND[0] <= q <= Q_BAND[1] for _, q in found):
                        yield trial_damping, trial_coupling, found

        lower = {code: list(entries(code)) for code in TRACKED[:-1]}
        best = None
        for top_damping, top_coupling, top in entries(15):
            worst, chosen = 0.0, {15: (top_damping, top_coupling)}
            for code in TRACKED[:-1]:
                options = []
                for trial_damping, trial_coupling, found in lower[code]:
                    error = max(abs((fc / fc15) * 15 / code - 1 + corner.offsets[code])
                                for (fc, _), (fc15, _), (corner, _) in zip(found, top, states))
                    options.append((error, trial_damping, trial_coupling))
                if not options:
                    worst = math.inf
                    break
                error, trial_damping, trial_coupling = min(options)
                worst = max(worst, error)
                chosen[code] = (trial_damping, trial_coupling)
            if best is None or worst < best[0]:
                best = (worst, chosen)
        if best is None or not math.isfinite(best[0]):
            raise ValueError(f"no entry within reach keeps every Q within {Q_BAND[0]} to {Q_BAND[1]}")
        for code, (trial_damping, trial_coupling) in best[1].items():
            damping[code], coupling[code] = trial_damping, trial_coupling
    return refine(corners, damping, coupling, lower, keep)


def refine(corners, damping, coupling, lower, keep=REFINED):
    """The best few entries of each code 4 to 14 by the poles, chosen again by the step fits."""
    damping, coupling = list(damping), list(coupling)
    references = [predicted(corner, damping, coupling)[2][15].fc for corner in corners]
    for code in TRACKED[:-1]:
        ranked = []
        for trial_damping, trial_coupling, found in lower[code]:
            error = max(abs(fc / reference * 15 / code - 1 + corner.offsets[code])
                        for (fc, _), reference, corner in zip(found, references, corners))
            ranked.append((error, trial_damping, trial_coupling))
        options = []
        for _, trial_damping, trial_coupling in sorted(ranked)[:keep]:
            worst = 0.0
            for corner, reference in zip(corners, references):
                trial = with_widths(replace(corner.filt, damping=tuple(damping), coupling=tuple(coupling)),
                                    code, trial_damping, trial_coupling)
                fit = step_fit(trial, code, HIGH_CYCLES)
                q = fit.q * corner.q_scales[code]
                if not Q_BAND[0] <= q <= Q_BAND[1]:
                    worst = math.inf
                    break
                worst = max(worst, abs(fit.fc / reference * 15 / code - 1 + corner.offsets[code]))
            options.append((worst, trial_damping, trial_coupling))
        worst, trial_damping, trial_coupling = min(options)
        if math.isfinite(worst):
            damping[code], coupling[code] = trial_damping, trial_coupling
    return damping, coupling


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m clatune_meas.table",
                                     description="Steering window table from the block figures")
    parser.add_argument("--figures", required=True, metavar="RECORD",
                        help="block figures at the typical corner, as the model bench writes them")
    parser.add_argument("--damping", action="store_true", help="also choose a damping table")
    parser.add_argument("--fit-passes", type=int, default=0, choices=range(0, 4),
                        help="passes that aim the poles where the step fits meet the target")
    parser.add_argument("--corner", nargs=2, action="append", default=[], metavar=("FIGURES", "TRACKING"),
                        help="a corner's block figures and the tracking of every code measured there; "
                             "codes 4 to 15 are then centred over the corners given")
    parser.add_argument("--write", metavar="PATH", help="write the SystemVerilog table")
    arguments = parser.parse_args(argv)

    try:
        figures, run = read_record(arguments.figures)
        measured = [(read_record(figures_path), read_tracking(tracking_path))
                    for figures_path, tracking_path in arguments.corner]
    except (FiguresError, TrackingError) as error:
        parser.exit(1, f"table: error: {error}\n")
    filt = Filter(**figures.filter_fields())
    damping, coupling = build(filt, use_damping=arguments.damping, fit_passes=arguments.fit_passes)
    corners = [corner_of(corner_figures, tracking, tracking.run)
               for (corner_figures, _), tracking in measured]
    if corners:
        try:
            damping, coupling = centre(corners, damping, coupling, arguments.damping, arguments.fit_passes)
        except ValueError as error:
            parser.exit(1, f"table: error: {error}\n")
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))

    print(f"{run}: {figures.summary()}")
    print(f"{'n':>3} {'D':>3} {'C':>3} {'fc kHz':>8} {'target':>8} {'error %':>8} {'Q':>6}"
          f" {'fit fc':>8} {'error %':>8} {'fit Q':>6}")
    for code in CODES:
        _, fc, q = poles(tabled, code)
        fit = step_fit(tabled, code, HIGH_CYCLES)
        target = code * 100e3
        print(f"{code:3d} {damping[code]:3d} {coupling[code]:3d} {fc / 1e3:8.1f} {target / 1e3:8.1f} "
              f"{100 * (fc / target - 1):+8.2f} {q:6.3f} {fit.fc / 1e3:8.1f} {100 * (fit.fc / target - 1):+8.2f}"
              f" {fit.q:6.3f}")
    print(f"suggested C1 {suggest_c1(filt, coupling) * 1e12:.1f} pF "
          f"(pole sum over codes 2 to 15, damping width n)")
    for corner, ((_, figures_run), _) in zip(corners, measured):
        tracking, q, _ = predicted(corner, damping, coupling)
        print(f"{corner.name} (block figures of {figures_run}), expected tracking %, then Q:")
        print("  " + " ".join(f"{100 * tracking[code]:+5.1f}" for code in TRACKED[:-1]))
        print("  " + " ".join(f"{q[code]:5.3f}" for code in TRACKED))

    if arguments.write:
        command = "python3 -m clatune_meas.table " + " ".join(shlex.quote(item) for item in argv)
        notes = ["Block figures of " + run + ":"] + wrap(figures.summary())
        for (_, figures_run), tracking in measured:
            notes += ["Centred over the tracking of:"] + wrap(tracking.run)
            notes += ["with the block figures of:"] + wrap(figures_run)
        Path(arguments.write).write_text(render(damping, coupling, command, notes))
        print(f"wrote {arguments.write}")


def wrap(text, width=74):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append("  " + line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + (["  " + line] if line else [])


if __name__ == "__main__":
    main()
