# ============================================================================
# test_pulsegen.py  Pulse generator RTL against its schedule
# ============================================================================

import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "pulsegen"
SOURCES = [ROOT / "rtl" / "pulsegen.sv", ROOT / "tests" / "pulsegen_driver.sv"]

OUTPUTS = ("trk_d", "on_d", "trk_f", "on_f", "trk_c", "on_c", "cm1", "cm2")
HIGH, LOW = 0, 1
FRAME = {HIGH: 16, LOW: 128}

# The first frame starts at this rising edge after rst_n rises.
FIRST_FRAME_EDGE = 3


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def width(code):
    return max(code, 2)


def frame_bits(cycle, length, n):
    """Outputs in cycle `cycle` counted from the start of a frame, which may
    lie past its end for a window that runs into the next frame."""
    inside = cycle < length
    return {
        "trk_d": inside and cycle == length - 1,
        "on_d": 0 <= cycle <= n - 1,
        "trk_f": inside and cycle == 4,
        "on_f": 5 <= cycle <= n + 4,
        "trk_c": inside and cycle == 11,
        "on_c": 12 <= cycle <= n + 11,
        "cm1": inside and cycle in (1, 2),
        "cm2": inside and cycle in (7, 8),
    }


def reference(stimulus):
    """Expected outputs after each rising edge, one dict per stimulus line."""
    expected = []
    frames = []
    edges_high = None
    next_start = None
    for edge, (reset_n, range_bit, code) in enumerate(stimulus):
        if not reset_n:
            frames, edges_high, next_start = [], 0, None
            expected.append(dict.fromkeys(OUTPUTS, 0))
            continue
        if edges_high is None:
            raise ValueError("stimulus must begin in reset")
        edges_high += 1
        if edges_high == FIRST_FRAME_EDGE:
            next_start = edge
        if edge == next_start:
            frames.append((edge, FRAME[range_bit], width(code)))
            next_start = edge + FRAME[range_bit]
        bits = dict.fromkeys(OUTPUTS, 0)
        for start, length, n in frames[-2:]:
            for name, high in frame_bits(edge - start, length, n).items():
                bits[name] |= int(high)
        expected.append(bits)
    return expected


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def driver():
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not installed")
    BUILD.mkdir(parents=True, exist_ok=True)
    command = [
        verilator, "--binary", "--top-module", "pulsegen_driver",
        "--Mdir", str(BUILD / "obj"), "-o", "pulsegen_driver",
        "--timescale", "1ns/1ps", "--build-jobs", "2", "-Wall",
        *map(str, SOURCES),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail("verilator build failed:\n" + result.stdout + result.stderr)
    return BUILD / "obj" / "pulsegen_driver"


def simulate(driver, name, stimulus):
    """Run one stimulus and return (before, after) output dicts per line."""
    BUILD.mkdir(parents=True, exist_ok=True)
    stimulus_file = BUILD / f"{name}.stimulus"
    stimulus_file.write_text("".join(f"{r} {g} {c}\n" for r, g, c in stimulus))
    response_file = BUILD / f"{name}.out"
    response_file.unlink(missing_ok=True)

    result = subprocess.run(
        [str(driver), f"+stimulus={stimulus_file}", f"+response={response_file}"],
        capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"simulation {name} failed:\n" + result.stdout + result.stderr)

    lines = response_file.read_text().split("\n")[:-1]
    assert len(lines) == len(stimulus), f"{name}: response is truncated"
    trace = []
    for line in lines:
        before, after = line.split()
        assert set(before + after) <= {"0", "1"}, f"{name}: unknown output {line}"
        trace.append(tuple(dict(zip(OUTPUTS, map(int, word))) for word in (before, after)))
    return trace


def check_against_reference(name, stimulus, trace):
    expected = reference(stimulus)
    previous = dict.fromkeys(OUTPUTS, 0)
    for edge, ((reset_n, _, _), (before, after), want) in enumerate(
            zip(stimulus, trace, expected)):
        held = previous if reset_n else dict.fromkeys(OUTPUTS, 0)
        assert before == held, f"{name}: outputs moved between edges at line {edge}"
        assert after == want, f"{name}: edge {edge} gives {after}, expected {want}"
        previous = after


def runs(trace, name):
    """(first edge, length) of every high run of one output, after the edges."""
    found, start = [], None
    for edge, (_, after) in enumerate(trace):
        if after[name] and start is None:
            start = edge
        if not after[name] and start is not None:
            found.append((start, edge - start))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def check_window_lengths(name, stimulus, trace):
    """Every ON window lasts the width taken at the start of its own frame.
    Windows cut by reset or by the end of the run are left out."""
    frame_starts = [edge for edge, _ in runs(trace, "on_d")]
    assert frame_starts, f"{name}: no frame started"
    for output, offset in (("on_d", 0), ("on_f", 5), ("on_c", 12)):
        for start, length in runs(trace, output):
            if length is None or not stimulus[start + length][0]:
                continue
            frame = start - offset
            assert frame in frame_starts, f"{name}: {output} opens at {start}, off its frame"
            want = width(stimulus[frame][2])
            assert length == want, f"{name}: {output} at {start} lasts {length}, expected {want}"


def steady(range_bit, code, frames):
    return [(0, range_bit, code)] * 4 + [(1, range_bit, code)] * (
        FIRST_FRAME_EDGE - 1 + frames * FRAME[range_bit])


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("range_bit", [HIGH, LOW])
@pytest.mark.parametrize("code", [2, 8, 15])
def test_windows(driver, range_bit, code):
    name = f"windows_r{range_bit}_n{code}"
    stimulus = steady(range_bit, code, 3)
    trace = simulate(driver, name, stimulus)
    check_against_reference(name, stimulus, trace)
    check_window_lengths(name, stimulus, trace)

    # cycles of one steady frame, folded modulo N
    length = FRAME[range_bit]
    first = 4 + FIRST_FRAME_EDGE - 1 + length
    table = {
        "trk_d": {length - 1},
        "on_d": set(range(code)),
        "trk_f": {4},
        "on_f": {(5 + i) % length for i in range(code)},
        "trk_c": {11},
        "on_c": {(12 + i) % length for i in range(code)},
        "cm1": {1, 2},
        "cm2": {7, 8},
    }
    for output, cycles in table.items():
        high = {cycle for cycle in range(length) if trace[first + cycle][1][output]}
        assert high == cycles, f"{name}: {output} high in {sorted(high)}"


def test_code_change_mid_frame(driver):
    name = "code_change"
    length = FRAME[HIGH]
    stimulus = steady(HIGH, 15, 1)
    for code in (2, 15, 9, 2, 13):
        stimulus += [(1, HIGH, stimulus[-1][2])] * 7 + [(1, HIGH, code)] * (length - 7)
    stimulus += [(1, HIGH, 13)] * 2 * length
    trace = simulate(driver, name, stimulus)
    check_against_reference(name, stimulus, trace)
    check_window_lengths(name, stimulus, trace)

    # a change at cycle 7 waits for the next frame start
    widths = [length for _, length in runs(trace, "on_d")]
    assert widths[:6] == [15, 15, 2, 15, 9, 2], widths


def test_range_change_mid_frame(driver):
    name = "range_change"
    stimulus = steady(HIGH, 15, 1)
    stimulus += [(1, HIGH, 15)] * 9 + [(1, LOW, 15)] * 7
    stimulus += [(1, LOW, 15)] * 40 + [(1, HIGH, 15)] * 88
    stimulus += [(1, HIGH, 4)] * 2 * FRAME[HIGH]
    trace = simulate(driver, name, stimulus)
    check_against_reference(name, stimulus, trace)
    check_window_lengths(name, stimulus, trace)

    # frame lengths from the spacing of trk_d
    tracks = [start for start, _ in runs(trace, "trk_d")]
    spacing = [b - a for a, b in zip(tracks, tracks[1:])]
    assert spacing[:4] == [16, 128, 16, 16], spacing


@pytest.mark.parametrize("range_bit", [HIGH, LOW])
def test_codes_below_two(driver, range_bit):
    traces = {}
    for code in (0, 1, 2):
        name = f"code{code}_r{range_bit}"
        stimulus = steady(range_bit, code, 2)
        traces[code] = simulate(driver, name, stimulus)
        check_against_reference(name, stimulus, traces[code])
    assert traces[0] == traces[2]
    assert traces[1] == traces[2]


def test_reset(driver):
    name = "reset"
    stimulus = steady(HIGH, 15, 2)

    # assert while on_f and on_c run into the next frame
    stimulus += [(1, HIGH, 15)] * 2
    stimulus += [(0, HIGH, 15)] * 5
    stimulus += [(1, HIGH, 8)] * (FIRST_FRAME_EDGE - 1 + 2 * FRAME[HIGH])
    trace = simulate(driver, name, stimulus)
    check_against_reference(name, stimulus, trace)
    check_window_lengths(name, stimulus, trace)

    for edge, ((reset_n, _, _), (before, after)) in enumerate(zip(stimulus, trace)):
        if not reset_n:
            assert not any(before.values()), f"{name}: output high in reset at {edge}"
            assert not any(after.values()), f"{name}: output high in reset at {edge}"

    # first frame after each release
    released = [edge for edge in range(1, len(stimulus))
                if stimulus[edge][0] and not stimulus[edge - 1][0]]
    starts = [start for start, _ in runs(trace, "on_d")]
    for edge in released:
        first = min(start for start in starts if start >= edge)
        assert first == edge + FIRST_FRAME_EDGE - 1, f"{name}: frame starts at {first}"
        assert not any(any(after.values()) for _, after in trace[edge:first])


def test_random(driver):
    name = "random"
    generator = random.Random(20261219)
    stimulus = [(0, 0, 0)] * 3
    range_bit, code = HIGH, 8
    for _ in range(1500):
        if generator.random() < 0.08:
            code = generator.randrange(16)
        if generator.random() < 0.01:
            range_bit ^= 1
        reset_n = 0 if generator.random() < 0.004 else 1
        stimulus.append((reset_n, range_bit, code))
    trace = simulate(driver, name, stimulus)
    check_against_reference(name, stimulus, trace)
    check_window_lengths(name, stimulus, trace)


def test_reference_flags_a_stretched_window():
    stimulus = steady(HIGH, 8, 3)
    expected = reference(stimulus)
    trace = [(dict(bits), dict(bits)) for bits in expected]
    check_window_lengths("reference", stimulus, trace)
    on_c = runs(trace, "on_c")[0][0]
    trace[on_c + 8] = tuple(dict(bits, on_c=1) for bits in trace[on_c + 15])
    with pytest.raises(AssertionError):
        check_window_lengths("stretched", stimulus, trace)
