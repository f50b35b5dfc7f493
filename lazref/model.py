# =============================================================================
# model.py      Block runs and parameter fits for the real-number model
# =============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lazref import bench, measure
from lazref.bench import BenchError

ROOT         = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "lazref_model.sv"
MODEL_BENCH  = ROOT / "model" / "lazref_model_tb.sv"

TEMP_NOMINAL = 27.0
TEMP_LOW     = -40.0
TEMP_HIGH    = 125.0
# Every quantity taken from a block run is fitted by a law of at most four
# terms, so 12 temperatures are enough. A trim leaf costs about a second at
# each one.
TEMP_STEP    = 15.0
TEMPS        = np.arange(TEMP_LOW, TEMP_HIGH + TEMP_STEP / 2, TEMP_STEP)
KELVIN       = 273.15

PNP_CELL     = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GRID_CURRENTS = np.geomspace(0.05e-6, 5e-6, 13)
CURRENT_REFERENCE = 1e-6

# Servo gains of the block runs, in V/A. A mirror of about 50 uS then holds
# its target current within 0.2%, and an amplifier's output current is held
# at zero within a few pA.
MIRROR_SERVO = 1e7
AMPLIFIER_SERVO = 1e8
# A Newton step through the unclamped servo can throw A0's large pair to a
# point where the kit's model gives NaN (seen at 10 C), so the input is held
# within 0.1 V, far beyond any real offset.
AMPLIFIER_CLAMP = 0.1
SUPPLY_STEP = 0.05
FILTER_DROP = 0.01

CORE_PORTS = ["vdd", "vss", "vg", "vcas", "vn", "vf", "a", "r0_top", "r0_bottom",
              "c", "d", "e", "f", "a_tap", "b_tap", "vl"]
DIVIDER_PORTS = ["vdd", "vss", "vg", "vcas", "vn", "vf", "c", "d", "e", "f",
                 "c_tap", "e_tap", "f_tap", "vbp"]
DEVICE_CELL = re.compile(r"\bsky130_fd_pr__(\w+)", re.IGNORECASE)


# =============================================================================
# Netlist pieces
# =============================================================================

def device_copy(text, subckt, new_name, kinds):
    """Copy of a subcircuit that keeps only the kit devices whose cell name
    starts with one of kinds (e.g. "res_xhigh_po", "pfet"), under new_name
    with the same ports."""
    lines = bench.joined_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", subckt.lower()]), None)
    if start is None:
        raise BenchError(f"no subcircuit {subckt} in the netlist")
    out = [" ".join([".subckt", new_name] + lines[start].split()[2:])]
    kept = 0
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith(".ends"):
            break
        if fields and fields[0].lower() == ".subckt":
            raise BenchError(f"subcircuit {subckt} has no .ends")
        if not fields or not fields[0].lower().startswith("x"):
            continue
        match = DEVICE_CELL.search(line)
        if match and match.group(1).lower().startswith(tuple(kinds)):
            out.append(line)
            kept += 1
    else:
        raise BenchError(f"subcircuit {subckt} has no .ends")
    if kept == 0:
        raise BenchError(f"no {', '.join(kinds)} device in {subckt}")
    out.append(f".ends {new_name}")
    return "\n".join(out) + "\n"


