# =============================================================================
# test_bench.py      Tests of the bench helpers
# =============================================================================

import math
from pathlib import Path

import pytest

from lazref import bench
from lazref.bench import BenchError

TOP = """\
.subckt lazref vdd vss vref trim0 trim1 trim2 trim3 trim4
xa0 vdd vss b_tap a_tap vg vg lazref_ota
xstart vdd vss vg r0_top r0_bottom byp
+ lazref_startup
xr1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=38
.ends lazref
"""


# =============================================================================
# Netlist edits
# =============================================================================

def test_rewire_moves_one_pin_and_adds_ports():
    text = bench.rewire(TOP, [("xa0", 4, "a0_out")], "probed", ports=["a0_out", "vg"],
                        inside=["vprobe a0_out vg dc 0"])
    lines = text.splitlines()
    assert lines[0] == ".subckt probed vdd vss vref trim0 trim1 trim2 trim3 trim4 a0_out vg"
    assert "xa0 vdd vss b_tap a_tap a0_out vg lazref_ota" in lines
    assert "vprobe a0_out vg dc 0" in lines
    assert lines[-1] == ".ends probed"


def test_rewire_joins_continuation_lines():
    text = bench.rewire(TOP, [("xstart", 1, "start_ground")], "idle")
    assert "xstart vdd start_ground vg r0_top r0_bottom byp lazref_startup" in text


@pytest.mark.parametrize("edits", [[("xmissing", 1, "n")], [("xa0", 9, "n")]])
def test_rewire_bad_edit_raises(edits):
    with pytest.raises(BenchError):
        bench.rewire(TOP, edits, "copy")


def test_rewire_missing_top_raises():
    with pytest.raises(BenchError):
        bench.rewire(TOP, [], "copy", top="nokit_top")


def test_body_noise_companion_per_resistor():
    text, count = bench.with_body_noise(TOP)
    assert count == 1
    assert "xnoise_r1 a b lazref_body_noise w=1.41 l=38" in text


def test_body_noise_without_resistor_raises():
    with pytest.raises(BenchError):
        bench.with_body_noise(".subckt empty a\n.ends empty\n")


# =============================================================================
# Trim pins
# =============================================================================

def test_trim_sources_levels_follow_bits():
    lines = bench.trim_sources(0b10010).splitlines()
    assert "vtrim1 trim1_drive 0 dc {vdd}" in lines
    assert "vtrim4 trim4_drive 0 dc {vdd}" in lines
    assert "vtrim0 trim0_drive 0 dc 0" in lines


def test_trim_sources_change_moves_only_differing_bits():
    lines = bench.trim_sources(16, 15, 500.0, 10.0).splitlines()
    assert "vtrim4 trim4_drive 0 pwl(0u 0 10u {vdd} 500u {vdd} 500.01u 0)" in lines
    assert "vtrim0 trim0_drive 0 pwl(0u 0 10u 0 500u 0 500.01u {vdd})" in lines


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_sources_out_of_range_raises(code):
    with pytest.raises(BenchError):
        bench.trim_sources(code)


# =============================================================================
# Logs and the core check
# =============================================================================

def test_results_parse_and_missing():
    log = "noise\nRESULT vref 0.6\nRESULT core_drop 5.4e-02\n"
    assert bench.results(log, ["vref", "core_drop"]) == {"vref": 0.6, "core_drop": 0.054}
    with pytest.raises(BenchError):
        bench.results(log, ["supply"])


def test_results_garbled_value_raises():
    with pytest.raises(BenchError):
        bench.results("RESULT vref 0.6x\n", ["vref"])


