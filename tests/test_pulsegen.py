# ============================================================================
# test_pulsegen.py  Pulse generator RTL against its frame timing
# ============================================================================

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "pulsegen"
TABLE = ROOT / "rtl" / "pulsegen_table.sv"
SOURCES = [ROOT / "rtl" / "pulsegen.sv", ROOT / "tests" / "pulsegen_driver.sv"]

OUTPUTS = ("trk", "on_d", "on_f", "on_c", "cm1", "cm2")
WINDOWS = ("on_d", "on_f", "on_c")
SAMPLES = ("before the rising edge", "after the rising edge",
           "before the falling edge", "after the falling edge")
HIGH, LOW = 0, 1
FRAME = {HIGH: 16, LOW: 128}
TABLE_NAMES = ("DAMPING_HALF", "COUPLING_HALF")
HALF_MIN, HALF_MAX = 2, 30

# CMFB phases in half cycles from the frame start (cycles 1-2 and 7-8)
CM_SLOTS = {"cm1": (2, 4), "cm2": (14, 4)}

# The first frame starts at this rising edge after rst_n rises.
FIRST_FRAME_EDGE = 3

# Test tables, written to the build folder. The odd one has an odd count of
# half cycles at every code, the held one has entries outside 2 .. 30.
ODD_TABLE = {
    "DAMPING_HALF": [3, 3, 3, 5, 7, 9, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29],
    "COUPLING_HALF": [5, 5, 5, 7, 9, 11, 13, 15, 17, 17, 19, 21, 21, 23, 25, 25],
}
HELD_TABLE = {
    "DAMPING_HALF": [1, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0],
    "COUPLING_HALF": [31] * 16,
}


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

FUNCTION = re.compile(
    r"function\s+automatic\s+logic\s*\[4:0\]\s*(\w+)\s*\(\s*input\s+logic\s*\[3:0\]\s*(\w+)\s*\)\s*;"
    r"\s*case\s*\(\s*(\w+)\s*\)(.*?)endcase\s*endfunction", re.S)
ITEM = re.compile(r"\s*4'd(\d+)\s*:\s*(\w+)\s*=\s*5'd(\d+)\s*")


def read_table(path):
    """Both width tables of a table file, as lists indexed by code."""
    text = path.read_text()
    tables = {}
    for match in FUNCTION.finditer(text):
        name, argument, selector, body = match.groups()
        where = f"{path.name}: {name}"
        if selector != argument:
            raise ValueError(f"{where}: case on {selector}, not on {argument}")
        *items, rest = body.split(";")
        if rest.strip():
            raise ValueError(f"{where}: cannot parse {rest.strip()!r}")
        entries = []
        for index, item in enumerate(items):
            entry = ITEM.fullmatch(item)
            if entry is None or entry.group(2) != name or int(entry.group(1)) != index \
                    or int(entry.group(3)) > 31:
                raise ValueError(f"{where}: bad entry {item.strip()!r}")
            entries.append(int(entry.group(3)))
        if len(entries) != 16:
            raise ValueError(f"{where} has {len(entries)} entries")
        if name in tables:
            raise ValueError(f"{where} is declared twice")
        tables[name] = entries
    declared = len(re.findall(r"^\s*function\b", text, re.M))
    if declared != len(tables):
        raise ValueError(f"{path.name}: {declared - len(tables)} functions cannot be parsed")
    missing = [name for name in TABLE_NAMES if name not in tables]
    if missing:
        raise ValueError(f"{path.name}: no {', '.join(missing)}")
    return tables


def write_table(path, tables):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["package pulsegen_table;", ""]
    for name in TABLE_NAMES:
        lines += [f"  function automatic logic [4:0] {name}(input logic [3:0] width);",
                  "    case (width)"]
        for index, entry in enumerate(tables[name]):
            label = f"4'd{index}:"
            lines.append(f"      {label:<6} {name} = 5'd{entry};")
        lines += ["    endcase", "  endfunction", ""]
    lines += ["endpackage", ""]
    path.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def effective(code):
    return max(code, 2)


def held(half):
    return min(max(half, HALF_MIN), HALF_MAX)


