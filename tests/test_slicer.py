"""Slicer mismatch bench: majority, trim search, trip point, gain, worst residual and records."""
import pathlib

import numpy as np
import pytest

import slicer

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# majority of 64

def test_majority_needs_more_than_half():
    assert slicer.majority([1] * 33 + [0] * 31) == 1
    assert slicer.majority([0] * 31 + [1] * 33) == 1
    assert slicer.majority([1] * 32 + [0] * 32) == 0
    assert slicer.majority([1] * 31 + [0] * 33) == 0
    assert slicer.majority([0] * 64) == 0


@pytest.mark.parametrize("decisions", [[1] * 63, [1] * 65, [], [2] * 64, [0.5] * 64])
def test_majority_rejects_bad_input(decisions):
    with pytest.raises(ValueError):
        slicer.majority(decisions)


# trim search

def search(offset, step=2.5e-3):
    """Trim search against a slicer whose trip point is offset + step * code."""
    trim = slicer.SarTrim()
    tried = []
    while not trim.done:
        tried.append(trim.code)
        trim.step(int(0.0 > offset + step * trim.code))
    return trim, tried


def test_search_known_answer_negative_offset():
    trim, tried = search(-10.3e-3)
    assert tried == [0, 16, 8, 4, 6, 5]
    assert trim.code == 4 and not trim.saturated


def test_search_known_answer_positive_offset():
    trim, tried = search(20.2e-3)
    assert tried == [0, -16, -8, -12, -10, -9]
    assert trim.code == -9 and not trim.saturated


def test_search_lands_within_one_step_below_zero():
    for offset in np.linspace(-0.0751, 0.0749, 61):
        trim, _ = search(offset)
        assert -2.5e-3 <= offset + 2.5e-3 * trim.code < 0


def test_search_saturates_at_both_ends():
    high, _ = search(-0.2)
    low, _ = search(0.2)
    assert high.code == 31 and high.saturated
    assert low.code == -32 and low.saturated


def test_search_rejects_bad_steps():
    trim = slicer.SarTrim()
    with pytest.raises(ValueError):
        trim.step(2)
    for _ in range(6):
        trim.step(0)
    with pytest.raises(ValueError):
        trim.step(1)


def test_code_bits():
    assert slicer.code_bits(0) == [0] * 6
    assert slicer.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert slicer.code_bits(-1) == [1] * 6
    assert slicer.code_bits(-32) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        slicer.code_bits(32)


# trip points of an up and down sweep

RISE = np.linspace(-0.01, 0.01, 17)
UP_DOWN = np.concatenate([RISE, RISE[-2::-1]])
DOWN_UP = UP_DOWN[::-1].copy()


def latch(inputs, up, down):
    """Decisions of a slicer that goes to 1 above up and to 0 below down and keeps its
    last bit between them; it starts on the side of the first input."""
    state = int(inputs[0] > (up + down) / 2)
    decisions = []
    for value in inputs:
        state = 1 if value > up else 0 if value < down else state
        decisions.append(state)
    return np.array(decisions)


def test_crossing_known_answer_each_way():
    assert slicer.crossing(RISE, (RISE > 0.0036).astype(int)) == pytest.approx(0.003125)
    assert slicer.crossing(RISE[::-1], (RISE[::-1] > -0.001).astype(int)) == pytest.approx(-0.000625)


def test_trips_each_way_known_band_up_first():
    up, down = slicer.trips_each_way(UP_DOWN, latch(UP_DOWN, 0.0036, -0.001))
    assert up == pytest.approx(0.003125) and down == pytest.approx(-0.000625)


def test_trips_each_way_known_band_down_first():
    up, down = slicer.trips_each_way(DOWN_UP, latch(DOWN_UP, 0.0036, -0.001))
    assert up == pytest.approx(0.003125) and down == pytest.approx(-0.000625)


def test_trips_each_way_without_a_band_agree():
    up, down = slicer.trips_each_way(UP_DOWN, (UP_DOWN > -0.0049).astype(int))
    assert up == pytest.approx(-0.004375) and down == pytest.approx(-0.004375)


def test_trips_each_way_band_wider_than_the_old_fit_allowed():
    # 6 decisions against a single trip point, which the old fit refused
    up, down = slicer.trips_each_way(UP_DOWN, latch(UP_DOWN, 0.0061, -0.0021))
    assert up == pytest.approx(0.005625) and down == pytest.approx(-0.001875)