def polynomial(values, temps=TEMPS, degree=3):
    """Coefficients, lowest first, of a polynomial in (T - 27 C)."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(temps) or not np.all(np.isfinite(values)):
        raise BenchError("polynomial fit needs one finite value per temperature")
    return np.polynomial.polynomial.polyfit(np.asarray(temps) - TEMP_NOMINAL, values, degree)


def temper_expression(coefficients):
    """ngspice expression of a polynomial in (temper - 27), in Horner form."""
    # ngspice's pwr(x, y) keeps the sign of x, so an even power written with
    # it turns negative below 27 C. Plain products avoid it.
    step = f"(temper-{TEMP_NOMINAL:g})"
    text = f"{coefficients[-1]:.12g}"
    for value in coefficients[-2::-1]:
        text = f"{value:.12g}+{step}*({text})"
    return text


# Newton stops within reltol of each node voltage, which at the default of
# 1e-3 leaves the first points of a temperature sweep up to 80 uV off.
BLOCK_OPTIONS = ".options reltol=1e-7 vntol=1e-10 abstol=1e-15"
# The mirror run, with the amplifier bias generator and the trim units' bit
# edge detectors in it, finds no operating point at 20 C (tt) with reltol
# 1e-7; 1e-6, as in the temperature sweeps of the benches, still leaves each
# node within 1 uV.
MIRROR_OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15"
# With one divider unit shorted (the planted fault) the run at fast and the
# higher supply finds no point at 1e-6 either; 1e-5 (6 uV at V_REF) does.
MIRROR_RETRY_OPTIONS = ".options reltol=1e-5 vntol=1e-10 abstol=1e-15"


def run_block_retried(corner, name, body, control, results=()):
    """The mirror run at MIRROR_OPTIONS, and once more at the looser
    MIRROR_RETRY_OPTIONS if ngspice finds no operating point. A second
    failure is raised."""
    try:
        return run_block(corner, name, body, control, MIRROR_OPTIONS, results)
    except BenchError as error:
        print(f"# {name}: {error}; run again at {MIRROR_RETRY_OPTIONS[len('.options '):]}")
        return run_block(corner, name, body, control, MIRROR_RETRY_OPTIONS, results)


def block_deck(corner, name, body, control, options=BLOCK_OPTIONS):
    return "\n".join([f"Lazref model block run {name}", f".include {corner.header}",
                      f".include {corner.netlist}", body, options, ".control",
                      "set num_threads=1", "set noaskquit", "set wr_singlescale",
                      "set wr_vecnames", control, "quit", ".endc", ".end", ""])


def run_block(corner, name, body, control, options=BLOCK_OPTIONS, results=()):
    """Vectors of the temperature sweep, with the values of the RESULT lines
    named in results."""
    log = bench.run_spice(block_deck(corner, name, body, control, options), corner.workdir,
                          name)
    data = measure.read_wrdata(corner.workdir / f"{name}.txt")
    sweep = data.get("temp-sweep")
    if sweep is None or len(sweep) != len(TEMPS) or not np.allclose(sweep, TEMPS):
        raise BenchError(f"{name}: temperature sweep incomplete")
    if results:
        data.update(bench.results(log, results, name))
    return data


def temperature_sweep(name, vectors):
    return "\n".join([f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {TEMP_STEP:g}",
                      f"wrdata {name}.txt {' '.join(vectors)}"])


def nominal_point(label, expressions):
    """Control lines of one operating point at 27 C, echoing each
    expression as RESULT label_name."""
    lines = [f"option temp={TEMP_NOMINAL:g}", "op"]
    for name, expression in expressions.items():
        lines += [f"let {label}_{name} = {expression}",
                  f"echo RESULT {label}_{name} $&{label}_{name}"]
    return lines


# =============================================================================
# PNP laws
# =============================================================================

def law_basis(temps):
    kelvin = np.asarray(temps, dtype=float) + KELVIN
    x = kelvin / (TEMP_NOMINAL + KELVIN)
    vt = bench.BOLTZMANN_OVER_Q * kelvin
    return x, vt, [1.0 - x, x, -vt * np.log(x), (x - 1.0) ** 2]


def fit_grid_law(temps, currents, vbe):
    """V_EB over a grid of temperature and current:
    VG (1 - x) + VR x - ETA V_T ln x + C2 (x - 1)^2 + N V_T ln(I / 1 uA)."""
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if vbe.shape != (len(temps), len(currents)):
        raise BenchError("PNP grid has the wrong shape")
    grid_temps, grid_currents = np.meshgrid(temps, currents, indexing="ij")
    _, vt, basis = law_basis(grid_temps)
    columns = basis + [vt * np.log(grid_currents / CURRENT_REFERENCE)]
    matrix = np.stack([column.ravel() for column in columns], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, vbe.ravel(), rcond=None)
    residual = vbe.ravel() - matrix @ solution
    names = ["VG", "VR", "ETA", "C2", "N"]
    return dict(zip(names, solution)), float(np.max(np.abs(residual)))


def grid_law_value(law, temps, current):
    """V_EB of the grid law at one current against temperature."""
    _, vt, basis = law_basis(temps)
    return (law["VG"] * basis[0] + law["VR"] * basis[1] + law["ETA"] * basis[2]
            + law["C2"] * basis[3] + law["N"] * vt * np.log(current / CURRENT_REFERENCE))


def fit_trajectory_law(temps, vbe):
    """V_EB at one current against temperature: VG, VR, ETA and C2."""
    _, _, basis = law_basis(temps)
    matrix = np.stack(basis, axis=1)
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(vbe, dtype=float), rcond=None)
    residual = np.asarray(vbe) - matrix @ solution
    return dict(zip(["VG", "VR", "ETA", "C2"], solution)), float(np.max(np.abs(residual)))


def fit_device_law(temps, vbe, currents, reference, n):
    """V_EB law of one device at the fixed current reference, from its V_EB
    along a current trajectory. The trajectory's departure from the
    reference, n V_T ln(I / reference), is taken off first."""
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    if currents.shape != temps.shape or vbe.shape != temps.shape:
        raise BenchError("device law needs one current and one V_EB per temperature")
    if not (reference > 0 and np.all(currents > 0) and np.all(np.isfinite(vbe))):
        raise BenchError("device law needs positive currents and finite voltages")
    vt = bench.BOLTZMANN_OVER_Q * (temps + KELVIN)
    return fit_trajectory_law(temps, vbe - n * vt * np.log(currents / reference))


def pnp_grid(corner):
    body = []
    for index, current in enumerate(GRID_CURRENTS):
        body.append(f"ie{index} 0 e{index} dc {current:.6g}")
        body.append(f"xq{index} 0 0 e{index} {PNP_CELL}")
    data = run_block(corner, "pnp_grid", "\n".join(body),
                     temperature_sweep("pnp_grid", [f"v(e{index})"
                                                    for index in range(len(GRID_CURRENTS))]))
    vbe = np.stack([data[f"v(e{index})"] for index in range(len(GRID_CURRENTS))], axis=1)
    return fit_grid_law(TEMPS, GRID_CURRENTS, vbe)


def pnp_trajectories(corner, trajectories):
    """V_EB of one unit along each named current trajectory (quadratic
    coefficients in T - 27 C, lowest first)."""
    body = []
    for name, coefficients in trajectories.items():
        body.append(f"b{name} 0 e_{name} i={temper_expression(coefficients)}")
        body.append(f"xq{name} 0 0 e_{name} {PNP_CELL}")
    data = run_block(corner, "pnp_core", "\n".join(body),
                     temperature_sweep("pnp_core", [f"v(e_{name})" for name in trajectories]))
    return {name: data[f"v(e_{name})"] for name in trajectories}


# =============================================================================
# Resistors, mirrors and amplifiers
# =============================================================================

@dataclass
class Operating:
    """Node voltages and branch currents of the core against TEMPS."""
    v_a:   np.ndarray
    v_b:   np.ndarray
    v_c:   np.ndarray
    v_d:   np.ndarray
    v_e:   np.ndarray
    v_f:   np.ndarray
    v_q0:  np.ndarray
    v_ref: np.ndarray
    i_ref: np.ndarray
    i_q0:  np.ndarray
    i_q1:  np.ndarray
    i_q2:  np.ndarray
    i_m4:  np.ndarray
    i_m7:  np.ndarray


def voltage_source(name, node, values):
    return (f"b{name} {node}_drive 0 v={temper_expression(polynomial(values))}\n"
            f"vm{name} {node}_drive {node} 0")


def resistor_run(corner, point):
    text = corner.netlist.read_text()
    cells = (device_copy(text, "lazref_core", "lazref_core_resistors", ["res_"])
             + device_copy(text, "lazref_divider", "lazref_divider_resistors", ["res_"])
             + device_copy(text, "lazref_trim", "lazref_trim_resistors", ["res_"]))
    netlist = corner.workdir / "resistor_cells.spice"
    netlist.write_text(cells)
    nodes = {"a": point.v_a, "r0_top": point.v_b, "r0_bottom": point.v_q0, "c": point.v_c,
             "d": point.v_d, "e": point.v_e, "f": point.v_f, "vl": point.v_ref,
             "dc": point.v_c, "dd": point.v_d, "de": point.v_e, "df": point.v_f,
             "fl": point.v_ref, "fref": point.v_ref - FILTER_DROP}
    body = [f".include {netlist}"]
    body += [voltage_source(node, node, values) for node, values in nodes.items()]
    body.append("xres 0 0 0 0 0 0 a r0_top r0_bottom c d e f a_tap b_tap vl "
                "lazref_core_resistors")
    body.append("xdiv 0 0 0 0 0 0 dc dd de df c_tap e_tap f_tap 0 lazref_divider_resistors")
    body.append("xfilter 0 0 0 0 fl 0 0 0 0 0 0 0 fref 0 lazref_trim_resistors")
    vectors = ([f"i(vm{node})" for node in nodes] + [f"v({node})" for node in nodes]
               + ["v(a_tap)"])
    data = run_block(corner, "resistors", "\n".join(body),
                     temperature_sweep("resistors", vectors))
    current = {node: data[f"i(vm{node})"] for node in nodes}
    v = {node: data[f"v({node})"] for node in nodes}

    # each port current is the sum of the resistors that meet there
    values = {
        "R0": (v["r0_bottom"] - v["r0_top"]) / current["r0_bottom"],
        "R3": (v["c"] - v["a"]) / current["c"],
        "R4": (v["d"] - v["r0_top"]) / current["d"],
        "R5": (v["e"] - v["f"]) / current["e"],
        "RL": v["vl"] / current["vl"],
        "RD": v["de"] / current["de"],
        "R1": v["a"] / (current["a"] + current["c"]),
        "R2": v["r0_top"] / (current["r0_top"] + current["d"] + current["r0_bottom"]),
        "RF": (v["fl"] - v["fref"]) / current["fl"],
    }
    return values, data["v(a_tap)"] / v["a"]


def fit_drift(temps, values):
    """Value at 27 C and its drift R (1 + TC1 dT + TC2 dT^2), dT = T - 27 C,
    as (R, TC1, TC2, worst relative residual)."""
    offsets = np.asarray(temps, dtype=float) - TEMP_NOMINAL
    values = np.asarray(values, dtype=float)
    if values.shape != offsets.shape or len(offsets) < 4 or not np.all(np.isfinite(values)):
        raise BenchError("drift fit needs one finite value per temperature")
    second, first, nominal = np.polyfit(offsets, values, 2)
    if nominal == 0:
        raise BenchError("drift fit of a value that is zero at 27 C")
    fitted = nominal + first * offsets + second * offsets ** 2
    return (nominal, first / nominal, second / nominal,
            float(np.max(np.abs(values / fitted - 1.0))))


def fit_leakage(temps, values, scales=np.arange(2.0, 60.0, 0.25)):
    """Leakage FLAT + HOT exp((T - 125 C) / SCALE), least squares over a
    grid of SCALE, with the worst residual."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or len(temps) < 4 or not np.all(np.isfinite(values)):
        raise BenchError("leakage fit needs one finite value per temperature")
    best = None
    for scale in scales:
        matrix = np.stack([np.ones_like(temps), np.exp((temps - TEMP_HIGH) / scale)], axis=1)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = float(np.max(np.abs(values - matrix @ solution)))
        if best is None or residual < best[3]:
            best = (solution[0], solution[1], scale, residual)
    return best


