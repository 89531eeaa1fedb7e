# ==========================================================================
# test_blockrun.py  Block decks and ngspice logs of the command benches
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.blockrun import BlockRunError, log_errors, prepare_deck, printed_values, run_ngspice

DECK = """\
bench title
.include spice/dtgm.sp
.include spice/integ.sp
.model gen d_cosim simulation="$ROOT/build/cosim/lib.so"
V1 a 0 1
.end
"""


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def test_deck_takes_header_and_netlist_after_its_title():
    lines = prepare_deck(DECK, "/run/header.spice", "/run/cells.spice", ["dtgm", "opamp"], "/project").splitlines()
    assert lines[:3] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/spice/integ.sp" in lines
    assert not any("dtgm.sp" in line for line in lines)
    assert 'simulation="/project/build/cosim/lib.so"' in lines[4]


def test_deck_keeps_a_level_that_is_not_a_leaf():
    text = prepare_deck(DECK, "h", "n", ["integ"], "/project")
    assert ".include /project/spice/dtgm.sp" in text
    assert "integ.sp" not in text


@pytest.mark.parametrize("text", ["", "* comment first\nV1 a 0 1\n", ".include spice/dtgm.sp\n"])
def test_deck_without_title_fails(text):
    with pytest.raises(BlockRunError):
        prepare_deck(text, "h", "n", ["dtgm"], "/project")


# --------------------------------------------------------------------------
# Printed values
# --------------------------------------------------------------------------

def test_values_are_read_by_name():
    text = "gm0_ms = 1.1475e+00\nother = 3\nprev_pct =  1.8e+00\n"
    assert printed_values(text, ["prev_pct", "gm0_ms"]) == {"prev_pct": 1.8, "gm0_ms": 1.1475}


def test_a_measure_and_its_print_may_repeat_a_value():
    text = "a0_db               =  6.863205e+01\na0_db = 6.8632050000e+01\n"
    assert printed_values(text, ["a0_db"]) == {"a0_db": pytest.approx(68.63205)}


@pytest.mark.parametrize("text", [
    "a0_db = 68.6\na0_db = 60.1\n",
    "gm0_ms = 1.1\n",
    "a0_db = high\n",
    "a0_db = nan\n",
    "a0_db = inf\n",
    "",
])
def test_missing_repeated_or_garbled_values_fail(text):
    with pytest.raises(BlockRunError):
        printed_values(text, ["a0_db"])


def test_log_errors_name_the_failures():
    text = "Circuit: x\nError: no such vector vout\ndoing analysis\nTimestep too small; time = 1e-9\nok = 1\n"
    assert log_errors(text) == ["Error: no such vector vout", "Timestep too small; time = 1e-9"]
    assert log_errors("Circuit: x\nerrors = 0\nNote: ok\n") == []


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def test_ngspice_divider_gives_half(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n")
    assert run_ngspice(deck, tmp_path / "run.log", ["half"]) == {"half": pytest.approx(0.5)}


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("broken\nV1 a 0 1\nX1 a b nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(BlockRunError):
        run_ngspice(deck, tmp_path / "run.log", ["half"])
