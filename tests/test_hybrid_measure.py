import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import hybrid_measure as measure  # noqa: E402

UI = measure.UI


def first_order(gain, pole):
    freq = np.logspace(7, 11.3, 400)
    return freq, gain / np.sqrt(1 + (freq / pole) ** 2)


def rc_step(tau, amplitude=1.0, t_step=100e-12, stop=1.5e-9):
    time = np.arange(0, stop, 0.25e-12)
    value = np.where(time > t_step, amplitude * (1 - np.exp(-(time - t_step) / tau)), 0.0)
    return time, value


def write_columns(path, x, columns):
    lines = []
    for k, point in enumerate(x):
        fields = []
        for column in columns:
            fields += [f"{point:.6e}", f"{column[k]:.6e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


# gain and bandwidth

def test_first_order_gain_and_pole():
    freq, magnitude = first_order(2.0, 5e9)
    assert measure.low_frequency_gain(freq, magnitude) == pytest.approx(2.0, rel=1e-3)
    assert measure.bandwidth(freq, magnitude) == pytest.approx(5e9, rel=0.01)


def test_factor_two_is_caught():
    freq, magnitude = first_order(1.0, 10e9)
    assert measure.bandwidth(freq, magnitude) != pytest.approx(5e9, rel=0.1)
    freq, magnitude = first_order(4.0, 5e9)
    assert measure.low_frequency_gain(freq, magnitude) != pytest.approx(2.0, rel=0.1)


def test_peaking_above_dc_is_not_the_corner():
    freq = np.logspace(7, 11.3, 400)
    s = 1j * freq / 4e9
    magnitude = np.abs(2.0 * (1 + s) / (1 + s / 3) / (1 + 1j * freq / 30e9) ** 2)
    corner = measure.bandwidth(freq, magnitude)
    assert corner > 30e9
    assert np.interp(corner, freq, magnitude) == pytest.approx(2.0 / math.sqrt(2), rel=0.01)


def test_sweep_without_a_corner_fails():
    freq, magnitude = first_order(2.0, 1e12)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, magnitude)


def test_sweep_starting_too_high_fails():
    freq, magnitude = first_order(2.0, 5e9)
    with pytest.raises(measure.MeasureError):
        measure.low_frequency_gain(freq[200:], magnitude[200:])


# ISI

def test_rc_step_isi_known_answer():
    tau = 30e-12
    time, value = rc_step(tau)
    expected = 100 * math.exp(-UI / tau)
    assert measure.isi_percent(time, value, 100e-12) == pytest.approx(expected, rel=0.02)


def test_isi_sign_and_scale_independent():
    time, value = rc_step(30e-12, amplitude=-0.2)
    cursors, dc, main = measure.step_cursors(time, value, 100e-12)
    assert dc == pytest.approx(-0.2, rel=1e-3)
    assert cursors[main] == pytest.approx(-0.2 * (1 - math.exp(-UI / 30e-12)), rel=0.02)
    assert measure.isi_percent(time, value, 100e-12) == pytest.approx(100 * math.exp(-UI / 30e-12), rel=0.02)


def test_slower_step_has_more_isi():
    fast = measure.isi_percent(*rc_step(15e-12), 100e-12)
    slow = measure.isi_percent(*rc_step(30e-12), 100e-12)
    assert slow > 2 * fast


def test_unsettled_step_fails():
    time, value = rc_step(600e-12)
    with pytest.raises(measure.MeasureError):
        measure.isi_percent(time, value, 100e-12)


def test_short_record_fails():
    time, value = rc_step(30e-12, stop=400e-12)
    with pytest.raises(measure.MeasureError):
        measure.isi_percent(time, value, 100e-12)


# CMRR and rejection

def test_cmrr_known_answer_and_order():
    assert measure.cmrr_db(2.0, 0.02) == pytest.approx(40.0)
    assert measure.cmrr_db(0.02, 2.0) == pytest.approx(-40.0)
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db(2.0, 0.0)


def test_rejection_known_answer():
    time = np.linspace(0, 1e-9, 2001)
    pad = 0.2 * np.sin(2 * np.pi * 6e9 * time) + 0.35
    assert measure.rejection_db(pad, 0.9 * (pad - 0.35) + 0.33) == pytest.approx(20.0, abs=0.05)
    assert measure.rejection_db(pad, 0.5 * (pad - 0.35)) == pytest.approx(6.02, abs=0.05)
    assert measure.rejection_db(0.9 * pad, pad) == pytest.approx(19.08, abs=0.05)


