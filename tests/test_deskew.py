"""Deskew bench: code sweep deck on stand-in lines, clock measurements and sweep logs."""
import functools
import os
import pathlib
import re
import sys

import pytest

import corner
import deskew_bench
import deskew_clock
import deskew_plot
import deskew_sweep

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "deskew.sp"
PARTS = CASES / "deskew_stub_parts.sp"
LOADS = CASES / "deskew_stub_loads.sp"
FIGURES = {"step_max_ps", "step_min_ps", "range_ps", "monotonic", "phase_error_ps"}
SWEEP_TIMEOUT = 180

# extra delay of each dsk bit in the sweep stand-ins (ps)
STEPS_WEIGHTS = [1.2, 2, 4, 8, 16, 32, 64.5]
FALL_WEIGHTS = [1.5, 2, 4, 8, 16, 32, 62.5]


def sweep_deck(stand_in, corner_name):
    title, _, rest = DECK.read_text().partition("\n")
    pattern = r"^\.include spice/(\S+)$"
    assert sorted(re.findall(pattern, rest, re.M)) == ["bench_drivers.sp", "fwd_line.sp", "rxclk.sp"]

    def include(match):
        if match.group(1) == "rxclk.sp":
            return f".include {PARTS}\n.include {CASES / stand_in}"
        return f".include {ROOT / 'spice' / match.group(1)}"

    rest = re.sub(pattern, include, rest, flags=re.M)
    leaf = ROOT / "build" / "xschem" / "pad_esd.spice"
    assert leaf.is_file(), "run make build/xschem/pad_esd.spice first"
    return title + "\n" + corner.header(corner_name) + f".include {leaf}\n.include {LOADS}\n" + rest


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def failed_codes(log):
    return [int(code) for code in re.findall(r"^deskew: code (\d+) lost its edge", log, re.M)]


def stand_in_delays(weights):
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(128)]


# code sweep deck

@pytest.fixture(scope="module")
def steps_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deskew_steps")
    log = corner.run(sweep_deck("deskew_rxclk_steps.sp", "tt_25c"), folder, timeout=SWEEP_TIMEOUT)
    return log, deskew_plot.read_sweep(folder / "run.log")


def test_sweep_figures_known_answer(steps_sweep):
    # 1.2 ps at odd codes, 0.8 ps at the carries and 1.3 ps at code 64, so the
    # largest step comes last and the smallest right after a larger one; ck180
    # is 2.5 ps late and 3.5 ps late from code 64 on, so the worst phase comes last
    log, _ = steps_sweep
    result = figures(log)
    assert set(result) == FIGURES
    assert failed_codes(log) == []
    assert result["step_max_ps"] == pytest.approx(1.3, abs=0.03)
    assert result["step_min_ps"] == pytest.approx(0.8, abs=0.03)
    assert result["range_ps"] == pytest.approx(127.7, abs=0.03)
    assert result["monotonic"] == 1
    assert result["phase_error_ps"] == pytest.approx(3.5, abs=0.03)


def test_sweep_phase_at_each_code(steps_sweep):
    log, _ = steps_sweep
    phases = {int(code): float(phase) for code, phase in re.findall(r"^code (\d+) delay_ps \S+ phase_ps (\S+)$", log, re.M)}
    assert sorted(phases) == list(range(128))
    assert [phases[code] for code in (0, 63, 64, 127)] == pytest.approx([2.5, 2.5, 3.5, 3.5], abs=0.03)


def test_sweep_delays_known_answer(steps_sweep):
    # eighteen hops of 5 ps, timed from the pad's first edge, and every edge that
    # the deck follows comes within a picosecond of a whole number of periods later
    _, delays = steps_sweep
    assert 89 < delays[0] < 92
    relative = [delay - delays[0] for delay in delays]
    assert relative == pytest.approx(stand_in_delays(STEPS_WEIGHTS), abs=0.03)


def test_sweep_time_used_known_answer(steps_sweep):
    # From the step to the ck180 rise: the wait for the followed edge at the pad,
    # between one and two periods, then the delay and half a period with the
    # ck180 lag, 2.5 ps and 3.5 ps from code 64 on. The far end's clock runs at
    # 166.67 ps, so the wait grows by 0.0333 ps a code over a 10-period hold.
    log, delays = steps_sweep
    used = {int(code): float(value) for code, value in re.findall(r"^hold code (\d+) used_ps (\S+)$", log, re.M)}
    assert sorted(used) == list(range(128))
    waits = [used[code] - delays[code] - 1e12 / 12e9 - (3.5 if code >= 64 else 2.5) for code in range(128)]
    assert 1e12 / 6e9 < waits[0] < 2e12 / 6e9
    drift = 10 * (166.67 - 1e12 / 6e9)
    assert waits == pytest.approx([waits[0] + drift * code for code in range(128)], abs=0.01)


def test_sweep_fall_at_one_code(tmp_path):
    # 1.5 ps at odd codes, so the largest step comes first, and -1 ps at code 64;
    # ck180 is 3.5 ps early and then 2.5 ps early, so the worst phase comes first
    log = corner.run(sweep_deck("deskew_rxclk_fall.sp", "tt_25c"), tmp_path, timeout=SWEEP_TIMEOUT)
    result = figures(log)
    assert set(result) == FIGURES
    assert result["step_max_ps"] == pytest.approx(1.5, abs=0.03)
    assert result["step_min_ps"] == pytest.approx(-1.0, abs=0.03)
    assert result["range_ps"] == pytest.approx(126.0, abs=0.03)
    assert result["monotonic"] == 0
    assert result["phase_error_ps"] == pytest.approx(3.5, abs=0.03)

    delays = deskew_plot.read_sweep(tmp_path / "run.log")
    relative = [delay - delays[0] for delay in delays]
    assert relative == pytest.approx(stand_in_delays(FALL_WEIGHTS), abs=0.03)


