"""Slew and lag measures of the logic in Icarus, on known answers."""
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"


def run_cases(folder, top, sources, module, count):
    runner_module = pytest.importorskip("cocotb_tools.runner")
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    runner = runner_module.get_runner("icarus")
    runner.build(sources=[RTL / name for name in sources], hdl_toplevel=top, build_dir=folder,
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    results = folder / "results.xml"
    if str(TB) not in sys.path:
        sys.path.insert(0, str(TB))
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                    results_xml=str(results), log_file=folder / "sim.log")
    except SystemExit:
        # the runner exits on a failed case; the results file says which
        pass
    assert results.exists(), f"no results, see {folder / 'sim.log'}"
    cases = {case.get("name"): [child.tag for child in case]
             for case in ElementTree.parse(results).getroot().iter("testcase")}
    assert len(cases) == count, cases
    failed = sorted(name for name, tags in cases.items() if {"failure", "error", "skipped"} & set(tags))
    assert not failed, f"failed cases {failed}, see {folder / 'sim.log'}"


def test_edge_window(tmp_path):
    run_cases(tmp_path, "train_meas", ["bit_count16.sv", "prbs7_check.sv", "train_meas.sv"],
              "train_meas_cases", 6)


def test_slew_pick(tmp_path):
    run_cases(tmp_path, "slew_pick", ["slew_pick.sv"], "slew_pick_cases", 5)