def test_rejection_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(np.ones(100), np.zeros(100))
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(np.arange(100.0), np.arange(50.0))


def test_best_code_in_both_orders():
    rows = [{"str": 3, "rejection_db": 12.0}, {"str": 9, "rejection_db": 19.5}]
    assert measure.best_code(rows)["str"] == 9
    assert measure.best_code(rows[::-1])["str"] == 9
    with pytest.raises(measure.MeasureError):
        measure.best_code([])


# wrdata files

def test_read_wrdata_round_trip(tmp_path):
    x = np.linspace(0, 1, 5)
    write_columns(tmp_path / "data.txt", x, [2 * x, 3 * x])
    scale, (first, second) = measure.read_wrdata(tmp_path / "data.txt", 2)
    assert scale == pytest.approx(x)
    assert first == pytest.approx(2 * x)
    assert second == pytest.approx(3 * x)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 2)


def test_read_wrdata_garbled(tmp_path):
    x = np.linspace(0, 1, 5)
    path = tmp_path / "data.txt"
    write_columns(path, x, [x, x])
    path.write_text(path.read_text().replace("2.500000e-01", "nan?", 1))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)
    write_columns(path, x, [x])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_step_gain_known_answer_and_sign():
    time, source = rc_step(5e-12, amplitude=0.1)
    _, output = rc_step(8e-12, amplitude=0.25)
    assert measure.step_gain(time, output, source, 100e-12) == pytest.approx(2.5, rel=1e-3)
    assert measure.step_gain(time, source, output, 100e-12) == pytest.approx(0.4, rel=1e-3)
    assert measure.step_gain(time, -output, source, 100e-12) == pytest.approx(-2.5, rel=1e-3)


def test_step_gain_flat_source_fails():
    time, output = rc_step(5e-12)
    with pytest.raises(measure.MeasureError):
        measure.step_gain(time, output, np.zeros_like(output), 100e-12)


# input-referred offset

OFFSET_LOG = """Circuit: hybrid bench
offset nominal
v(rxp)-v(rxn) = 1.000000e-03
offset n1
v(rxp)-v(rxn) = 2.100000e-02
offset n2
v(rxp)-v(rxn) = -1.900000e-02
offset n5
v(rxp)-v(rxn) = 6.000000e-03
"""


def test_offset_outputs_read_every_step():
    values = measure.offset_outputs(OFFSET_LOG)
    assert values == {"nominal": 1e-3, "n1": 21e-3, "n2": -19e-3, "n5": 6e-3}


def test_offset_sigma_known_answer():
    # a 10 mV step moves the output by 20 mV at gain 2, so the pair devices refer
    # one to one; n5 refers a quarter, and 22 mV / sqrt(4) per device gives 11 mV
    values = measure.offset_outputs(OFFSET_LOG)
    devices = [("n1", 4), ("n2", 4), ("n5", 4)]
    sigma = measure.offset_sigma(values, devices, 2.0, 0.01, 0.022)
    assert sigma == pytest.approx(0.011 * math.sqrt(2 + 0.25 ** 2), rel=1e-9)
    # twice the gain halves the input-referred offset
    assert measure.offset_sigma(values, devices, 4.0, 0.01, 0.022) == pytest.approx(sigma / 2)


def test_offset_sigma_scales_with_fins():
    values = measure.offset_outputs(OFFSET_LOG)
    few = measure.offset_sigma(values, [("n1", 4)], 2.0, 0.01, 0.022)
    many = measure.offset_sigma(values, [("n1", 16)], 2.0, 0.01, 0.022)
    assert many == pytest.approx(few / 2)


def test_offset_missing_device_fails():
    values = measure.offset_outputs(OFFSET_LOG)
    with pytest.raises(measure.MeasureError):
        measure.offset_sigma(values, [("n1", 4), ("n7", 4)], 2.0, 0.01, 0.022)
    with pytest.raises(measure.MeasureError):
        measure.offset_sigma({"n1": 0.02}, [("n1", 4)], 2.0, 0.01, 0.022)


def test_offset_garbled_log_fails():
    with pytest.raises(measure.MeasureError):
        measure.offset_outputs("nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.offset_outputs("offset n1\nError: no such device\n")
    with pytest.raises(measure.MeasureError):
        measure.offset_outputs("offset n1\nv(rxp)-v(rxn) = abc\n")
    with pytest.raises(measure.MeasureError):
        measure.offset_outputs(OFFSET_LOG + "offset n1\nv(rxp)-v(rxn) = 1e-3\n")