def test_sweep_dead_tap_gives_no_figures(tmp_path):
    # line4 dies at the last code alone, and the missed edge also prints an
    # ngspice error, which the runner raises on
    with pytest.raises(RuntimeError):
        corner.run(sweep_deck("deskew_rxclk_stuck.sp", "tt_25c"), tmp_path, timeout=SWEEP_TIMEOUT)
    log = (tmp_path / "run.log").read_text()
    assert "deskew: an edge was not found, no figures" in log
    assert not FIGURES & set(figures(log))
    assert "code 126 delay_ps" in log
    assert failed_codes(log) == [127]


def test_sweep_tap_dead_at_one_code_gives_no_figures(tmp_path):
    # line4 dies at code 64 alone, so the next rise it makes comes after the step
    # to code 65 and must not pass for the edge it lost; the other codes keep
    # their delays
    log = corner.run(sweep_deck("deskew_rxclk_stuck_mid.sp", "tt_25c"), tmp_path, timeout=SWEEP_TIMEOUT)
    assert "deskew: an edge was not found, no figures" in log
    assert not FIGURES & set(figures(log))
    assert failed_codes(log) == [64]
    delays = {int(code): float(delay) for code, delay in re.findall(r"^code (\d+) delay_ps (\S+) ", log, re.M)}
    assert sorted(delays) == list(range(128))
    assert delays[64] - delays[0] > 1000
    expected = stand_in_delays(STEPS_WEIGHTS)
    others = [code for code in range(128) if code != 64]
    assert [delays[code] - delays[0] for code in others] == pytest.approx([expected[code] for code in others], abs=0.03)


def first_edge(corner_name, folder):
    text = sweep_deck("deskew_rxclk_steps.sp", corner_name)
    text = text[:text.index(".control")] + """.control
let half = @vref[dc]/2
tran 1p 400p 0 5p uic
meas tran first when v(ckf_pad)=$&half rise=1 > /dev/null
let first_ps = first*1e12
echo "first_ps = $&first_ps"
.endc
.end
"""
    return figures(corner.run(text, folder, timeout=SWEEP_TIMEOUT))["first_ps"]


@pytest.mark.parametrize("corner_name", [
    "tt_25c",
    "ss_105c",
    "ss_m20c",
    "ff_m20c",
])
def test_sweep_pad_idle_is_not_an_edge(tmp_path, corner_name):
    # the far end starts its first clock edge at 200 ps
    assert 200 < first_edge(corner_name, tmp_path) < 260


# clock measurements on a stand-in

def clock_run(stand_in, corner_name, code, folder, monkeypatch):
    # measure() links spice/ into the run folder only when nothing is there, so
    # a folder of our own puts the stand-in where spice/rxclk.sp is read
    spice = folder / "spice"
    spice.mkdir(parents=True)
    (spice / "rxclk.sp").write_text(f".include {PARTS}\n.include {LOADS}\n" + (CASES / stand_in).read_text())
    monkeypatch.setattr(deskew_clock, "LEAVES", ["pad_esd"])
    for name in ("fwd_line.sp", "bench_drivers.sp"):
        (spice / name).symlink_to(ROOT / "spice" / name)
    monkeypatch.setattr(corner, "run", functools.partial(corner.run, timeout=30))
    return deskew_clock.measure(corner_name, code, folder)


@pytest.mark.parametrize("corner_name, code, delay, power", [
    ("tt_25c", 0, 123.4, 0.70),
    ("tt_25c", 1, 125.9, 0.70),
    ("tt_25c", 64, 133.4, 0.70),
    ("ff_m20c", 65, 135.9, 0.735),
])
def test_clock_known_answer(tmp_path, monkeypatch, corner_name, code, delay, power):
    measured = clock_run("deskew_rxclk_clock.sp", corner_name, code, tmp_path, monkeypatch)
    assert measured[0] == pytest.approx(delay, abs=0.1)
    assert measured[1] == pytest.approx(40.0, abs=0.1)
    assert measured[2] == pytest.approx(166.67, abs=0.1)
    assert measured[3] == pytest.approx(power, abs=0.002)


def test_clock_dead_ck0_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        clock_run("deskew_rxclk_clock_dead.sp", "tt_25c", 0, tmp_path, monkeypatch)


def test_clock_reports_ck180_skew(tmp_path, monkeypatch):
    measured = clock_run("deskew_rxclk_clock.sp", "tt_25c", 0, tmp_path, monkeypatch)
    assert len(measured) == 5
    assert measured[4] == pytest.approx(3.0, abs=0.1)


def test_clock_skew_of_an_early_ck180(tmp_path, monkeypatch):
    # a ck180 fall just ahead of the ck0 edge is a small negative skew, not a period
    measured = clock_run("deskew_rxclk_clock_early.sp", "tt_25c", 0, tmp_path, monkeypatch)
    assert measured[4] == pytest.approx(-2.0, abs=0.1)


@pytest.mark.parametrize("code", [-1, 128])
def test_clock_code_out_of_range(code):
    with pytest.raises(ValueError):
        deskew_clock.deck(code)


