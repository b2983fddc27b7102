"""Measurements behind the flow's SDC: clock edges and rxd timing, and the per-instance cell table."""
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_clock_delays as fcd  # noqa: E402
import logic_modules  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
PS = 1e-12


def step(t, moment, rising=True, edge=2 * PS):
    """0 to 1 (or 1 to 0) crossing 0.5 exactly at moment."""
    wave = np.clip((t - moment) / edge + 0.5, 0.0, 1.0)
    return wave if rising else 1.0 - wave


def test_first_rise_after_a_start():
    t = np.arange(0, 1000) * PS
    clock = step(t, 100 * PS) - step(t, 300 * PS) + step(t, 500 * PS)
    assert fcd.first_rise_after(t, clock, 0.5, 0.0) == pytest.approx(100 * PS)
    assert fcd.first_rise_after(t, clock, 0.5, 200 * PS) == pytest.approx(500 * PS)
    with pytest.raises(ValueError):
        fcd.first_rise_after(t, clock, 0.5, 600 * PS)


def test_rxd_delays_known_answer():
    t = np.arange(0, 2000) * PS
    rises = np.array([200, 866.5, 1533]) * PS
    bit0 = step(t, 230 * PS) - step(t, 900 * PS, rising=True)    # rises 30 ps, falls 33.5 ps after a rise
    bit1 = step(t, 1580 * PS)                                       # rises 47 ps after the last rise
    low, high = fcd.rxd_delays(t, np.column_stack([bit0, bit1]), rises, 0.5)
    assert low == pytest.approx(30 * PS)
    assert high == pytest.approx(47 * PS)

    # the same bits in the other order give the same extremes
    assert fcd.rxd_delays(t, np.column_stack([bit1, bit0]), rises, 0.5) == pytest.approx((low, high))


def test_rxd_change_before_the_first_rise_is_not_counted():
    t = np.arange(0, 1000) * PS
    early = step(t, 150 * PS) - step(t, 520 * PS)
    low, high = fcd.rxd_delays(t, early[:, None], np.array([200, 500]) * PS, 0.5)
    assert low == pytest.approx(20 * PS) and high == pytest.approx(20 * PS)


def test_rxd_that_never_changes_or_has_no_clock_fails():
    t = np.arange(0, 1000) * PS
    with pytest.raises(ValueError, match="never changes"):
        fcd.rxd_delays(t, np.zeros((t.size, 8)), np.array([200 * PS]), 0.5)
    with pytest.raises(ValueError, match="no clock rise"):
        fcd.rxd_delays(t, np.zeros((t.size, 8)), np.array([]), 0.5)
    with pytest.raises(ValueError, match="one column"):
        fcd.rxd_delays(t, np.zeros(t.size), np.array([200 * PS]), 0.5)


def test_cells_and_flops_by_instance():
    rows = logic_modules.by_instance(json.loads((CASES / "stat_hierarchy.json").read_text()))
    assert rows["measure"] == ["train_meas", 5 + 3 + 4, 4]
    assert rows["tx_reset"] == ["reset_sync", 2, 2]
    assert rows["(top glue)"] == ["niaplex_logic", 2, 1]


def test_stat_without_the_top_or_with_a_stray_module_fails():
    stat = json.loads((CASES / "stat_hierarchy.json").read_text())
    del stat["modules"]["\\niaplex_logic"]
    with pytest.raises(logic_modules.StatError, match="no module"):
        logic_modules.by_instance(stat)

    stat = json.loads((CASES / "stat_hierarchy.json").read_text())
    stat["modules"]["\\sync2"] = {"num_cells": 1, "num_cells_by_type": {"$_DFF_P_": 1}}
    with pytest.raises(logic_modules.StatError, match="sync2"):
        logic_modules.by_instance(stat)
