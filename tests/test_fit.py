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
from clatune_meas.fit import FitError, find_step, fit_step, track_edges


CYCLE = 3.125e-9
EDGE  = 50e-12


def track(time, frame, phase):
    """trk of 0 to 1.2 V, high in the last cycle of each frame, 50 ps edges."""
    position = np.mod(time - phase, frame)
    rise = np.clip((position - (frame - CYCLE)) / EDGE + 0.5, 0, 1)
    fall = np.clip((frame - position) / EDGE + 0.5, 0, 1)
    wrapped = np.clip(0.5 - position / EDGE, 0, 1)
    return 1.2 * np.maximum(np.minimum(rise, fall), wrapped)


def track_corners(frame, phase, end):
    ends = phase + frame * np.arange(-1, int(end / frame) + 2)
    offsets = (-CYCLE - EDGE / 2, -CYCLE, -CYCLE + EDGE / 2, -EDGE / 2, 0.0, EDGE / 2)
    return np.concatenate([ends + offset for offset in offsets])


def record(fc, q, gain, delay, window, amplitude=0.1, frame=50e-9, offset=0.3, seed=1, frames_before=8):
    """Biquad step on an irregular time grid with its trk, as a transient run writes it.

    The step is launched in the middle of a track cycle, and the model
    starts at the falling edge of trk that ends that cycle.
    """
    rng = np.random.default_rng(seed)
    phase = 0.37 * CYCLE
    t_sample = phase + frames_before * frame
    t_step = t_sample - CYCLE / 2
    end = t_sample + window + 2 * frame
    corners = np.concatenate([[t_step - EDGE / 2, t_step + EDGE / 2], track_corners(frame, phase, end)])
    corners = corners[(corners > 0) & (corners < end)]
    time = np.unique(np.concatenate([np.linspace(0, end, 2500), rng.uniform(0, end, 4000), corners]))
    vin = amplitude * np.clip((time - t_step) / EDGE + 0.5, 0, 1)
    # A negative delay must not reach back before the step into the offset reading.
    vout = offset + gain * amplitude * step_response(time - t_sample - delay, fc, q) * (time >= t_step)
    return {"time": time, "vout": vout, "vin": vin, "trk": track(time, frame, phase)}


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

def step_time(frame=50e-9, frames_before=8):
    return 0.37 * CYCLE + frames_before * frame - CYCLE / 2


def test_find_step_rising_and_falling():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    t_step, height = find_step(data["time"], data["vin"])
    assert t_step == pytest.approx(step_time(), abs=1e-12)
    assert height == pytest.approx(0.1, rel=1e-9)

    t_step, height = find_step(data["time"], 0.05 - data["vin"])
    assert t_step == pytest.approx(step_time(), abs=1e-12)
    assert height == pytest.approx(-0.1, rel=1e-9)


def test_find_step_rejects_flat_and_pulse():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(FitError, match="no step"):
        find_step(time, np.full_like(time, 0.1))
    with pytest.raises(FitError, match="3 times"):
        find_step(time, np.where((time > 0.3e-6) & (time < 0.5e-6) | (time > 0.6e-6), 0.1, 0.0))


def test_track_edges_of_the_synthetic_trk():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    rising, falling = track_edges(data["time"], data["trk"], 50e-9)
    phase = 0.37 * CYCLE
    for edges, shift in ((falling, 0.0), (rising, CYCLE)):
        error = np.mod(edges - phase + shift + 25e-9, 50e-9) - 25e-9
        assert np.max(np.abs(error)) < 1e-13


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
    (1.5e6,   0.707,  1.00,  75e-9,    50e-9,   2e-6,  0.1),
    (187.5e3, 0.72,   1.00,  600e-9,   400e-9,  6e-6,  0.1),
]


@pytest.mark.parametrize("fc, q, gain, delay, frame, window, amplitude", CASES)
def test_fit_recovers_known_biquad(fc, q, gain, delay, frame, window, amplitude):
    data = record(fc, q, gain, delay, window, amplitude, frame=frame)
    fit = fit_step(data, window, frame)
    assert fit.fc == pytest.approx(fc, rel=2e-3)
    assert fit.q == pytest.approx(q, rel=2e-3)
    assert fit.gain == pytest.approx(gain, rel=2e-3)
    assert fit.dead_time == pytest.approx(delay, abs=0.5e-9)
    assert fit.offset == pytest.approx(0.3, abs=1e-6)
    assert fit.rms < 1e-3 * abs(amplitude)
    assert fit.t_sample == pytest.approx(step_time(frame) + CYCLE / 2, abs=1e-13)
    assert fit.readings == round(window / frame)


