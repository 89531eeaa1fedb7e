# ==========================================================================
# percycle.py  Per-cycle calculation of the ideal sampled filter
# ==========================================================================

import argparse
import math
from dataclasses import dataclass, replace

import numpy as np

from .figures import range_error, tuning_error, worst_abs
from .fit import FitError, fit_step

CYCLE       = 3.125e-9
HIGH_CYCLES = 16
LOW_CYCLES  = 128
CODES       = tuple(range(2, 16))
RANGES      = {"high": HIGH_CYCLES, "low": LOW_CYCLES}
BANK_CODES  = tuple(range(10, 16))
BANK_Q      = 0.70


@dataclass(frozen=True)
class Group:
    track: int
    start: int


@dataclass(frozen=True)
class Schedule:
    damping:  Group = Group(-1, 0)
    feed:     Group = Group(4, 5)
    coupling: Group = Group(11, 12)


@dataclass(frozen=True)
class Filter:
    gm0:      float    = 1e-3
    c1:       float    = 82e-12
    c2:       float    = 137e-12
    lag:      float    = 3.5e-9
    residual: float    = 0.03
    high:     Schedule = Schedule()
    low:      Schedule = Schedule()
    bank:     tuple    = ()

    def schedule(self, cycles):
        return self.high if cycles == HIGH_CYCLES else self.low

    def capacitors(self, code, cycles):
        """C1 and C2 at a code. Bank entries are (range, code, C1, C2)."""
        name = "high" if cycles == HIGH_CYCLES else "low"
        for entry_range, entry_code, c1, c2 in self.bank:
            if entry_range == name and entry_code == code:
                return c1, c2
        return self.c1, self.c2


# --------------------------------------------------------------------------
# Fit windows
# --------------------------------------------------------------------------

def window(code, cycles):
    """The specification's window where it names one, else 1.2 periods of the nominal fc."""
    if cycles == HIGH_CYCLES:
        named = {4: 3e-6, 8: 2e-6, 15: 2e-6}
        if code in named:
            return named[code]
        return max(2e-6, 1.2 / (code * 100e3))
    if code == 15:
        return 6e-6
    return max(6e-6, 1.2 / (code * 12.5e3))


# --------------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------------

def on_cycles(group, code, cycles):
    """ON flag of every cycle of the frame for one group."""
    return [(position - group.start) % cycles < code for position in range(cycles)]


def simulate_step(filt, code, cycles, duration, pre_frames=2, points=4, amplitude=1.0):
    """Step launched at a frame start. Returns time, vout, vin and the step time."""
    c1, c2 = filt.capacitors(code, cycles)
    schedule = filt.schedule(cycles)

    on_damping, on_feed, on_coupling = (on_cycles(group, code, cycles)
                                        for group in (schedule.damping, schedule.feed, schedule.coupling))
    track_damping, track_feed, track_coupling = (group.track % cycles
                                                 for group in (schedule.damping, schedule.feed, schedule.coupling))
    for on, track in ((on_damping, track_damping), (on_feed, track_feed), (on_coupling, track_coupling)):
        if on[track]:
            raise ValueError(f"a group is ON in its own track cycle {track} at n = {code}")

    t_step = pre_frames * cycles * CYCLE
    total = pre_frames * cycles + int(math.ceil(duration / CYCLE)) + 1
    eps = filt.residual
    tau = filt.lag
    offsets = CYCLE * np.arange(1, points + 1) / points
    if tau > 0:
        decay = np.exp(-offsets / tau)
    else:
        decay = np.zeros(points)

    time = np.empty(total * points + 1)
    vout = np.empty(total * points + 1)
    time[0] = vout[0] = 0.0
    v1 = v2 = out1 = out2 = 0.0
    held_input = held_feedback = held_damping = held_coupling = 0.0

    for index in range(total):
        position = index % cycles
        start = index * CYCLE
        vin = amplitude if start >= t_step - 1e-3 * CYCLE else 0.0

        # currents of this cycle
        current1 = 0.0
        if on_feed[position]:
            current1 += filt.gm0 * (held_input - held_feedback)
        if on_damping[position]:
            current1 -= filt.gm0 * held_damping
        current2 = filt.gm0 * held_coupling if on_coupling[position] else 0.0
        slope1, slope2 = current1 / c1, current2 / c2

        # ideal ramps and lagged outputs
        # A first-order lag follows a ramp exactly as ramp - slope tau plus a decaying start error.
        ideal2 = v2 + slope2 * offsets
        lagged2 = ideal2 - slope2 * tau + (out2 - v2 + slope2 * tau) * decay
        rows = slice(index * points + 1, (index + 1) * points + 1)
        time[rows] = start + offsets
        vout[rows] = lagged2

        end1 = v1 + slope1 * CYCLE
        out1 = end1 - slope1 * tau + (out1 - v1 + slope1 * tau) * decay[-1]
        out2 = lagged2[-1]
        v1, v2 = end1, ideal2[-1]

        # samples at the end of each track cycle
        if position == track_damping:
            held_damping = (1 - eps) * out1 + eps * held_damping
        if position == track_feed:
            held_input = (1 - eps) * vin + eps * held_input
            held_feedback = (1 - eps) * out2 + eps * held_feedback
        if position == track_coupling:
            held_coupling = (1 - eps) * out1 + eps * held_coupling

    vin_record = np.where(time >= t_step, amplitude, 0.0)
    return time, vout, vin_record, t_step