def test_trips_each_way_takes_a_swapped_pair_at_the_trip():
    # 0 1 0 1 going up and 1 0 1 0 going down, as s07 gave at ss_105c
    decisions = latch(UP_DOWN, 0.0036, -0.001)
    decisions[[10, 11]] = [1, 0]
    decisions[[24, 25]] = [0, 1]
    up, down = slicer.trips_each_way(UP_DOWN, decisions)
    assert up == pytest.approx(0.003125) and down == pytest.approx(-0.000625)


def test_trips_each_way_refuses_a_stray_decision_a_step_from_the_trip():
    decisions = latch(UP_DOWN, 0.0036, -0.001)
    decisions[[9, 11]] = [1, 0]
    with pytest.raises(ValueError, match="3 changes of decision on the rising ramp"):
        slicer.trips_each_way(UP_DOWN, decisions)
    decisions = latch(UP_DOWN, 0.0036, -0.001)
    decisions[[23, 25]] = [0, 1]
    with pytest.raises(ValueError, match="3 changes of decision on the falling ramp"):
        slicer.trips_each_way(UP_DOWN, decisions)


def test_crossing_refuses_a_ramp_that_starts_on_the_wrong_side():
    with pytest.raises(ValueError):
        slicer.crossing(RISE, np.array([1, 0] + [1] * 15))
    with pytest.raises(ValueError):
        slicer.crossing(RISE, np.array([0] * 8 + [1] * 4 + [0] * 5))


@pytest.mark.parametrize("decisions", [
    np.zeros(UP_DOWN.size, int),
    np.ones(UP_DOWN.size, int),
    latch(UP_DOWN, 0.005, -0.0125),
    latch(UP_DOWN, 0.0125, -0.005),
])
def test_trips_each_way_out_of_sweep(decisions):
    with pytest.raises(slicer.OutOfSweep):
        slicer.trips_each_way(UP_DOWN, decisions)


def test_trips_each_way_rejects_garbled_records():
    decisions = latch(UP_DOWN, 0.0036, -0.001)
    twice = decisions.copy()
    twice[3] = 1
    with pytest.raises(ValueError, match="3 changes of decision on the rising ramp"):
        slicer.trips_each_way(UP_DOWN, twice)
    twice = decisions.copy()
    twice[-3] = 1
    with pytest.raises(ValueError, match="changes of decision on the falling ramp"):
        slicer.trips_each_way(UP_DOWN, twice)
    with pytest.raises(ValueError, match="fall as the input rises"):
        slicer.trips_each_way(UP_DOWN, 1 - decisions)
    with pytest.raises(ValueError):
        slicer.trips_each_way(UP_DOWN, np.array([0, 1] * 16 + [1]))
    with pytest.raises(ValueError):
        slicer.trips_each_way(UP_DOWN[:-1], decisions)
    with pytest.raises(ValueError):
        slicer.trips_each_way(np.where(UP_DOWN > 0.009, np.nan, UP_DOWN), decisions)
    with pytest.raises(ValueError):
        slicer.trips_each_way(UP_DOWN, np.where(decisions > 0, 2, 0))
    with pytest.raises(ValueError, match="does not turn"):
        slicer.trips_each_way(RISE, (RISE > 0).astype(int))
    flat = UP_DOWN.copy()
    flat[5] = flat[4]
    with pytest.raises(ValueError, match="one way"):
        slicer.trips_each_way(flat, decisions)
    with pytest.raises(ValueError):
        slicer.trips_each_way(UP_DOWN[:6], decisions[:6])


def test_largest_band_in_both_orders():
    assert slicer.largest_band([0.0012, 0.0056, -0.0007]) == pytest.approx(0.0056)
    assert slicer.largest_band([-0.0007, 0.0056, 0.0012]) == pytest.approx(0.0056)
    assert slicer.largest_band([-0.0009, -0.0004]) == pytest.approx(-0.0004)
    assert slicer.largest_band([-0.0004, -0.0009]) == pytest.approx(-0.0004)


@pytest.mark.parametrize("values", [[], [0.001, np.nan], [np.inf]])
def test_largest_band_rejects_bad_input(values):
    with pytest.raises(ValueError):
        slicer.largest_band(values)


