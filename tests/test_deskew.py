"""Deskew bench: code sweep deck on stand-in lines, clock measurements and sweep logs."""
import functools
import pathlib
import re
import sys

import pytest

import corner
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


def test_sweep_deck_holds_each_code_longer_with_doubled_wires(monkeypatch):
    monkeypatch.setattr(deskew_sweep.corner, "header", lambda name, scale: f"* {name} {scale}\n")
    assert ".param hold_periods = 10\n" in deskew_sweep.deck("tt_25c", 1.0)
    doubled = deskew_sweep.deck("ss_105c", 2.0)
    assert ".param hold_periods = 12\n" in doubled and "hold_periods = 10" not in doubled


def test_sweep_deck_without_the_hold_line_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deskew.sp").write_text("title\n.control\nlet hold = 10\n.endc\n.end\n")
    monkeypatch.setattr(deskew_sweep, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        deskew_sweep.deck("tt_25c", 2.0)
