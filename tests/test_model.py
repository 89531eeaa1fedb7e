# ==========================================================================
# test_model.py  Real-number model against the per-cycle calculation
# ==========================================================================

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from clatune_meas.percycle import CYCLE, HIGH_CYCLES, TABLE_PATH, Filter, step_fit
from clatune_meas.post import measure_step
from clatune_meas.windows import read_table

BUILD  = ROOT / "build" / "tests" / "model"
CODE   = 8
WINDOW = 2e-6
STOP   = 2.22e-6
FRAME  = HIGH_CYCLES * CYCLE

# The calculation has no op-amp gain, so A0 is made large here.
TYPICAL = {
    "GM0":      1.1435e-3,
    "C1":       84e-12,
    "C2":       192e-12,
    "A0":       1e9,
    "LAG1":     3.4e-9,
    "LAG2":     3.4e-9,
    "RESIDUAL": 0.018,
    "RESIDUAL_FEEDBACK": 0.018,
    "RESIDUAL_INPUT": 0.018,
}


def calculation(parameters):
    damping, coupling = read_table(TABLE_PATH)
    return Filter(gm0=parameters["GM0"], c1=parameters["C1"], c2=parameters["C2"],
                  lag=parameters["LAG1"], residual=parameters["RESIDUAL"],
                  damping=tuple(damping), coupling=tuple(coupling))


def make(*arguments):
    for tool in ("make", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    result = subprocess.run(["make", "--no-print-directory", "-f", "model/model.mk", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make {' '.join(arguments)} failed:\n" + result.stdout + result.stderr)
    return result.stdout


def model_step(name, parameters):
    """Fit of a high-range step at n = 8 on a model built with these parameters."""
    folder = BUILD / name
    words = " ".join(f"{key}={value!r}" for key, value in parameters.items())
    record = folder / f"step_n{CODE}.txt"
    record.unlink(missing_ok=True)
    output = make("model-step", f"MODEL_DIR={folder}", f"MODEL_PARAMS={words}", "MODEL_RANGE=0",
                  f"MODEL_CODE={CODE}", f"MODEL_STOP={STOP}", f"MODEL_RECORD={record}")
    assert f"GM0 {parameters['GM0']:g} S" in output
    return measure_step(record, WINDOW, FRAME)


@pytest.fixture(scope="module")
def typical():
    return model_step("typical", TYPICAL)


@pytest.fixture(scope="module")
def doubled():
    return model_step("doubled", TYPICAL | {"GM0": 2 * TYPICAL["GM0"]})


# --------------------------------------------------------------------------
# Tests
# --------------------------------------------------------------------------

def test_lint_is_clean():
    make("model-lint")


def test_step_meets_the_calculation(typical):
    expected = step_fit(calculation(TYPICAL), CODE, HIGH_CYCLES, WINDOW)
    assert typical.fc == pytest.approx(expected.fc, rel=0.01)
    assert typical.q == pytest.approx(expected.q, rel=0.01)
    assert typical.gain == pytest.approx(1.0, abs=0.01)
    assert typical.t_sample == pytest.approx(218.75e-9, abs=1e-12)


def test_doubled_gm0_follows_the_calculation(typical, doubled):
    # Both Gm0/C ratios double, so fc nearly doubles. Forward Euler moves it
    # by a few percent at this code.
    filt = calculation(TYPICAL)
    expected = (step_fit(replace(filt, gm0=2 * filt.gm0), CODE, HIGH_CYCLES, WINDOW).fc
                / step_fit(filt, CODE, HIGH_CYCLES, WINDOW).fc)
    ratio = doubled.fc / typical.fc
    assert 1.8 < expected < 2.2
    assert ratio == pytest.approx(expected, rel=0.01)


def test_sample_gain_scales_the_cells_on_a1():
    # A held value of SAMPLE_GAIN of V1 is the same as a coupling and a
    # damping cell of SAMPLE_GAIN Gm0. The DC gain stays 1, because V1 is zero
    # at DC.
    gain = 0.95
    scaled = model_step("sample_gain", TYPICAL | {"SAMPLE_GAIN": gain})
    filt = calculation(TYPICAL)
    expected = step_fit(replace(filt, sample_gain=gain), CODE, HIGH_CYCLES, WINDOW)
    plain = step_fit(filt, CODE, HIGH_CYCLES, WINDOW)
    assert scaled.fc == pytest.approx(expected.fc, rel=0.01)
    assert scaled.q == pytest.approx(expected.q, rel=0.01)
    assert abs(expected.fc / plain.fc - 1) > 0.01
    assert scaled.gain == pytest.approx(1.0, abs=0.01)


def test_leads_gains_and_start_loss_follow_the_calculation():
    # The figures that the frame bench gives beyond the first model: the
    # leads of both integrators at the sample, each position's own gain and
    # residual, and the extra loss of a window that opens with the frame.
    extra = {"LEAD1": 1.5e-9, "LEAD2": 8.5e-9, "GAIN_FEEDBACK": 0.985, "RESIDUAL_FEEDBACK": 0.05,
             "GAIN_INPUT": 0.995, "RESIDUAL_INPUT": 0.02, "SAMPLE_GAIN": 0.99, "START_LOSS": 0.5e-9}
    stepped = model_step("figures", TYPICAL | extra)
    filt = replace(calculation(TYPICAL), lead1=1.5e-9, lead2=8.5e-9, gain_feedback=0.985,
                   residual_feedback=0.05, gain_input=0.995, residual_input=0.02, sample_gain=0.99,
                   start_loss=0.5e-9)
    expected = step_fit(filt, CODE, HIGH_CYCLES, WINDOW)
    assert stepped.fc == pytest.approx(expected.fc, rel=0.005)
    assert stepped.q == pytest.approx(expected.q, rel=0.005)
    assert expected.q < step_fit(calculation(TYPICAL), CODE, HIGH_CYCLES, WINDOW).q - 0.02


def test_window_loss_follows_the_calculation(typical):
    # 0.7 ns of every window is 5.6 % of the feed windows at n = 4 and 2.8 %
    # at n = 8, so fc falls by a few percent.
    loss = 0.7e-9
    lossy = model_step("loss", TYPICAL | {"LOSS": loss})
    expected = step_fit(replace(calculation(TYPICAL), loss=loss), CODE, HIGH_CYCLES, WINDOW)
    assert lossy.fc == pytest.approx(expected.fc, rel=0.005)
    assert lossy.q == pytest.approx(expected.q, rel=0.005)
    assert lossy.fc < 0.985 * typical.fc
