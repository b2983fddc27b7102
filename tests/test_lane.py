import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import lane
import measure
import prbs

UI = lane.UI
CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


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
    monkeypatch.setenv("SIGNOFF_MODEL_SAMPLES", "1.0")
    env = lane.environment(None)
    assert env["vdd"] == 0.665 and env["wire_scale"] == 2.0 and env["corner"] == "ss_105c"
    assert env["model_samples"] == "1.0"
    assert env["netlist"] == f".include {tmp_path / 'cells.spice'}\n"
    assert math.isclose(env["wire_scale"], 2.0)


# the model bench over mismatch samples

HEADER = "* ss_105c\n.temp 105\n.param vdd=0.665\n.param cap_scale=1.15\n.param wire_scale=1.0\n"


def bench_env(tmp_path, wire_scale=1.0):
    return dict(header=HEADER, netlist="", folder=tmp_path, vdd=0.665, corner="ss_105c", wire_scale=wire_scale)


@pytest.fixture
def stage_result(tmp_path, monkeypatch):
    """A model stage from the synthetic pulse file and a stand-in trainer."""
    import chain
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_synthetic.json"

    def make(folder):
        result = chain.evaluate(model.Link.load(pulses), pulses, folder)
        result.update(echo_phase_ui=0.25, skew_ps=0.0, cpu_s=1.0, wall_s=2.0, own_start=1e-10, polarity=1)
        return result

    return make


def stand_ins(monkeypatch, stages, seen=None, fail=None, ami=None):
    """sample_blocks and sample_stage that hand out the given stages by sample, and an AMI
    stage that gives ami's figures or, without them, a fixed error."""
    def blocks(env, plan, workers, seed=lane.MISMATCH_SEED, timing=None, shared=None):
        if seen is not None:
            seen.append((seed, timing, shared))
        if seed == fail:
            raise lane.LaneError(f"characterisation of sample {seed} failed: the ramp does not cross")
        return dict(seed=seed, timing=(1e-10, 1) if timing is None else timing, pulses=f"{seed}/pulses.json")

    def stage(blocks, plan, codes=None):
        assert codes is None
        return stages[blocks["seed"]]

    def ami_stage(env, stage):
        if ami is None:
            return {"ami_error_pct": 1.5}
        return ami(env, stage)

    monkeypatch.setattr(lane, "sample_blocks", blocks)
    monkeypatch.setattr(lane, "sample_stage", stage)
    monkeypatch.setattr(lane, "ami_stage", ami_stage)


def test_model_bench_prints_the_worst_sample_and_each_sample(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}
    low = lane.MODEL_SAMPLES[2]
    lowest = stages[low]["figures"]["timing_margin_ui"] - 0.1
    stages[low]["figures"] = dict(stages[low]["figures"], timing_margin_ui=lowest, eye_height_mv=12.5)
    stages[low]["codes"] = dict(stages[low]["codes"], trim0=7)
    seen = []
    stand_ins(monkeypatch, stages, seen)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 0
    captured = capsys.readouterr()
    printed = chain.parse_figures(captured.out)
    assert float(printed["timing_margin_ui"]) == pytest.approx(lowest, abs=1e-5)
    assert float(printed["eye_height_mv"]) == 12.5
    # codes and the rest are the lane sample's
    assert printed["code_trim0"] == "-3" and printed["samples"] == str(len(lane.MODEL_SAMPLES))
    assert printed[f"sample_{low}_code_trim0"] == "7"
    assert float(printed[f"sample_{low}_timing_margin_ui"]) == pytest.approx(lowest, abs=1e-5)
    for seed in lane.MODEL_SAMPLES:
        assert {f"sample_{seed}_timing_margin_ui", f"sample_{seed}_training_passed",
                f"sample_{seed}_training_time_us"} <= set(printed)
        assert f"# sample {seed}: timing_margin_ui" in captured.err
    # the lane's sample first, and the transmitter's timing of the first stage for the rest
    assert [entry[0] for entry in seen] == list(lane.MODEL_SAMPLES)
    assert seen[0] == (lane.MISMATCH_SEED, None, None)
    assert all(entry[1] == (1e-10, 1) for entry in seen[1:])
    # and the lane sample's pulse file for the decks that they share
    assert all(entry[2] == f"{lane.MISMATCH_SEED}/pulses.json" for entry in seen[1:])
    assert len(set(lane.MODEL_SAMPLES)) == 5