def test_clock_deck_sets_each_bit():
    text = deskew_clock.deck(0b1000101)
    levels = re.findall(r"^let level = (\d)\*supply\nalter vd(\d) dc = \$&level$", text, re.M)
    assert sorted((int(bit), int(level)) for level, bit in levels) == [
        (0, 1), (1, 0), (2, 1), (3, 0), (4, 0), (5, 0), (6, 1)]
    assert text.count(".control") == 1


# clock result line

RESULT = "result delay_ps 123.4 duty_pct 40.02 period_ps 166.67 power_mw 0.7004 skew_ps 3.01\n"


def fake_log(monkeypatch, text):
    monkeypatch.setattr(corner, "run", lambda deck_text, folder: text)


def test_clock_result_line_is_read(monkeypatch, tmp_path):
    fake_log(monkeypatch, "No. of Data Rows : 3001\n" + RESULT + "Note: Simulation executed\n")
    assert deskew_clock.measure("tt_25c", 0, tmp_path) == [123.4, 40.02, 166.67, 0.7004, 3.01]


@pytest.mark.parametrize("text", [
    "",
    "No. of Data Rows : 3001\n",
    "result delay_ps 123.4 duty_pct 40.02 period_ps 166.67\n",
    "result delay_ps 123.4 duty_pct 40.02 period_ps 166.67 power_mw 0.7004\n",
    "result delay_ps 123.4 duty_pct 40.02 period_ps 166.67 power_mw 0.7004 skew_ps\n",
    "result delay_ps 123.4 duty_pct 40.02 period_ps 1.6.67 power_mw 0.7004 skew_ps 3.01\n",
    "result duty_pct 40.02 delay_ps 123.4 period_ps 166.67 power_mw 0.7004 skew_ps 3.01\n",
    "result delay_ps 123.4 duty_pct 40.02 period_ps 166.67 skew_ps 3.01 power_mw 0.7004\n",
])
def test_clock_garbled_result_fails(monkeypatch, tmp_path, text):
    fake_log(monkeypatch, text)
    with pytest.raises((RuntimeError, ValueError)):
        deskew_clock.measure("tt_25c", 0, tmp_path)


def test_clock_nan_result_fails(monkeypatch, tmp_path):
    fake_log(monkeypatch, RESULT.replace("40.02", "nan"))
    with pytest.raises((RuntimeError, ValueError)):
        deskew_clock.measure("tt_25c", 0, tmp_path)


# sweep logs

SWEEP = CASES / "deskew_sweep.log"
SWEEP_DELAYS = [500 + 1.5 * code for code in range(128)]


def test_sweep_log_known_answer():
    assert deskew_plot.read_sweep(SWEEP) == pytest.approx(SWEEP_DELAYS, abs=1e-9)


def test_sweep_log_in_any_order(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(reversed(SWEEP.read_text().splitlines())))
    assert deskew_plot.read_sweep(path) == pytest.approx(SWEEP_DELAYS, abs=1e-9)


def edit_sweep(tmp_path, old, new):
    text = SWEEP.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("code 77 delay_ps 615.5\n", ""),
    ("code 77 delay_ps 615.5", "code 77 delay_ps 615,5"),
    ("code 77 delay_ps 615.5", "code 77 delay_ps"),
    ("code 127 delay_ps 690.5", "code 127 delay_ps 690.5\ncode 128 delay_ps 692"),
    ("code 0 delay_ps 500", "code 0.0 delay_ps 500"),
])
def test_sweep_log_garbled_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        deskew_plot.read_sweep(edit_sweep(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("code 77 delay_ps 615.5", "code 77 delay_ps nan"),
    ("code 77 delay_ps 615.5", "code 77 delay_ps 615.5\ncode 78 delay_ps 602"),
    ("step_max_ps = 1.5\nstep_min_ps = 1.5\nrange_ps = 190.5\nmonotonic = 1",
     "deskew: an edge was not found, no figures"),
])
def test_sweep_log_suspect_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        deskew_plot.read_sweep(edit_sweep(tmp_path, old, new))


def test_sweep_log_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deskew_plot.read_sweep(tmp_path / "run.log")


# plot

def plot_runs(tmp_path, corners):
    runs = tmp_path / "runs"
    for name in corners:
        (runs / name).mkdir(parents=True)
        (runs / name / "run.log").write_text(SWEEP.read_text())
    return runs


def test_plot_from_four_corners(tmp_path, monkeypatch):
    runs = plot_runs(tmp_path, deskew_plot.CORNERS)
    out = tmp_path / "deskew.png"
    monkeypatch.setattr(sys, "argv", ["deskew_plot.py", "--runs", str(runs), "--out", str(out)])
    assert deskew_plot.main() == 0
    assert out.read_bytes().startswith(b"\x89PNG")


def test_plot_missing_corner_fails(tmp_path, monkeypatch):
    runs = plot_runs(tmp_path, deskew_plot.CORNERS[:-1])
    monkeypatch.setattr(sys, "argv", ["deskew_plot.py", "--runs", str(runs), "--out", str(tmp_path / "deskew.png")])
    with pytest.raises(FileNotFoundError):
        deskew_plot.main()


# sweep table

