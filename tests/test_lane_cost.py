import pathlib

import numpy as np
import pytest

import lane
import lane_cost

LOG = """Transient iterations = 9684

Transient timepoints = 2644

Accepted timepoints = 2635

Rejected timepoints = 9
"""


def deck():
    cells = sorted((pathlib.Path(__file__).resolve().parent.parent / "build" / "xschem").glob("*.spice"))
    assert cells, "run make netlist first"
    env = dict(header="* header\n", netlist="* cells\n", vdd=0.7, netlist_files=cells)
    plan = lane.make_plan(0.7, far_from=lane_cost.FAR_FROM_BIT, far_bits=16, rep_on=lane_cost.REPLICA_ON_BIT)
    codes = dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=8)
    return lane.build_deck(env, plan, codes, 1e-9)


def test_statistics_known_answer():
    assert lane_cost.statistics(LOG) == dict(iterations=9684, points=2644, accepted=2635, rejected=9)


@pytest.mark.parametrize("missing", ["Transient iterations", "Rejected timepoints"])
def test_statistics_missing_line_raises(missing):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing))
    with pytest.raises(lane_cost.CostError):
        lane_cost.statistics(text)


def test_statistics_garbled_value_raises():
    with pytest.raises(lane_cost.CostError):
        lane_cost.statistics(LOG.replace("= 9684", "= nan"))


def test_partner_and_neighbours_come_out_of_the_deck():
    text = deck()
    edited = lane_cost.edited_deck(text, ["partner", "neighbours"], {})
    assert "Xckf_out_rx" in text and "Xckf_out_rx" not in edited
    assert "v(ckf_out_far)" not in edited
    assert "Xn1a n1a_in n1_a vdd_bench 0 far_end" in text
    assert "Rn1a n1a_in n1_a 50" in edited
    assert not any(line.startswith("Xn") for line in edited.splitlines())
    assert "Vn3b n3b_in 0 pwl(0 0 5.00000e-11 {vdd/2})" in edited


def test_replaced_levels_drop_what_they_name(tmp_path):
    levels = lane_cost.replaced_levels(["deskew", "replica_legs", "fck_drv"], tmp_path)
    rxclk = levels["spice/rxclk.sp"].read_text()
    assert rxclk.count("dsk_cell") == 2 and "X16 line1 line16" in rxclk
    assert "rep_leg" not in levels["spice/replica.sp"].read_text()
    assert "fck_drv" not in levels["spice/niaplex_slice.sp"].read_text()


def test_a_part_missing_from_the_deck_raises():
    text = deck().replace("Xckf_out_pad", "Xother_pad")
    with pytest.raises(lane_cost.CostError):
        lane_cost.edited_deck(text, ["partner"], {})


# wave differences against a reference run

def write_run(folder, shift, offset):
    """A lane.dat with a 6 GHz ck0 and ck180 late by shift and the slicer input up by offset."""
    folder.mkdir(parents=True)
    t = np.arange(0.0, 2e-9, 0.25e-12)
    period = 1 / 6e9
    ck0 = 0.7 * (((t - shift - period / 4) % period) < period / 2)
    ck180 = 0.7 * (((t - shift - 3 * period / 4) % period) < period / 2)
    rxp = 0.35 + 0.05 * np.sin(2 * np.pi * 3e9 * t) + offset
    columns = {"v(xslice.ck0)": ck0, "v(xslice.ck180)": ck180, "v(xslice.rxp)": rxp, "v(pad)": 0.3 + 0 * t}
    header = ["time"] + lane.SAVED
    rows = [[time] + [columns.get(name, np.zeros_like(t))[index] if name in columns else 0.35
                      for name in lane.SAVED] for index, time in enumerate(t)]
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / "lane.dat").write_text(text)
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_differences_known_answer_in_both_orders(tmp_path, order):
    late = write_run(tmp_path / "late", 1.5e-12, 0.003)
    early = write_run(tmp_path / "early", 0.0, 0.0)
    found = lane_cost.differences(*((late, early) if order == 1 else (early, late)), 0.7)
    assert found["ck0_shift_ps_median"] == pytest.approx(1.5 * order, abs=0.05)
    assert found["ck180_shift_ps_median"] == pytest.approx(1.5 * order, abs=0.05)
    assert found["ck0_shift_ps_max"] == pytest.approx(1.5, abs=0.05)
    assert found["slicer_input_mv_max"] == pytest.approx(3.0, abs=0.01)
    assert found["pad_mv_max"] == pytest.approx(0.0, abs=1e-6)


def test_differences_refuse_a_missing_run(tmp_path):
    early = write_run(tmp_path / "early", 0.0, 0.0)
    with pytest.raises(FileNotFoundError):
        lane_cost.differences(tmp_path / "none", early, 0.7)


def test_differences_refuse_unequal_edge_counts(tmp_path):
    early = write_run(tmp_path / "early", 0.0, 0.0)
    short = tmp_path / "short"
    short.mkdir()
    lines = (early / "lane.dat").read_text().splitlines()
    (short / "lane.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(lane_cost.CostError):
        lane_cost.differences(short, early, 0.7)


# folded driver

def test_lane_deck_holds_the_drawn_driver():
    lines = deck().splitlines()
    assert any(line.startswith(".include") and line.endswith("spice/driver.sp") for line in lines)
    assert not any("_m4" in line for line in lines)


def test_folded_levels_fold_the_driver_legs_in_fours():
    cells = sorted((pathlib.Path(__file__).resolve().parent.parent / "build" / "xschem").glob("*.spice"))
    lines = lane_cost.folded_levels(dict(netlist_files=cells)).splitlines()
    assert not any(line.startswith(".include") and line.endswith("spice/driver.sp") for line in lines)
    assert [line for line in lines if line.startswith("Xleg")] == ["Xleg0 g0 pad vdd vss sst_leg_m4",
                                                                    "Xleg4 g4 pad vdd vss sst_leg_m4"]
    assert "Xpre4 dq tx_idle vss g4 vdd vss pre_drv_m4" in lines
    start = lines.index(".subckt sst_leg_m4 g pad vdd vss")
    body = lines[start + 1:lines.index(".ends", start)]
    assert body and all(line.endswith(" m=4") for line in body)