@pytest.mark.parametrize("first_bad", [True, False])
def test_model_bench_takes_the_lower_margin_in_either_order(tmp_path, monkeypatch, capsys, stage_result,
                                                            first_bad):
    import chain
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}
    good = stages[lane.MISMATCH_SEED]["figures"]["voltage_margin_mv"]
    bad = lane.MODEL_SAMPLES[0 if first_bad else -1]
    stages[bad]["figures"] = dict(stages[bad]["figures"], voltage_margin_mv=good - 30)
    stand_ins(monkeypatch, stages)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 0
    printed = chain.parse_figures(capsys.readouterr().out)
    assert float(printed["voltage_margin_mv"]) == pytest.approx(good - 30, abs=1e-3)


def test_model_bench_with_scaled_wires_keeps_the_lane_sample(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    seen = []
    stand_ins(monkeypatch, {lane.MISMATCH_SEED: stage_result(tmp_path)}, seen)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path, 2.0))
    assert lane.main(["--stage", "model"]) == 0
    printed = chain.parse_figures(capsys.readouterr().out)
    assert [entry[0] for entry in seen] == [lane.MISMATCH_SEED] and printed["samples"] == "1"
    assert "timing_margin_ui" in printed and not any(name.startswith("w2_") for name in printed)


@pytest.mark.parametrize("count, expected", [
    (None, lane.MODEL_SAMPLES), ("5", lane.MODEL_SAMPLES), ("5.0", lane.MODEL_SAMPLES),
    ("1", (lane.MISMATCH_SEED,)), ("1.0", (lane.MISMATCH_SEED,)),
])
def test_bench_samples_takes_the_count(tmp_path, count, expected):
    env = dict(bench_env(tmp_path), model_samples=count)
    assert lane.bench_samples(env) == expected


@pytest.mark.parametrize("count", ["5", "1"])
def test_bench_samples_keeps_the_lane_sample_with_scaled_wires(tmp_path, count):
    env = dict(bench_env(tmp_path, 2.0), model_samples=count)
    assert lane.bench_samples(env) == (lane.MISMATCH_SEED,)


@pytest.mark.parametrize("count", ["0", "2", "4", "6", "1.5", "-1", "", "one", "nan", "inf", "1,5"])
def test_bench_samples_refuses_other_counts(tmp_path, count):
    with pytest.raises(lane.LaneError, match="model_samples"):
        lane.bench_samples(dict(bench_env(tmp_path), model_samples=count))


