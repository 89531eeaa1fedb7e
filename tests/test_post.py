# ==========================================================================
# test_post.py  Bench post scripts on synthetic records
# ==========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from clatune_meas.biquad import step_response

CASES = ROOT / "tests" / "cases"


CYCLE = 3.125e-9
EDGE  = 50e-12


def write_record(path, time, vout, vin, trk=None):
    columns = [time, vout, vin] + ([] if trk is None else [trk])
    names = ["time", "vout", "vin"] + ([] if trk is None else ["trk"])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_step(path, fc, q, gain, delay, window, frame=50e-9, amplitude=0.1, seed=5, trk=True):
    """Biquad step launched in a track cycle, the model starting at its falling edge."""
    rng = np.random.default_rng(seed)
    t_sample = 4 * frame
    t_step = t_sample - CYCLE / 2
    end = t_sample + window + frame
    ends = frame * np.arange(1, int(end / frame) + 1)
    corners = np.concatenate([ends + offset for offset in (-CYCLE - EDGE / 2, -CYCLE, -CYCLE + EDGE / 2,
                                                           -EDGE / 2, 0.0, EDGE / 2)]
                             + [[t_step - EDGE / 2, t_step + EDGE / 2]])
    corners = corners[corners < end]
    time = np.unique(np.concatenate([np.linspace(0, end, 3000), rng.uniform(0, end, 3000), corners]))
    vin = amplitude * np.clip((time - t_step) / EDGE + 0.5, 0, 1)
    vout = 0.3 + gain * amplitude * step_response(time - t_sample - delay, fc, q) * (time >= t_step)
    position = np.mod(time, frame)
    rise = np.clip((position - (frame - CYCLE)) / EDGE + 0.5, 0, 1)
    fall = np.clip((frame - position) / EDGE + 0.5, 0, 1)
    pulse = 1.2 * np.maximum(np.minimum(rise, fall), np.clip(0.5 - position / EDGE, 0, 1))
    write_record(path, time, vout, vin, pulse if trk else None)


def run(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


# --------------------------------------------------------------------------
# Tuning
# --------------------------------------------------------------------------

def tuning_records(folder, scale4, scale8):
    write_step(folder / "step_n4.txt",  400e3 * scale4, 0.75, -0.95, 2e-9,  3e-6)
    write_step(folder / "step_n8.txt",  800e3 * scale8, 0.72, -0.95, 18e-9, 2e-6)
    write_step(folder / "step_n15.txt", 1.5e6,          1.10, -0.95, 45e-9, 2e-6)


@pytest.mark.parametrize("scale4, scale8", [(1.03, 0.99), (0.99, 1.03)])
def test_tuning_figures(tmp_path, scale4, scale8):
    tuning_records(tmp_path, scale4, scale8)
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["err_pct"] == pytest.approx(3.0, abs=0.02)
    assert figures["err4_pct"] == pytest.approx(100 * (scale4 - 1), abs=0.02)
    assert figures["err8_pct"] == pytest.approx(100 * (scale8 - 1), abs=0.02)
    assert figures["q8"] == pytest.approx(0.72, abs=0.002)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.95), abs=0.01)
    assert figures["fc8_khz"] == pytest.approx(800 * scale8, rel=2e-3)
    assert figures["td8_ns"] == pytest.approx(18.0, abs=0.5)
    assert figures["k8_sign"] == -1


def test_tuning_missing_record(tmp_path):
    tuning_records(tmp_path, 1.0, 1.0)
    (tmp_path / "step_n8.txt").unlink()
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_n8.txt: no such file" in result.stderr


def test_tuning_garbled_records(tmp_path):
    tuning_records(tmp_path, 1.0, 1.0)
    shutil.copy(CASES / "step_short_row.txt", tmp_path / "step_n4.txt")
    (tmp_path / "step_n15.txt").write_text("")
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_n4.txt: line 22 has 2 fields" in result.stderr
    assert "step_n15.txt: file is empty" in result.stderr


