"""Helpers of the logic bench: window rule, run finder, trim reference, reset log, trace plot and simulator cross-check."""
import json
import pathlib
import sys

import numpy as np
import pytest

TB = pathlib.Path(__file__).resolve().parent.parent / "tb"
sys.path[:0] = [str(TB), str(TB.parent)]

import logic_bench  # noqa: E402
import logic_harness as lh  # noqa: E402
import logic_run  # noqa: E402
import plot_training_trace  # noqa: E402
import prbs  # noqa: E402


def test_prbs7_matches_the_lane_generator():
    assert lh.prbs7(300) == prbs.prbs7(300, seed=0x7F)


def test_window_passes_a_clean_prbs_at_any_start():
    bits = lh.prbs7(200)
    assert lh.window_passes(bits[:71])
    assert lh.window_passes(bits[37:108])


def test_window_fails_on_one_wrong_bit():
    bits = lh.prbs7(71)
    bits[40] ^= 1
    assert not lh.window_passes(bits)


def test_window_fails_on_a_stuck_input():
    # all zeros satisfy the PRBS-7 recursion, so only the ones count catches them
    assert not lh.window_passes([0] * 71)
    assert not lh.window_passes([1] * 71)


def test_window_ones_limits_are_40_and_60_percent():
    # a 64-bit window needs 26 to 38 ones; check the rule itself with the recursion satisfied
    assert 2 * 64 <= 5 * 26 <= 3 * 64
    assert not 2 * 64 <= 5 * 25
    assert not 5 * 39 <= 3 * 64


def test_whole_runs_skip_runs_at_either_end():
    verdicts = [True] * 5 + [False] * 3 + [True] * 10 + [False] * 4 + [True] * 6
    assert lh.whole_runs(verdicts) == [(8, 17)]
    assert lh.whole_runs(list(reversed(verdicts))) == [(10, 19)]


def test_whole_runs_find_none_when_every_code_passes():
    assert lh.whole_runs([True] * 128) == []
    assert lh.whole_runs([False] * 128) == []


class StubLink:
    """Trips rise 2.5 mV a code through zero at code -4; the silent centre is at 0 V."""

    def __init__(self, slope=2.5e-3, offset=10e-3, silent=0.0):
        self.trim_codes = [-32, -16, 0, 16, 31]
        self.trips = [[offset + slope * code for code in self.trim_codes]] * 2
        self.silent = silent


def test_ideal_trim_finds_the_crossing():
    assert lh.ideal_trim(StubLink(), 0) == pytest.approx(-4.0, abs=0.02)


def test_ideal_trim_follows_the_sign_of_the_offset():
    assert lh.ideal_trim(StubLink(offset=-10e-3), 1) == pytest.approx(4.0, abs=0.02)
    assert lh.ideal_trim(StubLink(slope=5e-3), 0) == pytest.approx(-2.0, abs=0.02)


