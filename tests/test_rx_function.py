"""Receiver bench: edges, word recovery at the word clock and alignment to the PRBS."""
import numpy as np
import pytest

import prbs
import rx_function

VDD = 0.7


# edges

def test_crossings_rising_and_falling():
    time = np.linspace(0.0, 4.0, 401)
    wave = VDD / 2 * (1 - np.cos(np.pi * time))
    rises = rx_function.crossings(time, wave, VDD / 2, rising=True)
    falls = rx_function.crossings(time, wave, VDD / 2, rising=False)
    assert rises == pytest.approx([0.5, 2.5], abs=1e-3)
    assert falls == pytest.approx([1.5, 3.5], abs=1e-3)


# word recovery

def clock_and_words(words, period=8.0, step=0.05):
    """A word clock with falling edges at period/2 + k*period, rxd changing on rising edges."""
    time = np.arange(0.0, period * len(words), step)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    index = np.minimum((time // period).astype(int), len(words) - 1)
    rxd = np.array([[words[w][bit] * VDD for bit in range(8)] for w in index])
    return time, rxd, clock


def test_recover_words_known_answer():
    sent = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    time, rxd, clock = clock_and_words(sent)
    falls, words = rx_function.recover_words(time, rxd, clock, VDD)
    assert words == sent
    assert falls == pytest.approx([4.0, 12.0, 20.0], abs=0.06)


def test_recover_words_uses_falling_edges():
    sent = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]]
    time, rxd, clock = clock_and_words(sent)
    _, words = rx_function.recover_words(time, rxd, VDD - clock, VDD)
    assert words != sent


def test_recover_words_missing_column_fails():
    time, rxd, clock = clock_and_words([[0] * 8, [1] * 8])
    with pytest.raises(ValueError):
        rx_function.recover_words(time, rxd[:, :7], clock, VDD)


def test_recover_words_dead_clock_fails():
    time, rxd, _ = clock_and_words([[0] * 8, [1] * 8])
    with pytest.raises(ValueError):
        rx_function.recover_words(time, rxd, np.zeros(len(time)), VDD)


# alignment

SENT = prbs.prbs(7, 300, seed=53)


def test_align_known_shift():
    received = SENT[5:205]
    assert rx_function.align(received, SENT) == (5, 0, 200)


def test_align_negative_shift():
    received = [0, 1, 1] + SENT[:150]
    shift, errors, compared = rx_function.align(received, SENT)
    assert shift == -3
    assert compared == 150
    assert errors == 0


def test_align_counts_later_errors():
    received = list(SENT[9:209])
    for index in (100, 150):
        received[index] ^= 1
    assert rx_function.align(received, SENT) == (9, 2, 200)


def test_align_swapped_pairs_fail():
    received = list(SENT[8:208])
    for index in range(0, len(received), 2):
        received[index], received[index + 1] = received[index + 1], received[index]
    with pytest.raises(ValueError):
        rx_function.align(received, SENT)


def test_align_inverted_fails():
    with pytest.raises(ValueError):
        rx_function.align([1 - bit for bit in SENT[4:204]], SENT)


def test_align_dead_receiver_fails():
    with pytest.raises(ValueError):
        rx_function.align([0] * 200, SENT)


def test_align_too_few_bits_fail():
    with pytest.raises(ValueError):
        rx_function.align(SENT[:20], SENT)