SPECS = [
    {"name": "deskew_step", "figure": "deskew.step_max_ps", "max": 4},
    {"name": "deskew_range", "figure": "deskew.range_ps", "min": 45},
    {"name": "deskew_monotonic", "figure": "deskew.monotonic", "min": 1},
    {"name": "deskew_phase_error", "figure": "deskew.phase_error_ps", "max": 2.0},
]
FIGURE_LINES = "step_max_ps = 2.5\nstep_min_ps = 0.5\nrange_ps = 190\nmonotonic = 1\nphase_error_ps = 1.5\n"


def test_table_rows_from_the_limits():
    names = [spec["name"] for spec in deskew_sweep.rows()]
    assert names == ["deskew_step", "deskew_range", "deskew_monotonic", "deskew_phase_error"]


def test_table_figures_known_answer():
    found = deskew_sweep.figures("code 0 delay_ps 1 phase_ps 0.2\n" + FIGURE_LINES)
    assert found == {"step_max_ps": 2.5, "step_min_ps": 0.5, "range_ps": 190, "monotonic": 1, "phase_error_ps": 1.5}
    assert deskew_sweep.judge(found, SPECS) == []


@pytest.mark.parametrize("old, new, missed", [
    ("step_max_ps = 2.5", "step_max_ps = 4.1", ["deskew_step"]),
    ("range_ps = 190", "range_ps = 44", ["deskew_range"]),
    ("monotonic = 1", "monotonic = 0", ["deskew_monotonic"]),
    ("phase_error_ps = 1.5", "phase_error_ps = 2.1", ["deskew_phase_error"]),
    ("step_max_ps = 2.5\n", "step_max_ps = 4.5\n", ["deskew_step"]),
])
def test_table_judge_each_row(old, new, missed):
    assert deskew_sweep.judge(deskew_sweep.figures(FIGURE_LINES.replace(old, new)), SPECS) == missed


def test_table_gives_up_fails_every_row():
    found = deskew_sweep.figures("code 0 delay_ps 1\ndeskew: an edge was not found, no figures\n")
    assert found == {}
    assert deskew_sweep.judge(found, SPECS) == [spec["name"] for spec in SPECS]


@pytest.mark.parametrize("text", [
    "",
    FIGURE_LINES.replace("phase_error_ps = 1.5\n", ""),
    FIGURE_LINES.replace("range_ps = 190", "range_ps = nan"),
    FIGURE_LINES.replace("range_ps = 190", "range_ps = 1,90"),
    FIGURE_LINES + "range_ps = 180\n",
])
def test_table_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        deskew_sweep.figures(text)


def test_table_marks_the_failing_corner():
    good = deskew_sweep.figures(FIGURE_LINES)
    bad = deskew_sweep.figures(FIGURE_LINES.replace("phase_error_ps = 1.5", "phase_error_ps = 3.25"))
    text = deskew_sweep.table([("tt_25c", good), ("ss_105c", bad), ("ff_m20c", {})], 2.0, SPECS)
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| pass | 2.50 | 190.00 | 1 | 1.50 | - |" in lines["tt_25c"]
    assert "| fail | 2.50 | 190.00 | 1 | 3.25 | deskew_phase_error |" in lines["ss_105c"]
    assert "| fail | - | - | - | - | deskew_step, deskew_range, deskew_monotonic, deskew_phase_error |" in lines["ff_m20c"]
    assert "wire_scale 2" in text


# segment decks

def test_segments_cover_every_code_once():
    parts = deskew_bench.segments()
    assert [(part.start, part.first, part.last) for part in parts] == [(0, 0, 31), (30, 32, 63), (62, 64, 95), (94, 96, 127)]
    assert [part.name for part in parts] == ["codes_000_031", "codes_032_063", "codes_064_095", "codes_096_127"]


@pytest.mark.parametrize("codes, count, lead", [(128, 3, 1), (128, 4, 32), (128, 4, 1)])
def test_segments_that_do_not_split_fail(codes, count, lead):
    with pytest.raises(ValueError):
        deskew_bench.segments(codes, count, lead)


def test_segment_deck_sets_codes_and_hold():
    segment = deskew_bench.Segment(62, 64, 95)
    text = deskew_bench.deck("* corner\n", ".include cells.spice\n", segment, 6)
    assert text.splitlines()[:3] == [DECK.read_text().partition("\n")[0], "* corner", ".include cells.spice"]
    assert ".param first_code = 62\n" in text and ".param last_code = 95\n" in text
    assert ".param hold_periods = 6\n" in text and "hold_periods = 10" not in text
    assert f".include {ROOT / 'spice' / 'rxclk.sp'}\n" in text and ".include spice/" not in text


@pytest.mark.parametrize("hold", [7, 0, -2, 8.0, "8", None, True])
def test_segment_deck_with_an_odd_or_garbled_hold_fails(hold):
    with pytest.raises(ValueError):
        deskew_bench.deck("", "", deskew_bench.Segment(0, 0, 31), hold)


@pytest.mark.parametrize("line", [".param hold_periods = 10", ".param first_code = 0", ".param last_code = 127"])
def test_segment_deck_without_a_parameter_line_fails(line):
    body = DECK.read_text()
    with pytest.raises(ValueError):
        deskew_bench.deck("", "", deskew_bench.Segment(0, 0, 31), 10, body=body.replace(line + "\n", ""))


# hold of each segment

@pytest.mark.parametrize("used, periods", [
    (1172.2, 8),   # 1192.2 ps needs 7.15 periods, and 7 is odd
    (990.1, 8),    # 1010.1 ps, just past 6 periods
    (979.9, 6),    # 999.9 ps, just inside 6 periods
    (980.0, 6),    # exactly 6 periods
    (1313.3, 8),   # just inside 8 periods
    (1313.4, 10),
    (1465.3, 10),
    (300, 2),
])
def test_hold_periods_known_answer(used, periods):
    assert deskew_bench.hold_periods(used) == periods


