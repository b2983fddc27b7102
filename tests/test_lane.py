import math
import pathlib

import numpy as np
import pytest

import lane
import measure
import prbs

UI = lane.UI
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def square(t, period, delay, vdd=0.7, edge=10e-12):
    """Clock rising at delay + k*period, with linear edges."""
    phase = ((t - delay) % period) / period
    high = np.clip(np.minimum(phase * period / edge, (period / 2 - phase * period) / edge + 1), 0, 1)
    return vdd * high


def nrz(t, bits, start, ui=UI, edge=10e-12, high=0.1, low=-0.1):
    """NRZ wave of bits from start, linear edges centred on the bit boundaries."""
    bits = np.asarray(bits)
    position = (t - start) / ui
    index = np.clip(np.floor(position).astype(int), 0, bits.size - 1)
    level = np.where(bits[index] == 1, high, low)
    previous = np.where(bits[np.clip(index - 1, 0, bits.size - 1)] == 1, high, low)
    into = (position - np.floor(position)) * ui
    blend = np.clip(into / edge + 0.5, 0, 1)
    after_half = into > ui - edge / 2
    following = np.where(bits[np.clip(index + 1, 0, bits.size - 1)] == 1, high, low)
    out = previous + (level - previous) * blend
    out = np.where(after_half, level + (following - level) * ((into - ui) / edge + 0.5), out)
    return out


# stimulus

def test_nrz_points_edges_sit_on_bit_boundaries():
    points = lane.nrz_points([0, 0, 1, 1, 0], t0=1e-9, ui=100e-12, edge=10e-12)
    assert points[0] == (0.0, 0)
    assert points[1] == pytest.approx((1e-9 + 200e-12 - 5e-12, 0))
    assert points[2] == pytest.approx((1e-9 + 200e-12 + 5e-12, 1))
    assert points[3] == pytest.approx((1e-9 + 400e-12 - 5e-12, 1))
    assert points[4] == pytest.approx((1e-9 + 400e-12 + 5e-12, 0))
    assert len(points) == 5


def test_ramped_rises_with_the_supply():
    points = lane.ramped([(0.0, 0.35), (1e-9, 0.35), (1.015e-9, 0.7)])
    assert points == [(0.0, 0.0), (lane.RAMP, 0.35), (1e-9, 0.35), (1.015e-9, 0.7)]
    with pytest.raises(lane.LaneError):
        lane.ramped([(0.0, 0.35), (0.2 * lane.RAMP, 0.35), (1e-9, 0.7)])


def test_clock_points_idle_then_rise_at_even_bits():
    points = lane.clock_points(0.7, t0=0.0, total_bits=6, start_bit=1, edge=10e-12)
    assert points[0] == (0.0, 0.35)
    rising = [points[i][0] for i in range(1, len(points), 2) if points[i + 1][1] > points[i][1]]
    falling = [points[i][0] for i in range(1, len(points), 2) if points[i + 1][1] < points[i][1]]
    # mid-rail to low at the first boundary, then rising at even ones
    assert falling == pytest.approx([UI - 5e-12, 3 * UI - 5e-12, 5 * UI - 5e-12])
    assert rising == pytest.approx([2 * UI - 5e-12, 4 * UI - 5e-12])


def test_code_bits_is_lsb_first():
    assert lane.code_bits(6, 4) == [0, 1, 1, 0]
    assert lane.code_bits(-3 & 0x3F, 6) == [1, 0, 1, 1, 1, 1]


def test_level_source_ramps_high_levels_only():
    assert lane.level_source("Va", "a", 0) == "Va a 0 0"
    assert lane.level_source("Vb", "b", 0.7) == f"Vb b 0 pwl(0 0 {lane.RAMP:.5e} 0.70000)"


def test_control_sources_state_every_pin():
    lines = lane.control_sources(0.7, dict(trim0=-1, trim1=2, rep_str=17, rep_slew=2, dsk=65), None)
    text = "\n".join(lines)
    high = f"pwl(0 0 {lane.RAMP:.5e} 0.70000)"
    assert f"Vtrim0_5 trim0_5 0 {high}" in text
    assert f"Vtrim1_1 trim1_1 0 {high}" in text and "Vtrim1_0 trim1_0 0 0\n" in text
    assert f"Vrep_str0 rep_str0 0 {high}" in text and f"Vrep_str4 rep_str4 0 {high}" in text
    assert f"Vdsk6 dsk6 0 {high}" in text and "Vdsk1 dsk1 0 0\n" in text
    assert "Vrep_en rep_en 0 0" in text
    assert len(lines) == 5 + 2 + 12 + 7 + 1


