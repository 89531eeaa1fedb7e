# ==========================================================================
# test_percycle.py  Per-cycle calculation and window table
# ==========================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas import percycle, table
from clatune_meas.percycle import CYCLE, Filter, on_flags, poles, simulate_step, step_fit
from clatune_meas.table import build, centre, corner_of, predicted
from clatune_meas.tracking import Tracking, TrackingError, parse_tracking, record_text
from clatune_meas.windows import TableError, generator_line, parse_table, read_table, render

IDEAL = Filter(lag=0.0, residual=0.0)


# --------------------------------------------------------------------------
# Windows
# --------------------------------------------------------------------------

def test_windows_end_before_the_common_sample():
    flags = on_flags(Filter(), 15, 16)
    feed, damping, coupling = (np.array(column) for column in zip(*flags))
    assert list(np.flatnonzero(feed)) == list(range(0, 30))
    assert list(np.flatnonzero(coupling)) == list(range(30 - 24, 30))
    assert not any(feed[30:]) and not any(damping[30:]) and not any(coupling[30:])


def test_low_range_windows_sit_at_the_frame_end():
    flags = on_flags(Filter(), 4, 128)
    feed = [half for half, (on, _, _) in enumerate(flags) if on]
    assert feed == list(range(254 - 8, 254))


def test_window_longer_than_a_frame_is_refused():
    wide = Filter(coupling=(31,) * 16)
    with pytest.raises(ValueError, match="does not fit"):
        simulate_step(wide, 4, 16, 0.2e-6)


# --------------------------------------------------------------------------
# Simulation against a fine time step
# --------------------------------------------------------------------------

def brute_force(filt, code, cycles, frames, substeps=100):
    """Forward integration at a half cycle / substeps, vout at each frame's track start."""
    flags = on_flags(filt, code, cycles)
    dt = CYCLE / 2 / substeps
    v1 = v2 = out1 = out2 = 0.0
    held = dict(input=0.0, feedback=0.0, damping=0.0, coupling=0.0)
    eps = filt.residual
    readings = []
    for frame in range(frames):
        vin = 1.0 if frame >= 2 else 0.0
        for half, (feed, damping, coupling) in enumerate(flags):
            if half == 2 * cycles - 2:
                readings.append(out2)
            current1 = filt.gm0 * (feed * (held["input"] - held["feedback"]) - damping * held["damping"])
            current2 = filt.gm0 * coupling * held["coupling"]
            for _ in range(substeps):
                v1 += current1 / filt.c1 * dt
                v2 += current2 / filt.c2 * dt
                out1 += (v1 - out1) * dt / filt.lag
                out2 += (v2 - out2) * dt / filt.lag
        # The cells take the levels, the lagged outputs are only read.
        held = {"input": (1 - eps) * vin + eps * held["input"],
                "feedback": (1 - eps) * v2 + eps * held["feedback"],
                "damping": (1 - eps) * v1 + eps * held["damping"],
                "coupling": (1 - eps) * v1 + eps * held["coupling"]}
    return np.array(readings)


def test_exact_frames_match_fine_steps():
    filt = Filter(lag=4e-9, residual=0.02)
    record = simulate_step(filt, 8, 16, 0.8e-6, points=4)
    per_frame = 2 * 16 * 4
    exact = record["vout"][(2 * 16 - 2) * 4::per_frame][:18]
    reference = brute_force(filt, 8, 16, 18)
    assert np.max(np.abs(exact - reference)) < 2e-4
    assert np.max(np.abs(reference)) > 0.5


def test_record_has_one_track_pulse_a_frame():
    record = simulate_step(Filter(), 8, 16, 0.5e-6)
    high = record["trk"] > 0.6
    starts = record["time"][1:][high[1:] & ~high[:-1]]
    assert np.allclose(np.diff(starts), 50e-9, atol=1e-15)
    assert np.all(np.mod(starts + CYCLE + 1e-12, 50e-9) < 2e-12 + 0.4e-9)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_dc_gain_is_one():
    record = simulate_step(Filter(), 8, 16, 12e-6)
    assert record["vout"][-1] == pytest.approx(1.0, abs=1e-5)


