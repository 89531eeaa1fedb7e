# ==========================================================================
# percycle.py  Per-cycle calculation of the common-sample filter
# ==========================================================================

import argparse
import math
from dataclasses import dataclass, replace

import numpy as np

from .figures import range_error, tuning_error
from .fit import FitError, fit_step
from .blocks import FiguresError, read_record
from .timing import CODES, CYCLE, HALF, HIGH_CYCLES, LOW_CYCLES, RANGES
from .windows import TABLE_PATH, TableError, read_table

TRK_HIGH    = 1.2

# state vector
V1, V2, OUT1, OUT2, HELD_INPUT, HELD_FEEDBACK, HELD_DAMPING, HELD_COUPLING, INPUT = range(9)
STATES = 9
LOOP   = [V1, V2, OUT1, OUT2, HELD_FEEDBACK, HELD_DAMPING, HELD_COUPLING]

# Coupling widths in half cycles of the trial in the architecture, section 2
# (n up to 8, then 8, 9, 10, 10, 11, 12 and 12 cycles).
TRIAL_COUPLING = (4, 4) + tuple(2 * n for n in range(2, 9)) + (16, 18, 20, 20, 22, 24, 24)


@dataclass(frozen=True)
class Filter:
    gm0:      float = 1.14e-3
    c1:       float = 84e-12
    c2:       float = 192e-12
    lag:      float = 3.5e-9
    residual: float = 0.002
    coupling: tuple = TRIAL_COUPLING
    damping:  tuple = None
    loss:     float = 0.0
    sample_gain: float = 1.0
    lag2:     float = None
    lead1:    float = 0.0
    lead2:    float = 0.0
    start_loss: float = 0.0
    residual_input:    float = None
    residual_feedback: float = None
    gain_input:        float = 1.0
    gain_feedback:     float = 1.0

    def widths(self, code):
        """Feed, damping and coupling windows in half cycles."""
        damping = 2 * code if self.damping is None else self.damping[code]
        return 2 * code, damping, self.coupling[code]

    def lags(self):
        """Lag of A1 and of A2."""
        return self.lag, self.lag if self.lag2 is None else self.lag2

    def gains(self, code, cycles=HIGH_CYCLES):
        """Feed, damping and coupling current scales at a code.

        Each window loses the charge of `loss` seconds, and a window that
        opens as the track ends loses start_loss more.
        """
        scales = []
        for width in self.widths(code):
            lost = self.loss + (self.start_loss if width >= 2 * cycles - 2 else 0.0)
            scales.append(max(width * HALF - lost, 0.0) / (width * HALF))
        return tuple(scales)

    def positions(self):
        """(gain, residual) of the input, feedback and A1 positions."""
        def residual(value):
            return self.residual if value is None else value
        return {"input": (self.gain_input, residual(self.residual_input)),
                "feedback": (self.gain_feedback, residual(self.residual_feedback)),
                "a1": (self.sample_gain, self.residual)}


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
# Transition matrices
# --------------------------------------------------------------------------

def on_flags(filt, code, cycles):
    """(feed, damping, coupling) flags of every half cycle of the frame.

    Every window ends with cycle N - 2 and the track cycle N - 1 has none.
    """
    last = 2 * cycles - 2
    flags = []
    for width in filt.widths(code):
        if not 1 <= width <= last:
            raise ValueError(f"window of {width} half cycles does not fit a frame of {cycles} cycles")
        flags.append([last - width <= half < last for half in range(2 * cycles)])
    return list(zip(*flags))


def ramp(filt, flags, offsets, gains=(1.0, 1.0, 1.0)):
    """Matrices that carry the state over each offset into a half cycle."""
    slope1, slope2 = slopes_of(filt, flags, gains)

    matrices = []
    for offset in np.atleast_1d(offsets):
        matrix = np.eye(STATES)
        matrix[V1] += offset * slope1
        matrix[V2] += offset * slope2
        for out, node, slope, lag in ((OUT1, V1, slope1, filt.lags()[0]), (OUT2, V2, slope2, filt.lags()[1])):
            # A first-order lag follows a ramp as ramp - slope tau plus a decaying start error.
            decay = math.exp(-offset / lag) if lag > 0 else 0.0
            lag_term = offset - lag + decay * lag if lag > 0 else offset
            matrix[out] = slope * lag_term
            matrix[out, node] += 1 - decay
            matrix[out, out] += decay
        matrices.append(matrix)
    return matrices


