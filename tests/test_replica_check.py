import pathlib

import numpy as np
import pytest

import hybrid_measure as measure
import replica_check as check

UI = check.UI
STEP = check.STEP
LAG = int(round(UI / STEP))
COUNT = check.RUN * LAG


def edge_term(*levels):
    """A glitch of the given level in each UI after the edge, zero afterwards."""
    values = np.zeros(COUNT)
    for index, level in enumerate(levels):
        values[index * LAG:(index + 1) * LAG] = level
    return values


# own signal over symbol sequences

def test_perfect_replica_leaves_nothing():
    pulse, edge = check.own_terms(np.zeros(COUNT), np.zeros(COUNT))
    assert check.own_spread(pulse, edge) == 0.0


def test_swing_error_is_odd():
    # the replica short by 100 mV: every symbol adds +-50 mV
    rise = np.full(COUNT, 0.1)
    pulse, edge = check.own_terms(rise, -rise)
    assert np.max(np.abs(edge)) == pytest.approx(0.0, abs=1e-12)
    assert check.own_spread(pulse, edge) == pytest.approx(0.1, rel=1e-6)


def test_late_edge_glitch_is_even_and_adds_over_transitions():
    # 40 mV in the UI after every transition and 20 mV in the next: an alternating
    # pattern stacks both, a run of one symbol gives none
    glitch = edge_term(0.04, 0.02)
    pulse, edge = check.own_terms(glitch, glitch)
    assert np.max(np.abs(pulse)) == pytest.approx(0.0, abs=1e-12)
    assert check.own_spread(pulse, edge) == pytest.approx(0.06, rel=1e-6)


def test_edge_sign_does_not_matter_but_direction_split_does():
    glitch = edge_term(0.04, 0.02)
    pulse, edge = check.own_terms(-glitch, -glitch)
    assert check.own_spread(pulse, edge) == pytest.approx(0.06, rel=1e-6)
    # a glitch on the rising edge only is half odd and half even
    pulse, edge = check.own_terms(edge_term(0.04), np.zeros(COUNT))
    assert check.own_spread(pulse, edge) == pytest.approx(0.04, rel=1e-6)


# edge timing

def ramp(start, width, low, high, stop=2e-9):
    t = np.arange(0.0, stop, STEP)
    return t, low + (high - low) * np.clip((t - start) / width, 0.0, 1.0)


def test_edge_timing_of_a_ramp():
    t, y = ramp(300e-12, 20e-12, 0.1, 0.6)
    delay, edge = check.edge_timing(t, y, 250e-12)
    assert delay == pytest.approx(60e-12, abs=0.1e-12)
    assert edge == pytest.approx(12e-12, abs=0.1e-12)


def test_edge_timing_of_a_falling_ramp():
    t, y = ramp(280e-12, 40e-12, 0.6, 0.1)
    delay, edge = check.edge_timing(t, y, 250e-12)
    assert delay == pytest.approx(50e-12, abs=0.1e-12)
    assert edge == pytest.approx(24e-12, abs=0.1e-12)


def test_a_still_signal_fails():
    t = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(check.CheckError):
        check.edge_timing(t, np.full(t.size, 0.3), 250e-12)


def test_dq_edges_in_order():
    t = np.arange(0.0, 2e-9, STEP)
    dq = np.where((t > 400e-12) & (t < 1100e-12), 0.7, 0.0)
    rise, fall = check.dq_edges(t, dq)
    assert rise == pytest.approx(400e-12, abs=STEP)
    assert fall == pytest.approx(1100e-12, abs=STEP)


def test_steps_need_the_whole_window():
    t = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(check.CheckError):
        check.steps(t, np.zeros(t.size), 100e-12, 500e-12)


# peaks and the best code

def test_residual_peaks_are_signed_and_per_edge():
    rise = edge_term(0.05) + 0.01
    fall = edge_term(-0.03) - 0.01
    assert check.residual_peaks(rise, fall) == pytest.approx([0.05, -0.03])
    assert check.residual_peaks(fall, rise) == pytest.approx([-0.03, 0.05])


def test_best_takes_the_smallest_residual_in_both_orders():
    rows = [{"str": 3, "half_eye_mv": 30.0}, {"str": 9, "half_eye_mv": 12.0}]
    assert check.best(rows)["str"] == 9
    assert check.best(rows[::-1])["str"] == 9
    with pytest.raises(check.CheckError):
        check.best([])


# garbled input

def test_garbled_waves_fail(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.1 0 0.2\n1e-12 x 1e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        check.read_waves(tmp_path)
    with pytest.raises(measure.MeasureError):
        check.read_waves(tmp_path / "missing")