def test_hold_periods_margin():
    # the margin moves the count, and an odd count is never returned
    assert deskew_bench.hold_periods(1000, margin_ps=0) == 6
    assert deskew_bench.hold_periods(1000, margin_ps=1) == 8
    assert all(deskew_bench.hold_periods(used) % 2 == 0 for used in range(100, 2000, 7))


@pytest.mark.parametrize("used", [float("nan"), float("inf"), 0, -100.0, "1172.2", None, True])
def test_hold_periods_garbled_input_fails(used):
    with pytest.raises(ValueError):
        deskew_bench.hold_periods(used)


def test_read_used_known_answer():
    log = "code 30 delay_ps 645 phase_ps 1.03\nhold code 30 used_ps 1040.59\nhold code 31 used_ps 1084.36\n"
    assert deskew_bench.read_used(log, 31, "probe") == 1084.36
    assert deskew_bench.read_used(log, 30, "probe") == 1040.59


@pytest.mark.parametrize("log", [
    "code 31 delay_ps 645 phase_ps 1.03\n",
    "hold code 31 used_ps 1084.36\nhold code 31 used_ps 1084.36\n",
    "hold code 31 used_ps 10.84.36\n",
    "hold code 31 used_ps nan\n",
    "hold code 31 used_ps -99.6\n",
    "hold code 31 used 1084.36\n",
    "hold code 30 used_ps 1084.36\n",
])
def test_read_used_garbled_fails(log):
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.read_used(log, 31, "probe")


# segments on the stand-in lines

def stand_in_env(tmp_path, monkeypatch, stand_in):
    deck_path = tmp_path / "deskew.sp"
    deck_path.write_text(sweep_deck(stand_in, "tt_25c"))
    monkeypatch.setattr(deskew_bench, "DECK", deck_path)
    monkeypatch.setattr(corner, "run", functools.partial(corner.run, timeout=SWEEP_TIMEOUT))
    return dict(header="", includes="", folder=tmp_path / "run", corner="tt_25c", wire_scale=1.0)


def test_segments_on_stand_in_known_answer(tmp_path, monkeypatch):
    # the -1 ps step into code 64 crosses a segment boundary, so it is measured
    # only because the segment of codes 64 to 95 starts two codes early
    found = deskew_bench.sweep(stand_in_env(tmp_path, monkeypatch, "deskew_rxclk_fall.sp"), jobs=2)
    assert found["step_max_ps"] == pytest.approx(1.5, abs=0.03)
    assert found["step_min_ps"] == pytest.approx(-1.0, abs=0.03)
    assert found["range_ps"] == pytest.approx(126.0, abs=0.03)
    assert found["monotonic"] == 0
    assert found["phase_error_ps"] == pytest.approx(3.5, abs=0.03)
    delays = deskew_plot.read_sweep(tmp_path / "run" / "run.log")
    assert [delay - delays[0] for delay in delays] == pytest.approx(stand_in_delays(FALL_WEIGHTS), abs=0.03)
    assert sorted(path.name for path in (tmp_path / "run").glob("codes_*")) == [
        part.name for part in deskew_bench.segments()]

    # every segment's last code fits four periods with the margin, and from code
    # 31 to 63, 95 and 127 the line adds 32, 30.5 and 32 ps and ck180 1 ps at code 64
    holds = re.findall(r"^hold (codes_\d+_\d+) periods (\d+) code (\d+) used_ps (\S+)$",
                       (tmp_path / "run" / "run.log").read_text(), re.M)
    assert [(name, int(hold), int(code)) for name, hold, code, _ in holds] == [
        (part.name, 4, part.last) for part in deskew_bench.segments()]
    used = [float(value) for *_, value in holds]
    assert [later - earlier for earlier, later in zip(used, used[1:])] == pytest.approx([32, 31.5, 32], abs=0.05)


def test_segment_that_loses_its_edge_fails(tmp_path, monkeypatch):
    # line4 dies at code 64 alone, in the segment of codes 64 to 95
    env = stand_in_env(tmp_path, monkeypatch, "deskew_rxclk_stuck_mid.sp")
    with pytest.raises(deskew_bench.BenchError, match="codes_064_095: codes 64 lost"):
        deskew_bench.sweep(env, jobs=2)
    assert "step_max_ps" not in (tmp_path / "run" / "run.log").read_text()


# merge of the segment tables

def delay_of(code):
    # 1.5 ps steps, 2.5 ps into code 32 and 0.5 ps into code 100
    return 600 + 1.5 * code + (code >= 32) - (code >= 100)


def phase_of(code):
    return 2.75 if code == 64 else 1.0 + code / 1000


def tables_of(delay, phase, parts=None):
    parts = parts or deskew_bench.segments()
    return [{code: (delay(code), phase(code)) for code in range(part.start, part.last + 1)} for part in parts]


def merged_figures(delay, phase=phase_of):
    return deskew_bench.figures(*deskew_bench.merge(tables_of(delay, phase), deskew_bench.segments()))


