"""Report readers of the flow bench."""
import pathlib

import pytest

import flow_bench as fb

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def test_final_report_figures():
    figures = fb.read_metrics(CASES / "6_report.json", fb.FINISH_KEYS)
    assert figures["finish__timing__setup__ws"] == pytest.approx(12.345)
    assert figures["finish__timing__hold__ws"] == pytest.approx(3.5)
    assert figures["finish__design__instance__count"] == 21034
    assert figures["finish__design__instance__utilization"] == pytest.approx(0.5437)


def test_missing_report_fails(tmp_path):
    with pytest.raises(fb.FlowError, match="missing flow report"):
        fb.read_metrics(tmp_path / "6_report.json", fb.FINISH_KEYS)


def test_report_without_a_figure_fails():
    with pytest.raises(fb.FlowError, match="finish__timing__hold__ws"):
        fb.read_metrics(CASES / "6_report_missing.json", fb.FINISH_KEYS)


def test_report_with_a_word_for_a_figure_fails():
    with pytest.raises(fb.FlowError, match="not a number"):
        fb.read_metrics(CASES / "6_report_garbled.json", fb.FINISH_KEYS)


def test_report_that_is_not_json_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(fb.FlowError, match="not JSON"):
        fb.read_metrics(path, (fb.ROUTE_KEY,))


SLOW = fb.CORNERS["slow"]
FAST = fb.CORNERS["fast"]


def test_sta_log_figures():
    figures = fb.read_sta((CASES / "sta_slow.log").read_text(), SLOW)
    assert figures["setup_ws_ps"] == pytest.approx(-60.5)
    assert figures["setup_scenario"] == "ss_105c_doubled"
    assert figures["hold_ws_ps"] == pytest.approx(3.25)
    assert figures["hold_scenario"] == "ss_m20c"
    assert figures["late_path_ps"] == pytest.approx(1260.0)
    assert figures["early_plain_ps"] == pytest.approx(40.0)


@pytest.mark.parametrize("name, message", [("sta_garbled.log", "not a number"),
                                           ("sta_cut.log", "early_path_ps"),
                                           ("sta_odd_line.log", "unparsed STA line"),
                                           ("sta_one_corner_missing.log", "ff_m20c_doubled")])
def test_sta_log_garbled_or_cut_fails(name, message):
    with pytest.raises(fb.FlowError, match=message):
        fb.read_sta((CASES / name).read_text(), FAST)


def test_sta_log_for_other_corners_fails():
    with pytest.raises(fb.FlowError, match="ff_m20c"):
        fb.read_sta((CASES / "sta_slow.log").read_text(), FAST)


def test_sta_log_with_a_slack_twice_fails():
    text = (CASES / "sta_slow.log").read_text() + "worst slack max 3.0\n"
    with pytest.raises(fb.FlowError, match="twice"):
        fb.read_sta(text, SLOW)


def test_sta_log_with_a_slack_before_any_corner_fails():
    text = "worst slack max 3.0\n" + (CASES / "sta_slow.log").read_text()
    with pytest.raises(fb.FlowError, match="before any"):
        fb.read_sta(text, SLOW)


def test_sta_log_with_an_infinite_slack_fails():
    text = (CASES / "sta_slow.log").read_text().replace("-41.250", "INF")
    with pytest.raises(fb.FlowError, match="finite"):
        fb.read_sta(text, SLOW)


def test_worst_slack_in_either_order():
    early = {"ss_105c": {"max": -5.0, "min": 2.0}, "ss_m20c": {"max": 3.0, "min": -1.0}}
    late = dict(reversed(list(early.items())))
    for slacks in (early, late):
        assert fb.worst(slacks, "max") == (-5.0, "ss_105c")
        assert fb.worst(slacks, "min") == (-1.0, "ss_m20c")


def test_derate_of_a_late_and_an_early_path():
    assert fb.derate_percent(1260.0, 1200.0, late=True) == pytest.approx(5.0)
    assert fb.derate_percent(38.0, 40.0, late=False) == pytest.approx(5.0)

    # a path that the derate did not lengthen reads no derate, and a doubled one 100 %
    assert fb.derate_percent(1200.0, 1200.0, late=True) == pytest.approx(0.0)
    assert fb.derate_percent(2400.0, 1200.0, late=True) == pytest.approx(100.0)

    # early derate read as if late is negative, so a swapped sense can't pass
    assert fb.derate_percent(38.0, 40.0, late=True) == pytest.approx(-5.0)


def test_derate_of_a_zero_path_fails():
    with pytest.raises(fb.FlowError):
        fb.derate_percent(10.0, 0.0, late=True)


def figures(late_path, late_plain, early_path, early_plain):
    return dict(late_path_ps=late_path, late_plain_ps=late_plain,
                early_path_ps=early_path, early_plain_ps=early_plain)


def test_smallest_derate_in_either_order():
    full = figures(1050.0, 1000.0, 95.0, 100.0)
    weak = figures(1020.0, 1000.0, 95.0, 100.0)
    assert fb.smallest_derate({"slow": full, "fast": weak}) == pytest.approx(2.0)
    assert fb.smallest_derate({"slow": weak, "fast": full}) == pytest.approx(2.0)

    # the early side weaker than the late one, in both orders
    early_weak = figures(1050.0, 1000.0, 99.0, 100.0)
    assert fb.smallest_derate({"slow": full, "fast": early_weak}) == pytest.approx(1.0)
    assert fb.smallest_derate({"slow": early_weak, "fast": full}) == pytest.approx(1.0)


def test_smallest_derate_of_nothing_fails():
    with pytest.raises(fb.FlowError):
        fb.smallest_derate({})


def test_liberty_files_by_corner():
    found = fb.liberty_files((CASES / "final_report.log").read_text())
    assert found["slow"] == ["/lib/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
                             "/lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"]
    assert len(found["fast"]) == 2


def test_liberty_files_without_a_corner_fail():
    text = "read_liberty -corner slow /lib/a.lib\n"
    with pytest.raises(fb.FlowError, match="fast"):
        fb.liberty_files(text)


def test_liberty_line_without_a_corner_fails():
    text = (CASES / "final_report.log").read_text() + "read_liberty /lib/b.lib\n"
    with pytest.raises(fb.FlowError, match="unparsed"):
        fb.liberty_files(text)


def test_flow_cpu_sums_every_step():
    assert fb.flow_cpu_seconds(CASES / "steps") == pytest.approx(40.56 + 4.07 + 230.00 + 5.37)


def test_flow_cpu_garbled_or_missing_fails(tmp_path):
    with pytest.raises(fb.FlowError, match="unparsed"):
        fb.flow_cpu_seconds(CASES / "steps_garbled")
    with pytest.raises(fb.FlowError, match="no step logs"):
        fb.flow_cpu_seconds(tmp_path)


@pytest.mark.parametrize("cores, threads", [(1, 1), (2, 1), (3, 1), (6, 3), (8, 4), (64, 4)])
def test_flow_threads_from_the_cores(monkeypatch, cores, threads):
    monkeypatch.setattr(fb.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert fb.default_cores() == threads
