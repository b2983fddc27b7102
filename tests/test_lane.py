import numpy as np
import pytest

import lane

UI = lane.UI


def square(t, period, delay, vdd=0.7, edge=10e-12):
    """Clock rising at delay + k*period, with linear edges."""
    phase = ((t - delay) % period) / period
    high = np.clip(np.minimum(phase * period / edge, (period / 2 - phase * period) / edge + 1), 0, 1)
    return vdd * high


# stimulus

def test_nrz_points_edges_sit_on_bit_boundaries():
    points = lane.nrz_points([0, 0, 1, 1, 0], t0=1e-9, ui=100e-12, edge=10e-12)
    assert points[0] == (0.0, 0)
    assert points[1] == pytest.approx((1e-9 + 200e-12 - 5e-12, 0))
    assert points[2] == pytest.approx((1e-9 + 200e-12 + 5e-12, 1))
    assert points[3] == pytest.approx((1e-9 + 400e-12 - 5e-12, 1))
    assert points[4] == pytest.approx((1e-9 + 400e-12 + 5e-12, 0))
    assert len(points) == 5


def test_clock_points_rise_at_even_bits():
    points = lane.clock_points(0.7, t0=0.0, total_bits=4, edge=10e-12)
    rising = [points[i][0] for i in range(1, len(points), 2) if points[i + 1][1] > points[i][1]]
    falling = [points[i][0] for i in range(1, len(points), 2) if points[i + 1][1] < points[i][1]]
    assert rising == pytest.approx([-5e-12, 2 * UI - 5e-12])
    assert falling == pytest.approx([UI - 5e-12, 3 * UI - 5e-12])


def test_code_bits_is_lsb_first():
    assert lane.code_bits(6, 4) == [0, 1, 1, 0]
    assert lane.code_bits(-3 & 0x3F, 6) == [1, 0, 1, 1, 1, 1]


def test_control_sources_state_every_pin():
    lines = lane.control_sources(0.7, dict(trim0=-1, trim1=2, rep_str=17, rep_slew=2, dsk=65), None)
    text = "\n".join(lines)
    assert "Vtrim0_5 trim0_5 0 0.7" in text
    assert "Vtrim1_1 trim1_1 0 0.7" in text and "Vtrim1_0 trim1_0 0 0.0" in text
    assert "Vrep_str0 rep_str0 0 0.7" in text and "Vrep_str4 rep_str4 0 0.7" in text
    assert "Vdsk6 dsk6 0 0.7" in text and "Vdsk1 dsk1 0 0.0" in text
    assert "Vrep_en rep_en 0 0" in text
    assert len(lines) == 5 + 2 + 12 + 7 + 1


# clock and eye phase

def test_circular_mean_wraps():
    period = 100e-12
    assert lane.circular_mean([98e-12, 2e-12, 100e-12 + 4e-12], period) == pytest.approx(1.33e-12, abs=0.1e-12)
    assert lane.circular_mean([40e-12, 50e-12, 60e-12], period) == pytest.approx(50e-12)


def test_clock_delay_unwraps_by_the_first_edge():
    t = np.arange(0, 3e-9, 0.5e-12)
    for delay in (30e-12, 230e-12, 400e-12):
        clock = square(t, 2 * UI, delay)
        clock[t < delay - 5e-12] = 0.0
        found = lane.clock_delay(t, clock, 0.7, 0.0)
        assert found == pytest.approx(delay + 5e-12, abs=1e-12)


def test_clock_delay_fails_without_edges():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(ValueError):
        lane.clock_delay(t, np.zeros_like(t), 0.7, 0.0)


def test_crossing_phase_of_known_data():
    t = np.arange(0, 5e-9, 0.5e-12)
    bits = [0, 1, 1, 0, 1, 0, 0, 1] * 8
    shift = 30e-12
    index = np.floor((t - shift) / UI).astype(int)
    v = np.where(np.array(bits)[np.clip(index, 0, len(bits) - 1)] == 1, 0.1, -0.1)
    found = lane.crossing_phase(t, v, (0.5e-9, 4.5e-9), 0.0)
    assert found == pytest.approx(shift, abs=1e-12)
    # moving the data later moves the phase later
    later = np.roll(v, int(10e-12 / 0.5e-12))
    assert lane.crossing_phase(t, later, (0.5e-9, 4.5e-9), 0.0) == pytest.approx(shift + 10e-12, abs=1e-12)


def test_pick_dsk_lands_near_the_target():
    delays = {0: 100e-12, 64: 228e-12, 127: 354e-12}
    code, miss = lane.pick_dsk(delays, target=50e-12 + 2 * UI)
    delay = np.interp(code, [0, 64, 127], [100e-12, 228e-12, 354e-12])
    assert abs((delay - 50e-12 + UI / 2) % UI - UI / 2) == pytest.approx(miss)
    assert miss < 2.5e-12
    assert 4 <= code <= 127


def test_pick_dsk_refuses_a_falling_delay():
    with pytest.raises(lane.LaneError):
        lane.pick_dsk({0: 200e-12, 64: 150e-12, 127: 300e-12}, 0.0)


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


def test_sampling_edges_merges_both_slicer_clocks():
    t = np.arange(0, 3e-9, 0.5e-12)
    ck0 = square(t, 2 * UI, 20e-12)
    ck180 = square(t, 2 * UI, 20e-12 + UI)
    edges = lane.sampling_edges(t, ck0, ck180, 0.7, (0.5e-9, 2.8e-9))
    assert np.allclose(np.diff(edges), UI, atol=0.5e-12)
    with pytest.raises(lane.LaneError):
        lane.sampling_edges(t, ck0, ck0, 0.7, (0.5e-9, 2.8e-9))


def test_decisions_read_at_falling_clock_edges():
    t = np.arange(0, 2e-9, 0.5e-12)
    clock = square(t, 2 * UI, 10e-12)
    held = np.where(t > 1e-9, 0.7, 0.0)
    ones = lane.decisions(t, held, clock, 0.7, after=0.2e-9)
    falls = lane.measure.edges(t, clock, 0.35, rising=False)
    falls = falls[falls > 0.2e-9]
    assert ones == [int(time > 1e-9) for time in falls]
    with pytest.raises(lane.LaneError):
        lane.decisions(t, held, clock, 0.7, after=1.9e-9)


def test_environment_without_signoff_needs_netlists(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(lane, "ROOT", tmp_path)

    class Args:
        corner = "tt_25c"

    with pytest.raises(lane.LaneError):
        lane.environment(Args())


def test_pick_dsk_stays_inside_the_measured_codes():
    delays = {0: 100e-12, 32: 150e-12, 64: 200e-12}
    code, _ = lane.pick_dsk(delays, target=100e-12 + 0.9 * lane.UI)
    assert 4 <= code <= 64