def test_replica_must_come_on_after_the_ramp():
    codes = dict(trim0=0, trim1=0, rep_str=0, rep_slew=0, dsk=0)
    line = lane.control_sources(0.7, codes, 1e-9)[-1]
    assert line == "Vrep_en rep_en 0 pwl(0 0 1.00000e-09 0 1.02000e-09 0.7)"
    with pytest.raises(lane.LaneError):
        lane.control_sources(0.7, codes, 0.0)


def test_plan_timeline():
    plan = lane.make_plan(0.7)
    assert plan["total_bits"] == lane.FAR_FROM_BIT + lane.FAR_BITS
    assert plan["far"]["levels"][:lane.FAR_FROM_BIT] == [0.35] * lane.FAR_FROM_BIT
    assert plan["rep_en_at"] == pytest.approx(lane.T0 + lane.REPLICA_ON_BIT * UI)
    # own data reaches the pad before the static window opens
    assert plan["first_own_centre"] < lane.bit_time(plan, lane.STATIC_WINDOW[0]) - 4 * UI
    assert len(plan["own_bits"]) % 8 == 0 and len(plan["own_bits"]) >= plan["total_bits"]


def test_deck_starts_from_a_ramp_without_initial_conditions():
    env = dict(header="* header\n", netlist="* cells\n", vdd=0.7)
    plan = lane.make_plan(0.7)
    codes = dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=8)
    shifts = [lane.mismatch.Shift("slicer0", "xslice.xrx.xsa0", "n1", 2, 0.01)]
    text = lane.build_deck(env, plan, codes, 1e-9, shifts=shifts)
    lines = text.splitlines()
    assert not any(line.lower().startswith(".ic") for line in lines)
    assert f"Vdd_slice vdd_slice 0 pwl(0 0 {lane.RAMP:.5e} 0.7)" in lines
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)
    alter = lines.index("alter @n.xslice.xrx.xsa0.n1[delvtrand]=1.000000e-02")
    assert alter < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    # the transmit clock stays low through the ramp
    clock = next(line for line in lines if line.startswith("Vsrc_ck_tx6"))
    assert clock.split("pulse(")[1].split()[:3] == ["0", "0.7", f"{lane.TX_CLOCK.start:.5e}"]
    assert lane.TX_CLOCK.start > lane.RAMP


# transmit clock

def test_transmit_clock_delay_known_answer():
    clock = lane.TX_CLOCK
    t = np.arange(0, 3e-9, 0.5e-12)
    # ff_m20c as drawn to ss_105c with doubled wires
    for delay in (74e-12, 150e-12, 195e-12):
        wave = square(t, 8 * UI, clock.edge_time(0) + delay)
        wave[t < clock.edge_time(0)] = 0.0
        assert lane.transmit_clock_delay(t, wave, 0.7) == pytest.approx(delay + 5e-12, abs=0.5e-12)


def test_transmit_clock_delay_catches_the_other_state():
    clock = lane.TX_CLOCK
    t = np.arange(0, 3e-9, 0.5e-12)
    wave = square(t, 8 * UI, clock.edge_time(1) + 120e-12)
    wave[t < clock.edge_time(1)] = 0.0
    with pytest.raises(lane.LaneError):
        lane.transmit_clock_delay(t, wave, 0.7)
    # the fastest corner's other state, one ck_tx6 period after its 79 ps
    wave = square(t, 8 * UI, clock.edge_time(1) + 74e-12)
    wave[t < clock.edge_time(1)] = 0.0
    with pytest.raises(lane.LaneError):
        lane.transmit_clock_delay(t, wave, 0.7)
    with pytest.raises(ValueError):
        lane.transmit_clock_delay(t, np.zeros_like(t), 0.7)


# labelling and sampling

