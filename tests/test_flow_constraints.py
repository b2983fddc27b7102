"""Log reader of the flow constraints bench."""
import pathlib

import pytest

import flow_bench as fb
import flow_constraints as fc

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def log(name="constraints.log"):
    return (CASES / name).read_text()


def test_constraint_figures():
    figures = fc.constraint_figures(log())
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["period_ck_tx750_ns"] == pytest.approx(1.333)
    assert figures["period_ck_rx750_ns"] == pytest.approx(1.333)
    assert figures["period_ck_tx1g5_ns"] == pytest.approx(0.6665)
    assert figures["period_ck_rx1g5_ns"] == pytest.approx(0.6665)
    assert len(figures) == 5


def test_paths_and_periods_in_ps():
    paths, periods = fc.read_constraints(log())
    assert paths == {"late_path_ps": 840.0, "late_plain_ps": 800.0, "early_path_ps": 57.0, "early_plain_ps": 60.0}
    assert periods == {"ck_tx1g5": 666.5, "ck_tx750": 1333.0, "ck_rx1g5": 666.5, "ck_rx750": 1333.0}


def test_smaller_derate_of_late_and_early():
    late_weak = log().replace("late_path_ps 840.000000", "late_path_ps 820.000000")
    assert fc.constraint_figures(late_weak)["derate_pct"] == pytest.approx(2.5)
    early_weak = log().replace("early_path_ps 57.000000", "early_path_ps 58.800000")
    assert fc.constraint_figures(early_weak)["derate_pct"] == pytest.approx(2.0)


def test_no_derate_reads_zero():
    text = log().replace("840.000000", "800.000000").replace("57.000000", "60.000000")
    assert fc.constraint_figures(text)["derate_pct"] == pytest.approx(0.0)


def test_early_and_late_swapped_reads_negative():
    text = (log().replace("late_path_ps 840", "late_path_ps 760")
            .replace("early_path_ps 57", "early_path_ps 63"))
    assert fc.constraint_figures(text)["derate_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("name, message", [("constraints_cut.log", "early_plain_ps"),
                                           ("constraints_no_clock.log", "no clock period"),
                                           ("constraints_garbled.log", "not a number"),
                                           ("constraints_odd_line.log", "unparsed constraints line")])
def test_cut_or_garbled_log_fails(name, message):
    with pytest.raises(fb.FlowError, match=message):
        fc.constraint_figures(log(name))


def test_empty_log_fails():
    with pytest.raises(fb.FlowError):
        fc.constraint_figures("")


def test_period_twice_fails():
    text = log() + "niaplex_sta period ck_tx750 1333.000000\n"
    with pytest.raises(fb.FlowError, match="twice"):
        fc.read_constraints(text)


def test_path_twice_fails():
    text = log() + "niaplex_sta late_path_ps 900.000000\n"
    with pytest.raises(fb.FlowError, match="twice"):
        fc.read_constraints(text)


def test_zero_or_infinite_period_fails():
    with pytest.raises(fb.FlowError, match="period of 0"):
        fc.read_constraints(log().replace("ck_tx750 1333.000000", "ck_tx750 0.000000"))
    with pytest.raises(fb.FlowError, match="finite"):
        fc.read_constraints(log().replace("ck_tx750 1333.000000", "ck_tx750 INF"))