def test_ideal_poles_meet_the_forward_euler_polynomial():
    # z^2 - (2 - d1) z + (1 - d1 + d1 d2) with widths in half cycles
    code, coupling = 8, 17
    filt = replace(IDEAL, coupling=(coupling,) * 16)
    a = filt.gm0 * CYCLE / 2
    d1, d2 = a * 2 * code / filt.c1, a * coupling / filt.c2
    expected = np.roots([1, -(2 - d1), 1 - d1 + d1 * d2])
    pair, _, _ = poles(filt, code)
    assert sorted(pair, key=lambda z: z.imag) == pytest.approx(sorted(expected, key=lambda z: z.imag), abs=1e-12)


def test_slow_filter_meets_continuous_biquad():
    # Caps 20 times larger put wT near 0.02, where sampling hardly shows.
    slow = replace(IDEAL, c1=20 * 84e-12, c2=20 * 192e-12, coupling=(30,) * 16)
    fit = step_fit(slow, 15, 16, span=40e-6)
    gm = slow.gm0 * 15 / 16
    assert fit.fc == pytest.approx(gm / (2 * math.pi * math.sqrt(slow.c1 * slow.c2)), rel=0.01)
    assert fit.q == pytest.approx(math.sqrt(84 / 192), rel=0.02)
    assert fit.gain == pytest.approx(1.0, rel=0.01)


def test_range_is_exact_from_the_poles():
    for filt in (Filter(), Filter(lag=5.2e-9, residual=0.02)):
        _, high, _ = poles(filt, 15, 16)
        _, low, _ = poles(filt, 15, 128)
        assert low / high == pytest.approx(1 / 8, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="fit reads 1.8 % above the poles at the operating point")
def test_low_range_staircase_fit_meets_its_poles():
    damping, coupling = read_table(percycle.TABLE_PATH)
    filt = Filter(damping=tuple(damping), coupling=tuple(coupling))
    fit = step_fit(filt, 15, 128)
    _, fc, _ = poles(filt, 15, 128)
    assert fit.fc == pytest.approx(fc, rel=0.015)


def test_low_range_staircase_fit_near_its_poles():
    # The forward-Euler staircase is no delayed biquad, so 15 readings over
    # 6 us leave a bias of about +1.8 % at 3.5 ns of lag and +4 % ideal.
    damping, coupling = read_table(percycle.TABLE_PATH)
    for filt, limit in ((Filter(damping=tuple(damping), coupling=tuple(coupling)), 0.025),
                        (replace(IDEAL, damping=tuple(damping), coupling=tuple(coupling)), 0.05)):
        fit = step_fit(filt, 15, 128)
        _, fc, q = poles(filt, 15, 128)
        assert 0 < fit.fc / fc - 1 < limit
        assert fit.q == pytest.approx(q, rel=0.03)
        assert fit.gain == pytest.approx(1.0, rel=0.01)


# --------------------------------------------------------------------------
# Window table
# --------------------------------------------------------------------------

def test_ideal_table_meets_the_target_poles():
    # Within half a step of the coupling width: one half cycle in n_C moves
    # d2 by 1/n_C, and fc and Q by about 1/(2 n_C) each.
    filt = replace(IDEAL, c1=82e-12)
    damping, coupling = build(filt)
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))
    for code in range(2, 16):
        _, fc, q = poles(tabled, code)
        assert abs(fc / (code * 100e3) - 1) < 1 / (4 * coupling[code]) + 0.005, code
        assert abs(q * math.sqrt(2) - 1) < 1 / (4 * coupling[code]) + 0.03, code
        assert damping[code] == 2 * code
    assert coupling[0] == coupling[1] == coupling[2]


def test_ideal_table_with_damping_meets_the_target_poles():
    filt = replace(IDEAL, c1=82e-12)
    damping, coupling = build(filt, use_damping=True)
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))
    for code in range(4, 16):
        _, fc, q = poles(tabled, code)
        assert abs(fc / (code * 100e3) - 1) < 0.04, code
        assert q == pytest.approx(1 / math.sqrt(2), rel=0.04), code


def test_fit_passes_aim_the_step_fits_at_the_target():
    # The rows judge step fits, which read a staircase a little off its poles,
    # so a pass that aims the poles by the fits' ratio brings the fits closer.
    filt = replace(Filter(), c1=82e-12)

    def worst(tables):
        tabled = replace(filt, damping=tuple(tables[0]), coupling=tuple(tables[1]))
        return max(abs(step_fit(tabled, code, 16).fc / (code * 100e3) - 1) for code in (4, 8, 15))

    assert worst(build(filt, fit_passes=1)) < worst(build(filt))