def test_label_offset_finds_the_far_bits():
    rng = np.random.default_rng(3)
    bits = list(rng.integers(0, 2, 200))
    t = np.arange(0, 200 * UI, 1e-12)
    index = np.clip((t / UI).astype(int), 0, 199)
    v = np.where(np.array(bits)[index] == 1, 0.08, -0.08)
    samples = (np.arange(40, 140) + 0.5) * UI
    offset, agreement = lane.label_offset(t, v, samples, bits, first_guess=43, span=6)
    assert offset == 40 and agreement == 1.0
    # the sign of the input matters: an inverted input can't agree everywhere
    offset, agreement = lane.label_offset(t, -v, samples, bits, first_guess=43, span=6)
    assert agreement < 0.8


def test_slicer_edges_merge_both_clocks_and_name_the_slicer():
    t = np.arange(0, 3e-9, 0.5e-12)
    ck0 = square(t, 2 * UI, 20e-12)
    ck180 = square(t, 2 * UI, 20e-12 + UI)
    edges, slicer = lane.slicer_edges(t, ck0, ck180, 0.7, (0.5e-9, 2.8e-9))
    assert np.allclose(np.diff(edges), UI, atol=0.5e-12)
    ck0_rising = lane.measure.edges(t, ck0, 0.35)
    assert np.allclose(edges[slicer == 0], ck0_rising[(ck0_rising >= 0.5e-9) & (ck0_rising <= 2.8e-9)])
    assert set(slicer[::2]) == {slicer[0]} and set(slicer[1::2]) == {1 - slicer[0]}
    with pytest.raises(lane.LaneError):
        lane.slicer_edges(t, ck0, ck0, 0.7, (0.5e-9, 2.8e-9))


# eye edges and sampling margins

@pytest.fixture
def data_eye():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 120)
    t = np.arange(0, 120 * UI, 0.25e-12)
    return t, nrz(t, bits, 0.0, edge=20e-12), bits


def test_eye_edges_known_answer(data_eye):
    t, v, bits = data_eye
    centres = (np.arange(10, 110) + 0.5) * UI
    labels = bits[10:110]
    # linear edges centred on the boundaries: the eye closes exactly at them
    left, right = lane.eye_edges(lane.trace(t, v), centres, labels)
    assert left == pytest.approx(-0.5, abs=0.005) and right == pytest.approx(0.5, abs=0.005)
    # sampling 0.2 UI late moves the right edge nearer, not the left
    left, right = lane.eye_edges(lane.trace(t, v), centres + 0.2 * UI, labels)
    assert left == pytest.approx(-0.7, abs=0.005) and right == pytest.approx(0.3, abs=0.005)
    assert lane.sampling_margin_ui(left, right) == pytest.approx(0.3, abs=0.005)
    left, right = lane.eye_edges(lane.trace(t, v), centres - 0.15 * UI, labels)
    assert left == pytest.approx(-0.35, abs=0.005) and right == pytest.approx(0.65, abs=0.005)


def test_eye_edges_take_the_lowest_one_and_the_highest_zero(data_eye):
    t, v, bits = data_eye
    centres = (np.arange(10, 110) + 0.5) * UI
    labels = bits[10:110]
    # a level dip that crosses zero in the late part of one bit, for a one and then a zero
    for value in (1, 0):
        bit = 10 + int(np.nonzero(labels == value)[0][3])
        late = (t > (bit + 0.75) * UI) & (t < (bit + 0.95) * UI)
        bent = v.copy()
        bent[late] = -v[late]
        left, right = lane.eye_edges(lane.trace(t, bent), centres, labels)
        assert left == pytest.approx(-0.5, abs=0.005)
        assert right == pytest.approx(0.25, abs=0.02)


def test_eye_edges_of_a_closed_eye_are_zero(data_eye):
    t, v, bits = data_eye
    centres = (np.arange(10, 110) + 0.5) * UI
    assert lane.eye_edges(lane.trace(t, v), centres, 1 - bits[10:110]) == (0.0, 0.0)


def test_eye_edges_refuse_garbled_input(data_eye):
    t, v, bits = data_eye
    centres = (np.arange(10, 110) + 0.5) * UI
    voltage = lane.trace(t, v)
    with pytest.raises(ValueError):
        lane.eye_edges(voltage, centres, bits[10:109])
    with pytest.raises(ValueError):
        lane.eye_edges(voltage, centres, np.ones(100, dtype=int))
    with pytest.raises(ValueError):
        lane.eye_edges(voltage, centres, bits[10:110] * 2)
    with pytest.raises(ValueError):
        lane.eye_edges(lambda times: np.zeros(3), centres, bits[10:110])
    with pytest.raises(ValueError):
        lane.eye_edges(voltage, np.full(100, np.nan), bits[10:110])