def test_a_garbled_sample_count_fails_the_bench(tmp_path, monkeypatch, capsys):
    stand_ins(monkeypatch, {})
    monkeypatch.setattr(lane, "environment", lambda args: dict(bench_env(tmp_path), model_samples="3"))
    assert lane.main(["--stage", "model"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "model_samples must be 1 or 5, not '3'" in captured.err


def test_model_bench_with_one_sample_runs_the_lane_sample_alone(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    seen = []
    stand_ins(monkeypatch, {lane.MISMATCH_SEED: stage_result(tmp_path)}, seen)
    monkeypatch.setattr(lane, "environment", lambda args: dict(bench_env(tmp_path), model_samples="1"))
    assert lane.main(["--stage", "model"]) == 0
    printed = chain.parse_figures(capsys.readouterr().out)
    assert [entry[0] for entry in seen] == [lane.MISMATCH_SEED] and printed["samples"] == "1"
    assert f"sample_{lane.MISMATCH_SEED}_timing_margin_ui" in printed
    assert not any(name.startswith("sample_model_") for name in printed)


def test_a_failed_sample_fails_the_bench(tmp_path, monkeypatch, capsys, stage_result):
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}
    stand_ins(monkeypatch, stages, fail=lane.MODEL_SAMPLES[3])
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and f"sample {lane.MODEL_SAMPLES[3]} failed" in captured.err


def test_a_sample_without_a_figure_fails_the_bench(tmp_path, monkeypatch, capsys, stage_result):
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}
    del stages[lane.MODEL_SAMPLES[1]]["figures"]["eye_width_ui"]
    stand_ins(monkeypatch, stages)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 1
    assert f"sample {lane.MODEL_SAMPLES[1]} has no eye_width_ui" in capsys.readouterr().err


def test_model_bench_prints_the_ami_error_of_the_lane_sample(tmp_path, monkeypatch, capsys, stage_result):
    import chain
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}
    asked = []
    stand_ins(monkeypatch, stages, ami=lambda env, stage: asked.append(stage) or {"ami_error_pct": 2.5})
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 0
    assert chain.parse_figures(capsys.readouterr().out)["ami_error_pct"] == "2.5"
    assert asked == [stages[lane.MISMATCH_SEED]]


def test_model_bench_fails_where_the_ami_model_fails(tmp_path, monkeypatch, capsys, stage_result):
    stages = {seed: stage_result(tmp_path / seed) for seed in lane.MODEL_SAMPLES}

    def failing(env, stage):
        raise lane.LaneError("AMI receive model: niaplex_rx AMI_Init failed: no own column")

    stand_ins(monkeypatch, stages, ami=failing)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 1
    captured = capsys.readouterr()
    assert "ami_error_pct" not in captured.out and "no own column" in captured.err


def test_ami_stage_fails_on_a_pulse_file_without_pad_pulses(tmp_path):
    stage = dict(pulses=ROOT / "tests" / "cases" / "pulses_synthetic.json",
                 codes=dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=64))
    env = dict(bench_env(tmp_path), progress=None)
    with pytest.raises(lane.LaneError, match="AMI receive model"):
        lane.ami_stage(env, stage)


def test_a_failed_lane_sample_fails_the_bench(tmp_path, monkeypatch, capsys):
    stand_ins(monkeypatch, {}, fail=lane.MISMATCH_SEED)
    monkeypatch.setattr(lane, "environment", lambda args: bench_env(tmp_path))
    assert lane.main(["--stage", "model"]) == 1
    assert capsys.readouterr().out == ""


# echo phase of the run against the training's

@pytest.mark.parametrize("run_phase, model_phase, expected", [
    (0.30, 0.25, 0.05), (0.25, 0.30, 0.05), (0.10, 0.60, 0.50), (0.0, 0.0, 0.0),
])
def test_echo_phase_error_known_answers(run_phase, model_phase, expected):
    assert lane.echo_phase_error_ui(run_phase, model_phase) == pytest.approx(expected)


def test_echo_phase_error_wraps_across_zero():
    assert lane.echo_phase_error_ui(0.97, 0.02) == pytest.approx(0.05)
    assert lane.echo_phase_error_ui(0.02, 0.97) == pytest.approx(0.05)
    assert lane.echo_phase_error_ui(0.9, 0.3) == pytest.approx(0.4)


@pytest.mark.parametrize("run_phase, model_phase", [
    (1.0, 0.2), (-0.1, 0.2), (0.2, math.nan), (math.inf, 0.2), (None, 0.2), ("0.2x", 0.2),
])
def test_echo_phase_error_refuses_garbled_phases(run_phase, model_phase):
    with pytest.raises(ValueError):
        lane.echo_phase_error_ui(run_phase, model_phase)


# progress

PROGRESS_TIMES = [3.67155e-10, 8.05325e-10, 1.24437e-09, 1.59992e-09, 1.98143e-09, 2.38289e-09,
                  2.74312e-09, 3.07017e-09]


