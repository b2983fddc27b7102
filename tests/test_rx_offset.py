"""Slicer offset bench: trim code bits, trip point and trim summary."""
import numpy as np
import pytest

import rx_offset


# trim code bits

def test_code_bits_twos_complement():
    assert rx_offset.code_bits(0) == [0] * 6
    assert rx_offset.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert rx_offset.code_bits(-1) == [1] * 6
    assert rx_offset.code_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert rx_offset.code_bits(31) == [1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("code", [32, -33])
def test_code_bits_out_of_range(code):
    with pytest.raises(ValueError):
        rx_offset.code_bits(code)


# trip point

RAMP = np.linspace(-0.05, 0.05, 101)


def test_trip_point_known_answer():
    bits = (RAMP > 0.0123).astype(int)
    assert rx_offset.trip_point(RAMP, bits) == pytest.approx(0.0125, abs=1e-9)


def test_trip_point_negative_threshold():
    bits = (RAMP > -0.0301).astype(int)
    assert rx_offset.trip_point(RAMP, bits) == pytest.approx(-0.0305, abs=1e-9)


def test_trip_point_stray_decision_moves_one_step_at_most():
    bits = (RAMP > 0.0123).astype(int)
    bits[60] = 1
    assert abs(rx_offset.trip_point(RAMP, bits) - 0.0125) <= 0.001 + 1e-9


def test_trip_point_swapped_sign_fails():
    bits = (RAMP < 0.0123).astype(int)
    with pytest.raises(ValueError):
        rx_offset.trip_point(RAMP, bits)


def test_trip_point_never_crossing_fails():
    with pytest.raises(ValueError):
        rx_offset.trip_point(RAMP, np.zeros(len(RAMP), dtype=int))


def test_trip_point_scattered_decisions_fail():
    bits = np.array([0, 1] * 50 + [1])
    with pytest.raises(ValueError):
        rx_offset.trip_point(RAMP, bits)


def test_trip_point_missing_samples_fail():
    bits = (RAMP > 0.0).astype(int)
    with pytest.raises(ValueError):
        rx_offset.trip_point(RAMP[:-5], bits)


def test_trip_point_falling_ramp_fails():
    bits = (RAMP[::-1] > 0.0).astype(int)
    with pytest.raises(ValueError):
        rx_offset.trip_point(RAMP[::-1], bits)


# trim summary

def linear_trips(step, offset=0.001):
    return {code: offset + step * code for code in (-32, -16, -1, 0, 1, 16, 31)}


def test_summary_known_step_and_range():
    summary = rx_offset.trim_summary(linear_trips(0.002))
    assert summary["step"] == pytest.approx(0.002, rel=1e-6)
    assert summary["low"] == pytest.approx(-0.063, rel=1e-6)
    assert summary["high"] == pytest.approx(0.063, rel=1e-6)
    assert summary["zero"] == pytest.approx(0.001)
    assert summary["monotonic"]


def test_summary_catches_factor_two():
    summary = rx_offset.trim_summary(linear_trips(0.001))
    assert summary["step"] == pytest.approx(0.001, rel=1e-6)
    assert summary["high"] < 0.04


def test_summary_swapped_sign_is_not_monotonic():
    summary = rx_offset.trim_summary(linear_trips(-0.002))
    assert not summary["monotonic"]


@pytest.mark.parametrize("where", [-16, 16])
def test_summary_finds_reversal_either_end(where):
    trips = linear_trips(0.002)
    trips[where] = trips[where] + (0.05 if where < 0 else -0.05)
    summary = rx_offset.trim_summary(trips)
    assert not summary["monotonic"]
    assert summary["smallest_step"] < 0


def test_summary_missing_value_fails():
    trips = linear_trips(0.002)
    trips[0] = float("nan")
    with pytest.raises(ValueError):
        rx_offset.trim_summary(trips)


def test_summary_too_few_codes_fail():
    with pytest.raises(ValueError):
        rx_offset.trim_summary({0: 0.0, 1: 0.002})


# waveform file

def test_read_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0.0 0.1 0.2\n 1e-12 0.3 0.4\n")
    time, values = rx_offset.read_columns(path, 2)
    assert time.tolist() == [0.0, 1e-12]
    assert values[:, 1].tolist() == [0.2, 0.4]


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        rx_offset.read_columns(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("text", [
    " 0.0 0.1 0.2\n 1e-12 0.3\n",
    " 0.0 0.1 0.2\n 1e-12 0.3 x4\n",
    " 0.0 0.1 0.2\n 1e-12 0.3 nan\n",
    " 0.0 0.1 0.2\n",
])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rx_offset.read_columns(path, 2)


def test_decisions_threshold_and_range():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.7, 0.7, 0.0])
    assert rx_offset.decisions(time, wave, [0.4, 1.5, 2.8], 0.7).tolist() == [0, 1, 0]
    with pytest.raises(ValueError):
        rx_offset.decisions(time, wave, [3.5], 0.7)