def test_sampling_margin_picks_the_nearer_edge():
    assert lane.sampling_margin_ui(-0.2, 0.5) == pytest.approx(0.2)
    assert lane.sampling_margin_ui(-0.5, 0.2) == pytest.approx(0.2)
    assert lane.sampling_margin_ui(0.0, 0.0) == 0.0
    with pytest.raises(ValueError):
        lane.sampling_margin_ui(0.1, 0.4)
    with pytest.raises(ValueError):
        lane.sampling_margin_ui(-0.4, -0.1)
    with pytest.raises(ValueError):
        lane.sampling_margin_ui(float("nan"), 0.3)


def test_model_error_pct():
    assert lane.model_error_pct(90, 100) == pytest.approx(10)
    assert lane.model_error_pct(110, 100) == pytest.approx(10)
    assert lane.model_error_pct(100, 50) == pytest.approx(100)
    assert lane.model_error_pct(50, 100) == pytest.approx(50)
    for model, transistors in ((50, 0), (50, -20), (float("nan"), 100), (50, float("inf"))):
        with pytest.raises(ValueError):
            lane.model_error_pct(model, transistors)


# own timing and echo phase

def test_pad_phase_known_answer_and_wrap():
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 64)
    t = np.arange(0, 64 * UI, 0.25e-12)
    for shift in (0.3 * UI, 0.95 * UI):
        v = nrz(t, bits, shift - UI, edge=10e-12)
        phase = lane.pad_phase(t, v, 0.0, (4 * UI, 60 * UI), 0.0)
        assert phase == pytest.approx(shift / UI, abs=0.01)
    v = nrz(t, bits, 0.3 * UI, edge=10e-12)
    assert lane.pad_phase(t, v, 0.0, (4 * UI, 60 * UI), 0.1 * UI) == pytest.approx(0.2, abs=0.01)
    with pytest.raises(lane.LaneError):
        lane.pad_phase(t, np.full_like(t, 0.1), 0.0, (4 * UI, 60 * UI), 0.0)


def test_own_timing_finds_bit_zero_and_polarity():
    own = prbs.prbs9(200, seed=0x1A5)
    t = np.arange(0, 80 * UI, 0.25e-12)
    start = -17.4 * UI
    dq = nrz(t, own, start, high=0.7, low=0.0)
    found, polarity = lane.own_timing(t, dq, 0.7, own, (30 * UI, 70 * UI))
    assert found == pytest.approx(start, abs=0.5e-12) and polarity == 1
    found, polarity = lane.own_timing(t, 0.7 - dq, 0.7, own, (30 * UI, 70 * UI))
    assert found == pytest.approx(start, abs=0.5e-12) and polarity == -1


def test_own_timing_refuses_other_bits():
    own = prbs.prbs9(200, seed=0x1A5)
    other = prbs.prbs7(200, seed=0x55)
    t = np.arange(0, 80 * UI, 0.25e-12)
    with pytest.raises(lane.LaneError):
        lane.own_timing(t, nrz(t, other, 0.0, high=0.7, low=0.0), 0.7, own, (30 * UI, 70 * UI))
    with pytest.raises(ValueError):
        lane.own_timing(t, nrz(t, own, 0.0, high=0.7, low=0.0), 0.7, own, (30 * UI, 40 * UI))


def test_own_timing_counts_the_bits_that_differ():
    own = prbs.prbs9(200, seed=0x1A5)
    t = np.arange(0, 80 * UI, 0.25e-12)
    sent = list(own)
    for index in (34, 41, 50):
        sent[index] = 1 - sent[index]
    with pytest.raises(lane.LaneError, match=r"at best 3 of \d+ bits differ"):
        lane.own_timing(t, nrz(t, sent, 0.0, high=0.7, low=0.0), 0.7, own, (30 * UI, 70 * UI))
    with pytest.raises(lane.LaneError, match=r"at best 3 of \d+ bits differ"):
        lane.own_timing(t, nrz(t, sent, 0.0, high=0.0, low=0.7), 0.7, own, (30 * UI, 70 * UI))


