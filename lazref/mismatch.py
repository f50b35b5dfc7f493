# =============================================================================
# mismatch.py      Kit mismatch on for one group of devices
# =============================================================================

import re
from dataclasses import dataclass

from lazref.bench import BenchError, joined_lines

KIT_PREFIX = "sky130_fd_pr__"
TOP        = "lazref"

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Each rule is (subcircuit, instance pattern). A rule in the top level takes
# the whole subtree of the instances it matches. The groups together must
# take every kit device of the design exactly once.

GROUPS = {
    "pnp":       [("lazref_core", r"xq")],
    "r1_r2":     [("lazref_core", r"xr[12]_")],
    "r0_r3_r5":  [("lazref_core", r"xr0$|xr[345]_|xrl_")],
    "dividers":  [("lazref_divider", r"xrd")],
    "a0":        [(TOP, r"xa0$")],
    "a1_a2":     [(TOP, r"xa[12]$")],
    "mirrors":   [("lazref_core", r"xm|xd[4-7]$"),
                  ("lazref_trim", r"x[suc]\d")],
    "other":     [("lazref_divider", r"xmcb_\d$|xrb_|xcc|xb[gnp]_"),
                  ("lazref_trim", r"xi[np]\d|xrf_|xcf_|xbyp$|xbypc$|xhold$|xk"),
                  (TOP, r"xstart$")],
}

# The group number is what the shares target passes to signoff with --at,
# which takes numbers only.
GROUP_NAMES = list(GROUPS)


def group_name(value):
    """The group for a name or for its number, 1 upwards."""
    text = str(value).strip()
    if text in GROUPS:
        return text
    try:
        number = float(text)
    except ValueError:
        raise BenchError(f"no mismatch group {value!r}") from None
    if number != int(number) or not 1 <= number <= len(GROUP_NAMES):
        raise BenchError(f"no mismatch group {value!r}, groups are 1..{len(GROUP_NAMES)}")
    return GROUP_NAMES[int(number) - 1]


# =============================================================================
# Netlist
# =============================================================================

@dataclass
class Instance:
    name:   str
    pins:   list
    cell:   str
    params: list


def parse_instance(line):
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    plain = [field for field in fields[1:] if "=" not in field]
    params = [field for field in fields[1:] if "=" in field]
    if not plain or any("=" in field for field in fields[1:len(plain) + 1]):
        raise BenchError(f"unreadable instance: {line.strip()}")
    return Instance(fields[0], plain[:-1], plain[-1], params)


def instance_line(instance):
    return " ".join([instance.name, *instance.pins, instance.cell, *instance.params])


def subcircuits(text):
    """Each subcircuit's name and its lines, continuation lines joined."""
    found = {}
    lines = joined_lines(text)
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".subckt":
            end = next((i for i in range(index, len(lines))
                        if lines[i].lower().startswith(".ends")), None)
            if end is None:
                raise BenchError(f"subcircuit {fields[1]} has no .ends")
            found[fields[1].lower()] = lines[index:end + 1]
            index = end
        index += 1
    return found


def matches(rules, cell, name):
    return any(rule_cell == cell and re.match(pattern, name, re.IGNORECASE)
               for rule_cell, pattern in rules)


def kit_instances(cells, cell):
    for line in cells[cell][1:-1]:
        instance = parse_instance(line)
        if instance is not None and instance.cell.lower().startswith(KIT_PREFIX):
            yield instance


def design_instances(cells, cell):
    for line in cells[cell][1:-1]:
        instance = parse_instance(line)
        if instance is not None and instance.cell.lower() in cells:
            yield instance


def coverage(text):
    """Groups of every kit device of the design, as {(cell path, name): [groups]}."""
    cells = subcircuits(text)
    if TOP not in cells:
        raise BenchError(f"no subcircuit {TOP} in the netlist")
    found = {}
    for top_instance in design_instances(cells, TOP):
        cell = top_instance.cell.lower()
        owners = [group for group, rules in GROUPS.items()
                  if matches(rules, TOP, top_instance.name.lower())]
        for instance in kit_instances(cells, cell):
            groups = owners + [group for group, rules in GROUPS.items()
                               if matches(rules, cell, instance.name.lower())]
            found[(f"{top_instance.name}.{cell}", instance.name)] = groups
    for instance in kit_instances(cells, TOP):
        found[(TOP, instance.name)] = [group for group, rules in GROUPS.items()
                                       if matches(rules, TOP, instance.name.lower())]
    return found


def check_coverage(text):
    wrong = [f"{path}.{name} in {groups or 'no group'}"
             for (path, name), groups in coverage(text).items() if len(groups) != 1]
    if wrong:
        raise BenchError("mismatch groups must take each device once: " + ", ".join(wrong))


# -----------------------------------------------------------------------------
# Quiet copies
# -----------------------------------------------------------------------------
# The kit's cells use mult in their mismatch terms alone, as sqrt(mult) under
# each random draw, and m= makes the copies. Raising mult by QUIET_MULT
# leaves a device's mismatch at a millionth while every device still makes
# its draws, so the devices left on keep the draws of a full mismatch run.
# Wrapping a device in a subcircuit of its own would shift the draws of
# every later device.

QUIET_MULT = 1e12


def quieted(instance):
    params = []
    found = False
    for param in instance.params:
        key, value = param.split("=", 1)
        if key.lower() == "mult":
            try:
                value = float(value)
            except ValueError:
                raise BenchError(f"{instance.name}: mult {value!r} is not a number") from None
            param = f"mult={value * QUIET_MULT:g}"
            found = True
        params.append(param)
    if not found:
        params.append(f"mult={QUIET_MULT:g}")
    return Instance(instance.name, instance.pins, instance.cell, params)


def copy_for_group(lines, cell, rules, new_name):
    head = lines[0].split()
    out = [" ".join([head[0], new_name, *head[2:]])]
    for line in lines[1:-1]:
        instance = parse_instance(line)
        if (instance is not None and instance.cell.lower().startswith(KIT_PREFIX)
                and not matches(rules, cell, instance.name.lower())):
            line = instance_line(quieted(instance))
        out.append(line)
    out.append(f".ends {new_name}")
    return "\n".join(out)


def only_group(text, group):
    """The netlist text with the kit's mismatch left on for one group alone."""
    group = group_name(group)
    check_coverage(text)
    rules = GROUPS[group]
    cells = subcircuits(text)

    copies = []
    top = [cells[TOP][0]]
    for line in cells[TOP][1:-1]:
        instance = parse_instance(line)
        if instance is None or matches(rules, TOP, instance.name.lower()):
            top.append(line)
            continue
        cell = instance.cell.lower()
        if cell in cells:
            copy = f"{cell}_{group}"
            if copy not in {name for name, _ in copies}:
                copies.append((copy, copy_for_group(cells[cell], cell, rules, copy)))
            instance.cell = copy
        elif cell.startswith(KIT_PREFIX):
            instance = quieted(instance)
        top.append(instance_line(instance))
    top.append(cells[TOP][-1])

    # The new top keeps the name lazref, so the benches need no change.
    original = re.compile(rf"^(\s*\.subckt\s+){TOP}(\s)", re.IGNORECASE | re.MULTILINE)
    text = original.sub(rf"\g<1>{TOP}_full\g<2>", text, count=1)
    text = re.sub(rf"^(\s*\.ends\s+){TOP}\s*$", rf"\g<1>{TOP}_full", text,
                  flags=re.IGNORECASE | re.MULTILINE)
    return "\n".join([text, f"* kit mismatch on for group {group} alone",
                      *(body for _, body in copies), *top, ""])
