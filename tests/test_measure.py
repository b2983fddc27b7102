import math
import pathlib

import numpy as np
import pytest

import measure
import prbs

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["v(a)", "v(b)", "i(vdd)"]
UI = 1 / 12e9
VDD = 0.7


def uneven_grid(start, stop, count, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


def on_grid(vertex_times, vertex_values, seed, extra=2000):
    # Piecewise-linear signal, exact at its vertices and at random extra points
    t = np.union1d(vertex_times, uneven_grid(vertex_times[0], vertex_times[-1], extra, seed))
    return t, np.interp(t, vertex_times, vertex_values)


# read_wrdata

@pytest.mark.parametrize("case, layout", [
    ("wrdata_paired_names.txt", None),
    ("wrdata_single_names.txt", None),
    ("wrdata_paired.txt", None),
    ("wrdata_single.txt", None),
    ("wrdata_paired.txt", "paired"),
    ("wrdata_single.txt", "single"),
    ("wrdata_paired_names.txt", "paired"),
])
def test_read_wrdata_layouts(case, layout):
    time, vectors = measure.read_wrdata(CASES / case, NAMES, layout)
    assert time == pytest.approx([0, 1e-12, 3e-12, 6e-12, 10e-12], abs=1e-20)
    assert vectors["v(a)"] == pytest.approx([0, 0.1, 0.3, 0.6, 0.7])
    assert vectors["v(b)"] == pytest.approx([0.7, 0.6, 0.4, 0.1, 0.0])
    assert vectors["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3, -4e-3, -5e-3])


def test_read_wrdata_header_names_ignore_case():
    _, vectors = measure.read_wrdata(CASES / "wrdata_single_names.txt", ["V(A)", "V(B)", "I(VDD)"])
    assert vectors["V(B)"][0] == pytest.approx(0.7)


@pytest.mark.parametrize("case, names, layout", [
    ("wrdata_paired_names.txt", ["v(b)", "v(a)", "i(vdd)"], None),
    ("wrdata_single_names.txt", ["v(a)", "v(b)"], None),
    ("wrdata_paired_names.txt", NAMES, "single"),
    ("wrdata_single_names.txt", NAMES, "paired"),
    ("wrdata_paired.txt", NAMES, "single"),
    ("wrdata_single.txt", NAMES, "paired"),
    ("wrdata_paired.txt", ["v(a)", "v(b)"], None),
    ("wrdata_paired.txt", NAMES, "columns"),
    ("wrdata_paired.txt", [], None),
    ("wrdata_garbled.txt", NAMES, None),
    ("wrdata_short_line.txt", NAMES, "single"),
    ("wrdata_nan.txt", NAMES, None),
    ("wrdata_time_mismatch.txt", NAMES, None),
    ("wrdata_time_back.txt", NAMES, None),
    ("wrdata_empty.txt", NAMES, None),
    ("wrdata_header_only.txt", NAMES, None),
])
def test_read_wrdata_bad_input_fails(case, names, layout):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / case, names, layout)


def test_read_wrdata_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "wrdata_absent.txt", NAMES)


# sample

def test_sample_interpolates():
    t = [0.0, 1.0, 3.0]
    v = [0.0, 2.0, -2.0]
    assert measure.sample(t, v, [0.0, 0.5, 2.0, 2.5, 3.0]) == pytest.approx([0, 1, 0, -1, -2])


@pytest.mark.parametrize("times", [[-0.1], [3.1], [1.0, 4.0], [], [math.nan]])
def test_sample_outside_record_fails(times):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], times)


@pytest.mark.parametrize("t, v", [
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
    ([0.0], [0.0]),
])
def test_sample_bad_trace_fails(t, v):
    with pytest.raises(ValueError):
        measure.sample(t, v, [0.5])


# edges

