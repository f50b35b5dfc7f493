# =============================================================================
# test_mismatch.py      Tests of the one-group mismatch netlists
# =============================================================================

from pathlib import Path

import pytest

from lazref import bench, mismatch
from lazref.bench import BenchError

DESIGN = "\n".join((bench.ROOT / "spice" / f"{cell}.spice").read_text()
                   for cell in bench.DESIGN_CELLS)

SMALL = """\
.subckt lazref_ota vdd vss inp inn out vbp
xinp_1 fold_p inp tail tail sky130_fd_pr__pfet_01v8 w=120 l=1.5
.ends lazref_ota
.subckt lazref_core vdd vss a b
xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1_1a a r1_7 vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr0 b c vss sky130_fd_pr__res_xhigh_po_5p73 l=133.6
xm0 m0s vg m0w vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=75
+ mult=75
.ends lazref_core
.subckt lazref vdd vss vref
xcore vdd vss a b lazref_core
xa0 vdd vss b_tap a_tap vg vg lazref_ota
xa1 vdd vss e_tap c_tap vn vg lazref_ota
xa2 vdd vss f_tap a_tap vf vg lazref_ota
.ends lazref
"""


def lines_of(text, cell):
    return [" ".join(line.split()) for line in mismatch.subcircuits(text)[cell]]


@pytest.fixture
def small_groups(monkeypatch):
    monkeypatch.setattr(mismatch, "GROUPS", {
        "pnp":   [("lazref_core", r"xq")],
        "r1_r2": [("lazref_core", r"xr[12]_")],
        "rest":  [("lazref_core", r"xr0$|xm")],
        "a0":    [("lazref", r"xa0$")],
        "a1_a2": [("lazref", r"xa[12]$")],
    })
    monkeypatch.setattr(mismatch, "GROUP_NAMES", ["pnp", "r1_r2", "rest", "a0", "a1_a2"])


# =============================================================================
# Groups of the design
# =============================================================================

def test_every_device_of_the_design_is_in_one_group():
    found = mismatch.coverage(DESIGN)
    assert all(len(groups) == 1 for groups in found.values())
    assert found[("xcore.lazref_core", "xr1_5a")] == ["r1_r2"]
    assert found[("xcore.lazref_core", "xr0")] == ["r0_r3_r5"]
    assert found[("xa0.lazref_ota_a0", "xinp_1")] == ["a0"]
    assert found[("xa0.lazref_ota_a0", "xsink_n2")] == ["a0"]
    assert found[("xa0.lazref_ota_a0", "xtop_p2")] == ["a0"]
    assert found[("xa2.lazref_ota", "xinp_1")] == ["a1_a2"]
    assert found[("xtrim.lazref_trim", "xu4a")] == ["mirrors"]
    assert found[("xtrim.lazref_trim", "xu0h")] == ["mirrors"]
    assert found[("xtrim.lazref_trim", "xs0d")] == ["mirrors"]
    assert found[("xcore.lazref_core", "xm0l")] == ["mirrors"]
    assert found[("xtrim.lazref_trim", "xks0r")] == ["other"]
    assert found[("xdiv.lazref_divider", "xbg_a")] == ["other"]


def test_group_by_number_and_name():
    assert mismatch.group_name("2.0") == "r1_r2"
    assert mismatch.group_name(1) == "pnp"
    assert mismatch.group_name("a0") == "a0"
    for wrong in ("0", "9", "1.5", "nokit"):
        with pytest.raises(BenchError):
            mismatch.group_name(wrong)


def test_device_in_no_group_fails(small_groups):
    text = SMALL.replace("xr0 b c", "xr9 b c")
    with pytest.raises(BenchError, match="xr9 in no group"):
        mismatch.check_coverage(text)


# =============================================================================
# Rewritten netlist
# =============================================================================

def test_other_groups_get_a_huge_mult_and_the_group_keeps_its_own(small_groups):
    text = mismatch.only_group(SMALL, "r1_r2")
    core = lines_of(text, "lazref_core_r1_r2")
    assert "xr1_1a a r1_7 vss sky130_fd_pr__res_xhigh_po_5p73 l=318" in core
    assert "xr0 b c vss sky130_fd_pr__res_xhigh_po_5p73 l=133.6 mult=1e+12" in core
    assert "xq1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1e+12" in core
    assert "xm0 m0s vg m0w vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=75 mult=7.5e+13" in core

    top = lines_of(text, "lazref")
    assert "xcore vdd vss a b lazref_core_r1_r2" in top
    assert "xa0 vdd vss b_tap a_tap vg vg lazref_ota_r1_r2" in top
    assert lines_of(text, "lazref_ota_r1_r2")[1].endswith("mult=1e+12")


def test_amplifier_group_keeps_one_instance_on(small_groups):
    text = mismatch.only_group(SMALL, "a0")
    top = lines_of(text, "lazref")
    assert "xa0 vdd vss b_tap a_tap vg vg lazref_ota" in top
    assert "xa1 vdd vss e_tap c_tap vn vg lazref_ota_a0" in top
    assert "mult" not in lines_of(text, "lazref_ota")[1]


def test_original_top_renamed_and_defined_once(small_groups):
    text = mismatch.only_group(SMALL, "pnp")
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt")]
    assert names.count("lazref") == 1
    assert "lazref_full" in names
    assert lines_of(text, "lazref_full")[1] == "xcore vdd vss a b lazref_core"


def test_unreadable_mult_fails(small_groups):
    with pytest.raises(BenchError, match="mult"):
        mismatch.only_group(SMALL.replace("+ mult=75", "+ mult={fingers}"), "pnp")


def test_design_with_the_pnp_group_on():
    text = mismatch.only_group(DESIGN, "pnp")
    core = lines_of(text, "lazref_core_pnp")
    assert "xq1_1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40" in core
    assert "xr1_1a a r1_15 vss sky130_fd_pr__res_xhigh_po_5p73 l=238.5 mult=1e+12" in core
    trim = lines_of(text, "lazref_trim_pnp")
    assert any(line.startswith("xu4a ") and "m=4 mult=4e+12" in line for line in trim)
    assert "xstart vdd vss vg r0_top r0_bottom byp hold vbp vcas lazref_startup_pnp" in lines_of(
        text, "lazref")