def sample_matrix(filt, slopes):
    """Matrix of the common sample.

    The cells take each integrator's charge level plus its lead times the
    ramp rate of the frame's last windowed half cycle. The lagged outputs
    are what the step fits read, just before the track cycle.
    """
    level1 = np.eye(STATES)[V1] + filt.lead1 * slopes[0]
    level2 = np.eye(STATES)[V2] + filt.lead2 * slopes[1]
    positions = filt.positions()
    sources = {HELD_INPUT: (np.eye(STATES)[INPUT], positions["input"]),
               HELD_FEEDBACK: (level2, positions["feedback"]),
               HELD_DAMPING: (level1, positions["a1"]),
               HELD_COUPLING: (level1, positions["a1"])}
    matrix = np.eye(STATES)
    for held, (source, (gain, residual)) in sources.items():
        matrix[held] = (1 - residual) * gain * source
        matrix[held, held] += residual
    return matrix


def slopes_of(filt, flags, gains):
    """Ramp rates of V1 and V2 as rows over the held states."""
    feed, damping, coupling = (flag * gain for flag, gain in zip(flags, gains))
    slope1 = np.zeros(STATES)
    slope1[HELD_INPUT] += feed * filt.gm0 / filt.c1
    slope1[HELD_FEEDBACK] -= feed * filt.gm0 / filt.c1
    slope1[HELD_DAMPING] -= damping * filt.gm0 / filt.c1
    slope2 = np.zeros(STATES)
    slope2[HELD_COUPLING] = coupling * filt.gm0 / filt.c2
    return slope1, slope2


def frame_matrices(filt, code, cycles, points=1):
    """Frame matrix from one sample to the next, and the rows of vout within the frame.

    The frame starts right after the common sample. Row j of the second
    result gives vout at (j + 1) / points half cycles into the frame.
    """
    offsets = HALF * np.arange(1, points + 1) / points
    cache = {}
    frame = np.eye(STATES)
    rows = []
    gains = filt.gains(code, cycles)
    flags = on_flags(filt, code, cycles)
    for half_flags in flags:
        if half_flags not in cache:
            cache[half_flags] = ramp(filt, half_flags, offsets, gains)
        steps = cache[half_flags]
        rows.extend(step[OUT2] @ frame for step in steps)
        frame = steps[-1] @ frame
    # The held states do not move within the frame, so the ramp rates of the
    # last windowed half cycle can be read from the state at its end.
    slopes = slopes_of(filt, flags[2 * cycles - 3], gains)
    return sample_matrix(filt, slopes) @ frame, np.array(rows)


def poles(filt, code, cycles=HIGH_CYCLES):
    """Dominant pole pair per frame, with the fc and Q that it stands for."""
    frame, _ = frame_matrices(filt, code, cycles)
    eigenvalues = np.linalg.eigvals(frame[np.ix_(LOOP, LOOP)])
    pair = eigenvalues[np.argsort(-np.abs(eigenvalues))[:2]]
    s = np.log(pair.astype(complex)) / (cycles * CYCLE)
    w0 = math.sqrt(abs((s[0] * s[1]).real))
    q = w0 / -(s[0] + s[1]).real
    return pair, w0 / (2 * math.pi), q


# --------------------------------------------------------------------------
# Step records
# --------------------------------------------------------------------------

def simulate_step(filt, code, cycles, duration, pre_frames=2, points=4, amplitude=1.0):
    """Step launched in the middle of a track cycle, as the benches write it.

    Returns a record {time, vout, vin, trk}. trk is high in cycle N - 1 of
    every frame and is exactly at its mid level on each edge.
    """
    frame, rows = frame_matrices(filt, code, cycles, points)
    frame_time = cycles * CYCLE
    count = pre_frames + 2 + int(math.ceil(duration / frame_time))
    t_step = (pre_frames + 1) * frame_time - HALF

    state = np.zeros(STATES)
    vout = [np.zeros(1)]
    for index in range(count):
        if index == pre_frames:
            state[INPUT] = amplitude
        vout.append(rows @ state)
        state = frame @ state
    vout = np.concatenate(vout)

    per_frame = 2 * cycles * points
    time = np.arange(len(vout)) * (HALF / points)
    position = np.arange(len(vout)) % per_frame
    rise = (2 * cycles - 2) * points
    trk = np.where(position > rise, TRK_HIGH, 0.0)
    trk[position == rise] = TRK_HIGH / 2
    trk[(position == 0) & (time > 0)] = TRK_HIGH / 2
    vin = np.where(time > t_step, amplitude, 0.0)
    vin[np.isclose(time, t_step, rtol=0, atol=HALF / points / 10)] = amplitude / 2
    return {"time": time, "vout": vout, "vin": vin, "trk": trk}