def window_halves(code, table):
    width = effective(code)
    return {
        "on_d": held(table["DAMPING_HALF"][width]),
        "on_f": 2 * width,
        "on_c": held(table["COUPLING_HALF"][width]),
    }


def frame_pattern(length, code, table):
    """Outputs in the 2 * length half cycles of one frame, from its first edge.
    Every window ends where the track cycle N - 1 begins."""
    sample = 2 * (length - 1)
    pattern = {name: [0] * (2 * length) for name in OUTPUTS}
    pattern["trk"][sample:] = [1, 1]
    for name, half in window_halves(code, table).items():
        pattern[name][sample - half:sample] = [1] * half
    for name, (first, count) in CM_SLOTS.items():
        pattern[name][first:first + count] = [1] * count
    return pattern


def reference(stimulus, table):
    """Expected outputs at the four samples of every stimulus line. Verilator
    starts every flop at zero, which counts as reset."""
    quiet = dict.fromkeys(OUTPUTS, 0)
    slots = [dict(quiet) for _ in range(2 * len(stimulus))]
    edges_high = 0
    next_start = None
    for edge, (reset_n, range_bit, code) in enumerate(stimulus):
        if not reset_n:
            edges_high, next_start = 0, None
            for slot in slots[2 * edge:2 * edge + 2 * FRAME[LOW]]:
                slot.update(quiet)
            continue
        edges_high += 1
        if edges_high == FIRST_FRAME_EDGE:
            next_start = edge
        if edge == next_start:
            length = FRAME[range_bit]
            pattern = frame_pattern(length, code, table)
            for offset, slot in enumerate(slots[2 * edge:2 * (edge + length)]):
                slot.update({name: pattern[name][offset] for name in OUTPUTS})
            next_start = edge + length

    expected = []
    for edge, (reset_n, _, _) in enumerate(stimulus):
        before = slots[2 * edge - 1] if reset_n and edge > 0 else quiet
        expected.append((before, slots[2 * edge], slots[2 * edge], slots[2 * edge + 1]))
    return expected


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

class Build:
    def __init__(self, name, table_path):
        self.name = name
        self.folder = BUILD / name
        self.table = read_table(table_path)
        self.driver = self.folder / "obj" / "pulsegen_driver"
        verilator = shutil.which("verilator")
        if verilator is None:
            pytest.fail("verilator is not installed")
        self.folder.mkdir(parents=True, exist_ok=True)
        command = [
            verilator, "--binary", "--top-module", "pulsegen_driver",
            "--Mdir", str(self.folder / "obj"), "-o", "pulsegen_driver",
            "--timescale", "1ns/1ps", "--build-jobs", "2", "-Wall",
            str(table_path), *map(str, SOURCES),
        ]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"verilator build {name} failed:\n" + result.stdout + result.stderr)

    def simulate(self, name, stimulus):
        """Run one stimulus and return the four output samples of every line."""
        stimulus_file = self.folder / f"{name}.stimulus"
        stimulus_file.write_text("".join(f"{r} {g} {c}\n" for r, g, c in stimulus))
        response_file = self.folder / f"{name}.out"
        response_file.unlink(missing_ok=True)

        result = subprocess.run(
            [str(self.driver), f"+stimulus={stimulus_file}", f"+response={response_file}"],
            capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"simulation {name} failed:\n" + result.stdout + result.stderr)

        lines = response_file.read_text().splitlines()
        assert len(lines) == len(stimulus), f"{name}: response is truncated"
        trace = []
        for line in lines:
            words = line.split()
            assert len(words) == len(SAMPLES), f"{name}: bad response line {line!r}"
            for word in words:
                assert len(word) == len(OUTPUTS) and set(word) <= {"0", "1"}, \
                    f"{name}: unknown output in {line!r}"
            trace.append(tuple(dict(zip(OUTPUTS, map(int, word))) for word in words))
        return trace


BUILDS = {}


def build(name):
    if name not in BUILDS:
        if name == "committed":
            table_path = TABLE
        else:
            table_path = BUILD / name / "pulsegen_table.sv"
            write_table(table_path, {"odd": ODD_TABLE, "held": HELD_TABLE}[name])
        BUILDS[name] = Build(name, table_path)
    return BUILDS[name]


@pytest.fixture(scope="module", params=["committed", "odd"])
def rtl(request):
    return build(request.param)


