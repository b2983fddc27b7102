import pathlib
import sys

import pytest

import cpu_time

BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"]
CONFIG = """
[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "lane"
command = "python3 benches/cpu_time.py run python3 benches/lane.py"

[[bench]]
name = "model"
command = "python3 benches/cpu_time.py run python3 benches/lane.py --stage model"
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def tree(tmp_path, lane=("tt_25c", "ss_105c"), lane_seconds=(600.0, 900.0)):
    out = tmp_path / "out"
    for name, seconds in zip(lane, lane_seconds):
        write(out / "spec" / "lane" / name / "command.log", f"errors = 0\ncpu_s = {seconds}\n")
    write(out / "spec" / "model" / "tt_25c" / "command.log", "cpu_s = 300\n")
    write(out / "spec" / "channel" / "tt_25c" / "run.log", "loss_db_6ghz = 2.5\n")
    write(out / "faults" / "replica" / "run" / "spec" / "model" / "tt_25c_model_samples_1" / "command.log",
          "model stage\ncpu_s = 120\n")
    write(tmp_path / "niaplex.toml", CONFIG)
    write(tmp_path / "stages.tsv", "pytest\t60.0\t100\t160\t0\nsignoff\t2400.0\t160\t1960\t0\n")
    return out


def test_run_counts_a_child_that_burns_cpu(capsys):
    assert cpu_time.run(BURN) == 0
    seconds = float(capsys.readouterr().out.strip().split("= ")[1])
    assert 0.5 <= seconds < 1.2


def test_run_passes_the_exit_code_and_records(tmp_path):
    record = tmp_path / "ci" / "stages.tsv"
    assert cpu_time.run([sys.executable, "-c", "raise SystemExit(3)"], record, "pytest") == 3
    name, seconds, start, end, code = record.read_text().strip().split("\t")
    assert (name, code) == ("pytest", "3") and float(end) >= float(start)


def test_run_gives_the_child_one_blas_thread(tmp_path, monkeypatch):
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    out = tmp_path / "threads.txt"
    script = f"import os; open({str(out)!r}, 'w').write(os.environ['OPENBLAS_NUM_THREADS'] + ' ' + os.environ['OMP_NUM_THREADS'])"
    assert cpu_time.run([sys.executable, "-c", script], tmp_path / "record.tsv", "pytest") == 0
    assert out.read_text() == "1 3"


def test_run_refuses_no_command():
    with pytest.raises(cpu_time.CpuError):
        cpu_time.run([])


def test_bench_seconds_takes_the_last_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cpu_s = 5\nsome output\ncpu_s = 12.5\n")
    assert cpu_time.bench_seconds(log) == 12.5


@pytest.mark.parametrize("text", ["errors = 0\n", "cpu_s = lots\n", "xcpu_s = 4\n"])
def test_bench_seconds_fails_on_a_missing_or_garbled_line(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(cpu_time.CpuError):
        cpu_time.bench_seconds(log)


def test_report_sums_benches_faults_and_the_rest(tmp_path):
    out = tree(tmp_path)
    lines = cpu_time.report(out, tmp_path / "niaplex.toml", tmp_path / "stages.tsv")
    text = "\n".join(lines)
    assert "stage pytest: 1.0 min CPU, 60 s wall" in text
    assert "benches: 30.0 min" in text
    assert "lane: 25.0 min (ss_105c 15.0, tt_25c 10.0)" in text
    assert "faults: 2.0 min" in text and "replica: 2.0 min" in text
    # 40 minutes of signoff less 30 of benches and 2 of faults
    assert "signoff itself and the deck benches: 8.0 min" in text


def test_report_is_the_same_in_either_order(tmp_path):
    one = cpu_time.report(tree(tmp_path / "a", ("tt_25c", "ss_105c"), (600.0, 900.0)),
                          tmp_path / "a" / "niaplex.toml", tmp_path / "a" / "stages.tsv")
    other = cpu_time.report(tree(tmp_path / "b", ("ss_105c", "tt_25c"), (900.0, 600.0)),
                            tmp_path / "b" / "niaplex.toml", tmp_path / "b" / "stages.tsv")
    assert one == other


def test_report_fails_on_a_bench_run_without_its_line(tmp_path):
    out = tree(tmp_path)
    write(out / "spec" / "lane" / "ff_m20c" / "command.log", "lane failed: ngspice crashed\n")
    with pytest.raises(cpu_time.CpuError):
        cpu_time.report(out, tmp_path / "niaplex.toml", tmp_path / "stages.tsv")


def test_report_fails_without_runs_or_with_a_garbled_record(tmp_path):
    tree(tmp_path)
    with pytest.raises(cpu_time.CpuError):
        cpu_time.report(tmp_path / "empty", tmp_path / "niaplex.toml", tmp_path / "stages.tsv")
    (tmp_path / "stages.tsv").write_text("pytest 60\n")
    with pytest.raises(cpu_time.CpuError):
        cpu_time.report(tmp_path / "out", tmp_path / "niaplex.toml", tmp_path / "stages.tsv")
    with pytest.raises(OSError):
        cpu_time.report(tmp_path / "out", tmp_path / "niaplex.toml", tmp_path / "missing.tsv")


def test_the_configuration_runs_every_command_bench_under_the_counter():
    config = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "niaplex.toml"
    import tomllib
    benches = tomllib.loads(config.read_text())["bench"]
    commands = [bench["command"] for bench in benches if "command" in bench]
    assert commands and all(command.startswith("python3 benches/cpu_time.py run ") for command in commands)
