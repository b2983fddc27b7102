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


# 50 % point of a sweep

UP = np.linspace(-0.015, 0.015, 33)


def test_fifty_percent_rising_ramp():
    assert slicer.fifty_percent(UP, (UP > 0.0041).astype(int)) == pytest.approx(0.0042188, abs=1e-6)


def test_fifty_percent_up_and_down_takes_the_middle_of_the_hysteresis():
    down = UP[::-1]
    inputs = np.concatenate([UP, down])
    decisions = np.concatenate([(UP > 0.003).astype(int), (down > -0.001).astype(int)])
    assert slicer.fifty_percent(inputs, decisions) == pytest.approx(0.001, abs=0.0005)


def test_fifty_percent_negative_trip():
    assert slicer.fifty_percent(UP, (UP > -0.0087).astype(int)) == pytest.approx(-0.0089063, abs=1e-6)


@pytest.mark.parametrize("decisions", [np.zeros(33, int), np.ones(33, int), (UP < 0.002).astype(int)])
def test_fifty_percent_out_of_sweep(decisions):
    with pytest.raises(slicer.OutOfSweep):
        slicer.fifty_percent(UP, decisions)


def test_fifty_percent_rejects_garbled_records():
    scattered = np.array([0, 1] * 16 + [1])
    with pytest.raises(ValueError):
        slicer.fifty_percent(UP, scattered)
    with pytest.raises(ValueError):
        slicer.fifty_percent(UP[:-1], (UP > 0).astype(int))
    with pytest.raises(ValueError):
        slicer.fifty_percent(np.where(UP > 0.01, np.nan, UP), (UP > 0).astype(int))
    with pytest.raises(ValueError):
        slicer.fifty_percent(UP, np.where(UP > 0, 2, 0))
    with pytest.raises(ValueError):
        slicer.fifty_percent(UP[:5], (UP[:5] > -0.012).astype(int))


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
    monkeypatch.setattr(slicer, "sweep", lambda *args, **kwargs: [(0.001, 0.7), (-0.001, 0.7)])
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [])
    assert calls == [slicer.STEP_DECISIONS, slicer.DECISIONS]
    assert "slicer 1" in result["checked"] and result["codes"] == [2, 2]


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

def fake_result(name, residuals, saturated=(False, False), codes=(1, -2)):
    return dict(seed=name, codes=list(codes), saturated=list(saturated), history=[], checked="held",
                trips=list(residuals), gains=[1.0, 1.0], residuals=list(residuals))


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
                        spans.append((span, decisions)) or [(0.001, 0.7), (-0.002, 0.7)])
    result = slicer.run_seed(dict(folder=tmp_path), "s01", [], slicer.FULL)
    assert calls == [64] and spans == [(0.03, 32)]
    assert result["codes"] == [-3, -3] and result["checked"] == "not run"
    assert result["residuals"] == pytest.approx([0.0007, -0.0014])