def progress_lines(name):
    """A case file as the lane's reader sees it: universal newlines, so every carriage return ends a line."""
    return (CASES / name).read_text().splitlines(keepends=True)


def test_transient_time_reads_ngspice_progress():
    times = [lane.transient_time(line) for line in progress_lines("ngspice_progress.txt")]
    assert [value for value in times if value is not None] == pytest.approx(PROGRESS_TIMES)
    assert lane.transient_time("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") is None
    assert lane.transient_time(" Reference value :  1e-9 Reference value :  2e-9") == pytest.approx(2e-9)


@pytest.mark.parametrize("line", [" Reference value :  2.38#89e-09\n", " Reference value : \n",
                                  " Reference value :  nan\n", " Reference value :  -1e-9\n"])
def test_transient_time_refuses_garbled_progress(line):
    with pytest.raises(ValueError):
        lane.transient_time(line)


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def test_progress_writes_minutes_to_stream_and_log(tmp_path, capsys):
    clock = Clock()
    log = tmp_path / "progress.log"
    log.write_text("an earlier run\n")
    progress = lane.Progress(log, clock=clock)
    clock.now += 90
    progress.say("block decks")
    assert log.read_text() == "   1.5 min  block decks\n"
    assert capsys.readouterr().err == "   1.5 min  block decks\n"


def watched_steps(lines, step_bits=4):
    said = []
    progress = lane.Progress(stream=None)
    progress.say = said.append
    plan = dict(t0=1e-10, total_bits=40)
    watch = lane.TransientWatch(progress, plan, step_bits=step_bits)
    for line in lines:
        watch(line)
    return said


def test_transient_watch_says_every_step_in_simulated_bits():
    # times 0.37 to 3.07 ns from t0 = 0.1 ns are bits 3.2 to 35.6
    said = watched_steps(progress_lines("ngspice_progress.txt"), step_bits=4)
    assert said == ["transient at bit 8 of 40", "transient at bit 13 of 40", "transient at bit 17 of 40",
                    "transient at bit 22 of 40", "transient at bit 27 of 40", "transient at bit 31 of 40",
                    "transient at bit 35 of 40"]


def test_transient_watch_stops_on_garbled_progress():
    said = watched_steps(progress_lines("ngspice_progress_garbled.txt"), step_bits=4)
    assert said[:4] == ["transient at bit 8 of 40", "transient at bit 13 of 40", "transient at bit 17 of 40",
                        "transient at bit 22 of 40"]
    assert len(said) == 5 and said[4].startswith("no more transient progress")


def test_watched_run_hands_each_line_over_and_keeps_the_whole_output(tmp_path):
    import subprocess
    import sys

    import corner
    script = ("import sys\n"
              f"text = open({str(CASES / 'ngspice_progress.txt')!r}, newline='').read()\n"
              "for start in range(0, len(text), 50):\n"
              "    sys.stdout.write(text[start:start + 50]); sys.stdout.flush()\n"
              "sys.stderr.write('warning on stderr\\n')\n")
    command = [sys.executable, "-c", script]
    seen = []
    returncode, log = corner.watched(command, tmp_path, None, 60, seen.append)
    plain = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert returncode == 0 and log == plain.stdout + plain.stderr
    assert "".join(seen) == plain.stdout
    times = [lane.transient_time(line) for line in seen]
    assert [value for value in times if value is not None] == pytest.approx(PROGRESS_TIMES)


def test_watched_run_drains_past_a_failing_watch(tmp_path, capsys):
    import sys

    import corner
    command = [sys.executable, "-c", "import sys\nfor n in range(20000): print('line', n)\nsys.exit(3)"]

    def failing(line):
        raise ValueError("watch broke")

    returncode, log = corner.watched(command, tmp_path, None, 60, failing)
    assert returncode == 3 and log.count("\n") == 20000
    assert "output watch stopped: watch broke" in capsys.readouterr().err


