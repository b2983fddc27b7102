import math
import pathlib
import types

import numpy as np
import pytest

import alignment
import lane
import prbs

UI = lane.UI
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def stepped(cursors, step=UI / 8):
    """A pulse that holds each cursor for one UI from t = 0, flat across the UI's middle."""
    from model.pulses import Pulse
    values = np.concatenate([np.full(8, value) for value in cursors] + [[0.0]])
    return Pulse(values, step, 0.0)


def zero_pulse():
    from model.pulses import Pulse
    return Pulse(np.zeros(9), UI / 8, 0.0)


# worst pick

def test_worst_row_takes_the_hardest_pull_in_either_order():
    values = np.array([[0.2], [-0.3]])
    assert alignment.worst_row(values, [1]) == 1
    assert alignment.worst_row(values[::-1], [1]) == 0
    assert alignment.worst_row(values, [-1]) == 0
    assert alignment.worst_row(values[::-1], [-1]) == 1
    # two targets: the sum of the pulls counts, not either alone
    both = np.array([[-0.5, -0.4], [-0.3, 0.3], [0.1, 0.6]])
    assert alignment.worst_row(both, [1, -1]) == 1
    assert alignment.worst_row(both[::-1], [1, -1]) == 1


def test_worst_row_refuses_garbled_input():
    with pytest.raises(alignment.AlignmentError):
        alignment.worst_row(np.array([[np.nan], [0.1]]), [1])
    with pytest.raises(alignment.AlignmentError):
        alignment.worst_row(np.array([[0.1], [0.2]]), [0])
    with pytest.raises(alignment.AlignmentError):
        alignment.worst_row(np.array([[0.1], [0.2]]), [1, -1])
    with pytest.raises(alignment.AlignmentError):
        alignment.worst_row(np.zeros((0, 1)), [1])


def test_transmit_shift_known_answers():
    assert alignment.transmit_shift(10e-12, 100e-12, 20e-12, UI) == pytest.approx(70e-12)
    # the echo sits at the phase a whole number of UI after the shifted start
    shift = alignment.transmit_shift(40e-12, 1e-9, 70e-12, UI)
    assert 0 <= shift < UI
    assert ((1e-9 - 40e-12 - shift) - 70e-12) / UI == pytest.approx(round(((1e-9 - 40e-12 - shift) - 70e-12) / UI))
    with pytest.raises(alignment.AlignmentError):
        alignment.transmit_shift(math.nan, 1e-9, 0.0, UI)
    with pytest.raises(alignment.AlignmentError):
        alignment.transmit_shift(0.0, 1e-9, 0.0, 0.0)


# start states that put a known pattern at a known place

def test_neighbour_choice_puts_the_worst_bits_under_the_target():
    pulse = stepped([1.0, -0.5, 0.25])
    target = dict(time=50.5 * UI, symbol=1)
    choice = alignment.neighbour_choice(pulse, 0.0, [target], 0, 100, UI)
    bits = prbs.prbs15(100, choice["seed"])
    # bit 50 is under the main cursor, 49 and 48 one and two UI earlier
    assert bits[48:51] == [0, 1, 0]
    assert choice["values"] == [pytest.approx(-1.75)]
    assert choice["bounds"] == [pytest.approx(-1.75)]
    zero = alignment.neighbour_choice(pulse, 0.0, [dict(target, symbol=-1)], 0, 100, UI)
    assert prbs.prbs15(100, zero["seed"])[48:51] == [1, 0, 1]
    assert zero["values"] == [pytest.approx(1.75)]


def test_neighbour_choice_counts_its_grid_and_first_bit():
    pulse = stepped([1.0, -0.5, 0.25])
    # bit j starts at 0.3 UI + (20 + j) UI, so bit 30 sits under the main cursor at 50.8 UI
    choice = alignment.neighbour_choice(pulse, 0.3 * UI, [dict(time=50.8 * UI, symbol=1)], 20, 100, UI)
    assert prbs.prbs15(100, choice["seed"])[28:31] == [0, 1, 0]


def fake_link(pulse, edge=None):
    return types.SimpleNamespace(ui=UI, own_pulse=lambda codes, rep_en, level=0.0: (pulse, edge or zero_pulse(), 0.0))


@pytest.mark.parametrize("polarity", [1, -1])
def test_own_choice_puts_the_worst_bits_under_the_target(polarity):
    link = fake_link(stepped([1.0, 0.6, -0.3]))
    # own bit i starts at 2 UI + i UI, so bit 40 is under the main cursor at 42.5 UI
    choice = alignment.own_choice(link, {}, 2 * UI, polarity, [dict(time=42.5 * UI, symbol=-1)], [0.0])
    bits = np.array(prbs.prbs9(60, choice["seed"])[38:41])
    symbols = polarity * (2 * bits - 1)
    assert list(symbols) == [-1, 1, 1]
    assert choice["values"] == [pytest.approx(1.9)]
    assert choice["bounds"] == [pytest.approx(1.9)]


def test_own_choice_counts_the_edge_term_once():
    # an edge term of 0.2 wherever the bit changes: the worst for a zero is a change under the main cursor
    link = fake_link(stepped([0.0, 0.0]), stepped([0.2, 0.0]))
    choice = alignment.own_choice(link, {}, 0.0, 1, [dict(time=30.5 * UI, symbol=-1)], [0.0])
    bits = prbs.prbs9(40, choice["seed"])
    assert bits[29] != bits[30]
    assert choice["values"] == [pytest.approx(0.2)]
    assert choice["bounds"] == [pytest.approx(0.2)]


