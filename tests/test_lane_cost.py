import pathlib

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