def test_edges_rising_and_falling():
    t = [0.0, 1.0, 1.4, 3.0, 4.0, 4.1, 6.0]
    v = [0.0, 0.0, 0.7, 0.7, 0.7, 0.0, 0.0]
    assert measure.edges(t, v, 0.35) == pytest.approx([1.2])
    assert measure.edges(t, v, 0.35, rising=False) == pytest.approx([4.05])
    assert measure.edges(t, v, 0.14) == pytest.approx([1.08])


def test_edges_of_a_clock():
    t = np.linspace(0, 4e-9, 4001)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * 1.5e9 * t))
    period = 1 / 1.5e9
    assert measure.edges(t, v, VDD / 2) == pytest.approx(np.arange(1, 6) * period, abs=1e-15)
    assert measure.edges(t, v, VDD / 2, rising=False) == pytest.approx((np.arange(6) + 0.5) * period, abs=1e-15)


def test_edge_on_a_sample_counts_once():
    assert measure.edges([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5) == pytest.approx([1.0])


def test_edges_none_fails():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.7, 0.7], 0.35)
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 0.7], 0.35, rising=False)


# slice_bits

def test_slice_bits():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.1, 0.6, 0.6, 0.2, 0.5]
    assert measure.slice_bits(t, v, [0.5, 1.5, 2.5, 3.5], 0.35) == [0, 1, 1, 0]
    assert measure.slice_bits(t, v, [0.5, 1.5, 2.5, 3.5], 0.45) == [0, 1, 0, 0]
    assert measure.slice_bits(t, v, [0.9, 3.1, 3.9], 0.45) == [1, 0, 1]


def test_slice_bits_outside_fails():
    with pytest.raises(ValueError):
        measure.slice_bits([0.0, 1.0], [0.0, 0.7], [1.5], 0.35)


# recover_words

def demux_waves(words, period=1 / 1.5e9, delay=20e-12, edge=15e-12):
    """ck_rx1g5 and rxd[7:0] that change a little after each rising clock edge."""
    count = len(words)
    vertices_t = [0.0]
    vertices_v = [0.0]
    for cycle in range(count):
        rise = (cycle + 0.25) * period
        fall = (cycle + 0.75) * period
        vertices_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        vertices_v += [0.0, VDD, VDD, 0.0]
    stop = count * period
    vertices_t.append(stop)
    vertices_v.append(0.0)
    t = np.union1d(np.linspace(0, stop, 6000), vertices_t)
    clock = np.interp(t, vertices_t, vertices_v)

    lanes = []
    for lane in range(8):
        times = [0.0]
        values = [0.0]
        for cycle, word in enumerate(words):
            change = (cycle + 0.25) * period + delay
            times += [change, change + edge]
            values += [values[-1], VDD * word[lane]]
        times.append(stop)
        values.append(values[-1])
        lanes.append(np.interp(t, times, values))
    return t, lanes, clock


def test_recover_words_order_and_edge():
    words = [[1, 0, 0, 0, 0, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 0], [1, 1, 0, 1, 0, 0, 1, 0]]
    t, lanes, clock = demux_waves(words)
    assert measure.recover_words(t, lanes, clock, VDD) == sum(words, [])


def test_recover_words_start():
    words = [[1, 0, 0, 0, 0, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 0], [1, 1, 0, 1, 0, 0, 1, 0]]
    t, lanes, clock = demux_waves(words)
    assert measure.recover_words(t, lanes, clock, VDD, start=1e-9) == sum(words[1:], [])


def test_recover_words_unsettled_fails():
    words = [[1, 0, 0, 0, 0, 0, 1, 1], [0, 1, 1, 0, 1, 0, 0, 0]]
    t, lanes, clock = demux_waves(words)
    lanes[3] = np.full_like(t, VDD * 0.52)
    with pytest.raises(ValueError):
        measure.recover_words(t, lanes, clock, VDD)


