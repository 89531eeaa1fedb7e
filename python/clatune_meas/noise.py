# ==========================================================================
# noise.py  Input-referred noise sum of the sampled filter
# ==========================================================================

import math

BOLTZMANN = 1.380649e-23
POSITIONS = ("input", "feedback", "damping", "coupling")


def noise_sum(code, cycles, cell_on_nv, opamp1_out_nv, opamp2_out_nv, unity1_hz, unity2_hz,
              frequency=200e3, gm0=1e-3, c1=82e-12, c_hold=8e-12, cycle_time=3.125e-9,
              temp_c=27.0, direct_nv=None, opamp_rms_uv=None, damping_cycles=None,
              coupling_cycles=None):
    """Root sum of squares of the input-referred parts at one frequency, in nV/rtHz.

    cell_on_nv is one cell's input-referred density from .noise in the on
    phase (steered all the time, so Gm0). opamp1_out_nv and opamp2_out_nv
    are the wideband output densities of A1 (sampled by the damping and
    coupling cells) and A2 (sampled by the feedback cell), flat up to their
    unity-gain frequencies. direct_nv holds parts that are already referred
    to the input, such as the op-amps' own noise and R_VG. opamp_rms_uv,
    a pair (A1, A2) of integrated output noise in uV rms, replaces the
    flat-density estimate of the held op-amp noise where it is given.
    damping_cycles and coupling_cycles are the widths of those windows in
    cycles (half a table entry), code where not given.
    Returns the total and a dict of every part.
    """
    widths = {"input": code, "feedback": code,
              "damping": damping_cycles or code, "coupling": coupling_cycles or code}
    gm1 = gm4 = gm0 * code / cycles
    gm3 = gm0 * widths["damping"] / cycles
    sample_rate = 1 / (cycles * cycle_time)
    omega = 2 * math.pi * frequency
    position_gain = {
        "input":    1.0,
        "feedback": gm4 / gm1,
        "damping":  gm3 / gm1,
        "coupling": abs(complex(gm3, omega * c1)) / gm1,
    }

    # on-phase noise of each cell, raised by N/n
    # A DT cell's output noise current equals that of a CT cell of Gm0 n/N
    # (Digitally-Assisted Analog and RF CMOS Circuit Design for Software-Defined
    # Radio, section 6.2.2, equation 6.8), so its input-referred power is N/n times.
    terms = {}
    for position in POSITIONS:
        terms[f"cell_{position}"] = cell_on_nv * math.sqrt(cycles / widths[position]) * position_gain[position]

    # sampled kT/C of each cell
    kelvin = temp_c + 273.15
    ktc_nv = 1e9 * math.sqrt(4 * BOLTZMANN * kelvin / (c_hold * sample_rate))
    for position in POSITIONS:
        terms[f"ktc_{position}"] = ktc_nv * position_gain[position]

    # op-amp output noise held by the cells
    # Damping and coupling cells sample A1 at the same instant, so its noise is
    # one error on V1. It refers to the input by |j w C1|/Gm1, not by the sum of
    # the two positions.
    held = {}
    for name, density, unity, index in (("v1", opamp1_out_nv, unity1_hz, 0),
                                        ("feedback", opamp2_out_nv, unity2_hz, 1)):
        if opamp_rms_uv is None:
            held[name] = density * math.sqrt(math.pi / 2 * unity / (sample_rate / 2))
        else:
            held[name] = 1e3 * opamp_rms_uv[index] / math.sqrt(sample_rate / 2)
    terms["opamp_v1"] = held["v1"] * omega * c1 / gm1
    terms["opamp_feedback"] = held["feedback"] * position_gain["feedback"]

    # parts referred already
    for name, value in (direct_nv or {}).items():
        if name in terms:
            raise ValueError(f"direct part {name!r} clashes with a computed part")
        terms[name] = value

    total = math.sqrt(sum(value * value for value in terms.values()))
    return total, terms