@pytest.fixture(scope="module")
def held_rtl():
    return build("held")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def halves_of(trace):
    """Outputs in every half cycle, read after each edge."""
    return [sample for line in trace for sample in (line[1], line[3])]


def runs(series, name):
    """(first half cycle, length) of every high run, length None at the end."""
    found, start = [], None
    for slot, bits in enumerate(series):
        if bits[name] and start is None:
            start = slot
        if not bits[name] and start is not None:
            found.append((start, slot - start))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def check_against_reference(name, stimulus, trace, table):
    for edge, (line, want) in enumerate(zip(trace, reference(stimulus, table))):
        for sample, got, expected in zip(SAMPLES, line, want):
            wrong = sorted(output for output in OUTPUTS if got[output] != expected[output])
            assert not wrong, f"{name}: line {edge} {sample}: {wrong} wrong, got {got}"


def frame_starts(stimulus, trace):
    """Frame start edges read from the trace: the third edge after a release
    and the edge that ends each track pulse."""
    starts = set()
    edges_high = 0
    for edge, (reset_n, _, _) in enumerate(stimulus):
        edges_high = edges_high + 1 if reset_n else 0
        if edges_high == FIRST_FRAME_EDGE:
            starts.add(edge)
    for first, length in runs(halves_of(trace), "trk"):
        if length is not None and (first + length) % 2 == 0:
            end = (first + length) // 2
            if end < len(stimulus) and stimulus[end][0]:
                starts.add(end)
    return sorted(starts)


def check_frames(name, stimulus, trace, table):
    """Every pulse lies in its own frame, with the width taken at the frame
    start and the windows ending at the track cycle. Pulses cut by reset or
    by the end of the run are left out."""
    series = halves_of(trace)
    starts = frame_starts(stimulus, trace)
    assert starts, f"{name}: no frame started"
    for output in OUTPUTS:
        for first, length in runs(series, output):
            if length is None:
                continue
            end = first + length
            if end % 2 == 0 and end // 2 < len(stimulus) and not stimulus[end // 2][0]:
                continue
            frame = max((start for start in starts if 2 * start <= first), default=None)
            assert frame is not None, f"{name}: {output} at half cycle {first} before any frame"
            _, range_bit, code = stimulus[frame]
            sample = 2 * (frame + FRAME[range_bit] - 1)
            where = f"{name}: {output} at half cycle {first} (frame at edge {frame})"
            if output == "trk":
                assert (first, length) == (sample, 2), f"{where} lasts {length}"
            elif output in CM_SLOTS:
                offset, count = CM_SLOTS[output]
                assert (first, length) == (2 * frame + offset, count), f"{where} lasts {length}"
            else:
                want = window_halves(code, table)[output]
                assert end == sample, f"{where} ends at {end}, sample at {sample}"
                assert length == want, f"{where} lasts {length} half cycles, expected {want}"


def check_all(name, stimulus, trace, table):
    check_against_reference(name, stimulus, trace, table)
    check_frames(name, stimulus, trace, table)


def steady(range_bit, code, frames):
    return [(0, range_bit, code)] * 4 + [(1, range_bit, code)] * (
        FIRST_FRAME_EDGE - 1 + frames * FRAME[range_bit])


def opening(stimulus, table, output, after):
    """First half cycle at or after line `after` in which `output` rises."""
    series = [sample for line in reference(stimulus, table) for sample in (line[1], line[3])]
    for first, _ in runs(series, output):
        if first >= 2 * after:
            return first
    raise ValueError(f"{output} does not open after line {after}")


def frame_codes(stimulus, starts):
    return [stimulus[start][1:] for start in starts]


# ----------------------------------------------------------------------------
# Table tests
# ----------------------------------------------------------------------------

def test_committed_table():
    tables = read_table(TABLE)
    for name in TABLE_NAMES:
        entries = tables[name]
        assert entries[0] == entries[1] == entries[2], f"{name}: codes 0 and 1 differ from 2"
        outside = [entry for entry in entries if not HALF_MIN <= entry <= HALF_MAX]
        assert not outside, f"{name}: entries {outside} outside {HALF_MIN} .. {HALF_MAX}"


