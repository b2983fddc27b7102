import pathlib

import numpy as np
import pytest

import serialiser_timing as st

UI = st.UI
PERIOD = st.PERIOD
VDD = 0.7
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIRST_EDGE = 100e-12
EDGES = 12


def wave(t, changes, levels, edge=10e-12):
    """levels[0] until changes[0], then levels[k + 1], each change a ramp centred on its time."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(changes, levels[:-1], levels[1:]):
        points += [(time - edge / 2, before), (time + edge / 2, after)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def clock_wave(t):
    rises = FIRST_EDGE + PERIOD * np.arange(EDGES)
    changes = np.sort(np.concatenate([rises, rises + UI]))
    levels = [0.0] + [VDD if index % 2 == 0 else 0.0 for index in range(changes.size)]
    return wave(t, changes, levels), rises


def data_waves(t, rises, delays, bits):
    """Data that takes bits[k] delays[k] after closing edge k, and a latch output that
    holds the bit taken at each closing edge."""
    changes = rises[:len(bits)] + np.asarray(delays)
    data = wave(t, changes, [0.0] + [VDD * bit for bit in bits])
    taken = [bool(np.interp(edge, t, data) > VDD / 2) for edge in rises]
    latched = wave(t, rises + 20e-12, [0.0] + [VDD * bit for bit in taken])
    return data, latched


@pytest.fixture
def record():
    t = np.arange(0.0, FIRST_EDGE + PERIOD * EDGES, 0.25e-12)
    clock, rises = clock_wave(t)
    return t, clock, rises


def test_known_setup_and_hold(record):
    t, clock, rises = record
    bits = [1, 0] * 5
    data, latched = data_waves(t, rises, [60e-12] * len(bits), bits)
    result = st.latch_timing(t, clock, data, latched, VDD / 2, (50e-12, t[-1]))
    assert result["setup"] == pytest.approx(PERIOD - 60e-12, abs=0.3e-12)
    assert result["hold"] == pytest.approx(60e-12, abs=0.3e-12)
    assert result["wrong"] == 0
    assert result["compared"] == EDGES - 1


def test_inverted_clock_moves_the_closing_edge_by_half_a_period(record):
    t, clock, rises = record
    bits = [1, 0] * 5
    data, latched = data_waves(t, rises, [60e-12] * len(bits), bits)
    result = st.latch_timing(t, VDD - clock, data, latched, VDD / 2, (50e-12, t[-1]))
    assert result["setup"] == pytest.approx(UI - 60e-12, abs=0.3e-12)
    assert result["hold"] == pytest.approx(UI + 60e-12, abs=0.3e-12)


@pytest.mark.parametrize("delays", [[40e-12, 120e-12] * 5, [120e-12, 40e-12] * 5])
def test_worst_setup_and_hold_in_either_order(record, delays):
    t, clock, rises = record
    data, latched = data_waves(t, rises, delays, [1, 0] * 5)
    result = st.latch_timing(t, clock, data, latched, VDD / 2, (50e-12, t[-1]))
    assert result["setup"] == pytest.approx(PERIOD - 120e-12, abs=0.3e-12)
    assert result["hold"] == pytest.approx(40e-12, abs=0.3e-12)
    assert result["setup_mean"] == pytest.approx(PERIOD - 80e-12, abs=0.3e-12)


def test_bits_taken_wrong_are_counted(record):
    t, clock, rises = record
    bits = [1, 1, 0, 1, 0, 0, 1, 0, 1, 0]
    data, latched = data_waves(t, rises, [60e-12] * len(bits), bits)
    # the output misses two of the bits: it stays low over the first one and high over the third
    taken = [bool(np.interp(edge, t, data) > VDD / 2) for edge in rises]
    missed = list(taken)
    missed[1] = False
    missed[3] = True
    latched = wave(t, rises + 20e-12, [0.0] + [VDD * bit for bit in missed])
    result = st.latch_timing(t, clock, data, latched, VDD / 2, (50e-12, t[-1]))
    assert result["wrong"] == 2


def test_output_a_bit_late_is_wrong_at_every_change(record):
    t, clock, rises = record
    bits = [1, 0] * 5
    data, _ = data_waves(t, rises, [60e-12] * len(bits), bits)
    # bit k is taken at closing edge k + 1, and this output shows it one edge later
    late = wave(t, rises[2:] + 20e-12, [0.0] + [VDD * bit for bit in bits[:EDGES - 2]])
    result = st.latch_timing(t, clock, data, late, VDD / 2, (50e-12, t[-1]))
    assert result["wrong"] == len(bits)


def test_refuses_missing_or_broken_input(record):
    t, clock, rises = record
    data, latched = data_waves(t, rises, [60e-12] * 10, [1, 0] * 5)
    window = (50e-12, t[-1])
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, np.full_like(t, 0.1), latched, VDD / 2, window)
    with pytest.raises(ValueError):
        st.latch_timing(t, np.zeros_like(t), data, latched, VDD / 2, window)
    broken = data.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, broken, latched, VDD / 2, window)
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, data[:-5], latched, VDD / 2, window)
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, data, latched, VDD / 2, (50e-12, t[-1] + 1e-9))
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, data, latched, VDD / 2, (t[-1], 50e-12))
    # too few closing edges in the window
    with pytest.raises(ValueError):
        st.latch_timing(t, clock, data, latched, VDD / 2, (50e-12, 50e-12 + 2 * PERIOD))


def test_run_folder_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(OSError):
        st.figures_of_run(tmp_path, VDD)
    with pytest.raises(ValueError):
        st.figures_of_run(CASES / "serialiser_timing_garbled", VDD)
    with pytest.raises(st.TimingError):
        st.figures_of_run(CASES / "serialiser_timing_short", VDD)


def test_failed_case_is_a_row_of_the_table():
    rows = [dict(corner="ss_m20c", wire_scale=2.0, error="ngspice failed"),
            dict(corner="tt_25c", wire_scale=1.0, even_setup=80e-12, even_hold=70e-12, odd_setup=81e-12,
                 odd_hold=70e-12, even_wrong=3, even_compared=30, odd_wrong=0, odd_compared=30,
                 ck_tx1g5_delay=120e-12, failures=["3 of 30 even bits taken wrong"])]
    text = st.table(rows)
    assert "| ss_m20c | x2 |" in text and "FAIL: ngspice failed" in text
    assert "FAIL: 3 of 30 even bits taken wrong" in text
    assert "not measured" in text
    assert st.verdict(dict(rows[1], failures=[])) == ["3 of 30 even bits taken wrong"]


def test_unknown_corner_fails():
    assert st.main(["--corner", "nokit_25c"]) == 1


def test_deck_saves_the_stage_and_starts_as_the_lane():
    text = st.build_deck("* header", "* netlist", VDD)
    assert f".save {' '.join(st.SAVED)}" in text
    assert "Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd 0 tx" in text
    assert " uic" in text and ".ic" not in text


def test_clock_delay_known_answer_and_inverted_clock():
    source = st.tx_stimulus.ClockSource(start=100e-12)
    t = np.arange(0.0, 3e-9, 0.25e-12)
    rises = np.array([source.edge_time(index) + 40e-12 for index in range(17)])
    changes = np.sort(np.concatenate([rises, rises + UI]))
    levels = [0.0] + [VDD if index % 2 == 0 else 0.0 for index in range(changes.size)]
    clock = wave(t, changes, levels)
    window = (0.5e-9, 2.5e-9)
    assert st.clock_delay(t, clock, VDD / 2, source, window) == pytest.approx(40e-12, abs=0.2e-12)
    assert st.clock_delay(t, VDD - clock, VDD / 2, source, window) == pytest.approx(40e-12 + UI, abs=0.2e-12)
    with pytest.raises(ValueError):
        st.clock_delay(t, np.full_like(t, 0.1), VDD / 2, source, window)
