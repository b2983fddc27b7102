"""Builds the two-end logic bench in Icarus or Verilator and runs its cocotb cases."""
import fcntl
import hashlib
import json
import os
import pathlib
import shutil
import subprocess
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [TB / "link_end.sv", TB / "link_top.sv"]
SIMULATORS = ("icarus", "verilator")
TOPLEVEL = "link_top"
# The RTL has no timescale of its own, so Verilator takes the bench's for it.
OPTIONS = {"icarus": dict(build_args=["-g2012"]),
           "verilator": dict(build_args=["--timing"], timescale=("1ps", "1ps"))}
SHARED = ROOT / "build" / "sim"
# Verilator has no X, so a run can start every variable at a random value (fixed seed)
# instead of zero; the outcome must then not depend on the power-up state.
RANDOM_POWER_UP = ("+verilator+rand+reset+2", "+verilator+seed+7")
STAMP = "built.json"
FAILED = "failed.txt"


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
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=folder, always=always,
                 log_file=folder / "build.log", **OPTIONS[simulator])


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
        raise SimulationError(f"{simulator} build failed, see {folder / 'build.log'}: {error}") from None
    return Build(folder, simulator)


def toolchain(simulator):
    """What else goes into a build besides the sources: the tool's version and cocotb's glue."""
    try:
        import cocotb
        import cocotb_tools.config
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from None
    tool = ["iverilog", "-V"] if simulator == "icarus" else ["verilator", "--version"]
    try:
        version = subprocess.run(tool, capture_output=True, text=True, check=True).stdout.splitlines()[0]
    except (OSError, subprocess.CalledProcessError, IndexError) as error:
        raise SimulationError(f"{tool[0]} gives no version: {error}") from None
    parts = [("tool", version), ("cocotb", cocotb.__version__), ("cocotb libs", str(cocotb_tools.config.libs_dir))]
    if simulator == "verilator":
        main = cocotb_tools.config.share_dir / "lib" / "verilator" / "verilator.cpp"
        try:
            parts.append(("verilator.cpp", main.read_text()))
        except OSError as error:
            raise SimulationError(f"cocotb's Verilator main is unreadable: {error}") from None
    return parts


def build_key(simulator, sources=None, root=ROOT):
    """Hash of every source's name and content, the build options and the toolchain."""
    digest = hashlib.sha256()

    def add(label, data):
        data = data.encode() if isinstance(data, str) else data
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)

    add("simulator", simulator)
    add("toplevel", TOPLEVEL)
    add("options", json.dumps(OPTIONS[simulator], sort_keys=True))
    for label, value in toolchain(simulator):
        add(label, value)
    for path in SOURCES if sources is None else sources:
        path = pathlib.Path(path)
        try:
            content = path.read_bytes()
        except OSError as error:
            raise SimulationError(f"bench source unreadable: {error}") from None
        add(str(path.relative_to(root)) if path.is_relative_to(root) else path.name, content)
    return digest.hexdigest()[:20]


def shared_build(simulator="verilator", jobs=2, base=None, builder=None):
    """The bench built once for every run on the machine with the same sources and options.

    The build lies in base/<key> (build/sim/train_<simulator>/<key> by default) and is
    made under an exclusive lock on <key>.lock beside it, so runs that start together
    wait for one build. built.json is written last and marks a finished build. A build
    that fails leaves failed.txt, and every run that waited for it fails with its message.
    A run that did not have to wait tries again."""
    base = pathlib.Path(base) if base else SHARED / f"train_{simulator}"
    builder = builder or build
    key = build_key(simulator)
    folder = base / key
    base.mkdir(parents=True, exist_ok=True)
    with open(base / f"{key}.lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            waited = False
        except BlockingIOError:
            fcntl.flock(lock, fcntl.LOCK_EX)
            waited = True
        if (folder / STAMP).is_file():
            return Build(folder, simulator)
        if waited and (folder / FAILED).is_file():
            raise SimulationError(f"the shared {simulator} build {folder} failed while this run waited for it: "
                                  f"{(folder / FAILED).read_text().strip()}")

        # a folder without its stamp is a half-written or failed build
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        begin = cpu_seconds()
        try:
            builder(folder, simulator, jobs)
        except SimulationError as error:
            (folder / FAILED).write_text(f"{error}\n")
            raise
        stamp = dict(key=key, simulator=simulator, cpu_seconds=round(cpu_seconds() - begin, 1))
        (folder / STAMP).write_text(json.dumps(stamp, indent=1) + "\n")
        return Build(folder, simulator)


def run_case(build, case, plusargs=()):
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
        runner.test(test_module="logic_cases", hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                    build_dir=build.folder, test_dir=out, results_xml=str(out / "results.xml"),
                    log_file=out / "sim.log", extra_env={"LOGIC_CASE_CONFIG": str(config)},
                    plusargs=list(plusargs))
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