def step_fit(filt, code, cycles, span=None, free_dead_time=True):
    span = span or window(code, cycles)
    time, vout, _, t_step = simulate_step(filt, code, cycles, span)
    return fit_step(time, vout, t_step, 1.0, span, cycles * CYCLE, free_dead_time=free_dead_time)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(filt, free_dead_time=True):
    """Tuning (n = 4 and 8 against 15, high range), range and Q figures."""
    fits = {code: step_fit(filt, code, HIGH_CYCLES, free_dead_time=free_dead_time) for code in (4, 8, 15)}
    low = step_fit(filt, 15, LOW_CYCLES, free_dead_time=free_dead_time)
    errors = tuning_error({code: fit.fc for code, fit in fits.items()})
    _, worst = worst_abs(errors)
    return {
        "err4":   errors[4],
        "err8":   errors[8],
        "tuning": worst,
        "range":  range_error(low.fc, fits[15].fc),
        "q8":     fits[8].q,
        "fits":   fits,
        "low15":  low,
    }


def nominal_ratio(fit, code, cycles):
    """Fitted fc over n x 100 kHz (high range) or n x 12.5 kHz (low range)."""
    return fit.fc / (code * 100e3 * HIGH_CYCLES / cycles)


def sweep(filt, cycles, codes=CODES):
    """Fit of every code, or the reason it could not be fitted."""
    fits = {}
    for code in codes:
        try:
            fits[code] = step_fit(filt, code, cycles)
        except FitError as error:
            fits[code] = error
    return fits


# --------------------------------------------------------------------------
# Capacitor bank
# --------------------------------------------------------------------------

def solve_bank(filt, codes, q_target, ratio_target, iterations=8, tolerance=2e-4):
    """C1 and C2 per high-range code for a target Q and fc/(n x 100 kHz).

    Newton steps on log(C1/C2) and log(C1 C2), with a finite-difference
    Jacobian, from the unbanked values. Codes are solved in turn.
    """
    bank = list(filt.bank)
    for code in codes:
        guess = np.array([math.log(filt.c1 / filt.c2), math.log(filt.c1 * filt.c2)])

        def miss(point):
            c1 = math.exp((point[1] + point[0]) / 2)
            c2 = math.exp((point[1] - point[0]) / 2)
            trial = replace(filt, bank=tuple(bank) + (("high", code, c1, c2),))
            fit = step_fit(trial, code, HIGH_CYCLES)
            error = np.array([math.log(fit.q / q_target),
                              math.log(nominal_ratio(fit, code, HIGH_CYCLES) / ratio_target)])
            return error, (c1, c2)

        for _ in range(iterations):
            error, capacitors = miss(guess)
            if np.max(np.abs(error)) < tolerance:
                break
            jacobian = np.empty((2, 2))
            for axis in range(2):
                step = np.zeros(2)
                step[axis] = 0.02
                jacobian[:, axis] = (miss(guess + step)[0] - error) / 0.02
            guess = guess - np.linalg.solve(jacobian, error)
        bank.append(("high", code) + capacitors)
    return tuple(bank)