def mirror_run(corner, point, supply):
    """Gate voltages of the core, injection and M7 mirrors at their currents,
    the trim leaf's leakage and the output leg against temperature, and at
    27 C each trim unit and the output leg at the supply and SUPPLY_STEP
    above it. Leg and units are in units of the M0 current."""
    text = corner.netlist.read_text()
    netlist = corner.workdir / "mirror_cells.spice"
    netlist.write_text(device_copy(text, "lazref_core", "lazref_core_mirrors",
                                   ["pfet", "nfet"]))
    start = supply - 1.0
    body = [f".include {netlist}", f"vsupply vdd 0 dc {supply:.6g}"]
    for node, values in [("a", point.v_a), ("r0_top", point.v_b), ("c", point.v_c),
                         ("d", point.v_d), ("e", point.v_e), ("f", point.v_f),
                         ("vl", point.v_ref), ("dc", point.v_c), ("dd", point.v_d),
                         ("de", point.v_e), ("df", point.v_f)]:
        body.append(voltage_source(node, node, values))

    # each gate follows the current of its leg to the target
    for gate, node, target in [("vg", "a", point.i_ref), ("vn", "e", point.i_m4),
                               ("vf", "f", point.i_m7)]:
        body.append(f"bservo_{gate} {gate} 0 v={start:.4g}-{MIRROR_SERVO:g}*"
                    f"(i(vm{node})+({temper_expression(polynomial(target))}))")

    # Ammeters in the gate nets give the current that each amplifier must
    # supply at DC, the junction leakage of the gates' neighbours.
    for gate in ("vg", "vn", "vf"):
        for part in ("core", "div"):
            body.append(f"vm{gate}_{part} {gate} {gate}_{part} 0")
    body.append("vmvg_trim vg vg_trim 0")
    body.append("xcore vdd 0 vg_core vcas vn_core vf_core a r0_top 0 c d e f 0 0 vl "
                "lazref_core_mirrors")
    body.append("xdiv vdd 0 vg_div vcas vn_div vf_div dc dd de df dct det dft vbp lazref_divider")

    # Two trim leaves. The idle one (code 0) drives vref on its own, so its two
    # ports give the leakage into vl and into vref, and at 27 C its bits are
    # turned on one at a time. The loaded one holds code 16 throughout.
    bits = " ".join(f"bit{bit}" for bit in range(5))
    body += [f"vbit{bit} bit{bit} 0 dc 0" for bit in range(5)]
    body.append(voltage_source("idle", "vl_idle", point.v_ref))
    body.append(voltage_source("idle_out", "vref_idle", point.v_ref))
    body.append(f"xidle vdd 0 vg vcas vl_idle 0 0 {bits} vref_idle vbp lazref_trim")
    body.append(voltage_source("load", "vl_load", point.v_ref))
    body.append("xload vdd 0 vg_trim vcas vl_load 0 0 0 0 0 0 vdd vl_load vbp lazref_trim")

    ammeters = ["vmvg_core", "vmvg_div", "vmvg_trim", "vmvn_core", "vmvn_div", "vmvf_core",
                "vmvf_div"]
    name = f"mirrors_{supply:.3f}".replace(".", "p")
    legs = {"leg": "-i(vma)", "m1": "-i(vmr0_top)", "m8": "-i(vmvl)", "idle": "i(vmidle)",
            "load": "i(vmload)"}
    control = [temperature_sweep(name, ["v(vg)", "v(vn)", "v(vf)", "v(vbp)", "v(vcas)",
                                        "i(vma)", "i(vmr0_top)", "i(vmvl)", "i(vmidle)",
                                        "i(vmidle_out)", "i(vmload)"]
                                 + [f"i({ammeter})" for ammeter in ammeters])]
    control += nominal_point("nominal", legs)
    for bit in range(4):
        control += [f"alter vbit{bit} dc = {supply:.6g}"]
        control += nominal_point(f"bit{bit}", {"idle": "i(vmidle)"})
        control += [f"alter vbit{bit} dc = 0"]
    control += [f"alter vsupply dc = {supply + SUPPLY_STEP:.6g}"]
    control += nominal_point("high", legs)
    labels = ["nominal", "high"]
    expected = ([f"{label}_{leg}" for label in labels for leg in legs]
                + [f"bit{bit}_idle" for bit in range(4)])
    data = run_block_retried(corner, name, "\n".join(body), "\n".join(control), expected)

    leg = -data["i(vma)"]
    result = {"vg": data["v(vg)"], "vn": data["v(vn)"], "vf": data["v(vf)"],
              "vbp": data["v(vbp)"], "vcas": data["v(vcas)"], "leg": leg,
              "ratio": (-data["i(vmvl)"] + data["i(vmidle)"] - data["i(vmload)"]) / leg,
              "leak_vl": -data["i(vmidle)"], "leak_vref": -data["i(vmidle_out)"]}
    for gate in ("vg", "vn", "vf"):
        result[f"load_{gate}"] = sum(data[f"i({ammeter})"] for ammeter in ammeters
                                     if ammeter.startswith(f"vm{gate}_"))
    for label in labels:
        leg_27 = data[f"{label}_leg"]
        result[f"{label}_m1"] = data[f"{label}_m1"] / leg_27
        result[f"{label}_m8"] = data[f"{label}_m8"] / leg_27
        result[f"{label}_unit16"] = (data[f"{label}_idle"] - data[f"{label}_load"]) / leg_27
    for bit in range(4):
        result[f"unit{1 << bit}"] = ((data["nominal_idle"] - data[f"bit{bit}_idle"])
                                     / data["nominal_leg"])
    result["unit16"] = result["nominal_unit16"]
    return result


