# =============================================================================
# test_spread.py      Tests of the mismatch spread summary
# =============================================================================

import math
import re
import shutil
from pathlib import Path

import pytest

from lazref import spread
from lazref.spread import SpreadError

CASES = Path(__file__).resolve().parent / "cases"


# =============================================================================
# Known answers
# =============================================================================

def test_known_run_with_a_refused_a_crashed_and_a_missing_sample():
    samples = spread.collect(CASES / "spread_good", 5)
    figures = spread.summarise(samples)

    assert [sample.index for sample in samples] == [1, 2, 3, 4, 5]
    assert figures.samples == 5
    assert figures.with_tc == 2
    assert figures.tc_sigma == pytest.approx(math.sqrt(50.0))
    assert figures.tc_worst == 20.0
    assert figures.tc_worst_at == 2
    assert figures.slope_sigma == pytest.approx(math.sqrt(392.0))
    assert figures.reading_mean == pytest.approx((600.0 + 610.0 + 640.0) / 3)
    assert figures.refused == 1
    assert figures.failed_other == 2
    assert figures.refused_share == pytest.approx(0.2)


def test_reading_sigma_over_every_sample_that_has_a_reading():
    figures = spread.summarise(spread.collect(CASES / "spread_good", 5))
    readings = [600.0, 610.0, 640.0]
    mean = sum(readings) / 3
    expected = math.sqrt(sum((value - mean) ** 2 for value in readings) / 2)
    assert figures.reading_sigma == pytest.approx(expected)


def test_worst_found_in_either_order():
    figures = spread.summarise(spread.collect(CASES / "spread_reversed", 2))
    assert figures.tc_worst == 30.0
    assert figures.tc_worst_at == 1
    assert figures.tc_sigma == pytest.approx(math.sqrt(162.0))
    assert figures.slope_sigma == pytest.approx(math.sqrt(800.0))


def test_sample_without_a_value_counts_as_failed_never_dropped():
    samples = spread.collect(CASES / "spread_reversed", 3)
    figures = spread.summarise(samples)
    assert figures.samples == 3
    assert figures.with_tc == 2
    assert figures.failed_other == 1
    assert figures.refused == 0


def test_report_names_the_refused_share():
    text = spread.report(spread.summarise(spread.collect(CASES / "spread_good", 5)), "run")
    assert re.search(r"refused by the trim logic +1 \(20\.0%\)", text)
    assert "box TC, worst" in text and "(sample 2)" in text


# =============================================================================
# Bad input
# =============================================================================

def test_garbled_value_fails():
    with pytest.raises(SpreadError, match="not a number"):
        spread.collect(CASES / "spread_garbled", 2)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SpreadError, match="missing"):
        spread.collect(tmp_path, 2)


def test_value_without_its_log_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    (tmp_path / "run" / "spec" / "tc" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(SpreadError, match="sample 2"):
        spread.collect(tmp_path / "run", 2)


def test_log_disagreeing_with_values_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "tc" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("tc_ppm = 30.000", "tc_ppm = 15.000"))
    with pytest.raises(SpreadError, match="sample 1"):
        spread.collect(tmp_path / "run", 2)


def test_non_finite_figure_in_a_log_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "tc" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("reading_mv = 600.000", "reading_mv = nan"))
    with pytest.raises(SpreadError, match="not finite"):
        spread.collect(tmp_path / "run", 2)


def test_more_samples_in_the_run_than_asked_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "tc_mismatch,tt sample 7,9.0,ppm/C,schematic\n")
    with pytest.raises(SpreadError, match="beyond"):
        spread.collect(tmp_path / "run", 2)