def scan(filt, count=10):
    """Spread of fc ratios at n = 4, 8 and low-range 15 for every F and C track.

    The damping group keeps track N - 1, and every window starts right
    after its own track cycle. Returns the `count` smallest spreads.
    """
    rows = []
    for feed in range(HIGH_CYCLES):
        for coupling in range(HIGH_CYCLES):
            schedule = Schedule(Group(-1, 0), Group(feed, feed + 1), Group(coupling, coupling + 1))
            trial = replace(filt, high=schedule, low=schedule, bank=())
            try:
                ratios = [nominal_ratio(step_fit(trial, code, cycles), code, cycles)
                          for code, cycles in ((4, HIGH_CYCLES), (8, HIGH_CYCLES), (15, LOW_CYCLES))]
            except (FitError, ValueError):
                continue
            rows.append((max(ratios) / min(ratios), feed, coupling, ratios))
    return sorted(rows)[:count]


# --------------------------------------------------------------------------
# Configurations
# --------------------------------------------------------------------------

DESIGN = Filter()

# Revised schedule: F and C sit 7 and 13 cycles after the damping track.
# Of all 256 track pairs (the scan command) this gives the smallest spread of
# fc ratios at n = 4, 8 and low-range 15 with fc within 3 % of n x 100 kHz.
# The input is sampled in cycle 0 so that the n = 15 dead time stays inside
# one frame at 5 ns of lag. The bank lowers C1/C2 at high codes to hold Q
# near 0.70, and raises C1 C2 to hold fc.
REVISED_SCHEDULE = Schedule(damping=Group(-7, -6), feed=Group(0, 1), coupling=Group(6, 7))
REVISED_BANK = (
    # range   n   C1        C2
    ("high", 10, 78.0e-12, 146.5e-12),
    ("high", 11, 76.0e-12, 152.0e-12),
    ("high", 12, 74.0e-12, 159.0e-12),
    ("high", 13, 71.5e-12, 169.5e-12),
    ("high", 14, 69.0e-12, 183.0e-12),
    ("high", 15, 67.0e-12, 196.0e-12),
)
REVISED = Filter(high=REVISED_SCHEDULE, low=REVISED_SCHEDULE, bank=REVISED_BANK)

CONFIGURATIONS = {"design": DESIGN, "revised": REVISED}
CORNERS = [(lag, residual) for lag in (2e-9, 3.5e-9, 5e-9) for residual in (0.0, 0.03, 0.05)]


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def describe(filt):
    lines = []
    for name in ("high", "low"):
        cycles = RANGES[name]
        schedule = filt.schedule(cycles)
        groups = ", ".join(f"{label} track {group.track % cycles} on from {group.start % cycles}"
                           for label, group in (("D", schedule.damping), ("F", schedule.feed),
                                                ("C", schedule.coupling)))
        lines.append(f"{name} range: {groups}")
    for entry_range, code, c1, c2 in filt.bank:
        lines.append(f"bank {entry_range} n = {code:2d}: C1 {c1 * 1e12:6.2f} pF  C2 {c2 * 1e12:6.2f} pF")
    return lines


def format_fit(fit, code, cycles):
    if isinstance(fit, Exception):
        return f"{'no fit':>33}"
    return (f"{fit.fc / 1e3:9.1f} {nominal_ratio(fit, code, cycles):7.4f} "
            f"{fit.q:6.3f} {fit.dead_time * 1e9:7.1f}")


def print_table(filt):
    print(f"Gm0 {filt.gm0 * 1e3:.3f} mS, C1 {filt.c1 * 1e12:.1f} pF, C2 {filt.c2 * 1e12:.1f} pF, "
          f"lag {filt.lag * 1e9:.1f} ns, track residual {100 * filt.residual:.0f} %")
    print(f"{'n':>3} | {'high fc kHz':>11} {'ratio':>5} {'Q':>6} {'td ns':>7}"
          f" | {'low fc kHz':>11} {'ratio':>5} {'Q':>6} {'td ns':>7}")
    high, low = sweep(filt, HIGH_CYCLES), sweep(filt, LOW_CYCLES)
    for code in CODES:
        print(f"{code:3d} | {format_fit(high[code], code, HIGH_CYCLES)}"
              f" | {format_fit(low[code], code, LOW_CYCLES)}")


