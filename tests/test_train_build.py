"""Shared bench build of the trainings: its key, its stamp, its lock and its failures."""
import json
import multiprocessing
import pathlib
import sys
import threading

import pytest

TB = pathlib.Path(__file__).resolve().parent.parent / "tb"
sys.path[:0] = [str(TB), str(TB.parent)]

import logic_run  # noqa: E402

TOOLCHAIN = [("tool", "Verilator 5.046"), ("cocotb", "2.1.0")]


@pytest.fixture
def sources(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "toolchain", lambda simulator: list(TOOLCHAIN))
    folder = tmp_path / "rtl"
    folder.mkdir()
    paths = []
    for name in ("a.sv", "b.sv"):
        path = folder / name
        path.write_text(f"module {name[0]}; endmodule\n")
        paths.append(path)
    monkeypatch.setattr(logic_run, "SOURCES", paths)
    return paths


class CountingBuilder:
    """Stands in for the simulator build; counts its calls and can fail or hold."""

    def __init__(self, fail=False, hold=None):
        self.calls = 0
        self.fail = fail
        self.hold = hold
        self.lock = threading.Lock()

    def __call__(self, folder, simulator, jobs):
        with self.lock:
            self.calls += 1
        if self.hold is not None:
            self.hold()
        if self.fail:
            raise logic_run.SimulationError(f"verilator build failed, see {folder / 'build.log'}: 1")
        (folder / "link_top").write_text("image\n")


def test_key_is_stable_and_follows_every_source(sources):
    key = logic_run.build_key("verilator")
    assert logic_run.build_key("verilator") == key
    for path in sources:
        before = path.read_text()
        path.write_text(before.replace("endmodule", " endmodule"))
        assert logic_run.build_key("verilator") != key
        path.write_text(before)
        assert logic_run.build_key("verilator") == key


def test_key_follows_the_options_the_toolchain_and_the_simulator(sources, monkeypatch):
    key = logic_run.build_key("verilator")
    assert logic_run.build_key("icarus") != key
    options = dict(logic_run.OPTIONS, verilator=dict(build_args=["--timing", "-O3"], timescale=("1ps", "1ps")))
    monkeypatch.setattr(logic_run, "OPTIONS", options)
    assert logic_run.build_key("verilator") != key
    monkeypatch.undo()
    monkeypatch.setattr(logic_run, "SOURCES", sources)
    monkeypatch.setattr(logic_run, "toolchain", lambda simulator: [("tool", "Verilator 5.048"), ("cocotb", "2.1.0")])
    assert logic_run.build_key("verilator") != key


def test_key_follows_a_source_added_or_renamed(sources, monkeypatch, tmp_path):
    key = logic_run.build_key("verilator", root=tmp_path)
    extra = tmp_path / "rtl" / "c.sv"
    extra.write_text("module c; endmodule\n")
    monkeypatch.setattr(logic_run, "SOURCES", sources + [extra])
    assert logic_run.build_key("verilator", root=tmp_path) != key
    renamed = tmp_path / "rtl" / "d.sv"
    sources[1].rename(renamed)
    monkeypatch.setattr(logic_run, "SOURCES", [sources[0], renamed])
    assert logic_run.build_key("verilator", root=tmp_path) != key


def test_key_refuses_a_missing_source(sources):
    sources[0].unlink()
    with pytest.raises(logic_run.SimulationError, match="a.sv"):
        logic_run.build_key("verilator")


def test_the_first_run_builds_and_the_next_reuses(sources, tmp_path):
    builder = CountingBuilder()
    first = logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    second = logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    assert builder.calls == 1
    assert first.folder == second.folder == tmp_path / "train" / logic_run.build_key("verilator")
    assert second.simulator == "verilator"
    stamp = json.loads((first.folder / logic_run.STAMP).read_text())
    assert stamp["key"] == first.folder.name


