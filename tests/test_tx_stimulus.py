import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import tx_bench  # noqa: E402
import tx_stimulus  # noqa: E402

UI = tx_stimulus.UI
VDD = 0.7


def nrz(bits, first_centre, delay=0.0, step=1e-12, low=0.175, high=0.525, edge=15e-12):
    """Pad-like wave whose bit n is centred at first_centre + n*UI + delay."""
    times = np.arange(0.0, first_centre + (len(bits) + 2) * UI, step)
    wave = np.full(times.shape, low if bits[0] == 0 else high)
    for index, bit in enumerate(bits):
        start = first_centre - UI / 2 + index * UI + delay
        level = high if bit else low
        ramp = np.clip((times - start + edge / 2) / edge, 0.0, 1.0)
        previous = wave.copy()
        wave = np.where(times >= start - edge / 2, previous + (level - previous) * ramp, previous)
    return times, wave


# known answers

def test_recovers_known_bits_and_phase():
    bits = tx_bench.prbs7(64)
    times, wave = nrz(bits, 1.0e-9, delay=20e-12)
    received, phase, margin = tx_stimulus.recover_bits(times, wave, 1.0e-9, len(bits), VDD / 2)
    assert tx_stimulus.compare_bits(bits, received) == 0
    assert phase == pytest.approx(20e-12, abs=6e-12)
    assert margin == pytest.approx(0.175, abs=0.01)


def test_early_wave_gives_negative_phase():
    bits = tx_bench.prbs7(64)
    times, wave = nrz(bits, 1.0e-9, delay=-25e-12)
    _, phase, _ = tx_stimulus.recover_bits(times, wave, 1.0e-9, len(bits), VDD / 2)
    assert phase == pytest.approx(-25e-12, abs=6e-12)


def test_first_bit_time():
    clock = tx_stimulus.ClockSource()
    expected = 100e-12 + 7.5e-12 + 7 * 2 * UI + tx_stimulus.PAD_DELAY + UI / 2
    assert tx_stimulus.first_bit_time(clock) == pytest.approx(expected, abs=1e-15)


def test_prbs7_period_and_balance():
    bits = tx_bench.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] != bits[1:128]


# faults that must be seen

def test_swapped_bit_order_fails():
    bits = tx_bench.prbs7(64)
    swapped = [bit for start in range(0, 64, 8) for bit in reversed(bits[start:start + 8])]
    times, wave = nrz(swapped, 1.0e-9)
    received, _, _ = tx_stimulus.recover_bits(times, wave, 1.0e-9, len(bits), VDD / 2)
    assert tx_stimulus.compare_bits(bits, received) > 8


def test_inverted_polarity_fails():
    bits = tx_bench.prbs7(64)
    times, wave = nrz([1 - bit for bit in bits], 1.0e-9)
    received, _, _ = tx_stimulus.recover_bits(times, wave, 1.0e-9, len(bits), VDD / 2)
    assert tx_stimulus.compare_bits(bits, received) == 64


def test_one_bit_late_fails():
    bits = tx_bench.prbs7(64)
    times, wave = nrz(bits, 1.0e-9 + UI)
    received, _, _ = tx_stimulus.recover_bits(times, wave, 1.0e-9, len(bits), VDD / 2)
    assert tx_stimulus.compare_bits(bits, received) > 16


def test_txd_carries_bit_index_of_each_word():
    clock = tx_stimulus.ClockSource()
    bits = [1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 0, 0, 0, 0, 0, 0]
    words = tx_stimulus.words_of(bits)
    first = tx_stimulus.txd_points(words, 0, VDD, clock)
    second = tx_stimulus.txd_points(words, 1, VDD, clock)
    assert first[0] == (0.0, VDD) and first[-1][1] == 0.0
    assert second[0] == (0.0, 0.0) and second[-1][1] == VDD
    middle = (first[1][0] + first[2][0]) / 2
    assert middle == pytest.approx(tx_stimulus.launch_time(clock, 1))
    assert middle > clock.edge_time(4) and middle < clock.edge_time(6)


def test_divider_ic_names_every_divider():
    (line,) = tx_stimulus.divider_ic("xslice.xtx")
    assert line.startswith(".ic ")
    for index in (1, 2, 3):
        assert f"v(xslice.xtx.xser.xdiv{index}.st)=0" in line


# missing or garbled input

@pytest.mark.parametrize("bits", [[], [1, 0, 1], [0, 1, 2, 0, 1, 0, 1, 0]])
def test_bad_bits_rejected(bits):
    with pytest.raises(ValueError):
        tx_stimulus.words_of(bits)


def test_short_wave_rejected():
    bits = tx_bench.prbs7(64)
    times, wave = nrz(bits, 1.0e-9)
    keep = times < 3e-9
    with pytest.raises(ValueError):
        tx_stimulus.recover_bits(times[keep], wave[keep], 1.0e-9, len(bits), VDD / 2)


def test_empty_and_garbled_wave_rejected():
    with pytest.raises(ValueError):
        tx_stimulus.recover_bits([], [], 1.0e-9, 8, VDD / 2)
    times, wave = nrz([1, 0] * 4, 1.0e-9)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        tx_stimulus.recover_bits(times, wave, 1.0e-9, 8, VDD / 2)
    with pytest.raises(ValueError):
        tx_stimulus.recover_bits(times, wave[:-1], 1.0e-9, 8, VDD / 2)


def test_length_mismatch_rejected():
    with pytest.raises(ValueError):
        tx_stimulus.compare_bits([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        tx_stimulus.compare_bits([], [])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(tx_bench.BenchError):
        tx_bench.read_wave(tmp_path / "pad.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(pad)\n1 2\n")
    with pytest.raises(tx_bench.BenchError):
        tx_bench.read_wave(garbled)


def test_missing_log_value_fails():
    with pytest.raises(tx_bench.BenchError):
        tx_bench.measured("rt_low = 50.1\n", "rt_high")