@pytest.mark.parametrize("fault", ["short", "missing", "literal", "declaration"])
def test_table_reader_fails(fault):
    tables = {name: list(entries) for name, entries in ODD_TABLE.items()}
    path = BUILD / "reader" / f"{fault}.sv"
    if fault == "short":
        tables["COUPLING_HALF"] = tables["COUPLING_HALF"][:15]
    write_table(path, {name: entries for name, entries in tables.items()})
    text = path.read_text()
    if fault == "missing":
        text = text[:text.index("  function automatic logic [4:0] COUPLING_HALF")] + "endpackage\n"
    elif fault == "literal":
        text = text.replace("5'd3;", "5'h3;", 1)
    elif fault == "declaration":
        text = text.replace("input logic [3:0]", "input logic [4:0]", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


# ----------------------------------------------------------------------------
# Generator tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("range_bit", [HIGH, LOW])
@pytest.mark.parametrize("code", range(16))
def test_code(rtl, range_bit, code):
    name = f"code{code}_r{range_bit}"
    stimulus = steady(range_bit, code, 3)
    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, rtl.table)

    # second frame against the table, half cycle by half cycle
    length = FRAME[range_bit]
    first = 4 + FIRST_FRAME_EDGE - 1 + length
    series = halves_of(trace)[2 * first:2 * (first + length)]
    for output, want in frame_pattern(length, code, rtl.table).items():
        got = [bits[output] for bits in series]
        assert got == want, f"{name}: {output} is {''.join(map(str, got))}"


@pytest.mark.parametrize("range_bit", [HIGH, LOW])
def test_held_entries(held_rtl, range_bit):
    for code in range(16):
        name = f"held{code}_r{range_bit}"
        stimulus = steady(range_bit, code, 2)
        trace = held_rtl.simulate(name, stimulus)
        check_all(name, stimulus, trace, held_rtl.table)


@pytest.mark.parametrize("range_bit", [HIGH, LOW])
def test_code_change(rtl, range_bit):
    name = f"code_change_r{range_bit}"
    length = FRAME[range_bit]
    blocks = [
        [2] * length,                                    # at the frame start
        [15] * length,                                   # back, window in cycle 0
        [15] + [3] * (length - 1),                       # one edge after the start
        [3] * length,
        [3] * (length - 1) + [14],                       # in the track cycle
        [14] * length,
        [14] * (length - 3) + [2] * 3,                   # inside the windows
        [4 if cycle % 2 == 0 else 9 for cycle in range(length)],
        [15] * length,
        [7] * 2 * length,
    ]
    stimulus = steady(range_bit, 15, 1)
    for block in blocks:
        stimulus += [(1, range_bit, code) for code in block]
    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, rtl.table)

    # on_f width of every frame, in half cycles
    codes = [15, 2, 15, 15, 3, 3, 14, 14, 4, 15, 7, 7]
    widths = [length for _, length in runs(halves_of(trace), "on_f")]
    assert widths == [2 * effective(code) for code in codes], widths


