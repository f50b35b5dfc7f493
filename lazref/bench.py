# =============================================================================
# bench.py      Shared deck assembly and ngspice runs for benches
# =============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lazref import kit_models, measure, trim

ROOT = Path(__file__).resolve().parent.parent

# Every subcircuit of the design, leaves first. A configuration lists the
# leaves it judges; the bench adds the schematic of every other one.
DESIGN_CELLS = ["lazref_core", "lazref_divider", "lazref_ota", "lazref_ota_a0",
                "lazref_startup", "lazref_trim", "lazref"]
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

BOLTZMANN_OVER_Q = 8.617333e-5
CODE_MID         = 16
CODE_MAX         = 31
LOAD_PF          = 10.0
SUPPLY_OHM       = 1.0
PIN_OHM          = 1000.0

RESULT_LINE = re.compile(r"^RESULT (\S+) (\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|"
                         r"no convergence|iteration limit reached|unknown subckt|"
                         r"could not find|source stepping failed",
                         re.IGNORECASE)


# The kit's poly body evaluates a power of its own voltage. A wild Newton step
# can overflow it, ngspice reports that and retries the step. The message is
# not a failure by itself; every bench checks that its results exist.
RECOVERED_STEP = re.compile(r"out of range for \^|^\s*in line b\.\S*brbody", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# =============================================================================
# Corner from the sign-off environment
# =============================================================================

@dataclass(frozen=True)
class Corner:
    name:    str
    vdd:     float
    temp:    float
    header:  Path
    netlist: Path
    workdir: Path


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")

    try:
        vdd  = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"unreadable corner value: {error}") from None

    corner = Corner(environment["SIGNOFF_CORNER"], vdd, temp,
                    Path(environment["SIGNOFF_HEADER"]),
                    Path(environment["SIGNOFF_NETLIST"]),
                    Path(environment["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    corner.workdir.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, header=restored_header(corner.header, corner.workdir),
                               netlist=whole_netlist(corner.netlist, corner.workdir))


def restored_header(header, workdir, models_dir=None):
    """signoff's header with the kit's resistor file replaced by the copy
    whose poly bodies keep their temperature coefficient, written to
    workdir/models_header.spice."""
    # LAZREF_MODELS_DIR points a run at another copy (make older-card)
    models_dir = models_dir or os.environ.get("LAZREF_MODELS_DIR") or kit_models.MODELS_DIR
    try:
        copy = kit_models.resistor_copy(Path(models_dir).resolve())
        text = kit_models.header_text(Path(header).read_text(), copy)
    except kit_models.KitModelError as error:
        raise BenchError(f"{header}: {error}") from None
    path = Path(workdir) / "models_header.spice"
    path.write_text(text)
    return path


def whole_netlist(netlist, workdir, cells=DESIGN_CELLS, spice_dir=None):
    """The sign-off netlist with the schematic of every design cell that it
    does not define, written to workdir/design.spice."""
    spice_dir = ROOT / "spice" if spice_dir is None else Path(spice_dir)
    text = Path(netlist).read_text()
    defined = {name.lower() for name in SUBCKT_LINE.findall(text)}
    parts = [text]
    for cell in cells:
        if cell.lower() in defined:
            continue
        source = spice_dir / f"{cell}.spice"
        if not source.is_file():
            raise BenchError(f"no schematic {source} for cell {cell}")
        schematic = source.read_text()
        if cell.lower() not in {name.lower() for name in SUBCKT_LINE.findall(schematic)}:
            raise BenchError(f"{source} does not define {cell}")
        parts.append(f"* {cell}, schematic\n{schematic}")
    path = Path(workdir) / "design.spice"
    path.write_text("\n".join(parts))
    return path


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# =============================================================================
# Deck text
# =============================================================================

def trim_sources(code, new_code=None, change_us=None, ramp_us=None):
    """Trim pins through their source impedance, optionally changing code.

    The pins come from logic on the same supply, so a high bit rises with
    the supply ramp. A change moves every differing bit at change_us with
    10 ns edges."""
    for value in (code, code if new_code is None else new_code):
        if not 0 <= value <= CODE_MAX:
            raise BenchError(f"trim code {value} outside 0..{CODE_MAX}")
    start = 0.0 if ramp_us is None else ramp_us
    lines = []
    for bit in range(5):
        before = (code >> bit) & 1
        after = before if new_code is None else (new_code >> bit) & 1
        points = [(0.0, before * (ramp_us is None))]
        if ramp_us is not None:
            points.append((start, before))
        if after != before:
            points += [(change_us, before), (change_us + 0.01, after)]
        if len(points) == 1:
            level = "{vdd}" if before else "0"
            lines.append(f"vtrim{bit} trim{bit}_drive 0 dc {level}")
        else:
            wave = " ".join(f"{time:g}u {'{vdd}' if high else '0'}" for time, high in points)
            lines.append(f"vtrim{bit} trim{bit}_drive 0 pwl({wave})")
        lines.append(f"rtrim{bit} trim{bit}_drive trim{bit} {PIN_OHM:g}")
    return "\n".join(lines)


def supply_source(ramp_us=None, ac=0):
    if ramp_us is None:
        source = f"vsupply supply 0 dc {{vdd}} ac {ac:g}"
    else:
        source = f"vsupply supply 0 pwl(0 0 {ramp_us:g}u {{vdd}})"
    return f"{source}\nrsupply supply vdd {SUPPLY_OHM:g}"


def dut(code, top="lazref", extra_ports=(), trim=None, ramp_us=None):
    ports = " ".join(["vdd 0 vref trim0 trim1 trim2 trim3 trim4", *extra_ports])
    return "\n".join([
        trim if trim is not None else trim_sources(code, ramp_us=ramp_us),
        f"xdut {ports} {top}",
        f"cload vref 0 {LOAD_PF:g}p",
    ])


def deck(title, corner, body, control, netlist=None):
    return "\n".join([
        f"Lazref {title}",
        f".include {corner.header}",
        f".include {netlist or corner.netlist}",
        body,
        ".control",
        "set num_threads=1",
        "set noaskquit",
        control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def core_check_lines():
    return ("let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)\n"
            "echo RESULT core_drop $&core_drop")


def ramp_body(code, top="lazref", extra_ports=(), extra_body="", trim=None):
    return "\n".join([supply_source(RAMP_US), dut(code, top, extra_ports, trim, RAMP_US),
                      extra_body])


# Supply dip from the running state: the levels of the project row and the
# dip's edges and length
DIP_LEVELS_V = (0.75, 0.9, 1.1)
DIP_FALL_US  = 5.0
DIP_HOLD_US  = 20.0
DIP_RISE_US  = 10.0


def dip_supply(level, fall_us, hold_us, rise_us, start_us):
    """Supply source that starts at vdd, falls to level, stays there and
    returns. The rise starts at start_us + fall_us + hold_us."""
    for name, value in (("fall_us", fall_us), ("hold_us", hold_us), ("rise_us", rise_us),
                        ("start_us", start_us)):
        if not value > 0:
            raise BenchError(f"dip {name} must be positive, got {value}")
    if not 0 <= level:
        raise BenchError(f"dip level {level} V is negative")
    points = [(0.0, "{vdd}"), (start_us, "{vdd}"), (start_us + fall_us, f"{level:g}"),
              (start_us + fall_us + hold_us, f"{level:g}"),
              (start_us + fall_us + hold_us + rise_us, "{vdd}")]
    wave = " ".join(f"{time:g}u {value}" for time, value in points)
    return f"vsupply supply 0 pwl({wave})\nrsupply supply vdd {SUPPLY_OHM:g}"


STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def standard_cell(name, library=None):
    """Subcircuit text of one cell of the kit's standard-cell netlist."""
    if library is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise BenchError("PDK_ROOT is not set")
        library = Path(root) / STANDARD_CELLS
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise BenchError(f"{library}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"{library}: no cell {name}")
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].lower().split()[:1] in ([".ends"], [".subckt"])), None)
    if end is None or not lines[end].lower().startswith(".ends"):
        raise BenchError(f"{library}: cell {name} has no .ends")
    return "\n".join(lines[start:end + 1]) + "\n"


# =============================================================================
# Running ngspice
# =============================================================================

def run_spice(text, workdir, name):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(text)

    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")

    for line in log.splitlines():
        if SPICE_ERROR.search(line) and not RECOVERED_STEP.search(line):
            raise BenchError(f"{name}: {line.strip()}")
    return log


def results(log, expected, name="run"):
    values = {}
    for line in log.splitlines():
        match = RESULT_LINE.match(line.strip())
        if match is None:
            continue
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name}: unparsed result {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {key} is not finite")
        values[key] = value

    missing = [key for key in expected if key not in values]
    if missing:
        raise BenchError(f"{name}: no result for {', '.join(missing)}")
    return values


def check_node_range(voltages, vdd, where):
    # A node far outside the rails is the kit's false poly state, not a circuit
    worst = max(((abs(value), key) for key, value in voltages.items()
                 if key.startswith("v(")), default=None)
    if worst is None:
        raise BenchError(f"{where}: no node voltages")
    if worst[0] > vdd + 0.5:
        raise BenchError(f"{where}: {worst[1]} at {worst[0]:.4g} V, outside the rails")


def check_core_running(drop, temp_c, where):
    # Q0 carries current only when Q1 does, and the drop across R0 is
    # V_T ln 8 once both run. Half of that rules out every resistor-only state.
    least = 0.5 * thermal_voltage(temp_c) * math.log(8.0)
    if not drop >= least:
        raise BenchError(f"{where}: core not running, R0 drop {drop * 1e3:.2f} mV "
                         f"below {least * 1e3:.2f} mV")


# =============================================================================
# Operating point and trim
# =============================================================================

SETTLE_US = 300.0
TRIM_TEMP = 27.0


def settled_state(corner, code, temp_c, name, top="lazref", extra_ports=(),
                  netlist=None, extra_body=""):
    """Node sets for every node, and the node voltages they come from, at the
    end of a supply-ramp transient.

    The core has a zero state, resistor-only states and, with the kit's
    poly model, false points far from any real one. Starting each operating
    point from the state that the circuit reaches after power-up avoids all
    of them, and the core check still runs on the result."""
    control = "\n".join([
        f"option temp={temp_c:g}",
        "set filetype=ascii",
        f"tran 0.2u {SETTLE_US:g}u {SETTLE_US - 2.0:g}u {MAX_STEP_US:g}u",
        f"write {name}_settle.raw all",
    ])
    body = ramp_body(code, top, extra_ports, extra_body)
    run_spice(deck(f"{name} settling", corner, body, control, netlist),
              corner.workdir, f"{name}_settle")
    final = measure.read_raw_final(corner.workdir / f"{name}_settle.raw")
    check_node_range(final, corner.vdd, f"{name} after the supply ramp")
    try:
        drop = final["v(xdut.r0_top)"] - final["v(xdut.r0_bottom)"]
    except KeyError:
        raise BenchError(f"{name}: settling run saved no core nodes") from None
    check_core_running(drop, temp_c, f"{name} after the supply ramp")
    seeds = "\n".join(f".nodeset {key}={value:.9g}" for key, value in final.items()
                      if key.startswith("v(") and "#" not in key)
    return seeds, final



def operating_point(corner, code, temp_c, name, extra="", top="lazref",
                    extra_ports=(), netlist=None, extra_body="", state=None):
    """The operating point at one code and temperature, seeded from a
    settled state. state, from settled_state at the same temperature, may
    seed a nearby code and saves a ramp; vref_ramp is then that state's."""
    seeds, settled = state or settled_state(corner, code, temp_c, name, top, extra_ports,
                                            netlist, extra_body)
    control = "\n".join([
        f"option temp={temp_c:g}",
        "op",
        "let vref_op = v(vref)",
        "echo RESULT vref $&vref_op",
        "let supply_op = -i(vsupply)",
        "echo RESULT supply $&supply_op",
        core_check_lines(),
        extra,
    ])
    body = "\n".join([supply_source(), dut(code, top, extra_ports), extra_body, seeds])
    log = run_spice(deck(f"{name} operating point", corner, body, control, netlist),
                    corner.workdir, name)
    values = results(log, ["vref", "supply", "core_drop"], name)
    check_core_running(values["core_drop"], temp_c, name)
    values["vref_ramp"] = settled["v(vref)"]
    return values, log


def trimmed_code(corner, state=None):
    values, _ = operating_point(corner, CODE_MID, TRIM_TEMP, "trim_reading", state=state)
    reading_mv = values["vref"] * 1e3
    result = trim.trim_code(reading_mv, corner.workdir / "trim")
    print(f"# mid-code reading {reading_mv:.3f} mV at 27 C gives code "
          f"{result.code} (valid {result.valid}, fail {result.fail})")
    if result.fail or not result.valid:
        raise BenchError(f"trim logic failed the reading {reading_mv:.3f} mV")
    return result.code


def trimmed_state(corner):
    """The trimmed code and, where the corner is at 27 C, the mid-code state
    that seeded the reading, so the bench's own operating point need not
    ramp again."""
    state = settled_state(corner, CODE_MID, TRIM_TEMP, "trim_reading")
    code = trimmed_code(corner, state)
    return code, (state if corner.temp == TRIM_TEMP else None)


# =============================================================================
# Netlist edits for probes
# =============================================================================

def netlist_text(corner):
    return corner.netlist.read_text()


def rewire(text, edits, new_top, top="lazref", ports=(), inside=()):
    """Copy of the top subcircuit with instance pins moved to new nets.

    edits is a list of (instance, pin index, new net). The copy is named
    new_top, gains the nets in ports as extra ports, in the order given, and
    holds the element lines in inside, so a bench can put a probe, an
    ammeter or an offset between the old and the new net."""
    lines = joined_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", top]), None)
    if start is None:
        raise BenchError(f"no subcircuit {top} in the netlist")
    end = next((i for i in range(start, len(lines))
                if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {top} has no .ends")

    body = [line.split() for line in lines[start:end + 1]]
    body[0] = [".subckt", new_top] + body[0][2:] + list(ports)
    body[-1] = [".ends", new_top]
    for instance, pin_index, new_net in edits:
        rows = [fields for fields in body[1:-1]
                if fields and fields[0].lower() == instance.lower()]
        if len(rows) != 1:
            raise BenchError(f"instance {instance} found {len(rows)} times in {top}")
        if pin_index + 1 >= len(rows[0]):
            raise BenchError(f"{instance} has no pin {pin_index}")
        rows[0][pin_index + 1] = new_net
    body[-1:-1] = [line.split() for line in inside]
    return "\n".join(" ".join(fields) for fields in body) + "\n"


def extended_netlist(corner, edits, new_top, name, ports=(), inside=()):
    path = corner.workdir / f"{name}.spice"
    text = netlist_text(corner)
    path.write_text(text + "\n" + rewire(text, edits, new_top, ports=ports, inside=inside))
    return path


def emit(figure, value, fmt="{:.4f}"):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{figure}: no finite value")
    print(f"{figure} = {fmt.format(value)}")
    sys.stdout.flush()


# =============================================================================
# Transient from a supply ramp
# =============================================================================

RAMP_US = 10.0

# A wide time step lets Newton jump far enough to throw the kit's poly model
# into a state with inner nodes at megavolts. 0.2 us keeps every step short.
MAX_STEP_US = 0.2


def transient(corner, code, temp_c, stop_us, name, vectors=(), extra="",
              top="lazref", extra_ports=(), netlist=None, extra_body="", trim=None,
              max_step_us=None):
    saved = ["v(vref)", "core_drop", "i(vsupply)"]
    saved += list(vectors)
    control = "\n".join([
        f"option temp={temp_c:g}",
        f"tran 0.2u {stop_us:g}u 0 {max_step_us or MAX_STEP_US:g}u",
        "let core_drop = v(xdut.r0_top) - v(xdut.r0_bottom)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
        extra,
    ])
    body = ramp_body(code, top, extra_ports, extra_body, trim)
    log = run_spice(deck(f"{name} transient", corner, body, control, netlist),
                    corner.workdir, name)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt")
    check_node_range({key: float(np.max(np.abs(values))) for key, values in data.items()
                      if key.startswith("v(")}, corner.vdd, name)
    return data, log


# =============================================================================
# Poly body noise
# =============================================================================

RESISTOR_CELL = re.compile(r"^sky130_fd_pr__res_xhigh_po_(\d)p(\d+)$", re.IGNORECASE)

BODY_NOISE_CELL = """\
* The kit's poly body is a voltage-dependent resistor, which is silent in
* .noise. Each body gets its thermal noise back as a current in parallel:
* the short-circuit noise current of a plain resistor of the body's value,
* with the body card's coefficient, copied across the body.
.subckt lazref_body_noise a b w=1 l=1
.param rnoise = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd)}
rnoise z 0 lazref_body_noise_r r={rnoise}
vnoise z 0 0
fnoise a b vnoise 1
.model lazref_body_noise_r r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
.ends lazref_body_noise
"""


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_body_noise(text):
    """Netlist text with a body-noise companion beside every poly resistor."""
    out = []
    count = 0
    for line in joined_lines(text):
        out.append(line)
        fields = line.split()
        if len(fields) < 5 or not fields[0].lower().startswith("x"):
            continue
        match = RESISTOR_CELL.match(fields[4])
        if match is None:
            continue
        width = f"{match.group(1)}.{match.group(2)}"
        lengths = [field for field in fields[5:] if field.lower().startswith("l=")]
        if len(lengths) != 1:
            raise BenchError(f"resistor without one length: {line.strip()}")
        out.append(f"xnoise_{fields[0][1:]} {fields[1]} {fields[2]} lazref_body_noise "
                   f"w={width} {lengths[0]}")
        count += 1
    if count == 0:
        raise BenchError("no poly resistor found for body noise")
    return BODY_NOISE_CELL + "\n".join(out) + "\n", count


def resistor_chain(text, subckt, start):
    """Poly resistors of a subcircuit reached from the port start through
    its inner nets, in the order found.

    Works on the schematic and on an extracted netlist alike, because it
    follows connectivity, not net names. A port other than start ends the
    chain, so the chain of R_L stops at vss."""
    lines = joined_lines(text)
    begin = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", subckt.lower()]), None)
    if begin is None:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    ports = {net.lower() for net in lines[begin].split()[2:]}
    if start.lower() not in ports:
        raise BenchError(f"{start} is not a port of {subckt}")

    resistors = []
    for line in lines[begin + 1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith(".ends"):
            break
        if len(fields) >= 5 and fields[0].lower().startswith("x") \
                and RESISTOR_CELL.match(fields[4]):
            resistors.append((fields[0], fields[1].lower(), fields[2].lower()))

    found, frontier, seen = [], [start.lower()], {start.lower()}
    while frontier:
        net = frontier.pop(0)
        for name, one, other in resistors:
            if name in found or net not in (one, other):
                continue
            found.append(name)
            far = other if net == one else one
            if far not in seen and far not in ports:
                seen.add(far)
                frontier.append(far)
    if not found:
        raise BenchError(f"no resistor at {start} in {subckt}")
    return found


def run(main):
    """Run a bench's main and exit non-zero on any failed step."""
    try:
        status = main()
    except (BenchError, KeyError, ValueError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