# gain and worst residual

def test_gain_known_slope():
    inputs = np.linspace(-0.02, 0.02, 40)
    assert slicer.gain(inputs, 0.68 * inputs + 0.011) == pytest.approx(0.68)


@pytest.mark.parametrize("inputs, outputs", [
    (np.linspace(-1, 1, 5), -0.7 * np.linspace(-1, 1, 5)),
    (np.zeros(5), np.arange(5.0)),
    (np.arange(5.0), np.array([0, 1, np.nan, 3, 4])),
    (np.arange(2.0), np.arange(2.0)),
])
def test_gain_rejects_bad_input(inputs, outputs):
    with pytest.raises(ValueError):
        slicer.gain(inputs, outputs)


def test_worst_in_both_orders():
    assert slicer.worst([0.001, -0.003]) == pytest.approx(0.003)
    assert slicer.worst([-0.003, 0.001]) == pytest.approx(0.003)
    assert slicer.worst([0.002, -0.0005]) == pytest.approx(0.002)
    assert slicer.worst([-0.0005, 0.002]) == pytest.approx(0.002)


@pytest.mark.parametrize("values", [[], [0.001, np.nan], [np.inf]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        slicer.worst(values)


# largest trained code

def test_largest_code_known_answer_in_both_orders():
    assert slicer.largest_code([3, -7, 5, 0]) == 7
    assert slicer.largest_code([0, 5, -7, 3]) == 7
    assert slicer.largest_code([-2, 24]) == 24
    assert slicer.largest_code([24, -2]) == 24
    assert slicer.largest_code([-32, 31]) == 32
    assert slicer.largest_code([31, -32]) == 32


@pytest.mark.parametrize("codes", [[], [1.5], ["7"], [None], [True], [32], [-33]])
def test_largest_code_rejects_bad_input(codes):
    with pytest.raises(ValueError):
        slicer.largest_code(codes)


# check of a search result

def test_check_holds_at_a_crossing():
    assert slicer.confirmed(1, 0)
    assert slicer.confirmed(1, None)
    assert not slicer.confirmed(0, 0)
    assert not slicer.confirmed(1, 1)
    assert not slicer.confirmed(0, 1)


@pytest.mark.parametrize("pair", [(None, 0), (2, 0), (1, 0.5), (1, "0")])
def test_check_rejects_bad_decisions(pair):
    with pytest.raises(ValueError):
        slicer.confirmed(*pair)


def fake_decide(trip_code, flaky=None):
    """Decisions of a slicer pair that trips between trip_code and trip_code + 1; at
    the flaky code the first answer is 0 and every later one 1."""
    seen = []

    def decide(env, seed_name, codes, count, alters, folder):
        seen.append(list(codes))
        out = []
        for slicer_index, code in enumerate(codes):
            value = int(code <= trip_code[slicer_index])
            if flaky is not None and code == flaky[slicer_index]:
                value = int(sum(1 for pair in seen if pair[slicer_index] == code) > 1)
            out.append(np.full(count, value))
        return out
    return decide, seen


def test_trim_and_check_hold_on_a_monotonic_pair(monkeypatch, tmp_path):
    decide, seen = fake_decide((7, -12))
    monkeypatch.setattr(slicer, "decide", decide)
    searches, history, tried = slicer.trim({}, "s01", [], tmp_path, count=1)
    assert [search.code for search in searches] == [7, -12]
    assert len(history) == slicer.BITS
    assert slicer.check_trim({}, "s01", searches, tried, [], tmp_path) == [True, True]
    # the check tries code + 1 where the search tried the code: 8 for slicer 0, -11 for slicer 1
    assert seen[-1] == [8, -11]


def test_check_fails_where_a_code_answers_both_ways(monkeypatch, tmp_path):
    decide, _ = fake_decide((7, 3), flaky=(8, None))
    monkeypatch.setattr(slicer, "decide", decide)
    searches, _, tried = slicer.trim({}, "s01", [], tmp_path, count=1)
    assert slicer.check_trim({}, "s01", searches, tried, [], tmp_path) == [False, True]


def test_a_failed_check_searches_again_with_the_full_majority(monkeypatch, tmp_path):
    calls = []

    def trim(env, seed_name, alters, folder, count=slicer.DECISIONS):
        calls.append(count)
        search = slicer.SarTrim()
        while not search.done:
            search.step(int(search.code <= 2))
        return [search, search], [], [{}, {}]
    monkeypatch.setattr(slicer, "trim", trim)
    monkeypatch.setattr(slicer, "check_trim", lambda *args: [True, False])
    monkeypatch.setattr(slicer, "sweep", lambda *args, **kwargs: [(0.001, 0.001, 0.7), (-0.001, -0.001, 0.7)])
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [])
    assert calls == [slicer.STEP_DECISIONS, slicer.DECISIONS]
    assert "slicer 1" in result["checked"] and result["codes"] == [2, 2]


def held_trim(monkeypatch):
    def trim(env, seed_name, alters, folder, count=slicer.DECISIONS):
        search = slicer.SarTrim()
        while not search.done:
            search.step(int(search.code <= 2))
        return [search, search], [], [{}, {}]
    monkeypatch.setattr(slicer, "trim", trim)
    monkeypatch.setattr(slicer, "check_trim", lambda *args: [True, True])


def test_run_seed_takes_the_centre_and_the_band_at_the_slicer_input(monkeypatch, tmp_path):
    held_trim(monkeypatch)
    monkeypatch.setattr(slicer, "sweep",
                        lambda *args, **kwargs: [(0.004, 0.001, 0.7), (-0.001, -0.002, 0.5)])
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [])
    assert result["trips"] == pytest.approx([0.0025, -0.0015])
    assert result["residuals"] == pytest.approx([0.00175, -0.00075])
    assert result["bands"] == pytest.approx([0.0021, 0.0005])