def leakage_expression(values):
    flat, hot, scale, _ = fit_leakage(TEMPS, values)
    return f"{flat:.6g}+({hot:.6g})*exp((temper-{TEMP_HIGH:g})/{scale:.6g})"


# A0 has a cell of its own and runs alone, so its input error is that of its
# own sizes at its own tap common mode and output level.
AMPLIFIER_RUNS = [("a0", "lazref_ota_a0", ["a0"]), ("a1_a2", "lazref_ota", ["a1", "a2"])]


def amplifier_run(corner, point, gates, tap, supply):
    """Input error of A0, A1 and A2 (inp - inn) at their tap common modes and
    output voltages against temperature, each supplying the DC load of its
    gate net, and its change at 27 C when the supply, the bias and the output
    all rise by SUPPLY_STEP, as (errors, shifts)."""
    cases = {
        "a0": (point.v_a * tap, gates["vg"], gates["load_vg"]),
        "a1": (point.v_c * tap, gates["vn"], gates["load_vn"]),
        "a2": (point.v_a * tap, gates["vf"], gates["load_vf"]),
    }
    errors, shifts = {}, {}
    for run, cell, amplifiers in AMPLIFIER_RUNS:
        body = [f"vsupply vdd 0 dc {supply:.6g}",
                voltage_source("bias", "bias", gates["vbp"])]
        for amp in amplifiers:
            common, output, load = cases[amp]
            body.append(voltage_source(f"cm_{amp}", f"inn_{amp}", common))
            body.append(voltage_source(f"out_{amp}", f"out_{amp}", output))
            body.append(f"bin_{amp} inp_{amp} inn_{amp} v=max(-{AMPLIFIER_CLAMP:g},"
                        f"min({AMPLIFIER_CLAMP:g},{AMPLIFIER_SERVO:g}*"
                        f"(i(vmout_{amp})+{leakage_expression(load)})))")
            body.append(f"x{amp} vdd 0 inp_{amp} inn_{amp} out_{amp} bias {cell}")

        # An ammeter set to -SUPPLY_STEP lifts its node by SUPPLY_STEP, so the
        # bias and each output move with the supply.
        inputs = {amp: f"v(inp_{amp}) - v(inn_{amp})" for amp in amplifiers}
        name = f"amplifiers_{run}"
        control = ([f"dc temp {TEMP_LOW:g} {TEMP_HIGH:g} {TEMP_STEP:g}"]
                   + [f"let error_{amp} = {inputs[amp]}" for amp in amplifiers]
                   + [f"wrdata {name}.txt " + " ".join(f"error_{amp}" for amp in amplifiers)]
                   + nominal_point("nominal", inputs)
                   + [f"alter vsupply dc = {supply + SUPPLY_STEP:.6g}",
                      f"alter vmbias dc = {-SUPPLY_STEP:g}"]
                   + [f"alter vmout_{amp} dc = {-SUPPLY_STEP:g}" for amp in amplifiers]
                   + nominal_point("high", inputs))
        expected = [f"{label}_{amp}" for label in ("nominal", "high") for amp in amplifiers]
        data = run_block(corner, name, "\n".join(body), "\n".join(control),
                         results=expected)
        for amp in amplifiers:
            errors[amp] = data[f"error_{amp}"]
            shifts[amp] = data[f"high_{amp}"] - data[f"nominal_{amp}"]
    return errors, shifts


