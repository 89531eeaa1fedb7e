# ==========================================================================
# table.py  Steering window table of the pulse generator
# ==========================================================================

import argparse
import math
import re
import shlex
import sys
from dataclasses import replace
from pathlib import Path

from scipy.optimize import least_squares, minimize_scalar

from .percycle import CODES, CYCLE, HIGH_CYCLES, Filter, poles, step_fit

HALF_MIN   = 2
HALF_MAX   = 30
ENTRIES    = 16
TARGET_Q   = 1 / math.sqrt(2)
Q_WEIGHT   = 0.25
NAMES      = ("DAMPING_HALF", "COUPLING_HALF")

BANNER = """\
// ============================================================================
// pulsegen_table.sv  Steering window widths in half cycles
// ============================================================================
"""


class TableError(ValueError):
    pass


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


def miss(filt, code, damping, coupling, scale, use_damping):
    """Distance of the dominant poles from the target, in log fc and, with damping, log Q.

    Without a damping table only w0 is met. Meeting the pole product instead
    would hold w0/Q, and the lag lowers Q, so fc would land well below target.
    """
    _, fc, q = poles(with_widths(filt, code, damping, coupling), code)
    if not (fc > 0 and q > 0):
        return math.inf
    error = math.log(fc / (scale * code * 100e3))
    if use_damping:
        return math.hypot(error, Q_WEIGHT * math.log(q / TARGET_Q))
    return abs(error)


def choose(filt, code, scale=1.0, use_damping=False):
    """Damping and coupling widths in half cycles that best meet the target at one code."""
    dampings = range(HALF_MIN, HALF_MAX + 1) if use_damping else (2 * code,)
    best = None
    for damping in dampings:
        for coupling in range(HALF_MIN, HALF_MAX + 1):
            error = miss(filt, code, damping, coupling, scale, use_damping)
            if best is None or error < best[0]:
                best = (error, damping, coupling)
    return best[1], best[2]


def parse_trims(text):
    """{code: fraction} from 'CODE:PCT,...'."""
    trims = {}
    for item in text.split(","):
        parts = item.split(":")
        try:
            code, percent = int(parts[0]), float(parts[1])
        except (ValueError, IndexError):
            raise TableError(f"trim {item!r} is not CODE:PCT") from None
        if len(parts) != 2 or code not in CODES:
            raise TableError(f"trim {item!r} is not CODE:PCT with a code of 2 to 15")
        trims[code] = percent / 100
    return trims


def trim_at(trims, code):
    """Trim at a code, linear between the given codes and held beyond them."""
    if not trims:
        return 0.0
    codes = sorted(trims)
    if code <= codes[0]:
        return trims[codes[0]]
    if code >= codes[-1]:
        return trims[codes[-1]]
    for low, high in zip(codes, codes[1:]):
        if low <= code <= high:
            return trims[low] + (trims[high] - trims[low]) * (code - low) / (high - low)


def build(filt, scale=1.0, use_damping=False, trims=None):
    """Damping and coupling tables of 16 entries, entries 0 and 1 repeating entry 2.

    trims moves the calculation's fc target per code, so that the transistor
    steps land on k n 100 kHz where the calculation is known to miss them.
    """
    damping, coupling = [0] * ENTRIES, [0] * ENTRIES
    for code in CODES:
        target = scale * (1 + trim_at(trims or {}, code))
        damping[code], coupling[code] = choose(filt, code, target, use_damping)
    for code in (0, 1):
        damping[code], coupling[code] = damping[2], coupling[2]
    return damping, coupling


def suggest_c1(filt, coupling, scale=1.0):
    """C1 that best meets the target pole sum over the codes, damping width n."""
    targets = {code: pole_sum_product(target_poles(code, scale))[0] for code in CODES}

    def cost(log_c1):
        trial = replace(filt, c1=math.exp(log_c1), coupling=tuple(coupling), damping=None)
        return sum((pole_sum_product(poles(trial, code)[0])[0] - targets[code]) ** 2 for code in CODES)

    centre = math.log(filt.c1)
    result = minimize_scalar(cost, bounds=(centre - 1.0, centre + 1.0), method="bounded",
                             options={"xatol": 1e-5})
    return math.exp(result.x)


# --------------------------------------------------------------------------
# Centring on transistor steps
# --------------------------------------------------------------------------