def print_figures(filt, free_dead_time=True):
    result = figures(filt, free_dead_time=free_dead_time)
    td = {code: fit.dead_time * 1e9 for code, fit in result["fits"].items()}
    print(f"lag {filt.lag * 1e9:.1f} ns, residual {100 * filt.residual:.0f} %: "
          f"err4 {100 * result['err4']:+.2f} %  err8 {100 * result['err8']:+.2f} %  "
          f"range {100 * result['range']:+.2f} %  q8 {result['q8']:.3f}  "
          f"q15 {result['fits'][15].q:.3f}  q15 low {result['low15'].q:.3f}  "
          f"td {td[4]:.1f} / {td[8]:.1f} / {td[15]:.1f} / {result['low15'].dead_time * 1e9:.1f} ns")


def print_corners(filt):
    for lag, residual in CORNERS:
        trial = replace(filt, lag=lag, residual=residual)
        try:
            print_figures(trial)
        except FitError as error:
            print(f"lag {lag * 1e9:.1f} ns, residual {100 * residual:.0f} %: no fit ({error})")
        qs = [fit.q for cycles in (HIGH_CYCLES, LOW_CYCLES)
              for fit in sweep(trial, cycles).values() if not isinstance(fit, Exception)]
        print(f"    Q over codes 2 to 15, both ranges: {min(qs):.3f} to {max(qs):.3f} ({len(qs)} of 28 fitted)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clatune_meas.percycle",
                                     description="Per-cycle calculation of the ideal sampled filter")
    parser.add_argument("command", choices=("figures", "table", "corners", "bank", "scan"))
    parser.add_argument("--config", choices=sorted(CONFIGURATIONS), default="design")
    parser.add_argument("--lag", type=float, help="op-amp lag in ns")
    parser.add_argument("--residual", type=float, help="track residual as a fraction")
    parser.add_argument("--fixed-dead-time", action="store_true", help="fit with td = 0")
    parser.add_argument("--c1", type=float, help="C1 in pF")
    parser.add_argument("--c2", type=float, help="C2 in pF")
    parser.add_argument("--gm0", type=float, help="Gm0 in mS")
    arguments = parser.parse_args(argv)

    filt = CONFIGURATIONS[arguments.config]
    if arguments.lag is not None:
        filt = replace(filt, lag=arguments.lag * 1e-9)
    if arguments.residual is not None:
        filt = replace(filt, residual=arguments.residual)
    if arguments.c1 is not None:
        filt = replace(filt, c1=arguments.c1 * 1e-12)
    if arguments.c2 is not None:
        filt = replace(filt, c2=arguments.c2 * 1e-12)
    if arguments.gm0 is not None:
        filt = replace(filt, gm0=arguments.gm0 * 1e-3)
    for line in describe(filt):
        print(line)

    if arguments.command == "figures":
        print_figures(filt, free_dead_time=not arguments.fixed_dead_time)
    elif arguments.command == "table":
        print_table(filt)
    elif arguments.command == "corners":
        print_corners(filt)
    elif arguments.command == "scan":
        print(f"{'spread':>7} {'F track':>7} {'C track':>7}   ratios at n = 4, 8, low 15")
        for spread, feed, coupling, ratios in scan(filt):
            print(f"{spread:7.4f} {feed:7d} {coupling:7d}   " + "  ".join(f"{ratio:.4f}" for ratio in ratios))
    else:
        unbanked = replace(filt, bank=())
        result = figures(unbanked)
        ratios = [nominal_ratio(result["fits"][4], 4, HIGH_CYCLES),
                  nominal_ratio(result["fits"][8], 8, HIGH_CYCLES),
                  nominal_ratio(result["low15"], 15, LOW_CYCLES)]
        target = math.sqrt(max(ratios) * min(ratios))
        print(f"fc/(n x 100 kHz) target {target:.4f}")
        for line in describe(replace(unbanked, bank=solve_bank(unbanked, BANK_CODES, BANK_Q, target))):
            print(line)


if __name__ == "__main__":
    main()
