# ==========================================================================
# blocks.py  Block figures of the filter and their record
# ==========================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .timing import CYCLE

WIDTHS = (2, 4, 8, 12, 15)
LINE_WIDTHS = WIDTHS[:-1]
START_WIDTH = WIDTHS[-1]
CHANGES = tuple(f"dv_w{width}" for width in WIDTHS)
CHANGES2 = tuple(f"dv2_w{width}" for width in WIDTHS)
FRAME_NAMES = CHANGES + CHANGES2 + ("lead1_ns", "lead2_ns", "sample_gain", "prev_pct", "sample_gain2", "prev2_pct",
                                    "gain_in", "prev_in_pct", "gm0_ms")
NAMES = FRAME_NAMES + ("lag1_ns", "lag2_ns", "a0_db", "c1_pf", "c2_pf")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^#\s*run:\s*(\S.*)$")


class FiguresError(ValueError):
    pass


# --------------------------------------------------------------------------
# Charge line
# --------------------------------------------------------------------------

def charge_line(widths, changes):
    """Slope per cycle and window loss in seconds of the settled integrator
    change per volt held, dv = slope (w - loss / Tc)."""
    widths = np.asarray(widths, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if widths.shape != changes.shape or len(set(widths.tolist())) < 3:
        raise FiguresError("the charge line needs at least three window widths, one change each")
    if not np.all(np.isfinite(changes)):
        raise FiguresError("the charge line has a change that is not finite")
    slope, intercept = np.polyfit(widths, changes, 1)
    if not slope > 0:
        raise FiguresError(f"the charge line falls with the window width (slope {slope:g})")
    spread = np.max(np.abs(changes - (slope * widths + intercept)))
    if spread > 0.02 * np.max(np.abs(changes)):
        raise FiguresError(f"the changes lie {spread:.3g} off a line, more than 2 % of the largest")
    return float(slope), float(-intercept / slope * CYCLE)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def start_loss(slope, loss, change):
    """Charge time that a window of START_WIDTH cycles loses beyond the line,
    because it opens as the cell's own track ends."""
    return (slope * (START_WIDTH - loss / CYCLE) - change) / slope * CYCLE


@dataclass(frozen=True)
class BlockFigures:
    slope:       float    # settled change of A1 per volt held, per cycle
    loss:        float    # s of current lost per window
    start_loss:  float    # s more for a window that opens as the track ends
    slope2:      float    # the same into A2
    loss2:       float
    lead1:       float    # s of ramp that A1 stands past its level at the sample
    lead2:       float    # the same for A2
    sample_gain: float    # held value of A1's cells per volt of A1
    residual:    float    # previous sample left on A1's cells, as a fraction
    gain_feedback:     float    # the same for the feedback cell on A2
    residual_feedback: float
    gain_input:        float    # the same for the input cell on the 50 ohm source
    residual_input:    float
    gm0:         float    # S, reference cell on a stiff input
    lag1:        float    # s
    lag2:        float    # s
    a0:          float    # op-amp DC gain
    c1:          float    # F
    c2:          float    # F

    @classmethod
    def from_values(cls, values):
        missing = [name for name in NAMES if name not in values]
        if missing:
            raise FiguresError(f"missing figures: {', '.join(missing)}")
        lines = []
        for changes in (CHANGES, CHANGES2):
            slope, loss = charge_line(LINE_WIDTHS, [values[name] for name in changes[:-1]])
            lines.append((slope, loss, start_loss(slope, loss, values[changes[-1]])))
        figures = cls(slope=lines[0][0], loss=lines[0][1], start_loss=lines[0][2],
                      slope2=lines[1][0], loss2=lines[1][1],
                      lead1=values["lead1_ns"] * 1e-9, lead2=values["lead2_ns"] * 1e-9,
                      sample_gain=values["sample_gain"], residual=values["prev_pct"] / 100,
                      gain_feedback=values["sample_gain2"], residual_feedback=values["prev2_pct"] / 100,
                      gain_input=values["gain_in"], residual_input=values["prev_in_pct"] / 100,
                      gm0=values["gm0_ms"] * 1e-3,
                      lag1=values["lag1_ns"] * 1e-9, lag2=values["lag2_ns"] * 1e-9,
                      a0=10 ** (values["a0_db"] / 20), c1=values["c1_pf"] * 1e-12,
                      c2=values["c2_pf"] * 1e-12)
        gains = (figures.sample_gain, figures.gain_feedback, figures.gain_input)
        residuals = (figures.residual, figures.residual_feedback, figures.residual_input)
        checks = {"sample gain": all(0.5 < gain < 1.5 for gain in gains),
                  "previous sample": all(-0.1 < residual < 0.5 for residual in residuals),
                  "lag": figures.lag1 > 0 and figures.lag2 > 0, "C1 and C2": figures.c1 > 0 and figures.c2 > 0}
        bad = [name for name, good in checks.items() if not good]
        if bad:
            raise FiguresError(f"out of range: {', '.join(bad)}")
        return figures

    @property
    def gm_eff(self):
        """Gm0 that gives the charge line's slope into C1."""
        return self.slope * self.c1 / CYCLE

    @property
    def c2_eff(self):
        """C2 that gives the charge line's slope into A2 at gm_eff."""
        return self.gm_eff * CYCLE / self.slope2

    def filter_fields(self):
        """Fields of the per-cycle calculation's Filter."""
        return dict(gm0=self.gm_eff, c1=self.c1, c2=self.c2_eff, lag=self.lag1, lag2=self.lag2,
                    residual=self.residual, loss=self.loss, start_loss=self.start_loss,
                    sample_gain=self.sample_gain, lead1=self.lead1, lead2=self.lead2,
                    gain_feedback=self.gain_feedback, residual_feedback=self.residual_feedback,
                    gain_input=self.gain_input, residual_input=self.residual_input)

    def model_parameters(self):
        """Parameters of the real-number model."""
        return {"GM0": self.gm_eff, "C1": self.c1, "C2": self.c2_eff, "A0": self.a0,
                "LAG1": self.lag1, "LAG2": self.lag2, "RESIDUAL": self.residual,
                "SAMPLE_GAIN": self.sample_gain, "LOSS": self.loss, "START_LOSS": self.start_loss,
                "LEAD1": self.lead1, "LEAD2": self.lead2,
                "GAIN_FEEDBACK": self.gain_feedback, "RESIDUAL_FEEDBACK": self.residual_feedback,
                "GAIN_INPUT": self.gain_input, "RESIDUAL_INPUT": self.residual_input}

    def summary(self):
        return (f"charge line {self.slope:.5f} per cycle into A1 (Gm0 {self.gm_eff * 1e3:.4f} mS) "
                f"and {self.slope2:.5f} into A2 (C2 {self.c2_eff * 1e12:.2f} pF), "
                f"window loss {round(self.loss * 1e9, 3) + 0.0:.3f} ns "
                f"({round(self.loss2 * 1e9, 3) + 0.0:.3f} ns into A2), "
                f"{round(self.start_loss * 1e9, 3) + 0.0:.3f} ns more as the track ends, "
                f"sample lead {self.lead1 * 1e9:.2f} / {self.lead2 * 1e9:.2f} ns, "
                f"sample gain and previous sample {self.sample_gain:.4f} and {100 * self.residual:.2f} % on A1, "
                f"{self.gain_feedback:.4f} and {100 * self.residual_feedback:.2f} % on A2, "
                f"{self.gain_input:.4f} and {100 * self.residual_input:.2f} % at the input, "
                f"lag {self.lag1 * 1e9:.2f} / {self.lag2 * 1e9:.2f} ns, A0 {self.a0:.0f}, C1 {self.c1 * 1e12:.2f} pF")


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def record_text(values, run):
    lines = ["# Block figures written by benches/model.py (make figures keeps those that the table takes).",
             f"# run: {run}"]
    lines += [f"{name} = {values[name]:.6g}" for name in NAMES]
    return "\n".join(lines) + "\n"


def parse_record(text, source="record"):
    """Figures and the run that made them, from a record of 'name = value' lines."""
    values, runs = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        run = RUN.match(line)
        if run:
            runs.append(run.group(1).strip())
            continue
        if line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise FiguresError(f"{source}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise FiguresError(f"{source}:{number}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise FiguresError(f"{source}:{number}: {name} is not finite")
        if name in values:
            raise FiguresError(f"{source}:{number}: {name} is given twice")
        values[name] = value
    if len(runs) != 1:
        raise FiguresError(f"{source}: expected one '# run:' line, found {len(runs)}")
    return values, runs[0]


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"{path}: cannot be read ({error})") from None
    values, run = parse_record(text, str(path))
    try:
        return BlockFigures.from_values(values), run
    except FiguresError as error:
        raise FiguresError(f"{path}: {error}") from None