def parse_steps(text):
    """{code: (fc in Hz, Q)} from 'CODE:FC_KHZ:Q,...'."""
    steps = {}
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 3:
            raise TableError(f"step {item!r} is not CODE:FC_KHZ:Q")
        try:
            code, fc, q = int(parts[0]), float(parts[1]) * 1e3, float(parts[2])
        except ValueError:
            raise TableError(f"step {item!r} is not CODE:FC_KHZ:Q") from None
        if code not in CODES or not (fc > 0 and q > 0):
            raise TableError(f"step {item!r} lies outside codes 2 to 15 or is not positive")
        steps[code] = (fc, q)
    if len(steps) < 2:
        raise TableError("centring needs the steps of at least two codes")
    return steps


def centre(filt, steps):
    """Window loss and damping gain that make the calculation's step fits meet
    the transistor steps taken with the same table. Returns the fitted filter
    and the remaining misses in fc and Q, as fractions."""

    def trial(point):
        return replace(filt, loss=point[0] * 1e-9, damping_gain=point[1])

    def misses(point):
        result = []
        for code, (fc, q) in sorted(steps.items()):
            fit = step_fit(trial(point), code, HIGH_CYCLES)
            result += [math.log(fit.fc / fc), math.log(fit.q / q)]
        return result

    solution = least_squares(misses, [0.2, 1.0], bounds=([0.0, 0.7], [3.0, 1.5]), xtol=1e-6)
    return trial(solution.x), solution.fun


# --------------------------------------------------------------------------
# SystemVerilog file
# --------------------------------------------------------------------------

def render(damping, coupling, command):
    def function(name, values):
        lines = [f"  function automatic logic [4:0] {name}(input logic [3:0] width);",
                 "    case (width)"]
        for index, value in enumerate(values):
            label = f"4'd{index}:"
            lines.append(f"      {label:<6} {name} = 5'd{value};")
        lines += ["    endcase", "  endfunction", ""]
        return "\n".join(lines) + "\n"

    return (BANNER
            + f"// Generated by `{command}` from python/. Do not edit.\n"
            + "\n"
            + "package pulsegen_table;\n"
            + "\n"
            + "  // Widths by effective code w = 2 .. 15, entries 0 and 1 repeating entry 2.\n"
            + "  // Case functions stand in for array parameters, which Icarus cannot read.\n"
            + "\n"
            + function("DAMPING_HALF", damping)
            + function("COUPLING_HALF", coupling)
            + "endpackage\n")


def parse_table(text, source="table"):
    tables = {}
    for name in NAMES:
        found = re.findall(rf"function\s+automatic\s+logic\s*\[4:0\]\s*{name}\s*"
                           rf"\(\s*input\s+logic\s*\[3:0\]\s*(\w+)\s*\)\s*;"
                           rf"\s*case\s*\(\s*(\w+)\s*\)(.*?)endcase\s*endfunction", text, re.S)
        if len(found) != 1:
            raise TableError(f"{source}: expected one {name}() function, found {len(found)}")
        argument, selector, body = found[0]
        if selector != argument:
            raise TableError(f"{source}: {name} selects on {selector}, not on {argument}")
        *items, rest = body.split(";")
        if rest.strip():
            raise TableError(f"{source}: {name} ends in {rest.strip()!r}")
        values = []
        for index, item in enumerate(items):
            match = re.fullmatch(rf"\s*4'd(\d+)\s*:\s*{name}\s*=\s*(.*?)\s*", item, re.S)
            if not match or int(match.group(1)) != index:
                raise TableError(f"{source}: {name} item {item.strip()!r} is not entry 4'd{index}")
            value = re.fullmatch(r"5'd(\d+)", match.group(2))
            if not value:
                raise TableError(f"{source}: {name} entry {match.group(2)!r} is not 5'd<number>")
            values.append(int(value.group(1)))
        if len(values) != ENTRIES:
            raise TableError(f"{source}: {name} holds {len(values)} entries, {ENTRIES} expected")
        bad = [value for value in values if not HALF_MIN <= value <= HALF_MAX]
        if bad:
            raise TableError(f"{source}: {name} entries {bad} lie outside {HALF_MIN} to {HALF_MAX}")
        tables[name] = values
    return tables["DAMPING_HALF"], tables["COUPLING_HALF"]