def test_main_exits_non_zero_on_a_garbled_run(capsys):
    assert spread.main([str(CASES / "spread_garbled"), "--samples", "2"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_logs_stand_in_where_signoff_wrote_no_sample_values():
    figures = spread.summarise(spread.collect(CASES / "spread_unwritten", 3))
    assert figures.with_tc == 2
    assert figures.tc_worst == 22.0
    assert figures.tc_worst_at == 2
    assert figures.failed_other == 1
    assert figures.reading_mean == pytest.approx(601.0)


def test_box_tc_in_a_log_that_values_csv_lacks_fails(tmp_path):
    shutil.copytree(CASES / "spread_good", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "tc" / "tt_sample_4" / "command.log"
    log.write_text("reading_mv = 601.000\ntc_ppm = 9.000\nslope_ppm = 9.000\n")
    with pytest.raises(SpreadError, match="sample 4"):
        spread.collect(tmp_path / "run", 5)


# =============================================================================
# Trimmed V_REF at 27 C and the count over the row's limit
# =============================================================================

def test_trimmed_vref_at_27_c_from_each_curve():
    figures = spread.summarise(spread.collect(CASES / "spread_good", 5))
    assert figures.vref27_mean == pytest.approx(601.0)
    assert figures.vref27_sigma == pytest.approx(math.sqrt(2.0))
    assert figures.vref27_outside == 1          # 602.0 mV, above the window
    assert figures.over_limit == 0


def test_trimmed_vref_below_the_window_in_the_other_order():
    figures = spread.summarise(spread.collect(CASES / "spread_reversed", 2))
    assert figures.vref27_mean == pytest.approx((598.0 + 600.5) / 2)
    assert figures.vref27_outside == 1          # 598.0 mV, below the window


def test_count_over_the_limit_in_either_order():
    over = spread.Sample(1, 600.0, 61.0, 60.0, False, 600.0)
    at = spread.Sample(2, 600.0, 60.0, -60.0, False, 600.0)
    assert spread.summarise([over, at]).over_limit == 1
    assert spread.summarise([at, over]).over_limit == 1


def test_window_edges_are_inside():
    samples = [spread.Sample(1, 600.0, 5.0, 5.0, False, 598.2),
               spread.Sample(2, 600.0, 5.0, 5.0, False, 601.8),
               spread.Sample(3, 600.0, 5.0, 5.0, False, 598.19),
               spread.Sample(4, 600.0, 5.0, 5.0, False, 601.81)]
    assert spread.summarise(samples).vref27_outside == 2


def test_report_gives_the_trimmed_vref_and_the_count_over_the_limit():
    text = spread.report(spread.summarise(spread.collect(CASES / "spread_good", 5)), "run")
    assert "box TC over 60 ppm/C" in text
    assert "trimmed V_REF at 27 C, mean" in text and "601.000 mV" in text
    assert "trimmed V_REF outside 598.2 to 601.8 mV" in text


def test_garbled_curve_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    curve = tmp_path / "run" / "spec" / "tc" / "tt_sample_2" / "curve.txt"
    curve.write_text(curve.read_text().replace("0.600500", "0.6oo5"))
    with pytest.raises(SpreadError, match="sample 2.*not a number"):
        spread.collect(tmp_path / "run", 2)


def test_curve_without_27_c_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    curve = tmp_path / "run" / "spec" / "tc" / "tt_sample_1" / "curve.txt"
    curve.write_text("temp vref\n-40 0.597\n125 0.599\n")
    with pytest.raises(SpreadError, match="sample 1.*no point at 27"):
        spread.collect(tmp_path / "run", 2)


def test_missing_curve_of_a_sample_with_a_box_tc_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    (tmp_path / "run" / "spec" / "tc" / "tt_sample_1" / "curve.txt").unlink()
    with pytest.raises(SpreadError, match="sample 1.*missing"):
        spread.collect(tmp_path / "run", 2)


def test_curve_without_its_header_fails(tmp_path):
    shutil.copytree(CASES / "spread_reversed", tmp_path / "run")
    curve = tmp_path / "run" / "spec" / "tc" / "tt_sample_1" / "curve.txt"
    curve.write_text("-40 0.597\n27 0.598\n")
    with pytest.raises(SpreadError, match="header"):
        spread.collect(tmp_path / "run", 2)


# =============================================================================
# Samples whose sweep needed the finer grid or ramp-seeded points
# =============================================================================

def test_known_counts_of_finer_sweeps_and_ramp_seeded_points():
    figures = spread.summarise(spread.collect(CASES / "spread_sweeps", 4))
    assert figures.with_tc == 3
    assert figures.failed_other == 1
    assert figures.fine_sweeps == 2
    assert figures.replaced_samples == 1
    assert figures.replaced_points == 2
    assert figures.sweep_unreported == 0


def test_sweep_counts_in_either_order():
    clean = spread.Sample(1, 600.0, 5.0, 5.0, False, 600.0, False, 0)
    seeded = spread.Sample(2, 600.0, 5.0, 5.0, False, 600.0, True, 3)
    for samples in ([clean, seeded], [seeded, clean]):
        figures = spread.summarise(samples)
        assert (figures.fine_sweeps, figures.replaced_samples, figures.replaced_points) == (1, 1, 3)


def test_logs_without_the_sweep_record_are_counted_apart():
    figures = spread.summarise(spread.collect(CASES / "spread_good", 5))
    assert figures.fine_sweeps == 0
    assert figures.replaced_points == 0
    assert figures.sweep_unreported == 2


def test_report_gives_the_sweep_counts():
    text = spread.report(spread.summarise(spread.collect(CASES / "spread_sweeps", 4)), "run")
    assert re.search(r"sweeps on the finer grid +2\n", text)
    assert re.search(r"ramp-seeded points +2 in 1 samples\n", text)
    assert re.search(r"box TC without the sweep's record +0\n", text)


@pytest.mark.parametrize("old, new, message", [
    ("fine_sweep = 1", "fine_sweep = 2", "neither 0 nor 1"),
    ("replaced_points = 2", "replaced_points = 1.5", "not a count"),
    ("replaced_points = 2", "replaced_points = -2", "not a count"),
    ("replaced_points = 2", "replaced_points = two", "not a number"),
])
def test_garbled_sweep_record_fails(tmp_path, old, new, message):
    shutil.copytree(CASES / "spread_sweeps", tmp_path / "run")
    log = tmp_path / "run" / "spec" / "tc" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SpreadError, match=message):
        spread.collect(tmp_path / "run", 4)