def test_merge_known_answer():
    delays, phases, steps = deskew_bench.merge(tables_of(delay_of, phase_of), deskew_bench.segments())
    assert delays == [delay_of(code) for code in range(128)]
    assert phases == [phase_of(code) for code in range(128)]
    assert len(steps) == 127 and steps[31] == pytest.approx(2.5) and steps[99] == pytest.approx(0.5)
    found = deskew_bench.figures(delays, phases, steps)
    assert found == pytest.approx({"step_max_ps": 2.5, "step_min_ps": 0.5, "range_ps": 190.5,
                                   "monotonic": 1, "phase_error_ps": 2.75})


def test_merge_worst_step_and_phase_in_the_other_order():
    found = merged_figures(lambda code: 600 + 1.5 * code - (code >= 32) + (code >= 100),
                           lambda code: 2.75 if code == 127 else 2.0)
    assert found == pytest.approx({"step_max_ps": 2.5, "step_min_ps": 0.5, "range_ps": 190.5,
                                   "monotonic": 1, "phase_error_ps": 2.75})


@pytest.mark.parametrize("dip, step_min", [(5, -0.3), (64, -0.3), (120, -0.3), (64, 0.0)])
def test_merge_non_monotonic(dip, step_min):
    # one step of -0.3 ps or 0 early, across a boundary or late
    found = merged_figures(lambda code: 600 + 1.5 * code - (1.5 - step_min) * (code >= dip))
    assert found["monotonic"] == 0
    assert found["step_min_ps"] == pytest.approx(step_min)
    assert found["step_max_ps"] == pytest.approx(1.5)
    assert found["range_ps"] == pytest.approx(127 * 1.5 - 1.5 + step_min)


def test_merge_falling_line():
    found = merged_figures(lambda code: 800 - 1.5 * code + 0.5 * (code >= 70))
    assert found == pytest.approx({"step_max_ps": -1.0, "step_min_ps": -1.5, "range_ps": -190.0,
                                   "monotonic": 0, "phase_error_ps": 2.75})


def test_merge_takes_each_code_and_step_from_one_segment():
    # the second run of code 31 comes out 0.03 ps late, within the tolerance; the
    # delay of code 31 is that of its own segment, and the step into 32 that of
    # the run which measured both
    tables = tables_of(delay_of, phase_of)
    delay, phase = tables[1][31]
    tables[1][31] = (delay + 0.03, phase + 0.06)
    delays, phases, steps = deskew_bench.merge(tables, deskew_bench.segments())
    assert delays[31] == delay_of(31) and phases[31] == phase_of(31)
    assert steps[30] == pytest.approx(1.5)
    assert steps[31] == pytest.approx(2.47)


@pytest.mark.parametrize("delay, phase", [(0.07, 0.0), (-0.07, 0.0), (0.0, 0.15), (0.0, -0.15)])
def test_merge_disagreeing_overlap_fails(delay, phase):
    tables = tables_of(delay_of, phase_of)
    old_delay, old_phase = tables[2][63]
    tables[2][63] = (old_delay + delay, old_phase + phase)
    with pytest.raises(deskew_bench.BenchError, match="code 63"):
        deskew_bench.merge(tables, deskew_bench.segments())


def test_merge_drops_the_code_that_lands_from_zero():
    tables = tables_of(delay_of, phase_of)
    delay, phase = tables[3][94]
    tables[3][94] = (delay + 5, phase + 5)
    assert merged_figures(delay_of) == deskew_bench.figures(*deskew_bench.merge(tables, deskew_bench.segments()))


@pytest.mark.parametrize("segment, code", [(0, 0), (1, 30), (1, 31), (1, 40), (3, 127)])
def test_merge_missing_code_fails(segment, code):
    tables = tables_of(delay_of, phase_of)
    del tables[segment][code]
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.merge(tables, deskew_bench.segments())


def test_merge_extra_code_or_segment_fails():
    tables = tables_of(delay_of, phase_of)
    tables[0][32] = (delay_of(32), phase_of(32))
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.merge(tables, deskew_bench.segments())
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.merge(tables_of(delay_of, phase_of)[:3], deskew_bench.segments())


def test_merge_segments_that_leave_a_gap_fail():
    parts = [deskew_bench.Segment(0, 0, 31), deskew_bench.Segment(33, 33, 63),
             deskew_bench.Segment(63, 64, 95), deskew_bench.Segment(95, 96, 127)]
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.merge(tables_of(delay_of, phase_of, parts), parts)


def test_merge_step_from_the_code_that_lands_fails():
    # one code ahead would take the step into code 32 from the code that landed
    parts = [deskew_bench.Segment(0, 0, 31), deskew_bench.Segment(31, 32, 63),
             deskew_bench.Segment(62, 64, 95), deskew_bench.Segment(94, 96, 127)]
    with pytest.raises(deskew_bench.BenchError, match=r"steps into codes \[32\]"):
        deskew_bench.merge(tables_of(delay_of, phase_of, parts), parts)


# segment logs

SEGMENT = deskew_bench.Segment(30, 32, 63)


def segment_log(segment, delay=delay_of, phase=phase_of):
    lines = ["Circuit: deskew", "Warning: Model issue on line 35 :"]
    lines += [f"code {code} delay_ps {delay(code):.6g} phase_ps {phase(code):.6g}"
              for code in range(segment.start, segment.last + 1)]
    return "\n".join(lines) + "\n" + FIGURE_LINES


def test_segment_log_known_answer():
    table = deskew_bench.read_segment(segment_log(SEGMENT), SEGMENT)
    assert sorted(table) == list(range(30, 64))
    assert table[40] == (delay_of(40), pytest.approx(phase_of(40)))


