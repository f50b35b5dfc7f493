# =============================================================================
# kit_models.py      Kit resistor models with the poly coefficient restored
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COMBINED     = Path("sky130A/libs.tech/combined")
RESISTOR_FILE = "continuous/models_resistors.spice"
LIBRARY_FILE  = "sky130.lib.spice"
OLDER_CARD    = Path("sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice")
MODELS_DIR    = ROOT / "build" / "models"

INCLUDE_LINE  = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
MODEL_LINE    = re.compile(r"^\s*\.model\s+(\S+)\s+r\b(.*)$", re.IGNORECASE)
RESISTOR_LINE = re.compile(r"^\s*(r\S*)\s+(\S+)\s+(\S+)\s+(?:(\S+)\s+)?r\s*=\s*\{(.*)\}\s*$",
                           re.IGNORECASE)
CARD_VALUE    = re.compile(r"\b(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
OWN_VOLTAGE   = re.compile(r"\bv\s*\(", re.IGNORECASE)

# The body's voltage coefficient 1 - bp2 + bp2 sqrt(1 + x^2), x = bq2 |v| Efac,
# turns negative for x above about 9 (near 190 V across a 30 um bar, 700 V
# across a 133 um one), and a Newton step that lands there finds a false
# state with nodes at a kilovolt. x is bounded at 2, twenty times this
# design's largest, where the coefficient is still 0.85.
VOLTAGE_TERM  = re.compile(r"bq2\s*\*\s*abs\s*\(\s*v\s*\([^()]*\)\s*\)\s*\*\s*Efac",
                           re.IGNORECASE)
VOLTAGE_TERM_LIMIT = 2


class KitModelError(RuntimeError):
    pass


# =============================================================================
# Resistor file
# =============================================================================

def logical_lines(text):
    """Statements of a SPICE file as (text, physical line numbers).

    ngspice skips comment lines inside a continued statement, so a "+" line
    continues the last line that is not a comment. An inline ";" comment
    ends its own physical line only."""
    physical = text.splitlines()
    statements = []
    for number, line in enumerate(physical):
        content = line.split(";", 1)[0]
        if line.startswith("+") and statements:
            statements[-1][0].append(content[1:].strip())
            statements[-1][1].append(number)
        elif content.strip() and not content.lstrip().startswith("*"):
            statements.append(([content.strip()], [number]))
    return physical, [(" ".join(parts), numbers) for parts, numbers in statements]


def card_values(rest, name):
    values = {key.lower(): value.strip("{}") for key, value in CARD_VALUE.findall(rest)}
    if "tc1" not in values:
        raise KitModelError(f"model card {name} has no tc1")
    values.setdefault("tc2", "0")
    values.setdefault("tnom", "27")
    return values


def older_card(text):
    """tc1 and tc2 of the body resistor in the kit's older model set, which
    gives them on the element itself: tc1 without the sheet term."""
    for statement, _ in logical_lines(text)[1]:
        fields = statement.split()
        if fields and fields[0].lower() == "rbody" and OWN_VOLTAGE.search(statement):
            values = {key.lower(): value.strip("{}") for key, value in CARD_VALUE.findall(statement)}
            if "tc1" not in values:
                raise KitModelError("older card's body has no tc1")
            values.setdefault("tc2", "0")
            # the older card names no tnom; 25 C as the combined card's, so
            # the two differ in slope alone
            values.setdefault("tnom", "25")
            return values
    raise KitModelError("no voltage-dependent body in the older card")


def restore_coefficients(text, coefficients=None):
    """The resistor file with every voltage-dependent body resistor scaled by
    its own card's (1 + tc1 dT + tc2 dT^2), dT = temper - tnom.

    ngspice turns a resistor whose value holds v() into a behavioural source
    and drops the card's tc1 and tc2, so the factor goes into the equation.
    The body's voltage term is bounded (VOLTAGE_TERM_LIMIT). Every other
    line is kept as the kit wrote it. coefficients, where given, stand in
    for every card's tc1, tc2 and tnom."""
    physical, statements = logical_lines(text)
    cards = {}
    for statement, _ in statements:
        match = MODEL_LINE.match(statement)
        if match:
            cards[match.group(1).lower()] = match.group(2)

    replaced, restored = {}, []
    for statement, numbers in statements:
        match = RESISTOR_LINE.match(statement)
        if match is None or not OWN_VOLTAGE.search(match.group(5)):
            continue
        name, one, other, model, value = match.groups()
        if model is None:
            # a body with no card must carry temper in its own equation
            if "temper" not in value.lower():
                raise KitModelError(f"{name}: voltage-dependent body with no card and no temper")
            continue
        if model.lower() not in cards:
            raise KitModelError(f"{name}: no card {model}")
        card = coefficients or card_values(cards[model.lower()], model)
        value, bounded = VOLTAGE_TERM.subn(
            lambda term: f"min({term.group(0)},{VOLTAGE_TERM_LIMIT})", value)
        if bounded == 0:
            raise KitModelError(f"{name}: no voltage term bq2*abs(v(..))*Efac to bound")
        delta = f"(temper-({card['tnom']}))"
        factor = f"(1+({card['tc1']})*{delta}+({card['tc2']})*{delta}*{delta})"
        replaced[numbers[0]] = f"{name} {one} {other} {model} r = {{({value})*{factor}}}"
        replaced.update({number: None for number in numbers[1:]})
        restored.append(name)

    if not restored:
        raise KitModelError("no voltage-dependent body resistor with a card found")
    out = [replaced.get(number, line) for number, line in enumerate(physical)]
    return "\n".join(line for line in out if line is not None) + "\n", restored


# =============================================================================
# Library file
# =============================================================================

def library_text(kit_dir, resistor_copy):
    """The kit's combined library with absolute includes, the resistor file
    replaced by the copy. ngspice keeps the first definition of a
    subcircuit, so the copy must stand where the kit's file stood."""
    source = kit_dir / LIBRARY_FILE
    out, replaced = [], 0
    for line in source.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match is None:
            out.append(line)
            continue
        target = match.group(1).strip("\"'")
        if target == RESISTOR_FILE:
            out.append(f".include {resistor_copy}")
            replaced += 1
        else:
            out.append(f".include {kit_dir / target}")
    if replaced == 0:
        raise KitModelError(f"{source} never includes {RESISTOR_FILE}")
    return "\n".join(out) + "\n"


def header_text(header, resistor_copy):
    """A signoff header with its resistor include replaced by the copy."""
    out, replaced = [], 0
    for line in header.splitlines():
        match = INCLUDE_LINE.match(line)
        if match and match.group(1).strip("\"'").endswith(RESISTOR_FILE):
            out.append(f".include {resistor_copy}")
            replaced += 1
        else:
            out.append(line)
    if replaced != 1:
        raise KitModelError(f"header includes the kit's resistor file {replaced} times, not once")
    return "\n".join(out) + "\n"


def resistor_copy(models_dir=MODELS_DIR):
    path = Path(models_dir) / "models_resistors.spice"
    if not path.is_file():
        raise KitModelError(f"no {path}: run make models")
    return path


# =============================================================================
# Command line
# =============================================================================

def write(kit_dir, out_dir, coefficients=None):
    kit_dir, out_dir = Path(kit_dir), Path(out_dir)
    source = kit_dir / RESISTOR_FILE
    if not source.is_file():
        raise KitModelError(f"no kit resistor file {source}")
    text, restored = restore_coefficients(source.read_text(), coefficients)
    out_dir.mkdir(parents=True, exist_ok=True)
    copy = out_dir.resolve() / "models_resistors.spice"
    origin = ("the older card's tc1 and tc2" if coefficients else "its card's tc1 and tc2")
    copy.write_text(f"* generated by lazref/kit_models.py from {source}\n"
                    f"* every voltage-dependent body scaled by {origin},\n"
                    f"* its voltage term bounded at {VOLTAGE_TERM_LIMIT}\n" + text)
    library = out_dir / LIBRARY_FILE
    library.write_text(f"* generated by lazref/kit_models.py from {kit_dir / LIBRARY_FILE}\n"
                       + library_text(kit_dir, copy))
    return copy, restored


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", help="the kit's combined folder (default from PDK_ROOT)")
    parser.add_argument("--out", default=str(MODELS_DIR))
    parser.add_argument("--older-card", action="store_true",
                        help="take tc1 and tc2 from the kit's older body model instead")
    args = parser.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise KitModelError("PDK_ROOT is not set")
        pdk = Path(os.environ["PDK_ROOT"])
        kit_dir = Path(args.kit) if args.kit else pdk / COMBINED
        coefficients = None
        if args.older_card:
            coefficients = older_card((pdk / OLDER_CARD).read_text())
        copy, restored = write(kit_dir, args.out, coefficients)
    except (KitModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{copy}: coefficient restored in {', '.join(restored)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
