# =============================================================================
# test_layout_wiring.py      R1 and R2 wiring of the drawn core
# =============================================================================

from pathlib import Path

import pytest

from lazref.layout_wiring import SECTIONS, WiringError, read_report, unmatched

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
REPORT = ROOT / "build" / "gds" / "lazref_core.wiring.txt"

# 10 Ohm between matching sections is about 1 ppm/C of V_REF
TOLERANCE_OHM = 10.0


# =============================================================================
# The drawn core, after make layout
# =============================================================================

def test_divider_sections_match():
    sections = read_report(REPORT)
    assert unmatched(sections, TOLERANCE_OHM) == []


# =============================================================================
# Report reader
# =============================================================================

def test_good_report_reads_every_section():
    sections = read_report(CASES / "wiring_good.txt")
    assert tuple(sections) == SECTIONS
    assert sections["upper"] == pytest.approx((26.069, 25.413))
    assert sections["return"] == pytest.approx((9.975, 9.975))
    assert unmatched(sections, TOLERANCE_OHM) == []


def test_difference_inside_tolerance_passes():
    sections = read_report(CASES / "wiring_edge.txt")
    assert sections["feed"] == pytest.approx((2.711, 11.460))
    assert unmatched(sections, TOLERANCE_OHM) == []


def test_r1_higher_is_caught():
    found = unmatched(read_report(CASES / "wiring_r1_high.txt"), TOLERANCE_OHM)
    assert [name for name, r1, r2 in found] == ["lower"]
    assert found[0][1] > found[0][2]


def test_r2_higher_is_caught():
    found = unmatched(read_report(CASES / "wiring_r2_high.txt"), TOLERANCE_OHM)
    assert [name for name, r1, r2 in found] == ["upper"]
    assert found[0][2] > found[0][1]


@pytest.mark.parametrize("case", ["wiring_garbled.txt", "wiring_missing_section.txt", "wiring_empty.txt",
                                  "no_such_report.txt"])
def test_unreadable_report_fails(case):
    with pytest.raises(WiringError):
        read_report(CASES / case)
