# ==========================================================================
# blockrun.py  Block decks of a command bench, and their logs
# ==========================================================================

import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
VALUE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The lines of an ngspice log that void its results.
ERRORS = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file"
    r"|too (few|many) parameters for subcircuit|measure\s+\S+\s+failed|\.meas\S*\s+\S+\s+failed",
    re.IGNORECASE)


class BlockRunError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def prepare_deck(text, header, netlist, leaves, root):
    """A bench deck made to run on the sign-off netlist of a corner.

    The title line stays first and the corner's header and cell netlist
    follow it. The deck's own includes of leaf cells are dropped, the other
    includes are made absolute, and $ROOT becomes the project's root.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BlockRunError("the deck has no title line")
    root = Path(root)
    leaf_files = {f"spice/{leaf}.sp" for leaf in leaves}
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1) in leaf_files:
            continue
        if match:
            line = f".include {root / match.group(1)}"
        body.append(line.replace("$ROOT", str(root)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


# --------------------------------------------------------------------------
# Logs
# --------------------------------------------------------------------------

def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def printed_values(text, names):
    """The value of each 'name = number' line for the names asked.

    A measure's own line and a later print of it repeat a name, so a name
    may come more than once, but always with the same value to 5 digits.
    """
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockRunError(f"{name} is not a number: {match.group(2)!r}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise BlockRunError(f"{name} is not finite")
            if name in found and abs(value - found[name]) > 1e-5 * max(abs(value), abs(found[name])):
                raise BlockRunError(f"{name} is printed as {found[name]:g} and as {value:g}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"not printed: {', '.join(missing)}")
    return found


def run_ngspice(deck_path, log_path, names, ngspice="ngspice"):
    """Run one deck in its own folder and return the values asked for."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    with open(log_path, "w") as log:
        done = subprocess.run(["stdbuf", "-oL", ngspice, "-b", deck_path.name], cwd=deck_path.parent,
                              stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    errors = log_errors(text)
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    if errors:
        raise BlockRunError(f"{log_path}: {'; '.join(errors[:3])}")
    try:
        return printed_values(text, names)
    except BlockRunError as error:
        raise BlockRunError(f"{log_path}: {error}") from None
