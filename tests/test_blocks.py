# ==========================================================================
# test_blocks.py  Block figures, their record and the table command
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas import table
from clatune_meas.blocks import (CHANGES, WIDTHS, BlockFigures, FiguresError, charge_line, parse_record,
                                 read_record, record_text)
from clatune_meas.percycle import CYCLE
from clatune_meas.windows import generator_line, read_table

SLOPE = 1.14e-3 * CYCLE / 84e-12
LAG   = 3.4e-9
RUN   = "made here from an ideal integrator"


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def lagged_changes(slope, lag, loss=0.0):
    """Change of an integrator with a first-order lag per volt held, for a
    window of w cycles: settled, and read one cycle after the window ends."""
    settled, next_sample = {}, {}
    for width in WIDTHS:
        on = width * CYCLE - loss
        # The lag lags the ramp by slope lag, and that error decays once it stops.
        behind = lag * (1 - math.exp(-on / lag)) * math.exp(-CYCLE / lag)
        settled[width] = slope * on / CYCLE
        next_sample[width] = slope * (on - behind) / CYCLE
    return settled, next_sample


def record_values(settled, next_sample=None):
    # A2 takes the same charge on 192 pF in place of 84 pF.
    values = {f"dv_w{width}": change for width, change in settled.items()}
    values |= {f"dv2_w{width}": change * 84 / 192 for width, change in settled.items()}
    for width, change in (next_sample or {}).items():
        values[f"dvnext_w{width}"] = change
    values |= {"sample_gain": 0.955, "prev_pct": 1.8, "gm0_ms": 1.14, "lag1_ns": LAG * 1e9,
               "lag2_ns": 2.9, "a0_db": 68.0, "c1_pf": 84.0, "c2_pf": 192.0,
               "lead1_ns": 1.7, "lead2_ns": 9.0, "sample_gain2": 0.99, "prev2_pct": 4.0,
               "gain_in": 0.998, "prev_in_pct": 2.0}
    return values


def write_record(path, values, run=RUN):
    text = record_text(values, run)
    extra = [f"{name} = {value:.6g}" for name, value in values.items() if name.startswith("dvnext")]
    path.write_text(text + "\n".join(extra) + "\n")
    return path


# --------------------------------------------------------------------------
# Charge line
# --------------------------------------------------------------------------

def test_charge_line_gives_back_a_known_slope_and_loss():
    changes = [SLOPE * (width - 0.3) for width in WIDTHS]
    slope, loss = charge_line(WIDTHS, changes)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert loss == pytest.approx(0.3 * CYCLE, rel=1e-6)


def test_charge_line_of_a_gain_only_has_no_loss():
    slope, loss = charge_line(WIDTHS, [0.5 * SLOPE * width for width in WIDTHS])
    assert slope == pytest.approx(0.5 * SLOPE)
    assert abs(loss) < 1e-15


@pytest.mark.parametrize("widths, changes, reason", [
    ((2, 4), (0.1, 0.2), "three window widths"),
    ((2, 4, 8), (0.1, 0.2), "three window widths"),
    ((2, 4, 8), (0.1, float("nan"), 0.3), "not finite"),
    ((2, 4, 8), (0.3, 0.2, 0.1), "falls"),
    ((2, 4, 8, 12), (0.08, 0.17, 0.5, 0.5), "off a line"),
])
def test_garbled_charge_line_fails(widths, changes, reason):
    with pytest.raises(FiguresError, match=reason):
        charge_line(widths, changes)


# --------------------------------------------------------------------------
# Lag is no loss
# --------------------------------------------------------------------------

def test_lag_alone_reads_as_no_loss_when_settled():
    settled, next_sample = lagged_changes(SLOPE, LAG)
    figures = BlockFigures.from_values(record_values(settled, next_sample))
    assert abs(figures.loss) < 1e-12
    assert figures.slope == pytest.approx(SLOPE, rel=1e-9)

    # Read at the next sample, the same integrator would show up to
    # lag exp(-Tc / lag) of loss (1.36 ns), which the lag state already holds.
    _, unsettled_loss = charge_line(WIDTHS, [next_sample[width] for width in WIDTHS])
    assert 1.0e-9 < unsettled_loss < LAG * math.exp(-CYCLE / LAG)


def test_table_command_finds_no_loss_in_a_lag_only_record(tmp_path, capsys):
    settled, next_sample = lagged_changes(SLOPE, LAG)
    record = write_record(tmp_path / "figures.txt", record_values(settled, next_sample))
    path = tmp_path / "table.sv"
    table.main(["--figures", str(record), "--damping", "--write", str(path)])
    printed = capsys.readouterr().out
    assert "window loss 0.000 ns" in printed
    assert f"Block figures of {RUN}:" in path.read_text()
    comments = " ".join(line.lstrip("/ ") for line in path.read_text().splitlines() if line.startswith("//"))
    assert "window loss 0.000 ns" in " ".join(comments.split())
    assert generator_line(path).startswith("// Generated by `python3 -m clatune_meas.table --figures ")


