"""Slicer decision time: known delays, wrong and missing decisions."""
import numpy as np
import pytest

import rx_resolve

VDD = 0.7
PERIOD = 100.0


def slicer_waves(delays, bits, step=0.1):
    """Clock high for the first half of each period, one output falls after each delay."""
    time = np.arange(-10.0, PERIOD * (len(bits) + 0.5), step)
    clock = np.where(((time % PERIOD) < PERIOD / 2) & (time >= 0), VDD, 0.0)
    outp = np.full(len(time), VDD)
    outn = np.full(len(time), VDD)
    for cycle, (delay, bit) in enumerate(zip(delays, bits)):
        start = cycle * PERIOD
        falling = (time >= start + delay) & (time < start + PERIOD / 2)
        (outn if bit else outp)[falling] = 0.0
    return time, clock, outp, outn


def test_known_delays():
    delays = [5.0, 12.0, 30.0, 7.0]
    time, clock, outp, outn = slicer_waves(delays, [1, 0, 1, 0])
    result = rx_resolve.resolve_times(time, clock, outp, outn, VDD, [1, 0, 1, 0])
    assert result == pytest.approx(delays, abs=0.2)


def test_wrong_decision_fails():
    time, clock, outp, outn = slicer_waves([5.0, 12.0, 30.0], [1, 0, 1])
    with pytest.raises(ValueError):
        rx_resolve.resolve_times(time, clock, outp, outn, VDD, [1, 1, 1])


def test_swapped_outputs_fail():
    time, clock, outp, outn = slicer_waves([5.0, 12.0, 30.0], [1, 0, 1])
    with pytest.raises(ValueError):
        rx_resolve.resolve_times(time, clock, outn, outp, VDD, [1, 0, 1])


def test_missing_decision_fails():
    time, clock, outp, outn = slicer_waves([5.0, 12.0, 30.0], [1, 0, 1])
    outn[:] = VDD
    with pytest.raises(ValueError):
        rx_resolve.resolve_times(time, clock, outp, outn, VDD, [1, 0, 1])


def test_late_decision_fails():
    time, clock, outp, outn = slicer_waves([5.0, 12.0, 60.0], [1, 0, 1])
    with pytest.raises(ValueError):
        rx_resolve.resolve_times(time, clock, outp, outn, VDD, [1, 0, 1])


def test_too_few_clock_edges_fail():
    time, clock, outp, outn = slicer_waves([5.0, 12.0], [1, 0])
    with pytest.raises(ValueError):
        rx_resolve.resolve_times(time, clock, outp, outn, VDD, [0, 1, 0, 1])