# target bits on the synthetic model

@pytest.fixture
def synthetic():
    import model
    link = model.Link.load(CASES / "pulses_synthetic.json")
    codes = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)
    plan = lane.make_plan(0.7, far_from=20, far_bits=200)
    return link, codes, lane.symbols_of(plan["far"]["bits"], 20)


def test_target_bits_take_the_worst_far_run_of_each_level(synthetic):
    from model.link import superpose
    link, codes, far = synthetic
    targets = alignment.target_bits(link, codes, far, 40, 180)
    assert [target["symbol"] for target in targets] == [1, -1]
    times, slicers = alignment.sample_times(link, codes, far.size)
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    labels = np.round((times - centre) / UI).astype(int)
    inside = (labels >= 40) & (labels <= 180)
    values = superpose(link.far, far, times[inside], UI)
    for target in targets:
        mine = far[labels[inside]] == target["symbol"]
        assert target["symbol"] * target["far"] == pytest.approx(np.min(target["symbol"] * values[mine]))
        assert 40 <= target["bit"] <= 180 and far[target["bit"]] == target["symbol"]


def test_target_bits_refuse_silent_and_outside_spans(synthetic):
    link, codes, far = synthetic
    with pytest.raises(alignment.AlignmentError):
        alignment.target_bits(link, codes, far, 10, 100)
    with pytest.raises(alignment.AlignmentError):
        alignment.target_bits(link, codes, far, 40, far.size)
    with pytest.raises(alignment.AlignmentError):
        alignment.target_bits(link, codes, far, 100, 40)


def test_chosen_states_reach_their_bounds_on_the_synthetic_model(synthetic):
    link, codes, far = synthetic
    case = alignment.choose_phase(link, codes, far, (40, 180), 3.3 * UI)
    own_start = 3.3 * UI + case["shift"]
    states = alignment.choose_states(link, codes, far, case["targets"], own_start, 1, 20, 200)
    for choice in [states["own"]] + list(states["neighbours"].values()):
        for value, bound in zip(choice["values"], choice["bounds"]):
            assert abs(value) <= abs(bound) + 1e-12
            assert value == pytest.approx(bound, abs=0.02 * abs(bound) + 1e-9)
    # the far-end neighbours stay on the far data's grid
    assert states["neighbours"]["n1b"]["start"] == 0.0 and states["neighbours"]["n3b"]["start"] == 0.0
    lines = dict(alignment.describe(dict(case, states=states)))
    assert lines["alignment_own_seed"] == states["own"]["seed"]
    assert "alignment_target1_n3a_mv" in lines


@pytest.mark.parametrize("dsk", [64, 30])
def test_aligned_bits_meet_the_clocked_peak_distortion_eye(synthetic, dsk):
    link, _, far = synthetic
    codes = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=dsk)
    case = alignment.choose_phase(link, codes, far, (40, 180), 3.3 * UI)
    own_start = 3.3 * UI + case["shift"]
    states = alignment.choose_states(link, codes, far, case["targets"], own_start, 1, 20, 200)
    starts = {name: choice["start"] for name, choice in states["neighbours"].items()}
    times, _ = alignment.sample_times(link, codes, far.size)
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    labels = np.round((times - centre) / UI).astype(int)
    times = times[(labels >= 30) & (labels <= 210)]

    def eye(own_seed, seeds):
        own = lane.symbols_of(prbs.prbs9(300, own_seed))
        neighbours = {name: lane.symbols_of(prbs.prbs15(200, seed), 20) for name, seed in seeds.items()}
        return link.eye_for_bits(codes, far, times, own=own, own_start=own_start, neighbours=neighbours,
                                 neighbour_starts=starts)["eye_height_mv"]

    bound = 1e3 * alignment.reach_eye(link, codes, own_start, link.clock_delays(dsk), starts)[0]
    assert 1e3 * case["reach"] == pytest.approx(bound)
    aligned = eye(states["own"]["seed"], {name: choice["seed"] for name, choice in states["neighbours"].items()})
    assert aligned == pytest.approx(bound, abs=1e-6)
    # the earlier lanes' seeds and others never go below the bound
    assert eye(lane.OWN_SEED, lane.NEIGHBOUR_SEEDS) >= bound - 1e-6
    for own_seed, seed in ((5, 77), (300, 20000), (511, 32767)):
        assert eye(own_seed, {name: seed for name in lane.NEIGHBOUR_SEEDS}) >= bound - 1e-6


def test_worst_reach_eye_takes_the_lowest_echo_phase(synthetic):
    link, codes, _ = synthetic
    phases = link.clock_delays(codes["dsk"])
    height, move = alignment.worst_reach_eye(link, codes, 3.3 * UI, phases, steps=20)
    heights = [alignment.reach_eye(link, codes, 3.3 * UI + step * UI / 20, phases,
                                   alignment.all_starts(link, 3.3 * UI + step * UI / 20))[0] for step in range(20)]
    assert height == pytest.approx(min(heights))
    assert move == pytest.approx(int(np.argmin(heights)) * UI / 20)
    # the worst over the phase does not depend on where the sweep starts
    assert alignment.worst_reach_eye(link, codes, 3.3 * UI + move, phases, steps=20)[0] == pytest.approx(height)
    with pytest.raises(alignment.AlignmentError):
        alignment.worst_reach_eye(link, codes, 0.0, phases, steps=0)