def test_watched_run_times_out(tmp_path):
    import subprocess
    import sys

    import corner
    with pytest.raises(subprocess.TimeoutExpired):
        corner.watched([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, None, 1, print)


def test_lane_prints_the_figures_of_its_gates(tmp_path, monkeypatch, capsys, stage_result):
    import types

    import chain
    stage = stage_result(tmp_path)
    stage.update(link=types.SimpleNamespace(own_start=0.0), echo_phase_ui=0.96, echo_position_ui=0.96,
                 training_folder=tmp_path)
    monkeypatch.setattr(lane, "environment", lambda args: dict(header=HEADER, netlist="", folder=tmp_path,
                                                              vdd=0.7, corner="tt_25c", wire_scale=1.0))
    monkeypatch.setattr(lane, "model_stage", lambda env, plan, workers, codes=None: stage)
    monkeypatch.setattr(lane, "main_run", lambda env, plan, codes: (None, {"v(xslice.dq)": None},
                                                                    dict(bits=440, cpu_s=10.0, wall_s=11.0)))
    monkeypatch.setattr(lane, "figures_of_main_run", lambda env, plan, t, waves: (dict(errors=0, bits=280,
                                                                                       eye_height_mv=100.0), {}))
    # own bit 0 at dq 0.03 UI after t0: the run's echo phase is 0.03, 0.07 UI from the training's 0.96
    monkeypatch.setattr(lane, "own_timing", lambda *args: (lane.T0 + 0.03 * UI, 1))
    monkeypatch.setattr(lane, "model_figures", lambda *args: dict(model_run_eye_height_mv=110.0))
    monkeypatch.setattr(lane, "echo_lags", lambda link, codes, position: [(5, 0.9), (6, 0.6)])
    monkeypatch.setattr(lane, "training_echo_lag", lambda folder: (9, 0.9))
    assert lane.main([]) == 0
    captured = capsys.readouterr()
    printed = chain.parse_figures(captured.out)
    assert printed["codes_from_logic"] == "1" and printed["model_training_passed"] == "1"
    assert float(printed["run_echo_phase_ui"]) == pytest.approx(0.03)
    assert float(printed["model_echo_phase_ui"]) == pytest.approx(0.96)
    assert float(printed["echo_phase_error_ui"]) == pytest.approx(0.07)
    log = (tmp_path / lane.PROGRESS_LOG).read_text()
    assert "comparison" in log and log.splitlines()[-1].endswith("done")


# own signal in the far-silent prefix

def prefix_plan():
    plan = lane.make_plan(0.7)
    return plan, lane.prefix_windows(plan)


def test_prefix_figures_known_answer():
    plan, (static, on) = prefix_plan()
    t = np.linspace(0.0, lane.bit_time(plan, lane.PREFIX_BITS), 200001)
    # 40 mV and 4 mV sines, each a whole number of periods in its window, on a 0.3 V level
    period = lane.UI * 4
    echo = np.where((t >= static[0]) & (t <= static[1]), 0.04 * np.sin(2 * np.pi * (t - static[0]) / period), 0.0)
    residual = np.where((t >= on[0]) & (t <= on[1]), 0.004 * np.sin(2 * np.pi * (t - on[0]) / period), 0.0)
    waves = {"v(xslice.rxp)": 0.3 + echo + residual, "v(xslice.rxn)": np.full(t.shape, 0.1)}
    figures = lane.prefix_figures(plan, t, waves)
    assert figures["echo_rms_mv"] == pytest.approx(40 / math.sqrt(2), rel=1e-3)
    assert figures["residual_rms_mv"] == pytest.approx(4 / math.sqrt(2), rel=1e-3)
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.01)
    # the windows in the other order give the opposite sign
    swapped = {"v(xslice.rxp)": 0.3 + 0.1 * echo + 10 * residual, "v(xslice.rxn)": waves["v(xslice.rxn)"]}
    assert lane.prefix_figures(plan, t, swapped)["rejection_db"] == pytest.approx(-20.0, abs=0.01)