def test_run_seed_centres_the_second_fine_sweep_on_both_coarse_trips(monkeypatch, tmp_path):
    held_trim(monkeypatch)
    centres = []

    def sweep(env, seed_name, codes, span, alters, folder, centre=0.0, decisions=16):
        centres.append((pathlib.Path(folder).name, centre))
        if folder.name == "fine":
            return [(0.001, 0.0, 0.7), None]
        if folder.name == "coarse":
            return [(0.0, -0.01, 0.7), (0.03, 0.01, 0.7)]
        return [None, (0.021, 0.019, 0.7)]
    monkeypatch.setattr(slicer, "sweep", sweep)
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [])
    assert centres[-1] == ("fine1", pytest.approx(0.02))
    assert result["trips"] == pytest.approx([0.0005, 0.02])
    assert result["bands"] == pytest.approx([0.0007, 0.0014])


def test_run_seed_fails_where_the_coarse_sweep_does_not_cross(monkeypatch, tmp_path):
    held_trim(monkeypatch)
    monkeypatch.setattr(slicer, "sweep", lambda *args, **kwargs: [(0.001, 0.0, 0.7), None])
    with pytest.raises(slicer.OutOfSweep):
        slicer.run_seed(dict(folder=tmp_path), "s01", [])


# decisions from waveforms

def synthetic(pattern, vdd=0.7, delay=60e-12, skew=0.0):
    """ck0, ck180 and s0, s1 of a slicer pair that decides pattern[k] at ck edge k."""
    time = np.arange(0, (len(pattern) + 3) * slicer.PERIOD, 0.5e-12)
    first = 0.3 * slicer.PERIOD
    phase = ((time - first) / slicer.PERIOD) % 1.0
    ck0 = np.where((phase < 0.5) & (time >= first), vdd, 0.0)
    ck180 = np.where((phase >= 0.5) & (time >= first), vdd, 0.0)
    waves = {"ck0": ck0, "ck180": ck180}
    for slicer_index, shift in ((0, 0.0), (1, 0.5)):
        state = np.zeros_like(time)
        for index, bit in enumerate(pattern):
            changes = first + (index + shift) * slicer.PERIOD + delay + skew
            state[time >= changes] = vdd * bit
        waves[f"s{slicer_index}"] = state
    for name in ("pad", "rep", "rxp", "rxn"):
        waves[name] = np.zeros_like(time)
    return time, waves


def test_decisions_follow_the_pattern():
    pattern = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]
    time, waves = synthetic(pattern)
    for index in (0, 1):
        decided, hybrid, _ = slicer.decisions_of(time, waves, 0.7, index, 8)
        assert decided.tolist() == pattern[slicer.SETTLE_EDGES:slicer.SETTLE_EDGES + 8]
        assert not hybrid.any()