def test_echo_phase_known_answer():
    assert lane.echo_phase_ui(2.3 * UI + 1e-9, 1e-9, 0.5 * UI) == pytest.approx(0.8)
    assert lane.echo_phase_ui(2.3 * UI + 1e-9, 1e-9, 0.9 * UI) == pytest.approx(0.2)
    assert lane.echo_phase_ui(1e-9 - 0.25 * UI, 1e-9, 0.0) == pytest.approx(0.75)
    assert 0 <= lane.echo_phase_ui(1e-9, 1e-9, -1e-30) < 1


def test_symbols_of():
    assert list(lane.symbols_of([1, 0, 1], silent=2)) == [0, 0, 1, -1, 1]
    assert list(lane.symbols_of([1, 0], polarity=-1)) == [-1, 1]
    with pytest.raises(ValueError):
        lane.symbols_of([1, 2])


# model against the run

@pytest.fixture
def synthetic_run():
    import model
    link = model.Link.load(CASES / "pulses_synthetic.json")
    codes = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)
    plan = lane.make_plan(0.7, far_from=20, far_bits=120)
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    offset, count = 12, 80
    times = plan["t0"] + centre + (20 + offset + np.arange(count)) * UI
    sampling = dict(edges=times, slicer=np.arange(count) % 2, offset=offset)
    return link, codes, plan, sampling


def test_model_figures_match_the_model_eye(synthetic_run):
    link, codes, plan, sampling = synthetic_run
    own_start = plan["t0"] + 3.3 * UI
    figures = lane.model_figures(link, codes, plan, sampling, own_start, 1)
    far = lane.symbols_of(plan["far"]["bits"], 20)
    own = lane.symbols_of(plan["own_bits"])
    neighbours = {name: lane.symbols_of(plan["neighbours"][name]["bits"], 20) for name in lane.NEIGHBOUR_SEEDS}
    times = sampling["edges"] - plan["t0"]
    direct = link.eye_for_bits(codes, far, times, own=own, own_start=3.3 * UI, neighbours=neighbours)
    assert figures["model_run_eye_height_mv"] == pytest.approx(direct["eye_height_mv"])
    # the synthetic far pulse rises over the UI before its peak and falls over the next
    for name in ("ck0", "ck180"):
        assert 0.05 < figures[f"model_sampling_margin_{name}_ui"] <= 0.5


def test_model_figures_refuse_labels_one_bit_off(synthetic_run):
    link, codes, plan, sampling = synthetic_run
    with pytest.raises(lane.LaneError):
        lane.model_figures(link, codes, plan, dict(sampling, offset=sampling["offset"] + 1), plan["t0"], 1)


# command line

def test_parse_codes():
    assert lane.parse_codes("-5,-5,17,3,10") == dict(trim0=-5, trim1=-5, rep_str=17, rep_slew=3, dsk=10)
    for text in ("-5,-5,17,3", "-5,-5,17,3,10,1", "a,b,c,d,e", "-40,0,0,0,0", "0,0,32,0,0", "0,0,0,4,0", "0,0,0,0,128"):
        with pytest.raises(ValueError):
            lane.parse_codes(text)


def test_no_model_needs_hand_codes():
    with pytest.raises(SystemExit):
        lane.main(["--no-model"])


