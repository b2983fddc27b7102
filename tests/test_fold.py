import pathlib

import numpy as np
import pytest

import corner
import fold
import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "fold"


def case(name):
    return (CASES / name).read_text()


def reversed_clusters(text):
    """The legs level with its clusters in the opposite order."""
    lines = text.splitlines()
    head, body, tail = lines[:2], lines[2:-2], lines[-2:]
    groups = [body[index:index + 3] for index in range(0, len(body), 3)]
    return "\n".join(head + [line for group in reversed(groups) for line in group] + tail) + "\n"


def instances(text, cell):
    _, body, _ = fold.subckts(text)[cell]
    return [line for line in body if line.startswith("X")]


# grouping

@pytest.mark.parametrize("order", ["drawn", "reversed"])
def test_four_identical_legs_fold_and_the_heavier_one_stays(order):
    level = case("legs.sp") if order == "drawn" else reversed_clusters(case("legs.sp"))
    text, removed = fold.fold(level, "legs", case("inv.sp"))
    assert removed == 3
    lines = instances(text, "legs")
    assert sorted(line.split()[-1] for line in lines) == ["inv", "inv", "inv_m4", "inv_m4"]
    assert "Xa2 in a2 vdd vss inv" in lines and "Xb2 a2 out vdd vss inv" in lines
    body = fold.subckts(text)["legs"][1]
    assert "Cw_a2 a2 vss 2f" in body
    assert sum(line.startswith("Cw_a") and line.endswith("1f m=4") for line in body) == 1
    assert "Cw_out out vss 1f" in body
    leaf = fold.subckts(text)["inv_m4"][1]
    assert len(leaf) == 4 and all(line.endswith(" m=4") for line in leaf)


def test_legs_on_different_shared_nets_stay_apart():
    text, removed = fold.fold(case("shared_nets.sp"), "split", case("inv.sp"))
    assert removed == 0
    assert all(line.split()[-1] == "inv" for line in instances(text, "split"))


# refused input

@pytest.mark.parametrize("level, leaves, cell", [
    ("legs.sp", "multiplied_leaf.sp", "legs"),
    ("unclosed.sp", "inv.sp", "legs"),
    ("source_line.sp", "inv.sp", "legs"),
    ("legs.sp", "inv.sp", "nocell"),
])
def test_input_that_cannot_be_folded_raises(level, leaves, cell):
    with pytest.raises(fold.FoldError):
        fold.fold(case(level), cell, case(leaves))


def test_a_missing_leaf_raises():
    with pytest.raises(fold.FoldError):
        fold.fold(case("legs.sp"), "legs", "")


# equivalence in ngspice

def test_folded_legs_give_the_same_waves(tmp_path):
    folded, removed = fold.fold(case("legs.sp"), "legs", case("inv.sp"))
    assert removed == 3
    waves = {}
    for name, level in (("drawn", case("legs.sp")), ("folded", folded)):
        deck = "\n".join([
            "fold check", corner.header("tt_25c"), case("inv.sp"), level,
            "Vdd vdd 0 0.7", "Vin in 0 pulse(0 0.7 20p 10p 10p 40p 100p)",
            "X1 in out vdd 0 legs", "Cl out 0 5f",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "tran 0.5p 300p 0 0.5p", "wrdata out.dat v(out) i(vdd)", ".endc", ".end"])
        corner.run(deck, tmp_path / name)
        waves[name] = measure.read_wrdata(tmp_path / name / "out.dat", ["v(out)", "i(vdd)"], layout="single")
    (t_drawn, drawn), (t_folded, folded_waves) = waves["drawn"], waves["folded"]
    assert np.array_equal(t_drawn, t_folded)
    assert np.ptp(drawn["v(out)"]) > 0.5
    assert np.max(np.abs(drawn["v(out)"] - folded_waves["v(out)"])) < 1e-8
    assert np.max(np.abs(drawn["i(vdd)"] - folded_waves["i(vdd)"])) < 1e-9