def test_recover_words_bad_input_fails():
    words = [[1, 0, 0, 0, 0, 0, 1, 1]]
    t, lanes, clock = demux_waves(words)
    with pytest.raises(ValueError):
        measure.recover_words(t, lanes[:7], clock, VDD)
    with pytest.raises(ValueError):
        measure.recover_words(t, lanes, np.zeros_like(t), VDD)


# align

SENT = prbs.prbs(7, 1000, seed=0x4D)


def received_from(sent_start, count, prefix=16, seed=3):
    rng = np.random.default_rng(seed)
    return [int(bit) for bit in rng.integers(0, 2, prefix)] + SENT[sent_start:sent_start + count]


def rewired(bits, wiring):
    """Bits as a demultiplexer whose rxd[i] carries bit wiring[i] of each word delivers them."""
    words = np.array(bits).reshape(-1, 8)
    return [int(bit) for bit in words[:, list(wiring)].ravel()]


def test_align_finds_offset():
    received = received_from(37, 800)
    result = measure.align(received, SENT, 64, start=16)
    assert result == (0, 800, 21)


def test_align_takes_rxd0_as_the_earliest_bit():
    stream = prbs.prbs(7, 256, seed=0x55)
    assert measure.align(stream, stream, 48) == (0, 256, 0)


@pytest.mark.parametrize("wiring", [(7, 6, 5, 4, 3, 2, 1, 0), (1, 0, 3, 2, 5, 4, 7, 6)],
                         ids=["reversed", "even_odd_swapped"])
def test_align_fails_a_demultiplexer_wired_in_another_order(wiring):
    stream = prbs.prbs(7, 256, seed=0x55)
    received = rewired(stream, wiring)
    with pytest.raises(ValueError, match="no alignment"):
        measure.align(received, stream, 48)
    # allowed any number of errors in the search, the best offset still leaves many bits wrong
    errors, compared, _ = measure.align(received, stream, 48, max_search_errors=48)
    assert compared >= 100 and errors >= compared // 8


def test_align_counts_every_error():
    received = received_from(37, 800)
    for position in (100, 101, 500, 815):
        received[position] ^= 1
    assert measure.align(received, SENT, 64, start=16) == (4, 800, 21)


def test_align_tolerates_one_error_in_search():
    received = received_from(37, 800)
    received[20] ^= 1
    assert measure.align(received, SENT, 64, start=16) == (1, 800, 21)


def test_align_negative_offset():
    received = received_from(0, 600, prefix=64)
    assert measure.align(received, SENT, 64, start=64) == (0, 600, -64)


def test_align_periodic_sent_takes_first_period():
    received = received_from(300, 400)
    assert measure.align(received, SENT, 64, start=16) == (0, 400, 300 % 127 - 16)


def test_align_stops_at_end_of_sent():
    sent = prbs.prbs(15, 1000, seed=0x2D)
    received = [1, 0, 1, 1] + sent[900:] + [0] * 40
    assert measure.align(received, sent, 64, start=4) == (0, 100, 896)


def test_align_without_match_fails():
    rng = np.random.default_rng(11)
    received = [int(bit) for bit in rng.integers(0, 2, 400)]
    with pytest.raises(ValueError):
        measure.align(received, SENT, 64)


def test_align_silent_input_fails():
    with pytest.raises(ValueError):
        measure.align([0] * 400, SENT, 64)


def test_align_many_errors_in_search_fails():
    received = received_from(37, 800)
    for position in range(20, 80, 8):
        received[position] ^= 1
    with pytest.raises(ValueError):
        measure.align(received, SENT, 64, start=16)


@pytest.mark.parametrize("received, search_bits", [
    (SENT[:404], 64),
    (SENT[:400], 16),
    (SENT[:40], 64),
    (SENT[:399] + [2], 64),
])
def test_align_bad_input_fails(received, search_bits):
    with pytest.raises(ValueError):
        measure.align(received, SENT, search_bits)


# transitions and fewest

