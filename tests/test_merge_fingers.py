# ============================================================================
# test_merge_fingers.py  Finger merging of extracted netlists
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import MergeError, merge  # noqa: E402

NETLIST = """\
.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.2u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=10u l=0.2u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X3 c g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
C0 a vss 1.5f
X4 a c vss rppd l=6.9u w=2u b=0
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_parallel_fingers_add_up():
    merged = devices(merge(NETLIST.splitlines()))
    first = parameters(merged["X0"])
    assert first["w"] == "20u" and first["ng"] == "2" and first["l"] == "0.2u"
    assert first["ad"] == "4p" and first["as"] == "3p"
    assert first["pd"] == "12u" and first["ps"] == "10u"
    assert "X1" not in merged


def test_other_length_or_terminal_stays_apart():
    merged = devices(merge(NETLIST.splitlines()))
    assert parameters(merged["X2"])["w"] == "10u"
    assert parameters(merged["X3"])["w"] == "5u"


def test_capacitors_and_resistors_pass_unchanged():
    lines = merge(NETLIST.splitlines())
    assert "C0 a vss 1.5f" in lines
    assert "X4 a c vss rppd l=6.9u w=2u b=0" in lines


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(MergeError):
        merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2x ps=6u w=10u l=0.2u"])


def test_missing_width_fails():
    with pytest.raises(MergeError):
        merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=0.2u"])


def test_command_fails_without_devices(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nC0 a vss 1f\n.ends cell\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no MOS device" in result.stderr