def test_tuning_record_without_trk(tmp_path):
    tuning_records(tmp_path, 1.0, 1.0)
    write_step(tmp_path / "step_n8.txt", 800e3, 0.72, -0.95, 18e-9, 2e-6, trk=False)
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_n8.txt: header ['time', 'vout', 'vin'] lacks ['trk']" in result.stderr


def test_tuning_record_short_of_its_window(tmp_path):
    tuning_records(tmp_path, 1.0, 1.0)
    write_step(tmp_path / "step_n4.txt", 400e3, 0.75, -0.95, 2e-9, 2e-6)
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_n4.txt: record ends at" in result.stderr


def test_tuning_record_without_step(tmp_path):
    tuning_records(tmp_path, 1.0, 1.0)
    time = np.linspace(0, 3.5e-6, 500)
    write_record(tmp_path / "step_n4.txt", time, np.full_like(time, 0.3), np.zeros_like(time),
                 np.zeros_like(time))
    result, figures = run("post_tuning.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_n4.txt: vin holds no step" in result.stderr


# --------------------------------------------------------------------------
# Every code
# --------------------------------------------------------------------------

def code_records(folder, scales):
    """Steps of codes 4 to 15, fc n x 100 kHz times its scale (1 where none is given)."""
    for code in range(4, 16):
        window = {4: 3e-6, 5: 2.4e-6}.get(code, 2e-6)
        (folder / f"n{code}").mkdir(exist_ok=True)
        write_step(folder / f"n{code}" / "step.txt", code * 100e3 * scales.get(code, 1.0), 0.72, -0.95,
                   18e-9, window)


@pytest.mark.parametrize("scales, binding, every, worst", [
    ({4: 1.03, 8: 0.98, 6: 0.955}, 3.0, 4.5, 6),
    ({4: 0.98, 8: 1.03, 11: 1.045}, 3.0, 4.5, 11),
])
def test_codes_figures(tmp_path, scales, binding, every, worst):
    code_records(tmp_path, scales)
    result, figures = run("post_codes.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["err_pct"] == pytest.approx(binding, abs=0.03)
    assert figures["every_pct"] == pytest.approx(every, abs=0.03)
    assert figures["worst_code"] == worst
    for code in range(4, 15):
        assert figures[f"err{code}_pct"] == pytest.approx(100 * (scales.get(code, 1.0) - 1), abs=0.03)
    assert figures["q8"] == pytest.approx(0.72, abs=0.002)
    assert figures["fc15_khz"] == pytest.approx(1500, rel=2e-3)


def test_codes_reference_off(tmp_path):
    code_records(tmp_path, {15: 1.05})
    result, figures = run("post_codes.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["every_pct"] == pytest.approx(100 * (1 / 1.05 - 1) * -1, abs=0.03)
    assert figures["err10_pct"] == pytest.approx(100 * (1 / 1.05 - 1), abs=0.03)


def test_codes_missing_and_garbled(tmp_path):
    code_records(tmp_path, {})
    (tmp_path / "n9" / "step.txt").unlink()
    shutil.copy(CASES / "step_short_row.txt", tmp_path / "n12" / "step.txt")
    result, figures = run("post_codes.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "n9/step.txt: no such file" in result.stderr
    assert "n12/step.txt: line 22 has 2 fields" in result.stderr


# --------------------------------------------------------------------------
# Range
# --------------------------------------------------------------------------

@pytest.mark.parametrize("scale_low, scale_high, error", [
    (1.02, 1.00, 2.0),
    (1.00, 1.02, 100 * (1 - 1 / 1.02)),
])
def test_range_figures(tmp_path, scale_low, scale_high, error):
    write_step(tmp_path / "step_low15.txt",  187.5e3 * scale_low, 0.69, -0.98, -110e-9, 6e-6, 400e-9)
    write_step(tmp_path / "step_high15.txt", 1.5e6 * scale_high,  1.10, -0.98, 45e-9,   2e-6)
    result, figures = run("post_range.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["err_pct"] == pytest.approx(error, abs=0.02)
    assert figures["fc_low_khz"] == pytest.approx(187.5 * scale_low, rel=2e-3)
    assert figures["fc_high_khz"] == pytest.approx(1500 * scale_high, rel=2e-3)
    assert figures["td_low_ns"] == pytest.approx(-110, abs=0.5)


def test_range_records_swapped(tmp_path):
    write_step(tmp_path / "step_high15.txt", 187.5e3, 0.69, -0.98, -110e-9, 6e-6, 400e-9)
    write_step(tmp_path / "step_low15.txt",  1.5e6,   1.10, -0.98, 45e-9,   2e-6)
    result, figures = run("post_range.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_low15.txt: trk rising edges are 50.00 ns apart, the frame is 400.00 ns" in result.stderr


def test_range_missing_record(tmp_path):
    write_step(tmp_path / "step_high15.txt", 1.5e6, 1.10, -0.98, 45e-9, 2e-6)
    result, figures = run("post_range.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "step_low15.txt: no such file" in result.stderr


# --------------------------------------------------------------------------
# HD3
# --------------------------------------------------------------------------

def write_tone(path, drive=0.15, hd3_db=-50.0, seed=7):
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([np.linspace(0, 3.1e-6, 3000), rng.uniform(0, 3.1e-6, 3000)]))
    w = 2 * np.pi * 500e3
    vin = drive * np.sin(w * time)
    out = 0.14
    vout = -(out * np.sin(w * time - 0.5) + out * 10 ** (hd3_db / 20) * np.sin(3 * w * time + 0.2))
    write_record(path, time, vout, vin)


def test_hd3_figures(tmp_path):
    write_tone(tmp_path / "hd3.txt")
    result, figures = run("post_hd3.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert figures["fund_mv"] == pytest.approx(140.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.14 / 0.15), abs=0.01)


def test_hd3_wrong_drive(tmp_path):
    write_tone(tmp_path / "hd3.txt", drive=0.075)
    result, figures = run("post_hd3.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "hd3.txt: vin carries 150.0 mVppd" in result.stderr


def test_hd3_short_record(tmp_path):
    time = np.linspace(0, 2.5e-6, 2000)
    write_record(tmp_path / "hd3.txt", time, np.sin(time * 3e6), 0.15 * np.sin(time * 3e6))
    result, figures = run("post_hd3.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "hd3.txt" in result.stderr and "not covered" in result.stderr


def test_hd3_missing_record(tmp_path):
    result, figures = run("post_hd3.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "hd3.txt: no such file" in result.stderr


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

NOISE_PARTS = {"temp_c": 27.0, "c_int1": 84e-12, "cell_200k": 3.0e-12, "cell_white": 2.0e-12,
               "ieq1": 1.0e-12, "ieq2": 1.0e-12, "out1_rms": 100e-6, "out2_rms": 150e-6,
               "c_hold": 8e-12, "gm0": 1.14e-3}


def test_noise_figures_follow_the_table(tmp_path):
    from clatune_meas.windows import read_table

    for name, value in NOISE_PARTS.items():
        (tmp_path / f"noise_{name}.txt").write_text(f"{name} = {value:.6e}\n")
    result, figures = run("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    _, coupling = read_table(ROOT / "rtl" / "pulsegen_table.sv")
    assert figures["coupling_half"] == coupling[15]
    assert figures["gm0_ms"] == pytest.approx(1.14, rel=1e-4)
    # A1 held once on V1: 100 uV over sqrt(10 MHz), times |j w C1|/Gm1
    assert figures["opamp_held_nv"] ** 2 == pytest.approx(
        (31.623 * 0.09882) ** 2 + (47.434 * 1.0) ** 2, rel=1e-3)


def test_noise_missing_part(tmp_path):
    for name, value in NOISE_PARTS.items():
        if name != "c_int1":
            (tmp_path / f"noise_{name}.txt").write_text(f"{name} = {value:.6e}\n")
    result, figures = run("post_noise.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "noise_c_int1.txt: cannot read" in result.stderr
