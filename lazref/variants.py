# =============================================================================
# variants.py      Netlist copies with a branch taken out
# =============================================================================

import re

from lazref.bench import BenchError
from lazref.mismatch import parse_instance, subcircuits

# The curvature branch: R3 from C to A, R4 from D to B, R5 from E to F
NLC_CELL    = "lazref_core"
NLC_PATTERN = r"xr[345]_"


def without_instances(text, cell, pattern):
    """The netlist text with every instance of cell whose name matches
    pattern taken out, continuation lines included. A cell that is missing,
    or has no such instance, raises BenchError."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")

    out = []
    inside = False
    skipping = False
    removed = 0
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == cell.lower()
        elif head.startswith(".ends"):
            inside = False
        if line.startswith("+") and skipping:
            continue
        skipping = False
        if inside and head.startswith("x") and re.match(pattern, head, re.IGNORECASE):
            if parse_instance(line) is None:
                raise BenchError(f"unreadable instance: {line.strip()}")
            skipping = True
            removed += 1
            continue
        out.append(line)
    if not removed:
        raise BenchError(f"no instance of {cell} matches {pattern!r}")
    return "\n".join(out) + "\n", removed


def without_nlc(text):
    """The netlist with R3, R4 and R5 taken out of the core."""
    return without_instances(text, NLC_CELL, NLC_PATTERN)