def test_transitions():
    assert measure.transitions([0, 1, 1, 0, 1, 1, 1]) == 3
    assert measure.transitions([1] * 9) == 0
    assert measure.transitions(prbs.prbs(7, 128, seed=5)) == 64


def test_transitions_garbled_fails():
    with pytest.raises(ValueError):
        measure.transitions([0, 1, 2])


def test_fewest_both_orders():
    assert measure.fewest([120, 95]) == 95
    assert measure.fewest([95, 120]) == 95


@pytest.mark.parametrize("counts", [[], [3, -1]])
def test_fewest_bad_input_fails(counts):
    with pytest.raises(ValueError):
        measure.fewest(counts)


# rejection_db

def triangle_windows(seed=5):
    # Static from 0 to 3.75 ns, replica on from 4 ns, with different offsets
    vertex_t = np.arange(0, 8.001e-9, 0.25e-9)
    amplitude = np.where(vertex_t < 4e-9, 0.2, 0.05)
    offset = np.where(vertex_t < 4e-9, 0.1, -0.3)
    signs = np.where(np.arange(vertex_t.size) % 2, 1.0, -1.0)
    return on_grid(vertex_t, offset + amplitude * signs, seed)


def test_rejection_known_ratio():
    t, v = triangle_windows()
    assert measure.rejection_db(t, v, (0, 3.5e-9), (4e-9, 8e-9)) == pytest.approx(20 * math.log10(4), abs=1e-6)


def test_rejection_swapped_windows_is_negative():
    t, v = triangle_windows()
    assert measure.rejection_db(t, v, (4e-9, 8e-9), (0, 3.5e-9)) == pytest.approx(-20 * math.log10(4), abs=1e-6)


def test_rejection_mid_sample_window():
    # Whole triangle periods starting off the grid
    t, v = triangle_windows()
    result = measure.rejection_db(t, v, (0.13e-9, 3.63e-9), (4.13e-9, 7.63e-9))
    assert result == pytest.approx(20 * math.log10(4), abs=1e-6)


@pytest.mark.parametrize("static, on", [
    ((1e-9, 1e-9), (4e-9, 8e-9)),
    ((3e-9, 1e-9), (4e-9, 8e-9)),
    ((0, 4e-9), (4e-9, 9e-9)),
    ((-1e-9, 4e-9), (4e-9, 8e-9)),
])
def test_rejection_bad_window_fails(static, on):
    t, v = triangle_windows()
    with pytest.raises(ValueError):
        measure.rejection_db(t, v, static, on)


def test_rejection_constant_window_fails():
    t = np.linspace(0, 8e-9, 100)
    with pytest.raises(ValueError):
        measure.rejection_db(t, np.where(t < 4e-9, np.sin(t * 1e10), 0.2), (0, 3e-9), (4.2e-9, 8e-9))


# eye

def nrz_eye(amplitude=0.1, jitter=0.2, rise=0.3, count=200):
    """NRZ with linear edges of rise UI, each edge moved by +-jitter UI.

    The edges move in the pattern late, late, early, early, so rising and
    falling edges are both early and late somewhere. The eye is then
    2 * amplitude high between +-(0.5 - jitter - rise / 2) UI around the
    bit centre and closes at +-(0.5 - jitter) UI."""
    bits = prbs.prbs(7, count, seed=0x6B)
    vertex_t = [0.0]
    vertex_v = [amplitude * (2 * bits[0] - 1)]
    edge = 0
    for k in range(1, count):
        if bits[k] == bits[k - 1]:
            continue
        centre = (k + (jitter if edge % 4 < 2 else -jitter)) * UI
        vertex_t += [centre - rise * UI / 2, centre + rise * UI / 2]
        vertex_v += [vertex_v[-1], amplitude * (2 * bits[k] - 1)]
        edge += 1
    vertex_t.append(count * UI)
    vertex_v.append(vertex_v[-1])
    t, v = on_grid(np.array(vertex_t), np.array(vertex_v), seed=9, extra=20000)
    chosen = np.arange(2, count - 2)
    return t, v, (chosen + 0.5) * UI, [bits[k] for k in chosen]


