# ==========================================================================
# test_noise.py  Noise sum on a hand-worked case
# ==========================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from clatune_meas.noise import BOLTZMANN, noise_sum


def test_hand_worked_case():
    # Code 8 of 16 halves Gm to 0.5 mS and doubles every on-phase power.
    # C1 sets |j w C1 + Gm| = 2 Gm at 200 kHz, so coupling parts count twice.
    # C_H sets the kT/C density to exactly 10 nV/rtHz at 27 C and 20 MHz.
    # f_unity = 20 MHz / pi makes ENBW equal to fs/2, so sampled op-amp
    # densities pass unchanged.
    gm = 0.5e-3
    c1 = math.sqrt(3) * gm / (2 * math.pi * 200e3)
    c_hold = 4 * BOLTZMANN * 300.15 / (1e-16 * 20e6)
    unity = 20e6 / math.pi
    total, terms = noise_sum(
        code=8, cycles=16, cell_on_nv=10.0, opamp1_out_nv=20.0, opamp2_out_nv=30.0,
        unity1_hz=unity, unity2_hz=unity, c1=c1, c_hold=c_hold,
        direct_nv={"opamp_direct": 7.0, "r_vg": 6.0})

    # cells: 200 + 200 + 200 + 800, kT/C: 100 + 100 + 100 + 400,
    # op-amp sampled: A1 held once on V1, |j w C1|/Gm = sqrt(3), 1200, and A2 900,
    # direct: 49 + 36, sum 4285
    expected = {
        "cell_input":     math.sqrt(200), "cell_feedback":  math.sqrt(200),
        "cell_damping":   math.sqrt(200), "cell_coupling":  math.sqrt(800),
        "ktc_input":      10.0,           "ktc_feedback":   10.0,
        "ktc_damping":    10.0,           "ktc_coupling":   20.0,
        "opamp_v1":       20.0 * math.sqrt(3),
        "opamp_feedback": 30.0,
        "opamp_direct":   7.0,            "r_vg":           6.0,
    }
    assert set(terms) == set(expected)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=1e-9), name
    assert total == pytest.approx(math.sqrt(4285), rel=1e-9)


def test_ktc_of_the_design():
    # 8 pF, 20 MHz and 27 C give 10.2 nV/rtHz a cell, about 20 for all four
    total, terms = noise_sum(code=15, cycles=16, cell_on_nv=0.0, opamp1_out_nv=0.0,
                             opamp2_out_nv=0.0, unity1_hz=45e6, unity2_hz=45e6)
    assert terms["ktc_input"] == pytest.approx(10.17, abs=0.01)
    assert total == pytest.approx(20.4, abs=0.1)


def test_direct_part_may_not_shadow_a_computed_one():
    with pytest.raises(ValueError):
        noise_sum(code=15, cycles=16, cell_on_nv=1.0, opamp1_out_nv=1.0, opamp2_out_nv=1.0,
                  unity1_hz=1e6, unity2_hz=1e6, direct_nv={"ktc_input": 1.0})


def test_integrated_opamp_noise_replaces_the_flat_estimate():
    # 100 uV rms on A1 and 200 uV rms on A2, held at 20 MHz: 10e4 / sqrt(1e7)
    # = 31.62 nV/rtHz for A1 and twice that for A2. Code 16 of 16 and
    # w C1 = Gm0 make the gains of V1 and of the feedback position 1.
    c1 = 1e-3 / (2 * math.pi * 200e3)
    total, terms = noise_sum(code=16, cycles=16, cell_on_nv=0.0, opamp1_out_nv=999.0,
                             opamp2_out_nv=999.0, unity1_hz=1e9, unity2_hz=1e9, c1=c1,
                             c_hold=1.0, opamp_rms_uv=(100.0, 200.0))
    assert terms["opamp_v1"] == pytest.approx(31.623, abs=1e-3)
    assert terms["opamp_feedback"] == pytest.approx(63.246, abs=1e-3)
    assert "opamp_damping" not in terms and "opamp_coupling" not in terms


def test_common_sample_at_code_15():
    # 1.14 mS, 84 pF and 200 kHz give |j w C1|/Gm1 = 0.0988 at n = 15, against
    # 0.0988 + 1.0049 for the two positions summed. A coupling window of 27
    # half cycles folds that cell's noise by 16/13.5, not 16/15.
    gm0, c1 = 1.14e-3, 84e-12
    gm = gm0 * 15 / 16
    total, terms = noise_sum(code=15, cycles=16, cell_on_nv=10.0, opamp1_out_nv=0.0,
                             opamp2_out_nv=0.0, unity1_hz=0.0, unity2_hz=0.0, gm0=gm0, c1=c1,
                             c_hold=1.0, opamp_rms_uv=(100.0, 0.0), coupling_cycles=13.5)
    held = 1e5 / math.sqrt(10e6)
    v1_gain = 2 * math.pi * 200e3 * c1 / gm
    assert v1_gain == pytest.approx(0.0988, abs=1e-4)
    assert terms["opamp_v1"] == pytest.approx(held * v1_gain, rel=1e-9)
    assert terms["opamp_v1"] == pytest.approx(3.124, abs=1e-3)
    coupling_gain = abs(complex(gm, 2 * math.pi * 200e3 * c1)) / gm
    assert terms["cell_coupling"] == pytest.approx(10.0 * math.sqrt(16 / 13.5) * coupling_gain, rel=1e-9)
    assert terms["cell_input"] == pytest.approx(10.0 * math.sqrt(16 / 15), rel=1e-9)
