# =============================================================================
# layout_wiring.py      Divider wiring report of the drawn core
# =============================================================================

import math
from pathlib import Path

SECTIONS = ("feed", "upper", "tap", "lower", "return")


class WiringError(Exception):
    pass


def read_report(path):
    """Section name to (R1, R2) wiring resistance in Ohm."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no wiring report {path}")
    sections = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise WiringError(f"{path}:{number}: expected a section and two values, got {text!r}")
        name, *values = fields
        if name not in SECTIONS:
            raise WiringError(f"{path}:{number}: unknown section {name!r}")
        if name in sections:
            raise WiringError(f"{path}:{number}: section {name!r} given twice")
        try:
            r1, r2 = (float(value) for value in values)
        except ValueError:
            raise WiringError(f"{path}:{number}: values are not numbers: {text!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (r1, r2)):
            raise WiringError(f"{path}:{number}: values must be finite and not negative: {text!r}")
        sections[name] = (r1, r2)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise WiringError(f"{path}: sections missing: {' '.join(missing)}")
    return sections


def unmatched(sections, tolerance_ohm):
    """Sections whose R1 and R2 wiring differ by more than the tolerance."""
    return [(name, r1, r2) for name, (r1, r2) in sections.items() if abs(r1 - r2) > tolerance_ohm]
