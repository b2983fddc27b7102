"""Named mismatch samples: repeatability, sigma, coverage and bad netlists."""
import math
import pathlib

import numpy as np
import pytest

import mismatch

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CELLS = CASES / "slicer_cells.spice"
ROOT = CASES.parent.parent
PATHS = {"amp": "xhyb.xamp", "slicer0": "xrx.xsa0", "slicer1": "xrx.xsa1"}


def volts(shifts):
    return {(shift.role, shift.device): shift.volts for shift in shifts}


# repeatability

def test_same_name_same_sample():
    first = mismatch.draw("s01", PATHS, CELLS)
    second = mismatch.draw("s01", PATHS, CELLS.read_text())
    third = mismatch.draw("s01", PATHS, str(CELLS))
    assert volts(first) == volts(second) == volts(third)


def test_sample_follows_role_not_path():
    here = volts(mismatch.draw("lane", PATHS, CELLS))
    there = volts(mismatch.draw("lane", {"slicer1": "xslice.xrx.xsa1", "amp": "xq"}, CELLS))
    for key, value in there.items():
        assert here[key] == value


def test_different_names_different_samples():
    first = volts(mismatch.draw("s01", PATHS, CELLS))
    second = volts(mismatch.draw("s02", PATHS, CELLS))
    assert all(first[key] != second[key] for key in first)


def test_slicers_differ_within_one_sample():
    sample = volts(mismatch.draw("s01", PATHS, CELLS))
    assert sample[("slicer0", "n1")] != sample[("slicer1", "n1")]


# sigma

def test_sigma_one_fin_and_four_fins():
    shifts = [shift for index in range(1500)
              for shift in mismatch.draw(f"sigma{index}", {"slicer0": "xsa"}, CELLS)]
    one = np.array([shift.volts for shift in shifts if shift.nfin == 1])
    four = np.array([shift.volts for shift in shifts if shift.nfin == 4])
    assert one.std() == pytest.approx(0.022, rel=0.06)
    assert four.std() == pytest.approx(0.011, rel=0.06)
    assert abs(one.mean()) < 0.002
    assert mismatch.one_fin_sigma(shifts) == pytest.approx(0.022, rel=0.05)


def test_each_sample_carries_the_stated_sigma():
    for name in ("s01", "s02", "lane"):
        shifts = mismatch.draw(name, dict(PATHS, latch0="xsr0", latch1="xsr1"), CELLS)
        assert mismatch.one_fin_sigma(shifts) == pytest.approx(0.022, rel=1e-9)


def test_one_fin_sigma_known_answer():
    shifts = [mismatch.Shift("slicer0", "x", "n1", 4, 0.01), mismatch.Shift("slicer0", "x", "n2", 1, -0.02)]
    assert mismatch.one_fin_sigma(shifts) == pytest.approx(0.02)


def test_one_fin_sigma_needs_data():
    with pytest.raises(mismatch.MismatchError):
        mismatch.one_fin_sigma([mismatch.Shift("slicer0", "x", "n1", 1, 0.01)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.one_fin_sigma([mismatch.Shift("slicer0", "x", "n1", 1, math.nan)] * 2)


# coverage

def test_every_device_of_every_instance():
    shifts = mismatch.draw("s01", dict(PATHS, latch0="xrx.xsr0"), CELLS)
    lines = mismatch.alter_lines(shifts)
    expected = {
        "n.xhyb.xamp.n1", "n.xhyb.xamp.n2", "n.xrx.xsr0.n1",
        *(f"n.xrx.xsa{slicer}.n{device}" for slicer in (0, 1) for device in (1, 2, 3, 4)),
    }
    found = {line.split("@")[1].split("[")[0] for line in lines}
    assert found == expected
    assert all(line.startswith("alter @n.") and "[delvtrand]=" in line for line in lines)
    nfins = {(shift.role, shift.device): shift.nfin for shift in shifts}
    assert nfins[("slicer0", "n2")] == 4 and nfins[("amp", "n1")] == 1


def test_alter_value_is_the_shift():
    shift = mismatch.Shift("slicer0", "xslice.xrx.xsa0", "n2", 10, -0.0031)
    assert mismatch.alter_lines([shift]) == ["alter @n.xslice.xrx.xsa0.n2[delvtrand]=-3.100000e-03"]


def test_project_cells_are_covered():
    netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    assert netlists, "run make netlist first"
    shifts = mismatch.draw("lane", mismatch.LANE_PATHS, netlists)
    counts = {}
    for shift in shifts:
        counts[shift.role] = counts.get(shift.role, 0) + 1
    for role, cell in mismatch.ROLES.items():
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        assert counts[role] == sum(line.startswith("N") for line in text.splitlines())


# bad input

@pytest.mark.parametrize("name, message", [
    ("slicer_cells_no_ends.spice", "no .ends"),
    ("slicer_cells_bad_nfin.spice", "no plain integer nfin"),
    ("slicer_cells_no_devices.spice", "holds no transistor"),
    ("slicer_cells_twice.spice", "defined twice"),
    ("slicer_cells_no_latch.spice", "no subcircuit sr_latch"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.draw("s01", {"slicer0": "xsa0"}, CASES / name)


def test_missing_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError, match="no subcircuit"):
        mismatch.draw("s01", {"slicer0": "xsa0"}, ".subckt other a b\nN1 a b b b nmos_lvt l=20n nfin=1\n.ends\n")


def test_missing_file_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw("s01", {"slicer0": "xsa0"}, CASES / "slicer_absent.spice")


@pytest.mark.parametrize("paths", [{}, {"bogus": "xq"}, {"slicer0": "xrx.n1"}, {"slicer0": ""}])
def test_bad_paths_fail(paths):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw("s01", paths, CELLS)


@pytest.mark.parametrize("seed", ["", None, 3])
def test_bad_seed_fails(seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(seed, PATHS, CELLS)


def test_check_log():
    mismatch.check_log("Doing analysis at TEMP = 25\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_log("Error: no such device or model name n.xq.n1\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_log("Error: no such parameter delvtrandx.\n")