def test_prefix_figures_refuse_a_short_run():
    plan, (static, on) = prefix_plan()
    t = np.linspace(0.0, on[1] - lane.UI, 1001)
    waves = {"v(xslice.rxp)": np.sin(t / lane.UI), "v(xslice.rxn)": np.zeros(t.shape)}
    with pytest.raises(ValueError):
        lane.prefix_figures(plan, t, waves)


class Square:
    """A link whose own response is an NRZ of amplitude a, with the replica on or off."""

    def __init__(self, echo, residual):
        import model.pulses as pulses
        step = lane.UI / 80
        self.ui = lane.UI
        self.parts = {}
        for rep_en, amplitude in ((False, echo), (True, residual)):
            pulse = pulses.Pulse(np.full(81, amplitude), step)
            edge = pulses.Pulse(np.zeros(81), step)
            self.parts[rep_en] = (pulse, edge, 0.25)

    def own_pulse(self, codes, rep_en):
        return self.parts[rep_en]


def test_model_prefix_figures_known_answer():
    plan, _ = prefix_plan()
    figures = lane.model_prefix_figures(Square(0.05, 0.005), {}, plan, plan["t0"] + 3e-12, 1)
    # an NRZ of +-a whose ones and zeros are nearly balanced has an rms about its mean close to a
    assert figures["model_echo_rms_mv"] == pytest.approx(50, rel=0.03)
    assert figures["model_residual_rms_mv"] == pytest.approx(5, rel=0.03)
    assert figures["model_rejection_db"] == pytest.approx(20.0, abs=0.05)
    flipped = lane.model_prefix_figures(Square(0.005, 0.05), {}, plan, plan["t0"] + 3e-12, -1)
    assert flipped["model_rejection_db"] == pytest.approx(-20.0, abs=0.05)


def test_prefix_and_pulses_need_their_options():
    for argv in (["--prefix"], ["--codes=-24,-15,16,1,65", "--pulses", "p.json"], ["--codes=-24,-15,16,1,65", "--reuse"]):
        with pytest.raises(SystemExit):
            lane.main(argv)


# own bits read at the far bump when they arrive late

def own_wave(bits, first_centre, vdd=0.7, ui=UI, step=1e-12):
    t = np.arange(first_centre - 4 * ui, first_centre + (len(bits) + 4) * ui, step)
    index = np.floor((t - first_centre + ui / 2) / ui).astype(int)
    inside = (index >= 0) & (index < len(bits))
    levels = np.where(inside, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0.5)
    return t, vdd * levels


@pytest.mark.parametrize("late_ui", [0.0, 0.3, 0.7, 1.2])
def test_own_bits_read_from_late_bits_in_align_with_the_stream(late_ui):
    import tx_stimulus
    sent = prbs.prbs9(200, seed=lane.OWN_SEED)
    nominal = 1e-9
    t, wave = own_wave(sent, nominal + late_ui * UI)
    start = nominal + lane.OWN_READ_LATE_BITS * UI
    received, _, _ = tx_stimulus.recover_bits(t, wave, start, 120, 0.35)
    result = measure.align(received, sent, search_bits=lane.ALIGN_BITS)
    assert result.errors == 0 and result.compared >= 100


def test_own_bits_read_at_the_nominal_time_miss_a_stream_a_bit_late():
    import tx_stimulus
    sent = prbs.prbs9(200, seed=lane.OWN_SEED)
    t, wave = own_wave(sent, 1e-9 + 0.7 * UI)
    received, _, _ = tx_stimulus.recover_bits(t, wave, 1e-9, 120, 0.35)
    with pytest.raises(ValueError, match="no alignment"):
        measure.align(received, sent, search_bits=lane.ALIGN_BITS)


