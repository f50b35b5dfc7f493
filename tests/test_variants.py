# =============================================================================
# test_variants.py      Tests of the netlist copies with a branch taken out
# =============================================================================

import pytest

from lazref.bench import BenchError
from lazref.variants import without_instances, without_nlc

CORE = """\
.subckt lazref_core a b c d e f vss
xr1_1 a r1 vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr3_1 c r3 vss sky130_fd_pr__res_xhigh_po_5p73
+ l=159
xr3_2 r3 a vss sky130_fd_pr__res_xhigh_po_5p73 l=159
xr4_1 d b vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xr5_1 e f vss sky130_fd_pr__res_xhigh_po_5p73 l=318
xrl_1 a vss vss sky130_fd_pr__res_xhigh_po_5p73 l=159
.ends lazref_core
.subckt other c a vss
xr3_1 c a vss sky130_fd_pr__res_xhigh_po_5p73 l=159
.ends other
"""


def test_nlc_branch_taken_out_of_the_core_only():
    text, removed = without_nlc(CORE)
    assert removed == 4
    assert "xr3_" not in text.split(".subckt other")[0]
    assert "xr4_1" not in text and "xr5_1" not in text
    assert "+ l=159" not in text
    assert "xr1_1 a r1" in text and "xrl_1 a vss" in text
    assert "xr3_1 c a vss" in text.split(".subckt other")[1]


def test_nothing_to_take_out_fails():
    with pytest.raises(BenchError):
        without_instances(CORE, "lazref_core", r"xq")


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        without_instances(CORE, "missing_cell", r"xr3_")
    with pytest.raises(BenchError):
        without_nlc("* empty netlist\n")