def test_environment_without_signoff_needs_netlists(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(lane, "ROOT", tmp_path)

    class Args:
        corner = "tt_25c"
        wire_scale = None
        out = None

    with pytest.raises(lane.LaneError):
        lane.environment(Args())


def test_environment_under_signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_105c")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    env = lane.environment(None)
    assert env["vdd"] == 0.665 and env["wire_scale"] == 2.0 and env["corner"] == "ss_105c"
    assert env["netlist"] == f".include {tmp_path / 'cells.spice'}\n"
    assert math.isclose(env["wire_scale"], 2.0)


# the model stage with doubled wires

HEADER = "* ss_105c\n.temp 105\n.param vdd=0.665\n.param cap_scale=1.15\n.param wire_scale=1.0\n"


def test_with_wire_scale_sets_the_header_and_folder(tmp_path):
    env = dict(header=HEADER, folder=tmp_path, wire_scale=1.0, vdd=0.665)
    doubled = lane.with_wire_scale(env, 2.0)
    assert ".param wire_scale=2\n" in doubled["header"] and "wire_scale=1.0" not in doubled["header"]
    assert ".param cap_scale=1.15" in doubled["header"]
    assert doubled["wire_scale"] == 2.0 and doubled["folder"] == tmp_path / "wire_scale_2"
    assert env["header"] == HEADER and env["folder"] == tmp_path
    for header in (HEADER.replace(".param wire_scale=1.0\n", ""), HEADER + ".param wire_scale=1.0\n",
                   HEADER.replace(".param wire_scale=1.0", ".param cap_scale=1 wire_scale=1.0")):
        with pytest.raises(lane.LaneError):
            lane.with_wire_scale(dict(env, header=header), 2.0)


@pytest.fixture
def stage_result(tmp_path, monkeypatch):
    """A model stage from the synthetic pulse file and a stand-in trainer."""
    import chain
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_synthetic.json"

    def make(folder):
        result = chain.evaluate(model.Link.load(pulses), pulses, folder)
        result.update(echo_phase_ui=0.25, skew_ps=0.0, cpu_s=1.0, wall_s=2.0)
        return result

    return make


def test_model_bench_prints_the_doubled_stage_after_the_drawn_one(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    drawn, doubled = stage_result(tmp_path / "a"), stage_result(tmp_path / "b")
    doubled["figures"] = dict(doubled["figures"], eye_height_mv=12.5)
    doubled["codes"] = dict(doubled["codes"], trim0=7)
    seen = []

    def stand_in(env, plan, workers, codes=None):
        seen.append((env["wire_scale"], env["header"], env["folder"], codes))
        return drawn if env["wire_scale"] == 1.0 else doubled

    monkeypatch.setattr(lane, "environment", lambda args: dict(header=HEADER, netlist="", folder=tmp_path,
                                                              vdd=0.665, corner="ss_105c", wire_scale=1.0))
    monkeypatch.setattr(lane, "model_stage", stand_in)
    assert lane.main(["--stage", "model"]) == 0
    out = capsys.readouterr().out
    lane.print_model_stage(drawn)
    expected = capsys.readouterr().out
    assert out.startswith(expected)
    printed = chain.parse_figures(out[len(expected):])
    assert printed["w2_eye_height_mv"] == "12.5" and printed["w2_code_trim0"] == "7"
    assert all(name.startswith("w2_") for name in printed)
    assert {"w2_timing_margin_ui", "w2_voltage_margin_mv", "w2_eye_width_ui", "w2_training_passed",
            "w2_code_dsk", "w2_echo_phase_ui"} <= set(printed)
    assert [entry[0] for entry in seen] == [1.0, 2.0]
    assert ".param wire_scale=2\n" in seen[1][1] and seen[1][2] == tmp_path / "wire_scale_2"
    assert seen[0][3] is None and seen[1][3] is None


def test_a_stopped_doubled_stage_leaves_its_figures_out(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    drawn = stage_result(tmp_path)

    def stand_in(env, plan, workers, codes=None):
        if env["wire_scale"] == 2.0:
            raise lane.LaneError("dq does not carry the own bits in the window")
        return drawn

    monkeypatch.setattr(lane, "environment", lambda args: dict(header=HEADER, netlist="", folder=tmp_path,
                                                              vdd=0.665, corner="ss_105c", wire_scale=1.0))
    monkeypatch.setattr(lane, "model_stage", stand_in)
    assert lane.main(["--stage", "model"]) == 0
    captured = capsys.readouterr()
    printed = chain.parse_figures(captured.out)
    assert "timing_margin_ui" in printed and not any(name.startswith("w2_") for name in printed)
    assert "wire_scale 2 stopped: dq does not carry" in captured.err


def test_a_failed_drawn_stage_fails_the_bench(tmp_path, monkeypatch, capsys):
    def stand_in(env, plan, workers, codes=None):
        raise lane.LaneError("characterisation failed: slicer 0 code -32: the ramp does not cross its trip point")

    monkeypatch.setattr(lane, "environment", lambda args: dict(header=HEADER, netlist="", folder=tmp_path,
                                                              vdd=0.665, corner="ss_105c", wire_scale=1.0))
    monkeypatch.setattr(lane, "model_stage", stand_in)
    assert lane.main(["--stage", "model"]) == 1
    assert capsys.readouterr().out == ""