def test_block_benches_run_below_the_lanes():
    # a fresh process, so that the test run's own priority is left alone
    script = ("import os, sys; sys.path.insert(0, 'benches'); import corner; "
              "before = os.nice(0); after = corner.yield_to_lanes(); print(before, after)")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    before, after = (int(value) for value in result.stdout.split())
    assert after == min(before + 10, 19)


# worst case: stimulus

def test_plan_at_a_case_moves_the_clock_and_starts_the_generators():
    case = dict(tx_shift=20e-12, own_seed=399, neighbour_seeds=dict(n1a=10, n3a=11, n1b=12, n3b=13),
                neighbour_starts=dict(n1a=60e-12, n3a=61e-12))
    plan = lane.make_plan(0.7, case=case)
    nominal = lane.make_plan(0.7)
    assert plan["clock"].start == pytest.approx(lane.TX_CLOCK.start + 20e-12)
    assert plan["first_own_centre"] - nominal["first_own_centre"] == pytest.approx(20e-12)
    assert plan["own_bits"] == prbs.prbs9(len(nominal["own_bits"]), 399)
    assert plan["neighbours"]["n3b"]["bits"] == prbs.prbs15(lane.FAR_BITS, 13)
    assert plan["neighbours"]["n1a"]["start"] == 60e-12 and plan["neighbours"]["n1b"]["start"] == 0.0
    assert nominal["own_bits"] == prbs.prbs9(len(nominal["own_bits"]), lane.OWN_SEED)
    with pytest.raises(lane.LaneError):
        lane.make_plan(0.7, case=dict(case, tx_shift=-1e-12))


def test_deck_drives_each_neighbour_on_its_own_grid():
    case = dict(lane.NOMINAL, neighbour_starts=dict(n1a=30e-12))
    plan = lane.make_plan(0.7, case=case)
    env = dict(vdd=0.7, header=HEADER, netlist="")
    deck = lane.build_deck(env, plan, dict(trim0=0, trim1=0, rep_str=0, rep_slew=0, dsk=0), 1e-9, levels="")

    def first_edge(name):
        line = next(line for line in deck.splitlines() if line.startswith(f"V{name} "))
        values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
        return values[4]

    # the first edge of the far-silent prefix's end, half an edge before the bit boundary
    boundary = plan["t0"] + lane.FAR_FROM_BIT * UI - lane.EDGE / 2
    assert first_edge("n1b") == pytest.approx(boundary, abs=1e-15)
    assert first_edge("n1a") == pytest.approx(boundary + 30e-12, abs=1e-15)


def test_no_model_needs_the_nominal_stimulus():
    with pytest.raises(SystemExit):
        lane.main(["--codes=-24,-15,16,1,65", "--no-model"])


# worst case: gap to the peak-distortion eye

def test_gap_pct_known_answers_and_garbled_input():
    assert lane.gap_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.gap_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert lane.gap_pct(100.0, 50.0) == pytest.approx(100.0)
    for run, bound in ((math.nan, 100.0), (100.0, math.inf), (100.0, 0.0), (100.0, -5.0)):
        with pytest.raises(ValueError):
            lane.gap_pct(run, bound)


def test_slicer_phases_known_answer_and_wrap():
    times = np.array([0.2, 1.2, 2.2, 3.2]) * UI
    slicers = np.array([0, 1, 0, 1])
    phases = lane.slicer_phases(times[:4], slicers[:4])
    assert phases == [pytest.approx(0.2 * UI), pytest.approx(0.2 * UI)]
    # 0.98 and 0.02 UI average to 0, not to half a UI
    mixed = lane.slicer_phases(np.array([0.98, 1.5, 2.02, 3.5]) * UI, np.array([0, 1, 0, 1]))
    assert min(mixed[0], UI - mixed[0]) == pytest.approx(0.0, abs=1e-15)
    assert mixed[1] == pytest.approx(0.5 * UI)
    with pytest.raises(lane.LaneError):
        lane.slicer_phases(times[:3:2], slicers[:3:2])


# worst case: echo lag