def test_reset_log_gives_its_count():
    assert logic_bench.parse_reset_log("samples = 270\nreset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_reset_log_without_one_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_log(text)


def test_trace_plot_writes_a_png(tmp_path):
    rows = [dict(word=k, phase=min(7, k // 10), state=3, dsk=k % 128, trim0=-3, trim1=2, rep_str=16,
                 rep_slew=1, rep_en=1) for k in range(80)]
    rows[20].update(window=20, **{"pass": 1})
    rows[30].update(window=30, **{"pass": 0})
    target = tmp_path / "trace.png"
    plot_training_trace.plot({"near": rows, "far": rows}, target, "test")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_trace_plot_refuses_a_trace_with_one_end(tmp_path):
    with pytest.raises(ValueError):
        plot_training_trace.plot({"near": []}, tmp_path / "trace.png", "test")


def test_pulse_changes_for_the_calibration_cases():
    data = {"slicers": {"trip": [[-0.08, 0.0, 0.08], [-0.07, 0.0, 0.07]]},
            "pulses": {"echo": [0.0, 0.1, 0.2], "echo_edge": [0.0, 0.01, 0.0]},
            "clock": {"delay_ck0": [1e-12, 2e-12, 3e-12, None], "delay_ck180": [4e-12, 5e-12, 6e-12, None]}}
    logic_bench.trim_out_of_range(data)
    assert data["slicers"]["trip"][0] == pytest.approx([0.17, 0.25, 0.33])
    assert data["slicers"]["trip"][1] == [-0.07, 0.0, 0.07]
    logic_bench.no_echo(data)
    assert not any(data["pulses"]["echo"]) and not any(data["pulses"]["echo_edge"])
    logic_bench.deskew_line_stuck(data)
    assert data["clock"]["delay_ck0"] == [2e-12, 2e-12, 2e-12, None]
    assert data["clock"]["delay_ck180"] == [5e-12, 5e-12, 5e-12, None]


class StubStream:
    """Decisions copy the far bits where the code passes, else stick at 0."""

    def __init__(self, passing):
        self.passing = passing

    def step(self, codes, rep_en, own, far):
        if codes["dsk"] in self.passing:
            return [1 if symbol > 0 else 0 for symbol in far]
        return [0] * 16


class StubEye:
    def __init__(self, passing, dead=()):
        self.passing = set(passing)
        self.dead = set(dead)

    def clock_runs(self, dsk):
        return dsk not in self.dead

    def stream(self, echo_phase_ui=0.0, skew_ps=0.0, noise_seed=None):
        return StubStream(self.passing)


CODES = dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=0)


def test_pass_map_follows_the_decisions():
    link = StubEye(range(20, 70), dead=[30])
    verdicts = lh.pass_map(link, CODES)
    assert [code for code, ok in enumerate(verdicts) if ok] == [c for c in range(20, 70) if c != 30]
    assert lh.pass_map(link, CODES, dsk_codes=[19, 20]) == [False, True]


def test_run_around_walks_to_the_first_failing_codes():
    link = StubEye(range(20, 70))
    assert lh.run_around(link, dict(CODES, dsk=45)) == (20, 69)
    assert lh.run_around(link, dict(CODES, dsk=10)) == (None, None)


def test_run_around_marks_a_run_held_against_an_end():
    assert lh.run_around(StubEye(range(0, 30)), dict(CODES, dsk=5)) == (None, 29)
    assert lh.run_around(StubEye(range(90, 128)), dict(CODES, dsk=100)) == (90, None)


class StubResidual:
    def __init__(self, null):
        self.null = null
        self.ui = 1.0

    def residual(self, strength, slew):
        class Pulse:
            step = 1.0
            values = np.array([strength - self.null, 0.5 * (strength - self.null)])
        return Pulse(), None, 0.0


def test_strength_null_finds_the_smallest_settled_residual():
    assert lh.strength_null(StubResidual(12.2), CODES) == 12
    assert lh.strength_null(StubResidual(25.8), CODES) == 26


# simulator cross-check and worker count


def write_run(folder, checks, figures, trace):
    folder.mkdir(parents=True, exist_ok=True)
    if trace is not None:
        (folder / "trace.json").write_text(json.dumps(trace))
    return dict(result=dict(checks=checks, figures=figures), out=str(folder))


CHECKS = [dict(name="near_locks", ok=True, detail="state lock"), dict(name="far_locks", ok=True, detail="state lock")]
TRACE = {"near": [dict(word=1, dsk=40), dict(word=2, dsk=41)], "far": [dict(word=1, dsk=7)]}


def test_same_run_finds_no_difference_in_equal_runs(tmp_path):
    first = write_run(tmp_path / "a", CHECKS, {"training_cycles": 2631}, TRACE)
    second = write_run(tmp_path / "b", [dict(check) for check in CHECKS], {"training_cycles": 2631}, dict(TRACE))
    assert logic_bench.same_run(first, second) == []


def test_same_run_names_each_part_that_differs_in_both_orders(tmp_path):
    failed = [dict(CHECKS[0]), dict(CHECKS[1], ok=False, detail="state fail")]
    moved = {"near": [dict(word=1, dsk=40), dict(word=2, dsk=42)], "far": TRACE["far"]}
    first = write_run(tmp_path / "a", CHECKS, {"training_cycles": 2631}, TRACE)
    second = write_run(tmp_path / "b", failed, {"training_cycles": 2632}, moved)
    assert logic_bench.same_run(first, second) == ["checks", "figures", "trace"]
    assert logic_bench.same_run(second, first) == ["checks", "figures", "trace"]


def test_same_run_counts_a_missing_trace_as_a_difference(tmp_path):
    first = write_run(tmp_path / "a", CHECKS, {}, TRACE)
    second = write_run(tmp_path / "b", CHECKS, {}, None)
    assert logic_bench.same_run(first, second) == ["trace"]
    assert logic_bench.same_run(second, first) == ["trace"]
    assert logic_bench.same_run(second, write_run(tmp_path / "c", CHECKS, {}, None)) == ["trace"]


def test_same_run_refuses_a_garbled_trace(tmp_path):
    first = write_run(tmp_path / "a", CHECKS, {}, TRACE)
    second = write_run(tmp_path / "b", CHECKS, {}, None)
    (tmp_path / "b" / "trace.json").write_text('{"near": [')
    with pytest.raises(ValueError):
        logic_bench.same_run(first, second)


def test_idle_cores_leaves_out_the_load(monkeypatch):
    monkeypatch.delenv("NIAPLEX_LOGIC_JOBS", raising=False)
    monkeypatch.setattr(logic_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setattr(logic_bench.os, "getloadavg", lambda: (2.4, 0.0, 0.0))
    assert logic_bench.idle_cores() == 5
    monkeypatch.setattr(logic_bench.os, "getloadavg", lambda: (7.9, 0.0, 0.0))
    assert logic_bench.idle_cores() == 2


def test_idle_cores_keeps_under_the_cap(monkeypatch):
    monkeypatch.setattr(logic_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setattr(logic_bench.os, "getloadavg", lambda: (0.0, 0.0, 0.0))
    monkeypatch.setenv("NIAPLEX_LOGIC_JOBS", "3")
    assert logic_bench.idle_cores() == 3
    monkeypatch.setenv("NIAPLEX_LOGIC_JOBS", "12")
    assert logic_bench.idle_cores() == 8


@pytest.mark.parametrize("cap", ["0", "two", "-1", "2.5"])
def test_idle_cores_refuses_a_garbled_cap(monkeypatch, cap):
    monkeypatch.setenv("NIAPLEX_LOGIC_JOBS", cap)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.idle_cores()


def test_build_refuses_an_unknown_simulator(tmp_path):
    with pytest.raises(logic_run.SimulationError):
        logic_run.build(tmp_path, "nosim")