def test_range_change(rtl):
    name = "range_change"
    stimulus = steady(HIGH, 15, 1)
    stimulus += [(1, LOW, 15)] * 128                             # at the frame start
    stimulus += [(1, LOW, 15)] * 60 + [(1, HIGH, 15)] * 68       # inside a low frame
    stimulus += [(1, HIGH, 15)] * 16
    stimulus += [(1, HIGH, 15)] + [(1, LOW, 15)] * 15            # one edge after the start
    stimulus += [(1, LOW, 8)] * 128
    stimulus += [(1, LOW, 8)] * 127 + [(1, HIGH, 8)]             # in the track cycle
    stimulus += [(1, HIGH, 8)] * 2 * 16
    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, rtl.table)

    # frame lengths from the spacing of trk
    tracks = [first // 2 for first, _ in runs(halves_of(trace), "trk")]
    spacing = [b - a for a, b in zip(tracks, tracks[1:])]
    assert spacing == [128, 128, 16, 16, 128, 128, 16, 16], spacing


def test_reset(rtl):
    name = "reset"
    table = rtl.table

    # assert just after on_d opens in the second high-range frame
    stimulus = steady(HIGH, 15, 3)
    assertion = opening(stimulus, table, "on_d", 6 + 16) // 2 + 1
    stimulus = stimulus[:assertion] + [(0, HIGH, 15)] * 5
    stimulus += [(1, HIGH, 8)] * (FIRST_FRAME_EDGE - 1 + 2 * 16)

    # one line of reset, then a release cut short inside the retiming
    stimulus += [(0, LOW, 15)] + [(1, LOW, 15)] + [(0, LOW, 15)]
    stimulus += [(1, LOW, 15)] * (FIRST_FRAME_EDGE - 1 + 3 * 128)

    # assert just after on_c opens in the second low-range frame
    start = len(stimulus) - 2 * 128
    assertion_low = opening(stimulus, table, "on_c", start) // 2 + 1
    stimulus = stimulus[:assertion_low] + [(0, LOW, 15)] * 3
    stimulus += [(1, HIGH, 2)] * (FIRST_FRAME_EDGE - 1 + 2 * 16)

    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, table)

    # low at once, and low all through reset
    for edge in (assertion, assertion_low):
        assert any(trace[edge - 1][3].values()), f"{name}: nothing high before line {edge}"
        assert not any(trace[edge][0].values()), f"{name}: outputs held after reset at {edge}"
    for edge, ((reset_n, _, _), samples) in enumerate(zip(stimulus, trace)):
        if not reset_n:
            assert not any(any(bits.values()) for bits in samples), \
                f"{name}: output high in reset at line {edge}"

    # whole first frame at the fixed edge after every full release
    series = halves_of(trace)
    for edge in range(1, len(stimulus) - FIRST_FRAME_EDGE):
        released = stimulus[edge][0] and not stimulus[edge - 1][0]
        if not released or not all(line[0] for line in stimulus[edge:edge + FIRST_FRAME_EDGE]):
            continue
        first = edge + FIRST_FRAME_EDGE - 1
        _, range_bit, code = stimulus[first]
        length = FRAME[range_bit]
        assert not any(any(bits.values()) for bits in series[2 * edge:2 * first]), \
            f"{name}: output high before the first frame at line {first}"
        for output, want in frame_pattern(length, code, table).items():
            got = [bits[output] for bits in series[2 * first:2 * (first + length)]]
            assert got == want, f"{name}: first frame at {first}, {output} is {got}"


def test_power_up(rtl):
    name = "power_up"
    stimulus = [(1, HIGH, 15)] * (FIRST_FRAME_EDGE - 1 + 3 * FRAME[HIGH])
    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, rtl.table)
    tracks = [first // 2 for first, _ in runs(halves_of(trace), "trk")]
    assert tracks[0] == FIRST_FRAME_EDGE - 1 + FRAME[HIGH] - 1, tracks


def test_random(rtl):
    name = "random"
    generator = random.Random(20261219)
    stimulus = [(0, 0, 0)] * 3
    range_bit, code = HIGH, 8
    for _ in range(3000):
        if generator.random() < 0.08:
            code = generator.randrange(16)
        if generator.random() < 0.01:
            range_bit ^= 1
        reset_n = 0 if generator.random() < 0.004 else 1
        stimulus.append((reset_n, range_bit, code))
    trace = rtl.simulate(name, stimulus)
    check_all(name, stimulus, trace, rtl.table)


@pytest.mark.parametrize("fault", ["stretched", "runt", "stretched_track"])
def test_checks_flag_bad_pulses(fault):
    table = ODD_TABLE
    stimulus = steady(HIGH, 8, 3)
    trace = [tuple(dict(bits) for bits in line) for line in reference(stimulus, table)]
    check_all("clean", stimulus, trace, table)

    line, half = divmod(opening(stimulus, table, "on_c", 6 + 16), 2)
    track = opening(stimulus, table, "trk", 6 + 16) // 2
    if fault == "stretched":
        trace[track][1]["on_c"] = trace[track][2]["on_c"] = 1
    elif fault == "runt":
        for sample in (1, 2, 3) if half == 0 else (3,):
            trace[line][sample]["on_c"] = 0
    else:
        trace[track + 1][1]["trk"] = trace[track + 1][2]["trk"] = 1
    with pytest.raises(AssertionError):
        check_frames(fault, stimulus, trace, table)
    with pytest.raises(AssertionError):
        check_against_reference(fault, stimulus, trace, table)
