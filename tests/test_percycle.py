# ==========================================================================
# test_percycle.py  Per-cycle calculation of the ideal filter
# ==========================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas import percycle
from clatune_meas.percycle import CYCLE, DESIGN, REVISED, Group, on_cycles, simulate_step, step_fit

BAND = (0.6364, 0.7778)


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

def test_design_windows_at_code_15():
    assert [c for c, on in enumerate(on_cycles(DESIGN.high.damping, 15, 16)) if on] == list(range(15))
    assert [c for c, on in enumerate(on_cycles(DESIGN.high.feed, 15, 16)) if on] == [0, 1, 2, 3] + list(range(5, 16))
    assert [c for c, on in enumerate(on_cycles(DESIGN.high.coupling, 15, 16)) if on] == list(range(11)) + [12, 13, 14, 15]


def test_window_holds_code_cycles():
    for code in range(2, 16):
        for cycles in (16, 128):
            assert sum(on_cycles(Group(-1, 0), code, cycles)) == code


def test_window_over_own_track_is_refused():
    bad = replace(DESIGN, high=percycle.Schedule(coupling=Group(11, 11)))
    with pytest.raises(ValueError, match="own track cycle"):
        simulate_step(bad, 4, 16, 0.2e-6)


# --------------------------------------------------------------------------
# Simulation against a fine time step
# --------------------------------------------------------------------------

def brute_force(filt, code, cycles, count, substeps=200):
    """Forward integration at CYCLE/substeps, sampling cycle ends."""
    schedule = filt.schedule(cycles)
    dt = CYCLE / substeps
    v1 = v2 = out1 = out2 = 0.0
    held = {"input": 0.0, "feedback": 0.0, "damping": 0.0, "coupling": 0.0}
    eps = filt.residual
    t_step = 2 * cycles * CYCLE
    ends = []
    for index in range(count):
        position = index % cycles
        vin = 1.0 if index * CYCLE >= t_step - 1e-15 else 0.0
        on = {name: on_cycles(group, code, cycles)[position]
              for name, group in (("d", schedule.damping), ("f", schedule.feed), ("c", schedule.coupling))}
        current1 = filt.gm0 * ((held["input"] - held["feedback"]) * on["f"] - held["damping"] * on["d"])
        current2 = filt.gm0 * held["coupling"] * on["c"]
        for _ in range(substeps):
            v1 += current1 / filt.c1 * dt
            v2 += current2 / filt.c2 * dt
            out1 += (v1 - out1) * dt / filt.lag
            out2 += (v2 - out2) * dt / filt.lag
        ends.append(out2)
        if position == schedule.damping.track % cycles:
            held["damping"] = (1 - eps) * out1 + eps * held["damping"]
        if position == schedule.feed.track % cycles:
            held["input"] = (1 - eps) * vin + eps * held["input"]
            held["feedback"] = (1 - eps) * out2 + eps * held["feedback"]
        if position == schedule.coupling.track % cycles:
            held["coupling"] = (1 - eps) * out1 + eps * held["coupling"]
    return np.array(ends)


@pytest.mark.parametrize("filt", [DESIGN, REVISED], ids=["design", "revised"])
def test_exact_cycles_match_fine_steps(filt):
    time, vout, _, _ = simulate_step(filt, 8, 16, 0.8e-6, points=4)
    reference = brute_force(filt, 8, 16, 240)
    exact = vout[4::4][:240]
    assert np.max(np.abs(exact - reference)) < 2e-4
    assert np.max(np.abs(reference)) > 0.5


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_dc_gain_is_one():
    ideal = replace(DESIGN, lag=0.0, residual=0.0)
    time, vout, _, _ = simulate_step(ideal, 8, 16, 12e-6)
    assert vout[-1] == pytest.approx(1.0, abs=1e-5)


def test_slow_filter_meets_continuous_biquad():
    # Caps 20 times larger put wT near 0.02, where sampling hardly shows.
    slow = replace(DESIGN, c1=20 * 82e-12, c2=20 * 137e-12, lag=0.0, residual=0.0)
    fit = step_fit(slow, 15, 16, span=40e-6)
    gm = 1e-3 * 15 / 16
    assert fit.fc == pytest.approx(gm / (2 * math.pi * math.sqrt(slow.c1 * slow.c2)), rel=0.01)
    assert fit.q == pytest.approx(math.sqrt(82 / 137), rel=0.02)
    assert fit.gain == pytest.approx(1.0, rel=0.01)


def test_peaking_at_code_15_of_the_design():
    ideal = step_fit(replace(DESIGN, lag=0.0, residual=0.0), 15, 16)
    lagged = step_fit(DESIGN, 15, 16)
    low = step_fit(replace(DESIGN, lag=0.0, residual=0.0), 15, 128)
    assert ideal.q == pytest.approx(0.99, abs=0.02)
    assert lagged.q > 1.10
    assert low.q == pytest.approx(0.67, abs=0.01)


def test_revised_figures():
    result = percycle.figures(REVISED)
    assert abs(result["tuning"]) < 0.02
    assert abs(result["range"]) < 0.02
    assert BAND[0] < result["q8"] < BAND[1]
    for cycles in (16, 128):
        for code, fit in percycle.sweep(REVISED, cycles).items():
            assert BAND[0] < fit.q < BAND[1], (cycles, code)