# =============================================================================
# Start-up
# =============================================================================

RAMP_US     = 10.0
RELEASE_US  = 12.0
STARTUP_STOP_US = 200.0
SUPPLY_SEEN = 0.99
FILTER_FREQUENCY = 1e3


def hold_delay(corner, vg, vbp, vcas, v_b, v_q0):
    """Hold timer of the start-up leaf alone: the time from the release of
    vg (en falling) to the fall of hold, with the R0 drop appearing at the
    end of a 10 us supply ramp and vg at its running value."""
    drop = v_b - v_q0
    body = "\n".join([
        f"vsupply vdd 0 pwl(0 0 {RAMP_US:g}u {corner.vdd:.6g})",
        f"vgate vg 0 pwl(0 0 {RAMP_US:g}u {vg:.6g})",
        f"vbias vbp 0 pwl(0 0 {RAMP_US:g}u {vbp:.6g})",
        f"vcascode vcas 0 pwl(0 0 {RAMP_US:g}u {vcas:.6g})",
        f"vtop top 0 pwl(0 0 {RAMP_US:g}u {v_b:.6g})",
        f"vbottom bottom 0 pwl(0 0 {RAMP_US:g}u {v_b:.6g} {RELEASE_US:g}u {v_q0:.6g})",
        "xstart vdd 0 vg top bottom byp hold vbp vcas lazref_startup",
    ])
    control = "\n".join([f"option temp={corner.temp:g}",
                         f"tran 0.1u {STARTUP_STOP_US:g}u 0 0.2u",
                         "wrdata startup_leaf.txt v(hold) v(xstart.en)"])
    bench.run_spice(block_deck(corner, "startup_leaf", body, control, options=""),
                    corner.workdir, "startup_leaf")
    data = measure.read_wrdata(corner.workdir / "startup_leaf.txt")
    if drop <= 0:
        raise BenchError(f"no R0 drop at the operating point ({drop * 1e3:.2f} mV)")
    release = measure.falling_time(data["time"], data["v(xstart.en)"], 0.5 * corner.vdd)
    fall = measure.falling_time(data["time"], data["v(hold)"], 0.5 * corner.vdd)
    if not RAMP_US * 1e-6 < release < fall:
        raise BenchError(f"release at {release * 1e6:.2f} us and hold at {fall * 1e6:.2f} us "
                         "out of order")
    return fall - release


