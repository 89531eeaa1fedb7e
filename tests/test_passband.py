# ==========================================================================
# test_passband.py  Biquad fit of a passband magnitude
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.passband import PassbandError, fit_passband, magnitude, read_response, worst

RATIOS = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0,
          1.1, 1.2, 1.35, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0)


def sweep(fc, q, gain=1.0, base=None):
    frequency = np.array(RATIOS) * (base or fc)
    return frequency, magnitude(frequency, fc, q, gain)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

@pytest.mark.parametrize("fc, q, gain", [
    (800e3, 1 / math.sqrt(2), 1.0),
    (1.6e6, 1 / math.sqrt(2), 1.0),
    (100e3, 0.5, 0.5),
    (25e3, 1.3, 2.0),
])
def test_ideal_biquad_is_recovered(fc, q, gain):
    fit = fit_passband(*sweep(fc, q, gain))
    assert fit.fc == pytest.approx(fc, rel=1e-4)
    assert fit.q == pytest.approx(q, rel=1e-4)
    assert fit.gain == pytest.approx(gain, rel=1e-4)
    assert fit.gain_db == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert fit.rms_db < 1e-4


def test_fc_off_the_sweep_centre():
    # The sweep is placed for 800 kHz but the response sits at 560 kHz.
    fit = fit_passband(*sweep(560e3, 0.75, base=800e3))
    assert fit.fc == pytest.approx(560e3, rel=1e-4)
    assert fit.q == pytest.approx(0.75, rel=1e-4)


def test_magnitude_at_fc_is_q():
    assert magnitude(800e3, 800e3, 0.8) == pytest.approx(0.8)
    assert magnitude(1.0, 800e3, 0.8, gain=2.0) == pytest.approx(2.0)
    assert magnitude(8e6, 800e3, 0.8) == pytest.approx(0.01, rel=0.02)


def test_highpass_is_refused():
    frequency = np.array(RATIOS) * 800e3
    x = frequency / 800e3
    highpass = x * x / np.sqrt((1 - x * x) ** 2 + (x / 0.707) ** 2)
    with pytest.raises(PassbandError):
        fit_passband(frequency, highpass)


# --------------------------------------------------------------------------
# Worst deviation
# --------------------------------------------------------------------------

def test_worst_keeps_its_sign_in_both_orders():
    assert worst([0.1, -0.5, 0.3]) == 1
    assert worst([0.1, 0.5, -0.3]) == 1
    assert worst([-0.3, 0.1, 0.5]) == 2
    assert worst([0.5, 0.1, -0.3]) == 0


@pytest.mark.parametrize("bumps, expected", [
    ({3: 0.6, 14: -0.2}, (3, +1)),
    ({3: 0.2, 14: -0.6}, (14, -1)),
    ({3: -0.6, 14: 0.2}, (3, -1)),
    ({3: -0.2, 14: 0.6}, (14, +1)),
])
def test_worst_deviation_is_the_larger_bump(bumps, expected):
    frequency, gain = sweep(800e3, 0.707)
    for index, bump_db in bumps.items():
        gain[index] *= 10 ** (bump_db / 20)
    fit = fit_passband(frequency, gain)
    index, sign = expected
    assert fit.worst_frequency == pytest.approx(frequency[index])
    assert np.sign(fit.worst_db) == sign
    assert abs(fit.worst_db) > 0.4


def test_worst_of_nothing_fails():
    with pytest.raises(PassbandError):
        worst([])


# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda f, g: (f[:0], g[:0]), "only 0 points"),
    (lambda f, g: (f[:4], g[:4]), "only 4 points"),
    (lambda f, g: (f, np.where(np.arange(len(g)) == 5, np.nan, g)), "not finite"),
    (lambda f, g: (np.where(np.arange(len(f)) == 5, np.inf, f), g), "not finite"),
    (lambda f, g: (f[::-1], g[::-1]), "rise strictly"),
    (lambda f, g: (f - f[3], g), "positive"),
    (lambda f, g: (f, -g), "positive magnitudes"),
    (lambda f, g: (f, g[:-1]), "equal length"),
    (lambda f, g: (f[:8] / 10, g[:8]), "outside the measured band"),
])
def test_bad_input_fails(change, message):
    frequency, gain = change(*sweep(800e3, 0.707))
    with pytest.raises(PassbandError, match=message):
        fit_passband(frequency, gain)


# --------------------------------------------------------------------------
# Response records
# --------------------------------------------------------------------------

def test_response_record_is_read(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("frequency,gain,phase\n8.0e+04,1.0013,-9.16\n1.6e+05,1.0047,-18.5\n")
    frequency, gain, phase = read_response(path)
    assert list(frequency) == [8e4, 1.6e5]
    assert list(gain) == [1.0013, 1.0047]
    assert list(phase) == [-9.16, -18.5]


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "empty"),
    ("frequency,gain,phase\n", "no data rows"),
    ("freq,gain,phase\n1,1,0\n", "header"),
    ("frequency,gain,phase\n1,1\n", "2 fields"),
    ("frequency,gain,phase\n1,one,0\n", "text where numbers belong"),
    ("frequency,gain,phase\n1,1,0\n2,nan,0\n", "line 3 holds a value that is not finite"),
])
def test_bad_response_record_fails(tmp_path, text, message):
    path = tmp_path / "response.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PassbandError, match=message):
        read_response(path)
