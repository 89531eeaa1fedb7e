#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py  Merge parallel MOS fingers of an extracted netlist
# ============================================================================
# Magic writes every finger as a device of its own, and ngspice evaluates
# every device at every time point, so the four cells of the filter would cost
# ten times the schematic's devices. Fingers with the same terminals, model and
# length become one device again. Every other line passes unchanged, the
# parasitic capacitors among them.

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Merged lines of one netlist. Devices keep the place of their first finger."""
    output, groups = [], {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS_MODELS:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, equals, text = word.partition("=")
            if not equals:
                raise MergeError(f"{name}: parameter {word!r} has no value")
            params[key] = text
        for key in SUMMED + ("l",):
            if key not in params:
                raise MergeError(f"{name}: no {key}")

        # Drain and source swap freely, so the pair is sorted for the key.
        ends = tuple(sorted((drain, source)))
        extra = tuple(sorted((key, text) for key, text in params.items()
                             if key not in SUMMED + ("l", "ng")))
        key = (model, gate, bulk, ends, params["l"], extra)
        fingers = int(params.get("ng", "1"))
        if key not in groups:
            groups[key] = {"name": name, "ends": (drain, source), "fingers": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            output.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for item in SUMMED:
            group["sums"][item] += value(params[item])

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, _, length, extra = item
        group = groups[item]
        sums = group["sums"]
        words = [group["name"], group["ends"][0], gate, group["ends"][1], bulk, model,
                 f"w={sums['w'] * 1e6:.6g}u", f"l={length}", f"ng={group['fingers']}",
                 f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                 f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
        words += [f"{key}={text}" for key, text in extra]
        text.append(" ".join(words))
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: error: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    if before == 0:
        print(f"merge_fingers: error: {source}: no MOS device found", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