def test_decisions_need_enough_edges():
    time, waves = synthetic([0, 1] * 4)
    with pytest.raises(ValueError):
        slicer.decisions_of(time, waves, 0.7, 0, 64)


def test_decisions_reject_a_wrong_clock_rate():
    time, waves = synthetic([0, 1] * 20)
    with pytest.raises(ValueError):
        slicer.decisions_of(time * 2, waves, 0.7, 0, 16)


def test_rising_edges_known_times():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where((time % 2e-10) < 1e-10, 0.0, 0.7)
    edges = slicer.rising_edges(time, wave, 0.35)
    assert edges == pytest.approx([1e-10, 3e-10, 5e-10, 7e-10, 9e-10], abs=1e-12)


def latch_waves(points, stop, trips, slope=0.7, vdd=0.7, delay=60e-12):
    """Waves of a slicer pair on the ramp points, slicer k at 1 above trips[k][0] and at 0
    below trips[k][1], keeping its last bit between them."""
    time = np.arange(0, stop, 0.5e-12)
    first = 0.3 * slicer.PERIOD
    phase = ((time - first) / slicer.PERIOD) % 1.0
    waves = {"ck0": np.where((phase < 0.5) & (time >= first), vdd, 0.0),
             "ck180": np.where((phase >= 0.5) & (time >= first), vdd, 0.0)}
    ramp = np.interp(time, *zip(*points))
    for index, (up, down) in enumerate(trips):
        state, wave = 0, np.zeros_like(time)
        edge = first + 0.5 * index * slicer.PERIOD
        while edge < stop:
            value = np.interp(edge, *zip(*points))
            state = 1 if value > up else 0 if value < down else state
            wave[time >= edge + delay] = vdd * state
            edge += slicer.PERIOD
        waves[f"s{index}"] = wave
    waves.update(pad=ramp / 2, rep=-ramp / 2, rxp=slope * ramp / 2, rxn=-slope * ramp / 2)
    return time, waves


def test_sweep_finds_each_slicer_trip_both_ways(monkeypatch, tmp_path):
    trips = [(0.0031, -0.0022), (-0.0012, -0.0019)]
    monkeypatch.setattr(slicer, "simulate", lambda env, seed, codes, points, stop, alters, folder:
                        latch_waves(points, stop, trips))
    measured = slicer.sweep(dict(vdd=0.7), "s01", [0, 0], 0.02, [], tmp_path)
    step = 0.02 / slicer.SWEEP_DECISIONS
    for (up, down), (found_up, found_down, slope) in zip(trips, measured):
        assert found_up == pytest.approx(up, abs=step / 2)
        assert found_down == pytest.approx(down, abs=step / 2)
        assert slope == pytest.approx(0.7)


def test_sweep_gives_none_where_the_band_leaves_the_ramp(monkeypatch, tmp_path):
    trips = [(0.0031, -0.0122), (0.0, -0.001)]
    monkeypatch.setattr(slicer, "simulate", lambda env, seed, codes, points, stop, alters, folder:
                        latch_waves(points, stop, trips))
    measured = slicer.sweep(dict(vdd=0.7), "s01", [0, 0], 0.02, [], tmp_path)
    assert measured[0] is None and measured[1] is not None


# waveform files

def test_read_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0 0.1 0.2\n 1e-12 0.3 0.4\n")
    time, waves = slicer.read_waves(path, ("a", "b"))
    assert time.tolist() == [0, 1e-12]
    assert waves["a"].tolist() == [0.1, 0.3] and waves["b"].tolist() == [0.2, 0.4]


@pytest.mark.parametrize("name", ["slicer_waves_garbled.txt", "slicer_waves_short_row.txt",
                                  "slicer_waves_time_back.txt", "slicer_waves_absent.txt"])
def test_read_waves_rejects_bad_files(name):
    with pytest.raises(ValueError):
        slicer.read_waves(CASES / name, ("a",))


# bench outcome

def fake_result(name, residuals, saturated=(False, False), codes=(1, -2), bands=(0.0005, -0.0003)):
    return dict(seed=name, codes=list(codes), saturated=list(saturated), history=[], checked="held",
                trips=list(residuals), gains=[1.0, 1.0], residuals=list(residuals), bands=list(bands))