def filter_capacitance(corner):
    """C_F of the trim leaf, from the imaginary part of the vref port's
    admittance with vl held and the bypass open."""
    body = "\n".join([
        f"vsupply vdd 0 dc {corner.vdd:.6g}",
        "vl vl 0 dc 0.6",
        "vout vref 0 dc 0.6 ac 1",
        "xtrim vdd 0 vdd 0 vl 0 0 0 0 0 0 0 vref 0 lazref_trim",
    ])
    control = "\n".join([f"option temp={corner.temp:g}",
                         f"ac lin 1 {FILTER_FREQUENCY:g} {FILTER_FREQUENCY:g}",
                         "let admittance = -i(vout)",
                         "let susceptance = imag(admittance)",
                         "echo RESULT susceptance $&susceptance"])
    log = bench.run_spice(block_deck(corner, "filter", body, control, options=""),
                          corner.workdir, "filter")
    susceptance = bench.results(log, ["susceptance"], "filter")["susceptance"]
    capacitance = susceptance / (2 * np.pi * FILTER_FREQUENCY)
    if not 1e-12 < capacitance < 1e-9:
        raise BenchError(f"filter capacitance {capacitance:.3g} F is not plausible")
    return capacitance


# =============================================================================
# Model runs in Icarus
# =============================================================================

