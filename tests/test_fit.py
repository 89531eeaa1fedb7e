# ==========================================================================
# test_fit.py  Biquad step response and step fit
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.biquad import step_response
from clatune_meas.fit import FitError, find_step, fit_step


def record(fc, q, gain, delay, window, amplitude=0.1, t_step=0.4e-6, offset=0.3, seed=1):
    """Ideal biquad step on an irregular time grid, as a transient run writes it."""
    rng = np.random.default_rng(seed)
    end = t_step + window + 0.2e-6
    edge = 50e-12
    corners = [t_step - edge / 2, t_step + edge / 2]
    time = np.unique(np.concatenate([np.linspace(0, end, 2500), rng.uniform(0, end, 4000), corners]))
    vin = amplitude * np.clip((time - t_step) / edge + 0.5, 0, 1)
    vout = offset + gain * amplitude * step_response(time - t_step - delay, fc, q)
    return time, vout, vin


# --------------------------------------------------------------------------
# Step response
# --------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.3, 0.5, 0.707, 2.0])
def test_step_response_matches_lti(q):
    w0 = 2 * np.pi * 1e6
    time = np.linspace(0, 4e-6, 801)
    _, expected = signal.step(signal.lti([w0 * w0], [1, w0 / q, w0 * w0]), T=time)
    assert np.max(np.abs(step_response(time, 1e6, q) - expected)) < 1e-9


def test_step_response_critical_and_causal():
    w0 = 2 * np.pi * 1e6
    time = np.linspace(-1e-6, 3e-6, 401)
    expected = np.where(time > 0, 1 - (1 + w0 * time) * np.exp(-w0 * time), 0)
    assert np.max(np.abs(step_response(time, 1e6, 0.5) - expected)) < 1e-12


# --------------------------------------------------------------------------
# Step detection
# --------------------------------------------------------------------------

def test_find_step_rising_and_falling():
    time, _, vin = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    t_step, height = find_step(time, vin)
    assert t_step == pytest.approx(0.4e-6, abs=1e-12)
    assert height == pytest.approx(0.1, rel=1e-9)

    t_step, height = find_step(time, 0.05 - vin)
    assert t_step == pytest.approx(0.4e-6, abs=1e-12)
    assert height == pytest.approx(-0.1, rel=1e-9)


def test_find_step_rejects_flat_and_pulse():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(FitError, match="no step"):
        find_step(time, np.full_like(time, 0.1))
    with pytest.raises(FitError, match="3 times"):
        find_step(time, np.where((time > 0.3e-6) & (time < 0.5e-6) | (time > 0.6e-6), 0.1, 0.0))


# --------------------------------------------------------------------------
# Fit with known answers
# --------------------------------------------------------------------------

CASES = [
    # fc       q      gain   delay     frame    window amplitude
    (400e3,   0.746,  1.00,  -6e-9,    50e-9,   3e-6,  0.1),
    (800e3,   0.722, -1.00,  18e-9,    50e-9,   2e-6,  0.1),
    (1.5e6,   1.15,   0.99,  47e-9,    50e-9,   2e-6,  0.1),
    (187.5e3, 0.67,   0.98, -110e-9,   400e-9,  6e-6,  0.1),
    (800e3,   0.707,  1.00,  -20e-9,   50e-9,   2e-6, -0.1),
    (600e3,   0.40,  -0.50,  5e-9,     50e-9,   3e-6,  0.05),
]


@pytest.mark.parametrize("fc, q, gain, delay, frame, window, amplitude", CASES)
def test_fit_recovers_known_biquad(fc, q, gain, delay, frame, window, amplitude):
    time, vout, vin = record(fc, q, gain, delay, window, amplitude)
    t_step, height = find_step(time, vin)
    fit = fit_step(time, vout, t_step, height, window, frame)
    assert fit.fc == pytest.approx(fc, rel=2e-3)
    assert fit.q == pytest.approx(q, rel=2e-3)
    assert fit.gain == pytest.approx(gain, rel=2e-3)
    assert fit.dead_time == pytest.approx(delay, abs=0.5e-9)
    assert fit.offset == pytest.approx(0.3, abs=1e-4)
    assert fit.rms < 1e-3 * abs(amplitude)


def test_fit_sign_follows_output_not_step():
    time, vout, vin = record(800e3, 0.72, 1.0, 10e-9, 2e-6)
    t_step, height = find_step(time, vin)
    rising = fit_step(time, vout, t_step, height, 2e-6, 50e-9)
    falling = fit_step(time, 0.6 - vout, t_step, height, 2e-6, 50e-9)
    assert rising.gain == pytest.approx(1.0, rel=2e-3)
    assert falling.gain == pytest.approx(-1.0, rel=2e-3)
    assert falling.fc == pytest.approx(rising.fc, rel=1e-6)


def test_fit_without_dead_time_is_biased():
    time, vout, vin = record(187.5e3, 0.67, 1.0, -110e-9, 6e-6)
    t_step, height = find_step(time, vin)
    fixed = fit_step(time, vout, t_step, height, 6e-6, 400e-9, free_dead_time=False)
    assert fixed.fc / 187.5e3 - 1 > 0.03


# --------------------------------------------------------------------------
# Records that cannot be fitted
# --------------------------------------------------------------------------

def test_fit_rejects_short_record():
    time, vout, vin = record(800e3, 0.72, 1.0, 0.0, 1e-6)
    t_step, height = find_step(time, vin)
    with pytest.raises(FitError, match="before the fit window ends"):
        fit_step(time, vout, t_step, height, 2e-6, 50e-9)


def test_fit_rejects_dead_output():
    time, _, vin = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    t_step, height = find_step(time, vin)
    with pytest.raises(FitError, match="does not respond"):
        fit_step(time, np.full_like(time, 0.3), t_step, height, 2e-6, 50e-9)


def test_fit_rejects_delay_beyond_a_frame():
    time, vout, vin = record(800e3, 0.72, 1.0, 150e-9, 2e-6)
    t_step, height = find_step(time, vin)
    with pytest.raises(FitError, match="dead time"):
        fit_step(time, vout, t_step, height, 2e-6, 50e-9)


def test_fit_rejects_record_that_is_no_step():
    time, _, vin = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    t_step, height = find_step(time, vin)
    vout = 0.3 + 0.1 * np.sin(2 * np.pi * 3e6 * time) + 0.01 * (time > t_step)
    with pytest.raises(FitError):
        fit_step(time, vout, t_step, height, 2e-6, 50e-9)