def test_echo_lags_move_one_lag_with_a_whole_ui():
    import model
    link = model.Link.load(CASES / "pulses_synthetic.json")
    codes = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)
    here = lane.echo_lags(link, codes, 3.3, words=24, span=12)
    later = lane.echo_lags(link, codes, 4.3, words=24, span=12)
    assert later[0][0] == here[0][0] + 1
    assert later[0][1] == pytest.approx(here[0][1])
    assert here[0][1] >= here[1][1]
    with pytest.raises(ValueError):
        lane.echo_lags(link, codes, math.nan)


def write_training(folder, lag=9, windows=((4, 100, 30, 128), (5, 120, 30, 128), (5, 64, 30, 128),
                                           (5, 64, 30, 128))):
    import json
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(dict(figures=dict(near_echo_lag=lag))))
    rows = [dict(word=1)] + [dict(word=2 + index, result=list(window)) for index, window in enumerate(windows)]
    (folder / "trace.json").write_text(json.dumps(dict(near=rows)))


def test_training_echo_lag_reads_the_window_of_the_held_lag():
    # two searches, the later one scoring 70, 90, 121 and 64 of 128 over its four windows;
    # lag 19 lies in the third (lags 16 to 23)
    assert lane.training_echo_lag(CASES / "echo_lag" / "held") == (19, pytest.approx(121 / 128))


@pytest.mark.parametrize("lag, share", [(3, 100 / 128), (9, 120 / 128)])
def test_training_echo_lag_follows_the_lag(tmp_path, lag, share):
    windows = ((4, 100, 30, 128), (5, 99, 30, 128), (5, 64, 30, 128), (5, 64, 30, 128))
    if lag >= 8:
        windows = ((4, 100, 30, 128), (5, 120, 30, 128), (5, 64, 30, 128), (5, 64, 30, 128))
    write_training(tmp_path, lag, windows)
    assert lane.training_echo_lag(tmp_path) == (lag, pytest.approx(share))


@pytest.mark.parametrize("case", ["short", "elsewhere"])
def test_training_echo_lag_without_the_lag_window_fails(case):
    # the last search stops after two windows, or the lag's window did not score best
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(CASES / "echo_lag" / case)


def test_training_echo_lag_refuses_a_lag_outside_the_windows(tmp_path):
    write_training(tmp_path, 32)
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(tmp_path)


def test_training_echo_lag_refuses_a_missing_or_garbled_training(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(tmp_path / "none")
    write_training(tmp_path / "no_window", windows=((6, 3, 31, 0),))
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(tmp_path / "no_window")
    write_training(tmp_path / "garbled", lag="nine")
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(tmp_path / "garbled")
    write_training(tmp_path / "garbled_row", windows=((4, 100, 30, 128), (5, "120", 30, 128), (5, 64, 30, 128),
                                                      (5, 64, 30, 128)))
    with pytest.raises(lane.LaneError):
        lane.training_echo_lag(tmp_path / "garbled_row")


@pytest.mark.parametrize("run_position, expected", [(17.47, 0.02), (17.51, 1.02), (17.43, 0.06)])
def test_echo_agreement_fails_the_gate_on_another_lag(monkeypatch, tmp_path, run_position, expected):
    # the search picks lag 19 up to 17.5 UI and lag 20 beyond
    def lags(link, codes, position):
        best = 19 if position < 17.5 else 20
        return [(best, 1.0), (best + 2, 0.5)]

    monkeypatch.setattr(lane, "echo_lags", lags)
    write_training(tmp_path, 9)
    stage = dict(link=None, echo_position_ui=17.49, echo_phase_ui=0.49, training_folder=tmp_path)
    figures = lane.echo_agreement(stage, {}, run_position)
    assert figures["echo_phase_error_ui"] == pytest.approx(expected)
    assert figures["model_echo_lag"] == 19 and figures["training_echo_lag"] == 9
    assert figures["training_echo_lag_share"] == pytest.approx(120 / 128)