def edited_log(old, new):
    text = segment_log(SEGMENT)
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("code 40 delay_ps 661 phase_ps 1.04\n", ""),
    ("code 30 delay_ps 645 phase_ps 1.03\n", ""),
    ("code 31 delay_ps 646.5 phase_ps 1.031\n", ""),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 661 phase_ps 1.04\ncode 40 delay_ps 661 phase_ps 1.04"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 6.6.1 phase_ps 1.04"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 661"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps nan phase_ps 1.04"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 661 phase_ps inf"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40.0 delay_ps 661 phase_ps 1.04"),
    ("code 63 delay_ps 695.5 phase_ps 1.063", "code 63 delay_ps 695.5 phase_ps 1.063\ncode 64 delay_ps 697 phase_ps 2.75"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 661 phase_ps 1.04\ndeskew: code 40 lost its edge or ran past the next step"),
    ("code 40 delay_ps 661 phase_ps 1.04", "code 40 delay_ps 661 phase_ps 1.04\ndeskew: something else"),
    ("step_max_ps = 2.5\n", "deskew: an edge was not found, no figures\n"),
    ("phase_error_ps = 1.5\n", ""),
    ("Circuit: deskew\n", "Circuit: deskew\nWarning from checkvalid: vector ! is not available or has zero length.\n"),
])
def test_segment_log_garbled_fails(old, new):
    with pytest.raises(deskew_bench.BenchError):
        deskew_bench.read_segment(edited_log(old, new), SEGMENT)


# runner on fake runs

def used_of(code):
    # holds of 6, 8, 8 and 8 periods for the four segments
    return 900 + 2 * code


def probe_log(code, hold):
    return (f"code {code} delay_ps {delay_of(code):.6g} phase_ps {phase_of(code):.6g}\n"
            f"hold code {code} used_ps {used_of(code):.6g}\n" + FIGURE_LINES)


LOST_PROBE = ("code {code} delay_ps -1147.67 phase_ps 674.409\nhold code {code} used_ps -99.6331\n"
              "deskew: code {code} lost its edge or ran past the next step\n"
              "deskew: an edge was not found, no figures\n")


def fake_runs(monkeypatch, tmp_path, logs, probes=probe_log):
    """corner.run that answers each segment's deck with logs(segment), and the run of a
    segment's last code alone with probes(code, hold), and keeps the decks. A log that
    names a lost edge raises, as the failed measurement does in ngspice."""
    decks = {}

    def run(text, folder, timeout=None):
        start = int(re.search(r"^\.param first_code = (\d+)$", text, re.M).group(1))
        last = int(re.search(r"^\.param last_code = (\d+)$", text, re.M).group(1))
        hold = int(re.search(r"^\.param hold_periods = (\d+)$", text, re.M).group(1))
        if start == last:
            decks[f"probe_{last}_{hold}"] = text
            log = probes(last, hold)
        else:
            segment = next(part for part in deskew_bench.segments() if (part.start, part.last) == (start, last))
            decks[segment.name] = text
            log = logs(segment)
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(folder) / "run.log").write_text(log)
        if "lost its edge" in log:
            raise RuntimeError("ngspice failed, see run.log")
        return log

    monkeypatch.setattr(corner, "run", run)
    monkeypatch.setattr(deskew_bench, "local_environment", lambda name, scale, folder: dict(
        header="* corner\n", includes="", folder=pathlib.Path(folder), corner=name, wire_scale=scale or 1.0))
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    return decks


def run_main(monkeypatch, tmp_path, capsys, logs):
    decks = fake_runs(monkeypatch, tmp_path, logs)
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py", "--corner", "tt_25c", "--out", str(tmp_path / "run")])
    code = deskew_bench.main()
    return code, capsys.readouterr(), decks


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    code, output, decks = run_main(monkeypatch, tmp_path, capsys, segment_log)
    assert code == 0
    assert output.out == ("step_max_ps = 2.5\nstep_min_ps = 0.5\nrange_ps = 190.5\n"
                          "monotonic = 1\nphase_error_ps = 2.75\n")
    assert sorted(decks) == [part.name for part in deskew_bench.segments()] + [
        "probe_127_12", "probe_31_12", "probe_63_12", "probe_95_12"]
    log = tmp_path / "run" / "run.log"
    assert deskew_plot.read_sweep(log) == pytest.approx([delay_of(code) for code in range(128)])
    assert deskew_sweep.figures(log.read_text())["step_max_ps"] == 2.5


def held(text):
    return int(re.search(r"^\.param hold_periods = (\d+)$", text, re.M).group(1))


def test_each_segment_holds_what_its_last_code_needs(monkeypatch, tmp_path, capsys):
    # 962 ps at code 31 fits 6 periods with the margin, 1026 ps at code 63 needs 7,
    # which is odd, so 8
    _, _, decks = run_main(monkeypatch, tmp_path, capsys, segment_log)
    assert [held(decks[part.name]) for part in deskew_bench.segments()] == [6, 8, 8, 8]
    assert re.search(r"^\.param first_code = 31$", decks["probe_31_12"], re.M)
    lines = [line for line in (tmp_path / "run" / "run.log").read_text().splitlines() if line.startswith("hold ")]
    assert lines == ["hold codes_000_031 periods 6 code 31 used_ps 962",
                     "hold codes_032_063 periods 8 code 63 used_ps 1026",
                     "hold codes_064_095 periods 8 code 95 used_ps 1090",
                     "hold codes_096_127 periods 8 code 127 used_ps 1154"]