def step_fit(filt, code, cycles, span=None, free_dead_time=True):
    span = span or window(code, cycles)
    record = simulate_step(filt, code, cycles, span)
    return fit_step(record, span, cycles * CYCLE, free_dead_time=free_dead_time)


def nominal_ratio(fc, code, cycles):
    """fc over n x 100 kHz (high range) or n x 12.5 kHz (low range)."""
    return fc / (code * 100e3 * HIGH_CYCLES / cycles)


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
# Grid
# --------------------------------------------------------------------------

GM_SCALES = {"-12 %": 0.88, "nominal": 1.0, "+14 %": 1.14}
LAGS      = (3.0e-9, 4.1e-9, 5.2e-9)
RESIDUALS = (0.0, 0.01, 0.02)


def grid_point(filt, scale, lag, residual):
    """Fits of every code in both ranges at one point of the grid."""
    # Gm0/C moves as one, so Gm0 carries the whole shift.
    trial = replace(filt, gm0=filt.gm0 * scale, lag=lag, residual=residual)
    high, low = sweep(trial, HIGH_CYCLES), sweep(trial, LOW_CYCLES)
    failed = [f"{name} n = {code}: {fit}" for name, fits in (("high", high), ("low", low))
              for code, fit in fits.items() if isinstance(fit, Exception)]
    if failed:
        raise FitError("; ".join(failed))
    tracking = tuning_error({code: high[code].fc for code in range(4, 16)})
    return {"high": high, "low": low, "tracking": tracking,
            "range": range_error(low[15].fc, high[15].fc)}


def spread(values, scale=1.0, digits=1, signed=False):
    low, high = min(values) * scale, max(values) * scale
    form = f"{{:{'+' if signed else ''}.{digits}f}}"
    if form.format(low) == form.format(high):
        return form.format(low)
    return f"{form.format(low)} to {form.format(high)}"


def print_grid(filt):
    print(f"Gm0 {filt.gm0 * 1e3:.3f} mS, C1 {filt.c1 * 1e12:.1f} pF, C2 {filt.c2 * 1e12:.1f} pF, "
          f"lag {spread(LAGS, 1e9)} ns, residual {spread(RESIDUALS, 100)} %, "
          f"loss {filt.loss * 1e9:.3f} ns, sample gain {filt.sample_gain:.4f}")
    print("coupling half cycles " + " ".join(f"{filt.coupling[code]}" for code in CODES))
    print("damping half cycles  " + " ".join(f"{filt.widths(code)[1]}" for code in CODES))
    summary = []
    for label, scale in GM_SCALES.items():
        points = [grid_point(filt, scale, lag, residual) for lag in LAGS for residual in RESIDUALS]
        print()
        print(f"Gm0/C {label}")
        print(f"{'n':>3} | {'high fc kHz':>17} {'ratio':>15} {'Q':>13} {'td ns':>13}"
              f" | {'low fc kHz':>15} {'ratio':>15} {'Q':>13} {'td ns':>17} | {'tracking %':>13}")
        for code in CODES:
            columns = []
            for name in ("high", "low"):
                cycles = RANGES[name]
                fits = [point[name][code] for point in points]
                columns.append(
                    f"{spread([fit.fc for fit in fits], 1e-3):>{17 if name == 'high' else 15}} "
                    f"{spread([nominal_ratio(fit.fc, code, cycles) for fit in fits], 1, 3):>15} "
                    f"{spread([fit.q for fit in fits], 1, 3):>13} "
                    f"{spread([fit.dead_time for fit in fits], 1e9):>{13 if name == 'high' else 17}}")
            tracking = ""
            if 4 <= code <= 14:
                tracking = spread([point["tracking"][code] for point in points], 100, 1, True)
            print(f"{code:3d} | {columns[0]} | {columns[1]} | {tracking:>13}")
        every = [point["tracking"][code] for point in points for code in range(4, 15)]
        q_every = [point[name][code].q for point in points for name in ("high", "low") for code in range(4, 16)]
        summary.append((label,
                        spread([point["high"][8].fc for point in points], 1e-3, 0),
                        spread([point["tracking"][4] for point in points], 100, 1, True),
                        spread([point["tracking"][8] for point in points], 100, 1, True),
                        spread(every, 100, 1, True),
                        spread([point["high"][8].q for point in points], 1, 2),
                        spread(q_every, 1, 2),
                        spread([point["range"] for point in points], 100, 1, True)))
    print()
    header = ("Gm0/C", "fc8 kHz", "track 4 %", "track 8 %", "track 4-14 %", "Q8", "Q 4-15", "range %")
    widths = (8, 10, 13, 13, 14, 11, 11, 13)
    print(" ".join(f"{name:>{width}}" for name, width in zip(header, widths)))
    for row in summary:
        print(" ".join(f"{value:>{width}}" for value, width in zip(row, widths)))


