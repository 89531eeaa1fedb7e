# ==========================================================================
# test_waveform.py  Reader of ngspice wrdata records
# ==========================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.waveform import WaveformError, read_waveform

CASES = Path(__file__).resolve().parent / "cases"


def check_rc(record):
    time, vout, vin = record["time"], record["vout"], record["vin"]
    assert np.all(np.diff(time) > 0)
    settled = time > 10.1e-9 + 5 * 5e-9
    assert np.all(np.abs(vin[settled] - 0.2) < 1e-9)
    expected = 0.2 * (1 - np.exp(-(time[settled] - 10.05e-9) / 5e-9))
    assert np.max(np.abs(vout[settled] - expected)) < 2e-3


def test_kept_ngspice_record():
    check_rc(read_waveform(CASES / "rc_wrdata.txt"))


def test_fresh_ngspice_record(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to check the wrdata format"
    shutil.copy(CASES / "rc_wrdata.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_wrdata.cir"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    check_rc(read_waveform(tmp_path / "rc_wrdata.txt"))


@pytest.mark.parametrize("name, reason", [
    ("wave_missing.txt",         "no such file"),
    ("wave_empty.txt",           "empty"),
    ("wave_no_header.txt",       "no header"),
    ("wave_short_row.txt",       "line 22 has 2 fields"),
    ("wave_text_in_numbers.txt", "text where numbers belong"),
    ("wave_few_points.txt",      "only 5 points"),
    ("wave_time_backwards.txt",  "time does not increase at line 33"),
    ("wave_wrong_names.txt",     "lacks ['vout', 'vin']"),
    ("wave_not_finite.txt",      "not finite"),
])
def test_bad_record_fails_with_file_name(name, reason):
    with pytest.raises(WaveformError) as error:
        read_waveform(CASES / name)
    assert str(CASES / name) in str(error.value)
    assert reason in str(error.value)
