# =============================================================================
# test_merge_fingers.py      Merging parallel fingers of an extraction
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import MergeError, merged  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def element(text, name):
    rows = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(rows) == 1, f"{name} found {len(rows)} times"
    return dict(field.split("=") for field in rows[0].split() if "=" in field), rows[0].split()


def test_parallel_fingers_merge_with_swapped_ends():
    text, fingers, groups = merged((CASES / "extracted_fingers.spice").read_text())
    assert (fingers, groups) == (5, 3)
    values, fields = element(text, "X0")
    assert fields[1:6] == ["a", "vg", "m0s", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert values["m"] == "3" and values["mult"] == "3"

    # drain areas 0.36 + 0.36 (X1 swapped) + 0.36, source 0.18 + 0.18 + 0.36
    assert float(values["ad"]) == pytest.approx(0.36)
    assert float(values["as"]) == pytest.approx(0.72 / 3, rel=1e-5)
    assert float(values["pd"]) == pytest.approx(2.72)
    assert float(values["ps"]) == pytest.approx((1.72 + 1.72 + 2.72) / 3, rel=1e-5)
    assert "X1" not in text.split() and "X2" not in text.split()


def test_other_nets_or_sizes_stay_apart():
    text, _, _ = merged((CASES / "extracted_fingers.spice").read_text())
    assert "m=" not in element(text, "X3")[1][-1]
    assert element(text, "X4")[0]["l"] == "4"
    assert "m" not in element(text, "X4")[0]


def test_shorted_device_dropped_and_others_kept():
    text, _, _ = merged((CASES / "extracted_fingers.spice").read_text())
    assert "X5" not in text
    assert "X6 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=159" in text
    assert "C0 a b 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends core"


@pytest.mark.parametrize("line", [
    "X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad=0.36 w=1",           # no l
    "X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad= w=1 l=8",            # garbled value
    "X0 a vg m0s sky130_fd_pr__pfet_01v8 w=1 l=8",                    # three terminals
    "X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=2",            # already multiple
    "X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 ad=x w=1 l=8",           # unparsed area
])
def test_garbled_device_fails(line):
    with pytest.raises(MergeError):
        merged(f".subckt core a vg m0s vdd\n{line}\n.ends core\n")


def test_missing_subcircuit_fails():
    with pytest.raises(MergeError):
        merged("X0 a vg m0s vdd sky130_fd_pr__pfet_01v8 w=1 l=8\n")
