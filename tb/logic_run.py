"""Builds the two-end logic bench in Icarus or Verilator and runs its cocotb cases."""
import json
import os
import pathlib
import shutil
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [TB / "link_end.sv", TB / "link_top.sv"]
SIMULATORS = ("icarus", "verilator")


class SimulationError(RuntimeError):
    pass


class Build:
    """A compiled bench: its folder and the simulator that compiled it."""

    def __init__(self, folder, simulator):
        self.folder = pathlib.Path(folder)
        self.simulator = simulator


def _runner(simulator, jobs=2):
    if simulator not in SIMULATORS:
        raise SimulationError(f"unknown simulator {simulator!r}, expected one of {SIMULATORS}")
    try:
        import cocotb_tools.runner as runners
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from None
    tool = "iverilog" if simulator == "icarus" else "verilator"
    if shutil.which(tool) is None:
        raise SimulationError(f"{tool} is not on PATH")
    # cocotb runs make with up to four jobs for Verilator; hold it to ours
    runners.MAX_PARALLEL_BUILD_JOBS = max(1, jobs)
    return runners.get_runner(simulator)


def _build(runner, simulator, folder, always):
    if simulator == "icarus":
        runner.build(sources=SOURCES, hdl_toplevel="link_top", build_dir=folder,
                     build_args=["-g2012"], always=always, log_file=folder / "build.log")
    else:
        # The RTL has no timescale of its own, so Verilator takes the bench's for it.
        runner.build(sources=SOURCES, hdl_toplevel="link_top", build_dir=folder, build_args=["--timing"],
                     timescale=("1ps", "1ps"), always=always, log_file=folder / "build.log")


def build(folder, simulator="icarus", jobs=2):
    """Compile the bench once into folder; every case runs from that build."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner(simulator, jobs)
    try:
        _build(runner, simulator, folder, True)
    except SystemExit as error:
        raise SimulationError(f"{simulator} build failed, see {folder / 'build.log'}: {error}") from None
    except Exception as error:
        raise SimulationError(f"{simulator} build failed: {error}") from None
    return Build(folder, simulator)


def run_case(build, case):
    """Run one case; returns its result table, or raises SimulationError when no result came back."""
    if not isinstance(build, Build):
        build = Build(build, "icarus")
    out = pathlib.Path(case["out"])
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "trace.json"):
        (out / stale).unlink(missing_ok=True)
    config = out / "case.json"
    config.write_text(json.dumps(case, indent=1))
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = _runner(build.simulator)
    try:
        if build.simulator == "icarus":
            # the runner keeps its sources from build(), which finds the image up to date
            _build(runner, build.simulator, build.folder, False)
        runner.test(test_module="logic_cases", hdl_toplevel="link_top", hdl_toplevel_lang="verilog",
                    build_dir=build.folder, test_dir=out, results_xml=str(out / "results.xml"),
                    log_file=out / "sim.log", extra_env={"LOGIC_CASE_CONFIG": str(config)})
    except SystemExit:
        pass
    except Exception as error:
        raise SimulationError(f"case {case['name']} did not run: {error}") from None
    result = out / "result.json"
    if not result.exists():
        raise SimulationError(f"case {case['name']} wrote no result, see {out / 'sim.log'}")
    return json.loads(result.read_text())


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