def test_eye_centred():
    t, v, times, labels = nrz_eye()
    height, width = measure.eye(t, v, times, labels, UI)
    assert height == pytest.approx(0.2, abs=1e-9)
    assert width == pytest.approx(0.6, abs=1e-6)


def test_eye_other_jitter():
    t, v, times, labels = nrz_eye(amplitude=0.05, jitter=0.1)
    height, width = measure.eye(t, v, times, labels, UI)
    assert height == pytest.approx(0.1, abs=1e-9)
    assert width == pytest.approx(0.8, abs=1e-6)


def test_eye_exchanged_labels_close():
    t, v, times, labels = nrz_eye()
    height, width = measure.eye(t, v, times, [1 - label for label in labels], UI)
    assert height == pytest.approx(-0.2, abs=1e-9)
    assert width == 0.0


@pytest.mark.parametrize("shift", [0.18, -0.18])
def test_eye_off_centre(shift):
    t, v, times, labels = nrz_eye()
    height, width = measure.eye(t, v, times + shift * UI, labels, UI)
    assert height == pytest.approx(0.16, abs=1e-9)
    assert width == pytest.approx(0.6, abs=1e-6)


def test_eye_bad_input_fails():
    t, v, times, labels = nrz_eye()
    with pytest.raises(ValueError):
        measure.eye(t, v, times[:-1], labels, UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, times, [1] * len(labels), UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, times, labels[:-1] + [2], UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, times - 3 * UI, labels, UI)


# energy_pj_per_bit

def square_current(seed=13):
    # -20 mA and 0 mA halves of a 1 ns period, sparse in the high half and dense in the low half
    period = 1e-9
    vertex_t = []
    vertex_i = []
    for cycle in range(6):
        start = cycle * period
        vertex_t += [start, start + 0.01 * period, start + 0.5 * period, start + 0.51 * period]
        vertex_i += [0.0, -20e-3, -20e-3, 0.0]
    vertex_t.append(6 * period)
    vertex_i.append(0.0)
    vertex_t = np.array(vertex_t)
    dense = np.concatenate([uneven_grid((cycle + 0.51) * period, (cycle + 1) * period, 200, seed + cycle)
                            for cycle in range(6)])
    t = np.union1d(vertex_t, dense)
    return t, np.interp(t, vertex_t, vertex_i)


def test_energy_constant_current():
    t = uneven_grid(0, 10e-9, 300, 21)
    result = measure.energy_pj_per_bit(t, np.full_like(t, -10e-3), 0.7, (1e-9, 9e-9))
    assert result == pytest.approx(0.7 * 10e-3 / 12e9 * 1e12, rel=1e-9)


def test_energy_square_current_is_time_weighted():
    t, i = square_current()
    assert i.mean() > -5e-3
    result = measure.energy_pj_per_bit(t, i, 0.7, (0.3e-9, 4.3e-9))
    assert result == pytest.approx(0.7 * 10e-3 / 12e9 * 1e12, rel=1e-9)


def test_energy_bit_rate():
    t = uneven_grid(0, 10e-9, 300, 22)
    result = measure.energy_pj_per_bit(t, np.full_like(t, -10e-3), 0.7, (0, 10e-9), bit_rate=6e9)
    assert result == pytest.approx(0.7 * 10e-3 / 6e9 * 1e12, rel=1e-9)


def test_energy_wrong_sign_fails():
    t = uneven_grid(0, 10e-9, 300, 23)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.full_like(t, 10e-3), 0.7, (0, 10e-9))


@pytest.mark.parametrize("window", [(2e-9, 2e-9), (5e-9, 2e-9), (0, 11e-9)])
def test_energy_bad_window_fails(window):
    t = uneven_grid(0, 10e-9, 300, 24)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.full_like(t, -10e-3), 0.7, window)