def test_suggested_c1_meets_the_forward_euler_sum():
    # Without lag the sum is 2 - d1 with d1 = Gm0 Tc n / C1, so the best C1
    # over the codes follows from the target sums in closed form.
    codes = range(2, 16)
    a = IDEAL.gm0 * CYCLE
    target = {n: 2 - sum(table.target_poles(n)).real for n in codes}
    expected = sum((a * n) ** 2 for n in codes) / sum(a * n * target[n] for n in codes)
    assert table.suggest_c1(IDEAL, IDEAL.coupling) == pytest.approx(expected, rel=1e-3)


# --------------------------------------------------------------------------
# Centring over measured corners
# --------------------------------------------------------------------------

CENTRED = replace(Filter(), c1=82e-12)
TRACKED = tuple(range(4, 16))


def measured_corner(filt, damping, coupling, shifts):
    """A corner whose transistors read the calculation's tracking plus shifts (fractions by code)."""
    tabled = replace(filt, damping=tuple(damping), coupling=tuple(coupling))
    fits = {code: step_fit(tabled, code, 16) for code in TRACKED}
    errors = {code: fits[code].fc / fits[15].fc * 15 / code - 1 + shifts.get(code, 0.0) for code in TRACKED[:-1]}
    tracking = Tracking(errors, {code: fits[code].q for code in TRACKED}, tuple(damping), tuple(coupling), "case")
    return corner_of(FilterFigures(filt), tracking, "case")


class FilterFigures:
    """Block figures that give a chosen Filter, without its table."""

    def __init__(self, filt):
        self.fields = {key: value for key, value in filt.__dict__.items() if key not in ("damping", "coupling")}

    def filter_fields(self):
        return dict(self.fields)


def test_corner_offsets_are_the_measured_shifts():
    damping, coupling = build(CENTRED)
    corner = measured_corner(CENTRED, damping, coupling, {6: 0.04, 9: -0.03})
    assert corner.offsets[6] == pytest.approx(0.04, abs=1e-9)
    assert corner.offsets[9] == pytest.approx(-0.03, abs=1e-9)
    assert corner.offsets[4] == pytest.approx(0.0, abs=1e-9)
    assert corner.q_scales[8] == pytest.approx(1.0, abs=1e-9)


def test_centring_moves_a_code_against_its_measured_error():
    # A code read 4 % fast ends within half a step of n/15, where the table
    # centred on the calculation alone leaves it about 4 % off: one half
    # cycle moves fc by about 1/(2 n_C).
    damping, coupling = build(CENTRED)
    plain = measured_corner(CENTRED, damping, coupling, {})
    shifted = measured_corner(CENTRED, damping, coupling, {6: 0.04})
    plain_damping, plain_coupling = centre([plain], damping, coupling, passes=1, reach=2, keep=1)
    new_damping, new_coupling = centre([shifted], damping, coupling, passes=1, reach=2, keep=1)
    assert predicted(shifted, plain_damping, plain_coupling)[0][6] > 0.03
    tracking, q, _ = predicted(shifted, new_damping, new_coupling)
    for code in range(4, 15):
        assert abs(tracking[code]) < 1 / (4 * new_coupling[code]) + 0.005, code
    assert all(table.Q_BAND[0] <= value <= table.Q_BAND[1] for value in q.values())


@pytest.mark.parametrize("first, second", [(0.05, -0.01), (-0.01, 0.05)])
def test_centring_splits_two_corners(first, second):
    # Two corners 6 points apart at code 8 are each left about 3 points off,
    # whichever is given first.
    damping, coupling = build(CENTRED)
    corners = [measured_corner(CENTRED, damping, coupling, {8: shift}) for shift in (first, second)]
    new_damping, new_coupling = centre(corners, damping, coupling, passes=1, reach=2, keep=1)
    errors = sorted(predicted(corner, new_damping, new_coupling)[0][8] for corner in corners)
    assert errors[0] == pytest.approx(-0.03, abs=1 / (4 * new_coupling[8]) + 0.005)
    assert errors[1] == pytest.approx(0.03, abs=1 / (4 * new_coupling[8]) + 0.005)
    assert errors[1] - errors[0] == pytest.approx(0.06, abs=0.005)