def print_table(filt):
    print(f"Gm0 {filt.gm0 * 1e3:.3f} mS, C1 {filt.c1 * 1e12:.1f} pF, C2 {filt.c2 * 1e12:.1f} pF, "
          f"lag {filt.lags()[0] * 1e9:.2f} / {filt.lags()[1] * 1e9:.2f} ns, "
          f"residual {100 * filt.residual:.2f} %, "
          f"loss {filt.loss * 1e9:.3f} ns, sample gain {filt.sample_gain:.4f}")
    print(f"{'n':>3} {'D':>3} {'C':>3} | {'high fc kHz':>11} {'ratio':>6} {'Q':>6} {'td ns':>6}"
          f" | {'low fc kHz':>10} {'ratio':>6} {'Q':>6} {'td ns':>7} | {'pole fc':>8} {'pole Q':>6}")
    high, low = sweep(filt, HIGH_CYCLES), sweep(filt, LOW_CYCLES)
    for code in CODES:
        columns = []
        for fit, cycles in ((high[code], HIGH_CYCLES), (low[code], LOW_CYCLES)):
            if isinstance(fit, Exception):
                columns.append(f"{'no fit':>31}")
            else:
                columns.append(f"{fit.fc / 1e3:10.1f} {nominal_ratio(fit.fc, code, cycles):6.3f} "
                               f"{fit.q:6.3f} {fit.dead_time * 1e9:6.1f}")
        _, fc, q = poles(filt, code)
        _, damping, coupling = filt.widths(code)
        print(f"{code:3d} {damping:3d} {coupling:3d} | {columns[0]} | {columns[1]} | {fc / 1e3:8.1f} {q:6.3f}")


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clatune_meas.percycle",
                                     description="Per-cycle calculation of the common-sample filter")
    parser.add_argument("command", choices=("table", "grid"))
    parser.add_argument("--gm0", type=float, default=1.14, help="Gm0 in mS")
    parser.add_argument("--c1", type=float, default=84.0, help="C1 in pF")
    parser.add_argument("--c2", type=float, default=192.0, help="C2 in pF")
    parser.add_argument("--lag", type=float, default=3.5, help="lag of A1 in ns")
    parser.add_argument("--lag2", type=float, help="lag of A2 in ns, that of A1 if not given")
    parser.add_argument("--residual", type=float, default=0.002, help="previous sample as a fraction")
    parser.add_argument("--loss", type=float, default=0.0, help="charge lost per window, in ns of current")
    parser.add_argument("--sample-gain", type=float, default=1.0, help="held value of A1's cells per volt")
    parser.add_argument("--table", default=str(TABLE_PATH), help="window table (SystemVerilog)")
    parser.add_argument("--figures", metavar="RECORD",
                        help="block figures as the model bench writes them, in place of the options above")
    arguments = parser.parse_args(argv)

    try:
        damping, coupling = read_table(arguments.table)
    except TableError as error:
        parser.exit(1, f"percycle: error: {error}\n")
    if arguments.figures:
        try:
            figures, run = read_record(arguments.figures)
        except FiguresError as error:
            parser.exit(1, f"percycle: error: {error}\n")
        print(f"{run}: {figures.summary()}")
        filt = Filter(**figures.filter_fields(), coupling=tuple(coupling), damping=tuple(damping))
    else:
        filt = Filter(gm0=arguments.gm0 * 1e-3, c1=arguments.c1 * 1e-12, c2=arguments.c2 * 1e-12,
                      lag=arguments.lag * 1e-9, residual=arguments.residual,
                      coupling=tuple(coupling), damping=tuple(damping),
                      loss=arguments.loss * 1e-9, sample_gain=arguments.sample_gain,
                      lag2=None if arguments.lag2 is None else arguments.lag2 * 1e-9)
    if arguments.command == "table":
        print_table(filt)
    else:
        print_grid(filt)


if __name__ == "__main__":
    main()