@pytest.mark.parametrize("line, fatal", [
    ("Error: no such vector v(x)", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-06", True),
    ("Error: 6.99e+174, 2 out of range for ^", False),
    ("    in line b.xdut.xcore.xrl_4.x0.brbody", False),
    ("Note: Starting dynamic gmin stepping", False),
])
def test_spice_error_classification(line, fatal):
    assert bool(bench.SPICE_ERROR.search(line) and not bench.RECOVERED_STEP.search(line)) == fatal


def test_core_check_threshold_scales_with_temperature():
    cold = 0.5 * bench.thermal_voltage(-40.0) * math.log(8.0)
    hot = 0.5 * bench.thermal_voltage(125.0) * math.log(8.0)
    bench.check_core_running(cold * 1.01, -40.0, "cold")
    with pytest.raises(BenchError):
        bench.check_core_running(hot * 0.99, 125.0, "hot")
    with pytest.raises(BenchError):
        bench.check_core_running(-0.054, 27.0, "reversed")


def test_corner_needs_signoff_environment():
    with pytest.raises(BenchError):
        bench.corner_from_environment({"SIGNOFF_CORNER": "tt"})


# =============================================================================
# Whole netlist from the sign-off netlist and the schematics
# =============================================================================

LEAF = ".subckt {name} a b\nr1 a b 1k\n.ends {name}\n"


def schematics(folder, names):
    for name in names:
        (folder / f"{name}.spice").write_text(LEAF.format(name=name))
    return folder


def test_whole_netlist_adds_only_missing_cells(tmp_path):
    spice = schematics(tmp_path, ["leaf_b", "top"])
    netlist = tmp_path / "signoff.spice"
    netlist.write_text("* extracted\n.subckt leaf_a a b\nc1 a b 1f\n.ends leaf_a\n")
    path = bench.whole_netlist(netlist, tmp_path, cells=["leaf_a", "leaf_b", "top"],
                               spice_dir=spice)
    text = path.read_text()
    assert text.count(".subckt leaf_a") == 1 and "c1 a b 1f" in text
    assert text.count(".subckt leaf_b") == 1
    assert text.count(".subckt top") == 1
    assert text.index(".subckt leaf_a") < text.index(".subckt leaf_b") < text.index(".subckt top")


def test_whole_netlist_fails_without_schematic(tmp_path):
    netlist = tmp_path / "signoff.spice"
    netlist.write_text(".subckt leaf_a a b\n.ends leaf_a\n")
    with pytest.raises(BenchError, match="no schematic"):
        bench.whole_netlist(netlist, tmp_path, cells=["leaf_a", "leaf_b"], spice_dir=tmp_path)


def test_whole_netlist_fails_on_wrong_schematic(tmp_path):
    (tmp_path / "leaf_b.spice").write_text(LEAF.format(name="leaf_c"))
    netlist = tmp_path / "signoff.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(BenchError, match="does not define"):
        bench.whole_netlist(netlist, tmp_path, cells=["leaf_b"], spice_dir=tmp_path)


# =============================================================================
# Resistor chain by connectivity
# =============================================================================

CHAIN = """\
.subckt core vdd vss vl a
X1 vl n_7 vss sky130_fd_pr__res_xhigh_po_5p73 l=43.9
X2 n_7 n_9 vss sky130_fd_pr__res_xhigh_po_5p73 l=159
X3 n_9 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=159
X4 a n_12 vss sky130_fd_pr__res_xhigh_po_5p73 l=159
X5 n_12 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=159
X6 vl vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends core
"""


def test_resistor_chain_follows_inner_nets_to_a_port():
    assert bench.resistor_chain(CHAIN, "core", "vl") == ["X1", "X2", "X3"]
    assert bench.resistor_chain(CHAIN, "core", "a") == ["X4", "X5"]


def test_resistor_chain_takes_parallel_units():
    text = CHAIN.replace("X3 n_9", "X7 n_9 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=159\nX3 n_9")
    assert sorted(bench.resistor_chain(text, "core", "vl")) == ["X1", "X2", "X3", "X7"]


@pytest.mark.parametrize("subckt, start", [("core", "vdd"), ("core", "n_7"), ("other", "vl")])
def test_resistor_chain_fails_without_chain(subckt, start):
    with pytest.raises(BenchError):
        bench.resistor_chain(CHAIN, subckt, start)


# =============================================================================
# Supply dip and standard cells
# =============================================================================

CELLS = Path(__file__).resolve().parent / "cases" / "standard_cells.spice"


def test_dip_supply_points():
    text = bench.dip_supply(0.75, 5.0, 20.0, 10.0, 2.0)
    source, resistor = text.splitlines()

    assert source == "vsupply supply 0 pwl(0u {vdd} 2u {vdd} 7u 0.75 27u 0.75 37u {vdd})"
    assert resistor == "rsupply supply vdd 1"


@pytest.mark.parametrize("arguments", [(-0.1, 5.0, 20.0, 10.0, 2.0), (0.9, 0.0, 20.0, 10.0, 2.0),
                                       (0.9, 5.0, -1.0, 10.0, 2.0), (0.9, 5.0, 20.0, 10.0, 0.0)])
def test_dip_supply_bad_shape_raises(arguments):
    with pytest.raises(BenchError):
        bench.dip_supply(*arguments)


def test_standard_cell_takes_one_subcircuit():
    text = bench.standard_cell("cell_inv", CELLS)

    assert text.splitlines()[0] == ".subckt cell_inv A VGND VNB VPB VPWR Y"
    assert text.splitlines()[-1] == ".ends"
    assert "cell_buf" not in text and "XB" not in text


@pytest.mark.parametrize("name", ["cell_missing", "cell_open"])
def test_standard_cell_missing_or_unterminated_raises(name):
    with pytest.raises(BenchError):
        bench.standard_cell(name, CELLS)


def test_standard_cell_unreadable_library_raises(tmp_path):
    with pytest.raises(BenchError):
        bench.standard_cell("cell_inv", tmp_path / "missing.spice")