def test_tracking_record_round_trip():
    errors = {code: (code - 9) / 1000 for code in TRACKED[:-1]}
    q = {code: 0.7 + code / 1000 for code in TRACKED}
    damping = tuple(range(4, 20))
    coupling = tuple(range(5, 21))
    tracking = parse_tracking(record_text(errors, q, damping, coupling, "case run"))
    assert tracking.run == "case run"
    assert tracking.damping == damping and tracking.coupling == coupling
    assert tracking.errors == pytest.approx(errors, abs=1e-6)
    assert tracking.q == pytest.approx(q, abs=1e-4)


GOOD_RECORD = record_text({code: 0.0 for code in TRACKED[:-1]}, {code: 0.7 for code in TRACKED},
                          tuple([4] * 16), tuple([5] * 16), "case run")


@pytest.mark.parametrize("text, reason", [
    (GOOD_RECORD.replace("err7_pct = 0.0000\n", ""), "err7_pct is missing"),
    (GOOD_RECORD.replace("q9 = 0.7000", "q9 = fast"), "q9 is not a number"),
    (GOOD_RECORD.replace("q9 = 0.7000", "q9 = nan"), "q9 is not finite"),
    (GOOD_RECORD.replace("damping_half = 4 4", "damping_half = 4"), "needs 16 entries"),
    (GOOD_RECORD.replace("coupling_half = 5", "coupling_half = 1"), "needs 16 entries"),
    (GOOD_RECORD + "# run: another\n", "expected one '# run:' line, found 2"),
    (GOOD_RECORD + "q9 = 0.7\n", "q9 is given twice"),
    (GOOD_RECORD + "gain = 1\n", "unknown names gain"),
    (GOOD_RECORD + "not a line\n", "not a 'name = value' line"),
])
def test_garbled_tracking_record_fails(text, reason):
    with pytest.raises(TrackingError, match=reason):
        parse_tracking(text, "case")


def test_table_round_trip(tmp_path):
    damping = [4, 4, 4, 7, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 30]
    coupling = [5, 5, 5, 7, 9, 11, 13, 15, 17, 18, 20, 21, 23, 24, 26, 27]
    path = tmp_path / "pulsegen_table.sv"
    path.write_text(render(damping, coupling, "python3 -m clatune_meas.table --gm0 1"))
    assert read_table(path) == (damping, coupling)


def table_function(name, entries):
    items = "".join(f"    4'd{index}: {name} = {entry};\n" for index, entry in enumerate(entries))
    return (f"function automatic logic [4:0] {name}(input logic [3:0] width);\n"
            f"  case (width)\n{items}  endcase\nendfunction\n")


@pytest.mark.parametrize("text, reason", [
    ("", "expected one DAMPING_HALF"),
    (table_function("DAMPING_HALF", ["5'd4"]) + table_function("COUPLING_HALF", ["5'd4"]),
     "holds 1 entries"),
    (table_function("DAMPING_HALF", ["5'd4"] * 15 + ["4"]) + table_function("COUPLING_HALF", ["5'd4"] * 16),
     "is not 5'd"),
    (table_function("DAMPING_HALF", ["5'd1"] * 16) + table_function("COUPLING_HALF", ["5'd4"] * 16),
     "outside 2 to 30"),
    (table_function("DAMPING_HALF", ["5'd4"] * 16).replace("4'd7:", "4'd6:")
     + table_function("COUPLING_HALF", ["5'd4"] * 16), "is not entry 4'd7"),
])
def test_garbled_table_fails(text, reason):
    with pytest.raises(TableError, match=reason):
        parse_table(text, "case")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot be read"):
        read_table(tmp_path / "none.sv")


# --------------------------------------------------------------------------
# Window loss, sample gain and lags
# --------------------------------------------------------------------------

def test_window_loss_scales_the_currents():
    # n = 4: feed and damping windows of 8 half cycles (12.5 ns), coupling of 10.
    coupling_table = tuple(10 if code == 4 else 2 * max(code, 2) for code in range(16))
    filt = replace(IDEAL, coupling=coupling_table, loss=1.25e-9)
    feed, damping, coupling = filt.gains(4)
    assert feed == pytest.approx(0.9)
    assert damping == pytest.approx(0.9)
    assert coupling == pytest.approx(1 - 1.25 / 15.625)


