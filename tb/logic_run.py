"""Builds the two-end logic bench in Icarus and runs its cocotb cases."""
import json
import os
import pathlib
import shutil
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [TB / "link_end.sv", TB / "link_top.sv"]


class SimulationError(RuntimeError):
    pass


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from None
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    return get_runner("icarus")


def _build(runner, folder, always):
    runner.build(sources=SOURCES, hdl_toplevel="link_top", build_dir=folder,
                 build_args=["-g2012"], always=always, log_file=folder / "build.log")


def build(folder):
    """Compile the bench once into folder; every case runs from that build."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        _build(runner, folder, True)
    except SystemExit as error:
        raise SimulationError(f"Icarus build failed, see {folder / 'build.log'}: {error}") from None
    except Exception as error:
        raise SimulationError(f"Icarus build failed: {error}") from None
    return folder


def run_case(build_folder, case):
    """Run one case; returns its result table, or raises SimulationError when no result came back."""
    out = pathlib.Path(case["out"])
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "trace.json"):
        (out / stale).unlink(missing_ok=True)
    config = out / "case.json"
    config.write_text(json.dumps(case, indent=1))
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = _runner()
    try:
        # the runner keeps its sources from build(), which finds the image up to date
        _build(runner, build_folder, False)
        runner.test(test_module="logic_cases", hdl_toplevel="link_top", build_dir=build_folder,
                    test_dir=out, results_xml=str(out / "results.xml"), log_file=out / "sim.log",
                    extra_env={"LOGIC_CASE_CONFIG": str(config)})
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