def test_probe_that_overruns_runs_again_with_a_longer_hold(monkeypatch, tmp_path, capsys):
    def probes(code, hold):
        if code == 127 and hold == 12:
            return LOST_PROBE.format(code=code)
        return probe_log(code, hold) if code != 127 else probe_log(code, hold).replace("used_ps 1154", "used_ps 2100")

    decks = fake_runs(monkeypatch, tmp_path, segment_log, probes)
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py", "--corner", "tt_25c", "--out", str(tmp_path / "run")])
    assert deskew_bench.main() == 0
    assert "probe_127_24" in decks and "probe_95_24" not in decks
    assert held(decks["codes_096_127"]) == 14


def test_probe_that_overruns_every_hold_fails(monkeypatch, tmp_path, capsys):
    def probes(code, hold):
        return LOST_PROBE.format(code=code) if code == 63 else probe_log(code, hold)

    decks = fake_runs(monkeypatch, tmp_path, segment_log, probes)
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py", "--corner", "tt_25c", "--out", str(tmp_path / "run")])
    assert deskew_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "codes_032_063 probe: code 63 lost its edge or ran past 24 periods" in output.err
    assert "codes_032_063" not in decks
    assert "step_max_ps" not in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("old, new", [
    ("hold code 63 used_ps 1026", "hold code 63 used_ps 1.0.26"),
    ("hold code 63 used_ps 1026\n", ""),
    ("hold code 63 used_ps 1026", "hold code 63 used_ps 1026\nhold code 63 used_ps 1026"),
    ("hold code 63 used_ps 1026", "hold code 63 used_ps nan"),
    ("code 63 delay_ps", "code 62 delay_ps"),
])
def test_garbled_probe_fails(monkeypatch, tmp_path, capsys, old, new):
    def probes(code, hold):
        text = probe_log(code, hold)
        return text.replace(old, new) if code == 63 else text

    fake_runs(monkeypatch, tmp_path, segment_log, probes)
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py", "--corner", "tt_25c", "--out", str(tmp_path / "run")])
    assert deskew_bench.main() == 1
    assert "codes_032_063 probe: " in capsys.readouterr().err


def test_main_in_signoff_environment(monkeypatch, tmp_path, capsys):
    decks = fake_runs(monkeypatch, tmp_path, segment_log)
    header = tmp_path / "header.spice"
    header.write_text("* signoff corner\n.param wire_scale=2\n")
    for name, value in [("HEADER", header), ("NETLIST", tmp_path / "cells.spice"), ("DIR", tmp_path / "signoff"),
                        ("VDD", "0.7"), ("CORNER", "ss_105c"), ("WIRE_SCALE", "2")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py"])
    assert deskew_bench.main() == 0
    assert capsys.readouterr().out.count(" = ") == 5
    text = decks["codes_096_127"]
    assert "* signoff corner\n.param wire_scale=2\n" in text
    assert f".include {tmp_path / 'cells.spice'}\n" in text
    assert held(text) == 8
    assert (tmp_path / "signoff" / "run.log").is_file()


def test_main_fails_on_a_failed_segment(monkeypatch, tmp_path, capsys):
    def logs(segment):
        if segment.first == 64:
            raise RuntimeError("ngspice failed, see run.log")
        return segment_log(segment)

    code, output, _ = run_main(monkeypatch, tmp_path, capsys, logs)
    assert code == 1
    assert output.out == ""
    assert "codes_064_095: ngspice failed" in output.err
    assert "step_max_ps" not in (tmp_path / "run" / "run.log").read_text()


def test_main_fails_on_a_lost_edge(monkeypatch, tmp_path, capsys):
    def logs(segment):
        text = segment_log(segment)
        return text + "deskew: code 100 lost its edge or ran past the next step\n" if segment.first == 96 else text

    code, output, _ = run_main(monkeypatch, tmp_path, capsys, logs)
    assert code == 1 and output.out == ""
    assert "codes 100 lost" in output.err


def test_main_fails_on_a_disagreeing_overlap(monkeypatch, tmp_path, capsys):
    def logs(segment):
        if segment.first == 96:
            return segment_log(segment, delay=lambda code: delay_of(code) + 0.3)
        return segment_log(segment)

    code, output, _ = run_main(monkeypatch, tmp_path, capsys, logs)
    assert code == 1 and output.out == ""
    assert "code 95" in output.err


def test_main_without_a_corner_fails(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, segment_log)
    monkeypatch.setattr(sys, "argv", ["deskew_bench.py"])
    assert deskew_bench.main() == 1


def test_sweep_table_from_the_runner(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, segment_log)
    log = deskew_sweep.sweep("tt_25c", 2.0, tmp_path / "tt_25c")
    assert deskew_sweep.figures(log) == pytest.approx(
        {"step_max_ps": 2.5, "step_min_ps": 0.5, "range_ps": 190.5, "monotonic": 1, "phase_error_ps": 2.75})


def test_sweep_table_of_a_failed_corner(monkeypatch, tmp_path):
    (tmp_path / "tt_25c").mkdir()
    (tmp_path / "tt_25c" / "run.log").write_text(segment_log(SEGMENT))

    def logs(segment):
        raise RuntimeError("ngspice failed")

    fake_runs(monkeypatch, tmp_path, logs)
    log = deskew_sweep.sweep("tt_25c", 1.0, tmp_path / "tt_25c")
    with pytest.raises(ValueError):
        deskew_sweep.figures(log)
