# ----------------------------------------------------------------------------
# macrosine.py : sine bench deck for a command bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SINE_BENCH = ROOT / "benches" / "sine.sp"
SPICE = ROOT / "spice"

# Leaf cells come from the netlist that signoff hands the bench.
LEAF_FILES = {"lieda_string.spice", "lieda_tapsel.spice", "lieda_amp.spice", "lieda_bias.spice"}
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class DeckError(SimulationError):
    pass


def expand(path, root=ROOT):
    """Lines of a deck or netlist with $ROOT filled in and the parents in spice/ inlined.

    Includes of the leaf cells are dropped, and any other include keeps its
    absolute path.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise DeckError(f"cannot read {path}: {err}") from err
    out = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = Path(match.group(1))
        target = target if target.is_absolute() else path.parent / target
        if target.name in LEAF_FILES:
            continue
        if target.parent.resolve() == SPICE.resolve():
            out += expand(target, root)
        else:
            if not target.is_file():
                raise DeckError(f"{path.name} includes {target}, which does not exist")
            out.append(f'.include "{target}"')
    return out


def sine_deck(header, netlist, bench=SINE_BENCH):
    """The sine bench with signoff's header and cells; its record goes to sine.txt."""
    lines = expand(bench)
    if not lines or lines[0].startswith((".", "*")):
        raise DeckError(f"{Path(bench).name} has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