def test_each_position_takes_its_own_gain_and_residual():
    filt = replace(IDEAL, sample_gain=0.95, residual=0.1, gain_input=0.99, residual_input=0.02,
                   gain_feedback=0.97, residual_feedback=0.05)
    slopes = (np.zeros(percycle.STATES), np.zeros(percycle.STATES))
    matrix = percycle.sample_matrix(filt, slopes)
    for held, source, gain, residual in ((percycle.HELD_INPUT, percycle.INPUT, 0.99, 0.02),
                                         (percycle.HELD_FEEDBACK, percycle.V2, 0.97, 0.05),
                                         (percycle.HELD_DAMPING, percycle.V1, 0.95, 0.1),
                                         (percycle.HELD_COUPLING, percycle.V1, 0.95, 0.1)):
        assert matrix[held, source] == pytest.approx((1 - residual) * gain)
        assert matrix[held, held] == pytest.approx(residual)
    # without their own figures, input and feedback take the A1 residual
    plain = percycle.sample_matrix(replace(IDEAL, residual=0.1), slopes)
    assert plain[percycle.HELD_INPUT, percycle.HELD_INPUT] == pytest.approx(0.1)


def test_lag_shapes_only_the_reading():
    # The cells take the integrators' levels, so the lag leaves the poles
    # alone and only moves the output that the step fit reads.
    base = Filter(lag=3e-9, residual=0.01)
    slow = replace(base, lag=1e-9, lag2=6e-9)
    assert sorted(poles(slow, 8)[0], key=lambda z: z.imag) == pytest.approx(
        sorted(poles(base, 8)[0], key=lambda z: z.imag), abs=1e-12)
    assert step_fit(slow, 8, 16).fc != pytest.approx(step_fit(base, 8, 16).fc, rel=1e-4)


def test_lead_of_a2_meets_its_recursion():
    # Without lag, residual, loss or gain, the feedback cell takes
    # V2 + lead2 Gm0 V1[k-1] / C2, because the coupling window ends with the
    # frame's windows and its current is Gm0 times the held V1[k-1]. The
    # state (V1, V2, V1[k-1]) then follows a 3 x 3 recursion.
    code, coupling = 8, 17
    lead = 9e-9
    filt = replace(IDEAL, coupling=(coupling,) * 16, lead2=lead)
    a = filt.gm0 * CYCLE / 2
    d_feed = d_damp = a * 2 * code / filt.c1
    d_coup = a * coupling / filt.c2
    e = lead * filt.gm0 / filt.c2
    matrix = np.array([[1 - d_damp, -d_feed, -d_feed * e], [d_coup, 1, 0], [1, 0, 0]])
    expected = sorted(np.linalg.eigvals(matrix), key=abs)[-2:]
    pair, _, q = poles(filt, code)
    assert sorted(pair, key=lambda z: z.imag) == pytest.approx(sorted(expected, key=lambda z: z.imag), abs=1e-9)
    assert q < poles(replace(filt, lead2=0.0), code)[2] - 0.02


def test_start_loss_acts_on_windows_that_open_with_the_frame():
    # At n = 15 the feed window (30 half cycles) opens with the frame, the
    # damping window of 28 half cycles a cycle later.
    filt = replace(IDEAL, start_loss=1e-9, damping=(28,) * 16)
    feed, damping, coupling = filt.gains(15)
    assert feed == pytest.approx(1 - 1e-9 / (15 * CYCLE))
    assert damping == pytest.approx(1.0) and coupling == pytest.approx(1.0)
    assert filt.gains(14) == pytest.approx((1.0, 1.0, 1.0))


# --------------------------------------------------------------------------
# Generator line of the table file
# --------------------------------------------------------------------------

def test_generator_line_names_the_committed_command():
    line = generator_line(percycle.TABLE_PATH)
    assert line.startswith("// Generated by `python3 -m clatune_meas.table ")
    assert "--write ../rtl/pulsegen_table.sv" in line


@pytest.mark.parametrize("text", ["package pulsegen_table;\nendpackage\n",
                                  "// Generated by `a`\n// Generated by `b`\n"])
def test_generator_line_missing_or_repeated_fails(tmp_path, text):
    path = tmp_path / "table.sv"
    path.write_text(text)
    with pytest.raises(TableError):
        generator_line(path)


def test_generator_line_of_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        generator_line(tmp_path / "none.sv")