def generator_line(path):
    """The one '// Generated by' line of a table file, which names the command that wrote it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    found = [line.strip() for line in lines if line.startswith("// Generated by")]
    if len(found) != 1:
        raise TableError(f"{path}: expected one '// Generated by' line, found {len(found)}")
    return found[0]


def read_table(path):
    """Damping and coupling widths in half cycles, indexed by code."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot be read ({error})") from None
    return parse_table(text, str(path))


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m clatune_meas.table",
                                     description="Steering window table from the per-frame poles")
    parser.add_argument("--gm0", type=float, required=True, help="Gm0 in mS")
    parser.add_argument("--c1", type=float, required=True, help="C1 in pF")
    parser.add_argument("--c2", type=float, required=True, help="C2 in pF")
    parser.add_argument("--lag", type=float, required=True, help="op-amp lag in ns")
    parser.add_argument("--residual", type=float, required=True, help="track residual as a fraction")
    parser.add_argument("--scale", type=float, default=1.0, help="fc target k n 100 kHz")
    parser.add_argument("--loss", type=float, default=0.0, help="charge lost per window, in ns of current")
    parser.add_argument("--damping-gain", type=float, default=1.0, help="damping cell strength over Gm0")
    parser.add_argument("--trim", metavar="TRIMS",
                        help="fc target offsets CODE:PCT,... for the calculation, linear between codes")
    parser.add_argument("--damping", action="store_true", help="also choose a damping table")
    parser.add_argument("--centre", metavar="STEPS",
                        help="fit --loss and --damping-gain to transistor steps CODE:FC_KHZ:Q,... "
                             "taken with the table in --table, and write nothing")
    parser.add_argument("--table", metavar="PATH", help="table of the transistor steps, with --centre")
    parser.add_argument("--write", metavar="PATH", help="write the SystemVerilog table")
    arguments = parser.parse_args(argv)

    filt = Filter(gm0=arguments.gm0 * 1e-3, c1=arguments.c1 * 1e-12, c2=arguments.c2 * 1e-12,
                  lag=arguments.lag * 1e-9, residual=arguments.residual,
                  loss=arguments.loss * 1e-9, damping_gain=arguments.damping_gain)

    if arguments.centre:
        if not arguments.table:
            parser.error("--centre needs --table")
        damping, coupling = read_table(arguments.table)
        fitted, misses = centre(replace(filt, damping=tuple(damping), coupling=tuple(coupling)),
                                parse_steps(arguments.centre))
        print(f"loss {fitted.loss * 1e9:.3f} ns, damping gain {fitted.damping_gain:.4f}")
        print("misses in fc and Q, %: " + " ".join(f"{100 * value:+.2f}" for value in misses))
        return
    trims = parse_trims(arguments.trim) if arguments.trim else {}
    damping, coupling = build(filt, arguments.scale, arguments.damping, trims)
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))

    print(f"Gm0 {arguments.gm0:.3f} mS, C1 {arguments.c1:.1f} pF, C2 {arguments.c2:.1f} pF, "
          f"lag {arguments.lag:.2f} ns, residual {100 * arguments.residual:.2f} %, k {arguments.scale:.3f}, "
          f"loss {arguments.loss:.3f} ns, damping gain {arguments.damping_gain:.4f}")
    print(f"{'n':>3} {'D':>3} {'C':>3} {'fc kHz':>8} {'target':>8} {'error %':>8} {'Q':>6}")
    for code in CODES:
        _, fc, q = poles(tabled, code)
        target = arguments.scale * (1 + trim_at(trims, code)) * code * 100e3
        print(f"{code:3d} {damping[code]:3d} {coupling[code]:3d} {fc / 1e3:8.1f} {target / 1e3:8.1f} "
              f"{100 * (fc / target - 1):+8.2f} {q:6.3f}")
    print(f"suggested C1 {suggest_c1(filt, coupling, arguments.scale) * 1e12:.1f} pF "
          f"(pole sum over codes 2 to 15, damping width n)")

    if arguments.write:
        command = "python3 -m clatune_meas.table " + " ".join(shlex.quote(item) for item in argv)
        Path(arguments.write).write_text(render(damping, coupling, command))
        print(f"wrote {arguments.write}")


if __name__ == "__main__":
    main()