def test_a_changed_source_gets_its_own_build(sources, tmp_path):
    builder = CountingBuilder()
    first = logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    sources[0].write_text("module a; wire w; endmodule\n")
    second = logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    assert builder.calls == 2
    assert first.folder != second.folder
    assert (first.folder / logic_run.STAMP).is_file()


def test_a_folder_without_its_stamp_is_rebuilt(sources, tmp_path):
    folder = tmp_path / "train" / logic_run.build_key("verilator")
    folder.mkdir(parents=True)
    (folder / "half_written.o").write_text("")
    builder = CountingBuilder()
    build = logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    assert builder.calls == 1
    assert not (folder / "half_written.o").exists()
    assert (build.folder / logic_run.STAMP).is_file()


def test_a_failed_build_raises_and_leaves_no_stamp(sources, tmp_path):
    with pytest.raises(logic_run.SimulationError, match="build failed, see .*build.log"):
        logic_run.shared_build("verilator", base=tmp_path / "train", builder=CountingBuilder(fail=True))
    folder = tmp_path / "train" / logic_run.build_key("verilator")
    assert not (folder / logic_run.STAMP).exists()
    assert "build failed" in (folder / logic_run.FAILED).read_text()

    # a later run did not wait for the failed one, so it tries again
    builder = CountingBuilder()
    logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
    assert builder.calls == 1
    assert not (folder / logic_run.FAILED).exists()


def test_runs_waiting_for_a_failed_build_fail_with_its_message(sources, tmp_path, monkeypatch):
    waiting = threading.Event()
    real_flock = logic_run.fcntl.flock

    def flock(file, operation):
        if not operation & logic_run.fcntl.LOCK_NB:
            waiting.set()
        return real_flock(file, operation)

    monkeypatch.setattr(logic_run.fcntl, "flock", flock)
    builder = CountingBuilder(fail=True, hold=lambda: waiting.wait(timeout=30))
    errors = []

    def train():
        try:
            logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder)
        except logic_run.SimulationError as error:
            errors.append(str(error))

    first = threading.Thread(target=train)
    first.start()
    second = threading.Thread(target=train)
    second.start()
    first.join(timeout=60)
    second.join(timeout=60)
    assert not first.is_alive() and not second.is_alive()
    assert builder.calls == 1
    assert len(errors) == 2
    assert any("failed while this run waited" in error and "build.log" in error for error in errors)


def test_threads_started_together_build_once(sources, tmp_path):
    start = threading.Barrier(6)
    builder = CountingBuilder()
    folders = []

    def train():
        start.wait()
        folders.append(logic_run.shared_build("verilator", base=tmp_path / "train", builder=builder).folder)

    threads = [threading.Thread(target=train) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=60)
    assert builder.calls == 1
    assert len(folders) == 6 and len(set(folders)) == 1
    assert (folders[0] / "link_top").read_text() == "image\n"


def _train_in_a_process(base, count, start):
    def builder(folder, simulator, jobs):
        with open(count, "a") as file:
            file.write("build\n")
        (folder / "link_top").write_text("image\n")

    start.wait()
    build = logic_run.shared_build("verilator", base=base, builder=builder)
    assert (build.folder / "link_top").read_text() == "image\n"


def test_processes_started_together_build_once(sources, tmp_path):
    context = multiprocessing.get_context("fork")
    start = context.Barrier(4)
    count = tmp_path / "count.txt"
    workers = [context.Process(target=_train_in_a_process, args=(tmp_path / "train", count, start))
               for _ in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(timeout=60)
    assert [worker.exitcode for worker in workers] == [0] * 4
    assert count.read_text() == "build\n"


def test_key_refuses_a_simulator_without_a_version(monkeypatch):
    def missing(command, **options):
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(logic_run.subprocess, "run", missing)
    with pytest.raises(logic_run.SimulationError, match="verilator gives no version"):
        logic_run.build_key("verilator")