POINT_FIELDS = ["vdd", "temp", "code", "vref", "i_ref", "v_a", "v_b", "v_c", "v_d", "v_e",
                "v_f", "i_q0", "i_q1", "i_q2", "i_m4"]


def parameter_text(parameters):
    entries = ", ".join(f".{name}({value:.12g})" for name, value in parameters.items())
    return f"`define LAZREF_MODEL_PARAMETERS {entries}\n"


def compile_model(workdir, parameters, name="model"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    workdir = Path(workdir).resolve()
    header = workdir / f"{name}_parameters.svh"
    header.write_text(parameter_text(parameters))
    image = workdir / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(header),
                             str(MODEL_SOURCE), str(MODEL_BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return image


def run_model(workdir, image, arguments, name):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=workdir,
                            capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model done" not in result.stdout:
        raise BenchError(f"model run {name} failed:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def model_points(workdir, image, points, name="model_points"):
    """Model V_REF and operating point at each (vdd, temp, code)."""
    path = Path(workdir) / f"{name}.txt"
    path.write_text("".join(f"{vdd:.6f} {temp:.6f} {code:d}\n" for vdd, temp, code in points))
    text = run_model(workdir, image, [f"+points={path.name}"], name)
    rows = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        fields = line.split()[1:]
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise BenchError(f"unparsed model line: {line!r}") from None
        if len(row) != len(POINT_FIELDS) or not all(np.isfinite(row)):
            raise BenchError(f"model gave a value that is not finite: {line!r}")
        rows.append(row)
    if len(rows) != len(points):
        raise BenchError(f"model gave {len(rows)} points for {len(points)}")
    table = np.array(rows)
    return {field: table[:, index] for index, field in enumerate(POINT_FIELDS)}


WAVE_LINE = re.compile(r"^wave (\S+) (\S+) (\S+)$")


def model_ramp(workdir, image, vdd, temp, code, stop_us, name="model_ramp", dip=None):
    """Model V_REF after a 10 us supply ramp, as (time in s, V_REF). dip, as
    (level in V, and start, fall, hold and rise in us), adds a supply dip."""
    arguments = [f"+ramp_us={RAMP_US:g}", f"+stop_us={stop_us:g}", f"+vdd={vdd:.6f}",
                 f"+temp={temp:.6f}", f"+code={code:d}"]
    if dip is not None:
        level, start, fall, hold, rise = dip
        arguments += [f"+dip_level={level:.6f}", f"+dip_at_us={start:g}",
                      f"+dip_fall_us={fall:g}", f"+dip_hold_us={hold:g}",
                      f"+dip_rise_us={rise:g}"]
    text = run_model(workdir, image, arguments, name)
    rows = []
    for line in text.splitlines():
        if not line.startswith("wave"):
            continue
        match = WAVE_LINE.match(line.strip())
        if match is None:
            raise BenchError(f"unparsed model line: {line!r}")
        rows.append([float(value) for value in match.groups()])
    if len(rows) < 10:
        raise BenchError(f"model ramp gave {len(rows)} points")
    table = np.array(rows)
    return table[:, 0] * 1e-6, table[:, 2]