def test_window_that_opens_with_the_frame_reads_its_own_loss():
    settled, _ = lagged_changes(SLOPE, LAG, loss=0.1e-9)
    settled[15] -= SLOPE * 0.47e-9 / CYCLE
    figures = BlockFigures.from_values(record_values(settled))
    assert figures.loss == pytest.approx(0.1e-9, abs=1e-15)
    assert figures.start_loss == pytest.approx(0.47e-9, rel=1e-6)
    assert figures.filter_fields()["start_loss"] == figures.start_loss


def test_table_command_reads_a_known_loss(tmp_path, capsys):
    settled, _ = lagged_changes(SLOPE, LAG, loss=0.5e-9)
    record = write_record(tmp_path / "figures.txt", record_values(settled))
    table.main(["--figures", str(record)])
    assert "window loss 0.500 ns" in capsys.readouterr().out


def test_command_writes_what_it_prints(tmp_path, capsys):
    settled, _ = lagged_changes(SLOPE, LAG)
    record = write_record(tmp_path / "figures.txt", record_values(settled))
    path = tmp_path / "table.sv"
    arguments = ["--figures", str(record), "--damping", "--write", str(path)]
    table.main(arguments)
    assert f"`python3 -m clatune_meas.table {' '.join(arguments)}` from python/" in path.read_text()
    damping, coupling = read_table(path)
    printed = [line.split() for line in capsys.readouterr().out.splitlines() if line[:3].strip().isdigit()]
    assert [int(row[2]) for row in printed] == coupling[2:]
    assert [int(row[1]) for row in printed] == damping[2:]


def test_figures_feed_the_calculation_and_the_model():
    settled, _ = lagged_changes(SLOPE, LAG, loss=0.2e-9)
    figures = BlockFigures.from_values(record_values(settled))
    fields = figures.filter_fields()
    assert fields["gm0"] == pytest.approx(1.14e-3, rel=1e-6)
    assert fields["loss"] == pytest.approx(0.2e-9, rel=1e-6)
    assert fields["lag2"] == pytest.approx(2.9e-9)
    assert fields["c2"] == pytest.approx(192e-12, rel=1e-6)
    assert fields["lead2"] == pytest.approx(9e-9)
    assert fields["residual"] == pytest.approx(0.018)
    assert fields["residual_feedback"] == pytest.approx(0.04)
    assert fields["gain_input"] == pytest.approx(0.998)
    parameters = figures.model_parameters()
    assert parameters["SAMPLE_GAIN"] == pytest.approx(0.955)
    assert parameters["A0"] == pytest.approx(10 ** (68 / 20))
    assert parameters["C2"] == pytest.approx(192e-12)


# --------------------------------------------------------------------------
# Garbled records
# --------------------------------------------------------------------------

def good_text():
    settled, _ = lagged_changes(SLOPE, LAG)
    return record_text(record_values(settled), RUN)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace(f"# run: {RUN}\n", ""), "one '# run:' line"),
    (lambda text: text + "# run: another\n", "one '# run:' line"),
    (lambda text: text.replace("sample_gain = 0.955", "sample_gain = x"), "not a number"),
    (lambda text: text.replace("sample_gain = 0.955", "sample_gain = inf"), "not finite"),
    (lambda text: text + "sample_gain = 0.9\n", "given twice"),
    (lambda text: text + "sample gain 0.9\n", "not a 'name = value' line"),
])
def test_garbled_record_fails(edit, reason):
    with pytest.raises(FiguresError, match=reason):
        parse_record(edit(good_text()))


@pytest.mark.parametrize("name", [CHANGES[2], "dv2_w12", "lead2_ns", "sample_gain", "lag2_ns", "c1_pf"])
def test_record_without_a_figure_fails(tmp_path, name):
    text = "".join(line + "\n" for line in good_text().splitlines() if not line.startswith(name + " "))
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(FiguresError, match=f"missing figures: {name}"):
        read_record(path)


@pytest.mark.parametrize("name, value, reason", [
    ("sample_gain", 0.3, "sample gain"), ("gain_in", 1.6, "sample gain"),
    ("prev_pct", -11.0, "previous sample"), ("prev2_pct", 60.0, "previous sample"),
    ("lag1_ns", 0.0, "lag"), ("c2_pf", -5.0, "C1 and C2"),
])
def test_record_out_of_range_fails(name, value, reason):
    settled, _ = lagged_changes(SLOPE, LAG)
    with pytest.raises(FiguresError, match=reason):
        BlockFigures.from_values(record_values(settled) | {name: value})


def test_missing_record_fails(tmp_path):
    with pytest.raises(FiguresError, match="cannot be read"):
        read_record(tmp_path / "none.txt")


def test_table_command_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("dv_w2 = 0.1\n")
    with pytest.raises(SystemExit) as stop:
        table.main(["--figures", str(path)])
    assert stop.value.code == 1
