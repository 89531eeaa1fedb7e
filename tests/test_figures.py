# ==========================================================================
# test_figures.py  Worst-of picks, ratios and HD3
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.figures import FigureError, hd3_dbc, range_error, tuning_error, worst_abs


# --------------------------------------------------------------------------
# Worst-of picks
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values, key, worst", [
    ({4: -0.012, 8: 0.003},  4, -0.012),
    ({4: 0.003,  8: -0.012}, 8, -0.012),
    ({4: 0.020,  8: -0.010}, 4, 0.020),
    ({4: -0.010, 8: 0.020},  8, 0.020),
])
def test_worst_abs_both_orders(values, key, worst):
    assert worst_abs(values) == (key, worst)


def test_worst_abs_of_nothing_fails():
    with pytest.raises(FigureError):
        worst_abs({})


def test_tuning_error_against_code_ratio():
    fc = {4: 400e3 * 1.03, 8: 800e3 * 0.99, 15: 1500e3}
    errors = tuning_error(fc)
    assert set(errors) == {4, 8}
    assert errors[4] == pytest.approx(0.03, abs=1e-12)
    assert errors[8] == pytest.approx(-0.01, abs=1e-12)
    assert worst_abs(errors) == (4, pytest.approx(0.03))


def test_tuning_worst_in_either_code():
    low_first = tuning_error({4: 400e3 * 0.95, 8: 800e3 * 1.02, 15: 1500e3})
    high_first = tuning_error({4: 400e3 * 1.02, 8: 800e3 * 0.95, 15: 1500e3})
    assert worst_abs(low_first) == (4, pytest.approx(-0.05))
    assert worst_abs(high_first) == (8, pytest.approx(-0.05))


def test_range_error_sign_and_ratio():
    assert range_error(187.5e3 * 1.02, 1.5e6) == pytest.approx(0.02)
    assert range_error(187.5e3, 1.5e6 * 1.02) == pytest.approx(1 / 1.02 - 1)
    assert range_error(375e3, 1.5e6) == pytest.approx(1.0)


# --------------------------------------------------------------------------
# HD3
# --------------------------------------------------------------------------

def tone(hd3_db, second_db=-30.0, seed=3):
    """Three tones at 500 kHz on an irregular grid, with settling before 1 us."""
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([np.linspace(0, 3.2e-6, 3000), rng.uniform(0, 3.2e-6, 3000)]))
    w = 2 * np.pi * 500e3
    first = 0.15
    signal = (0.3 + first * np.sin(w * time + 0.4)
              + first * 10 ** (second_db / 20) * np.sin(2 * w * time + 1.1)
              + first * 10 ** (hd3_db / 20) * np.sin(3 * w * time - 0.7)
              + 0.5 * np.exp(-time / 50e-9))
    return time, signal


@pytest.mark.parametrize("hd3_db", [-45.0, -60.0])
def test_hd3_of_known_tone(hd3_db):
    time, signal = tone(hd3_db)
    dbc, fundamental = hd3_dbc(time, signal, 1e-6, 2e-6)
    assert dbc == pytest.approx(hd3_db, abs=0.05)
    assert fundamental == pytest.approx(0.15, rel=1e-3)


def test_hd3_needs_the_whole_period():
    time, signal = tone(-50.0)
    keep = time < 2.5e-6
    with pytest.raises(FigureError, match="not covered"):
        hd3_dbc(time[keep], signal[keep], 1e-6, 2e-6)