SOURCES = {"pad": (0.35, 29.2), "rep": (0.33, 328.0)}


def run_main(monkeypatch, tmp_path, capsys, outcome):
    monkeypatch.setattr(slicer, "environment", lambda corner, wire_scale=None, out=None: dict(
        header="", netlist=[CASES / "slicer_cells.spice"], folder=tmp_path, vdd=0.7, corner=corner))
    monkeypatch.setattr(slicer.idle_offset, "sources", lambda env, folder: SOURCES)
    monkeypatch.setattr(slicer, "run_seed", lambda env, name, shifts, method: outcome(name))
    monkeypatch.setattr("sys.argv", ["slicer.py", "--seeds", "s01", "s02", "s03", "--workers", "1"])
    code = slicer.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, figures


def test_main_prints_the_worst_of_every_seed(monkeypatch, tmp_path, capsys):
    values = {"s01": (0.001, -0.002), "s02": (-0.0045, 0.0), "s03": (0.003, 0.0001)}
    code, figures = run_main(monkeypatch, tmp_path, capsys, lambda name: fake_result(name, values[name]))
    assert code == 0
    assert float(figures["residual_offset_mv"]) == pytest.approx(4.5)
    assert figures["samples"] == "3"
    assert float(figures["sigma_vth_one_fin_mv"]) == pytest.approx(22.0)
    assert figures["trim_code_max"] == "2"
    assert (tmp_path / "slicer_table.txt").is_file()


def test_main_prints_the_largest_code_of_either_slicer(monkeypatch, tmp_path, capsys):
    codes = {"s01": (3, -5), "s02": (-19, 4), "s03": (12, 0)}
    code, figures = run_main(monkeypatch, tmp_path, capsys,
                             lambda name: fake_result(name, (0.001, 0.001), codes=codes[name]))
    assert code == 0
    assert figures["trim_code_max"] == "19"


@pytest.mark.parametrize("order", [("s01", "s03"), ("s03", "s01")])
def test_main_prints_the_largest_band_in_both_orders(monkeypatch, tmp_path, capsys, order):
    bands = {order[0]: (0.0021, -0.0004), "s02": (0.0008, 0.0), order[1]: (0.0003, 0.0056)}
    code, figures = run_main(monkeypatch, tmp_path, capsys,
                             lambda name: fake_result(name, (0.001, 0.001), bands=bands[name]))
    assert code == 0
    assert float(figures["band_mv"]) == pytest.approx(5.6)
    assert "band0_mV" in (tmp_path / "slicer_table.txt").read_text()


def test_main_fails_without_idle_sources(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(slicer, "environment", lambda corner, wire_scale=None, out=None: dict(
        header="", netlist=[CASES / "slicer_cells.spice"], folder=tmp_path, vdd=0.7, corner=corner))

    def broken(env, folder):
        raise slicer.idle_offset.IdleError("0 lines of pad_free in the log")
    monkeypatch.setattr(slicer.idle_offset, "sources", broken)
    monkeypatch.setattr("sys.argv", ["slicer.py", "--seeds", "s01", "--workers", "1"])
    assert slicer.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_failed_seed(monkeypatch, tmp_path, capsys):
    def outcome(name):
        if name == "s02":
            raise RuntimeError("ngspice failed")
        return fake_result(name, (0.001, 0.001))
    code, figures = run_main(monkeypatch, tmp_path, capsys, outcome)
    assert code == 1
    assert figures["samples"] == "2"


def test_main_fails_on_a_saturated_trim(monkeypatch, tmp_path, capsys):
    code, figures = run_main(monkeypatch, tmp_path, capsys,
                             lambda name: fake_result(name, (0.02, 0.001), (name == "s03", False)))
    assert code == 1
    assert figures["samples"] == "2"
    assert float(figures["residual_offset_mv"]) == pytest.approx(20.0)


# decks and runs

ENV = dict(header="* test corner\n", netlist=[CASES / "slicer_cells.spice"], vdd=0.7,
           sources={"pad": (0.3512, 29.2), "rep": (0.3247, 328.1)})


def test_deck_carries_codes_mismatch_and_instances():
    text = slicer.deck(ENV, "s01", [5, -3], [(0, 0.0)], 1e-9, ["alter @n.xsa0.n1[delvtrand]=1e-3"])
    assert "Rt0_0 hi t0_0" in text and "Rt0_1 lo t0_1" in text and "Rt0_2 hi t0_2" in text
    assert "Rt1_0 hi t1_0" in text and "Rt1_1 lo t1_1" in text and "Rt1_5 hi t1_5" in text
    assert text.index("alter @n.xsa0.n1") < text.index("\ntran ")
    names = {line.split()[0].lower() for line in text.splitlines() if line[:1] in ("X", "x")}
    assert {path.split(".")[0] for path in slicer.PATHS.values()} <= names
    assert "Xsa0 rxp rxn ck0 " in text and "Xsa1 rxp rxn ck180 " in text
    assert "rshunt" not in text


def test_deck_puts_the_inputs_on_the_idle_sources():
    points = [(0, -0.01), (1e-10, 0.01)]
    text = slicer.deck(ENV, "s01", [0, 0], points, 1e-9, [])
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in ("V", "R")}
    assert "0.000000e+00 0.3462000 1.000000e-10 0.3562000" in lines["Vpad"]
    assert "0.000000e+00 0.3297000 1.000000e-10 0.3197000" in lines["Vrep"]
    assert lines["Rpad"].split()[3] == "29.200" and lines["Rrep"].split()[3] == "328.100"