def test_biquad_delayed_by_one_and_a_half_frames():
    # 1.5 frames sits beyond the old bound of one frame. The record has an
    # offset of -0.2 V before the step, which the fit must hold, not fit.
    data = record(1.2e6, 0.70, -0.97, 75e-9, 2e-6, amplitude=0.2, offset=-0.2)
    fit = fit_step(data, 2e-6, 50e-9)
    assert fit.fc == pytest.approx(1.2e6, rel=1e-3)
    assert fit.q == pytest.approx(0.70, rel=1e-3)
    assert fit.gain == pytest.approx(-0.97, rel=1e-3)
    assert fit.dead_time == pytest.approx(75e-9, abs=0.2e-9)
    assert fit.offset == pytest.approx(-0.2, abs=1e-9)


def test_output_is_read_before_each_track_cycle():
    # A kick in every track cycle must not reach the fit. Read in the wrong
    # place (the falling edge) it would raise the gain by a quarter.
    data = record(800e3, 0.72, 1.0, 18e-9, 2e-6)
    kicked = dict(data, vout=data["vout"] + 0.05 * np.clip(data["trk"] / 0.6 - 1, 0, 1))
    fit = fit_step(kicked, 2e-6, 50e-9)
    assert fit.gain == pytest.approx(1.0, rel=2e-3)
    assert fit.fc == pytest.approx(800e3, rel=2e-3)
    assert fit.q == pytest.approx(0.72, rel=2e-3)
    assert fit.offset == pytest.approx(0.3, abs=1e-6)


def test_fit_sign_follows_output_not_step():
    data = record(800e3, 0.72, 1.0, 10e-9, 2e-6)
    rising = fit_step(data, 2e-6, 50e-9)
    falling = fit_step(dict(data, vout=0.6 - data["vout"]), 2e-6, 50e-9)
    assert rising.gain == pytest.approx(1.0, rel=2e-3)
    assert falling.gain == pytest.approx(-1.0, rel=2e-3)
    assert falling.fc == pytest.approx(rising.fc, rel=1e-6)


def test_fit_without_dead_time_is_biased():
    data = record(187.5e3, 0.67, 1.0, -110e-9, 6e-6, frame=400e-9)
    fixed = fit_step(data, 6e-6, 400e-9, free_dead_time=False)
    assert fixed.fc / 187.5e3 - 1 > 0.03


# --------------------------------------------------------------------------
# Records that cannot be fitted
# --------------------------------------------------------------------------

def test_fit_rejects_short_record():
    data = record(800e3, 0.72, 1.0, 0.0, 1e-6)
    with pytest.raises(FitError, match="before the fit window ends"):
        fit_step(data, 2e-6, 50e-9)


def test_fit_rejects_dead_output():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    with pytest.raises(FitError, match="does not respond"):
        fit_step(dict(data, vout=np.full_like(data["time"], 0.3)), 2e-6, 50e-9)


@pytest.mark.parametrize("delay", [150e-9, -80e-9])
def test_fit_rejects_delay_beyond_its_bounds(delay):
    data = record(800e3, 0.72, 1.0, delay, 2e-6)
    with pytest.raises(FitError, match="dead time"):
        fit_step(data, 2e-6, 50e-9)


def test_fit_rejects_record_that_is_no_step():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    time = data["time"]
    vout = 0.3 + 0.1 * np.sin(2 * np.pi * 3.3e6 * time) + 0.01 * (time > step_time())
    with pytest.raises(FitError):
        fit_step(dict(data, vout=vout), 2e-6, 50e-9)


def test_fit_rejects_step_outside_a_track_cycle():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    late = np.clip((data["time"] - step_time() - 10e-9) / EDGE + 0.5, 0, 1) * 0.1
    with pytest.raises(FitError, match="not inside a track cycle"):
        fit_step(dict(data, vin=late), 2e-6, 50e-9)


def test_fit_rejects_flat_trk():
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    with pytest.raises(FitError, match="no track pulses"):
        fit_step(dict(data, trk=np.full_like(data["time"], 1.2)), 2e-6, 50e-9)


def test_fit_rejects_trk_of_the_other_range():
    data = record(187.5e3, 0.67, 1.0, -110e-9, 6e-6, frame=400e-9)
    with pytest.raises(FitError, match="400.00 ns apart, the frame is 50.00 ns"):
        fit_step(data, 6e-6, 50e-9)


def test_fit_rejects_inverted_trk():
    # Inverted, the step falls outside every high pulse.
    data = record(800e3, 0.72, 1.0, 0.0, 2e-6)
    with pytest.raises(FitError, match="not inside a track cycle"):
        fit_step(dict(data, trk=1.2 - data["trk"]), 2e-6, 50e-9)
