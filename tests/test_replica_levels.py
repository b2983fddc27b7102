import pytest

import replica_levels as levels


def test_source_from_the_probe_drop():
    # 300 ohm at the node against a 1200 ohm load leaves 400 ohm of source
    assert levels.source_ohm(0.500, 0.497, 1200.0, current=10e-6) == pytest.approx(400.0, rel=1e-6)
    assert levels.source_ohm(0.500, 0.4985, 1200.0, current=10e-6) == pytest.approx(171.4, rel=1e-3)


def test_a_node_the_wrong_way_round_fails():
    with pytest.raises(levels.LevelsError):
        levels.source_ohm(0.497, 0.500, 1200.0, current=10e-6)
    with pytest.raises(levels.LevelsError):
        levels.source_ohm(0.500, 0.480, 1200.0, current=10e-6)


def test_figures_are_read_by_name():
    log = "noise\nhigh = 5.1e-01\nlow = 2.3e-01\n"
    assert levels.figure(log, "high") == pytest.approx(0.51)
    assert levels.figure(log, "low") == pytest.approx(0.23)
    with pytest.raises(levels.LevelsError):
        levels.figure(log, "high_probed")
    with pytest.raises(ValueError):
        levels.figure("high = nan-ish\n", "high")