def fake_runs(monkeypatch, logs):
    decks = []

    def run(text, folder):
        decks.append(text)
        log = logs[len(decks) - 1]
        (folder / "run.log").write_text(log)
        if log.startswith("fail"):
            raise RuntimeError("ngspice failed")
        columns = len(slicer.WAVES)
        (folder / "waves.txt").write_text(" 0 " + "0 " * columns + "\n 1e-12 " + "1 " * columns + "\n")
        return log

    monkeypatch.setattr(slicer.corner, "run", run)
    return decks


def test_failed_operating_point_is_tried_once_more_with_a_shunt(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["fail\nError: The operating point could not be simulated successfully.\n", "ok\n"])
    time, _ = slicer.simulate(ENV, "s01", [0, 0], [(0, 0.0)], 1e-9, [], tmp_path)
    assert time.tolist() == [0, 1e-12]
    assert len(decks) == 2 and "rshunt" not in decks[0] and ".options rshunt=1e12" in decks[1]
    assert (tmp_path / "run_no_shunt.log").is_file()


@pytest.mark.parametrize("logs", [
    ["fail\ndoAnalyses: TRAN:  Timestep too small\n"],
    ["fail\nError: The operating point could not be simulated successfully.\n", "fail\nagain\n"],
])
def test_other_failures_are_not_retried(monkeypatch, tmp_path, logs):
    decks = fake_runs(monkeypatch, logs)
    with pytest.raises(RuntimeError):
        slicer.simulate(ENV, "s01", [0, 0], [(0, 0.0)], 1e-9, [], tmp_path)
    assert len(decks) == len(logs)


def test_refused_mismatch_fails_the_run(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["Error: no such device or model name n.xsa0.n1\n"])
    with pytest.raises(ValueError):
        slicer.simulate(ENV, "s01", [0, 0], [(0, 0.0)], 1e-9, [], tmp_path)


def test_the_full_method_takes_64_decisions_and_no_check(monkeypatch, tmp_path):
    calls = []

    def trim(env, seed_name, alters, folder, count=slicer.DECISIONS):
        calls.append(count)
        search = slicer.SarTrim()
        while not search.done:
            search.step(int(search.code <= -3))
        return [search, search], [], [{}, {}]

    def check(*args):
        raise AssertionError("the full method runs no check")
    monkeypatch.setattr(slicer, "trim", trim)
    monkeypatch.setattr(slicer, "check_trim", check)
    spans = []
    monkeypatch.setattr(slicer, "sweep", lambda env, seed, codes, span, alters, folder, centre=0.0, decisions=16:
                        spans.append((span, decisions)) or [(0.001, 0.001, 0.7), (-0.002, -0.002, 0.7)])
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [], slicer.FULL)
    assert calls == [64] and spans == [(0.03, 32)]
    assert result["codes"] == [-3, -3] and result["checked"] == "not run"
    assert result["residuals"] == pytest.approx([0.0007, -0.0014])
