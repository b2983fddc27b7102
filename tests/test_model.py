import json
import math
import pathlib

import numpy as np
import pytest

import model
from model import budget
from model.pulses import Pulse

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "pulses_synthetic.json"
UI = 1.0 / 12e9
CODES = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)


@pytest.fixture(scope="module")
def link():
    return model.Link.load(SYNTHETIC)


def knots(points, step=UI / 20, span=(-2, 8)):
    times = np.arange(span[0] * 20, span[1] * 20 + 1) * step
    values = np.interp(times, [UI * t for t, _ in points], [1e-3 * v for _, v in points], left=0.0, right=0.0)
    return Pulse(values, step, times[0])


# Gaussian tail

def test_q_at_1e_12_is_7_03():
    assert model.Q == pytest.approx(7.034, abs=1e-3)
    assert model.Q == model.q_of_rate()
    assert model.q_of_rate(1e-12) == pytest.approx(7.0345, abs=1e-4)
    assert model.q_of_rate(1e-9) == pytest.approx(5.998, abs=1e-3)


def test_q_refuses_a_rate_outside_the_tail():
    with pytest.raises(ValueError):
        model.q_of_rate(0.7)
    with pytest.raises(ValueError):
        model.q_of_rate(0.0)


# peak distortion by hand

def test_peak_distortion_of_known_cursors():
    # cursors at 1.5 UI: main 100 mV, post-cursors 20 and -10 mV
    pulse = knots([(0.5, 0), (1.5, 100), (2.5, 20), (3.5, -10), (4.5, 0)])
    main, isi = budget.peak_distortion(pulse, [1.5 * UI], UI)
    assert main[0] == pytest.approx(0.100)
    assert isi[0] == pytest.approx(0.030)


def test_peak_distortion_between_cursors():
    # at 1.7 UI: main 84, and |p(2.7)| = 14, |p(3.7)| = 8, |p(0.7)| = 20, all mV
    pulse = knots([(0.5, 0), (1.5, 100), (2.5, 20), (3.5, -10), (4.5, 0)])
    main, isi = budget.peak_distortion(pulse, [1.7 * UI], UI)
    assert main[0] == pytest.approx(0.084)
    assert isi[0] == pytest.approx(0.042)


def test_eye_of_synthetic_file(link):
    margins = link.margins(CODES)
    # 100 - 30 ISI - 14 residual echo - (3 + 5) crosstalk, twice
    # the open run is -0.3 to +0.343 UI about 1.5 UI (see the next test), so its middle is
    # 0.0214 UI late
    assert margins["eye_centre_ps"] == pytest.approx((1.5 + 0.0214286) * UI * 1e12, abs=0.1)
    assert margins["isi_mv"] == pytest.approx(30.0, abs=0.01)
    assert margins["echo_mv"] == pytest.approx(14.0, abs=0.01)
    assert margins["crosstalk_mv"] == pytest.approx(8.0, abs=0.01)
    assert margins["eye_height_mv"] == pytest.approx(96.0, abs=0.05)


def test_eye_width_of_a_triangle():
    # a lone triangle of 100 mV and 1 UI half base is open over exactly 2 UI... less the
    # constant terms: with 40 mV taken off, the opening runs 0.6 UI either side
    pulse = knots([(0.5, 0), (1.5, 100), (2.5, 0)])
    phases = np.arange(0.0, 4 * UI, 0.1e-12)
    main, isi = budget.peak_distortion(pulse, phases, UI)
    half = main - isi - 0.040
    centre = int(np.argmax(half))
    low, high = budget.open_interval(half, centre)
    # main falls 100 mV a UI and the next cursor rises as fast: 100 - 200 x = 40
    assert (high - low) * 0.1e-12 / UI == pytest.approx(0.6, abs=0.002)


# margins of the synthetic file

def edge_margin(opening_mv, slope_mv_per_ui, noise_mv=1.0, jitter_ps=0.4):
    """Distance (UI) from a sample with opening_mv to the 1e-12 point of a linear edge:
    the noise and the jitter seen through the slope add as root sum of squares."""
    slope_mv_per_ps = slope_mv_per_ui / (UI * 1e12)
    spread = math.hypot(noise_mv, slope_mv_per_ps * jitter_ps)
    return (opening_mv - model.Q * spread) / slope_mv_per_ui


def test_voltage_and_timing_margin_by_hand(link):
    margins = link.margins(CODES)
    q = model.Q
    # half opening 48 mV at the centre, less 7.03 sigma of 1 mV noise, zero offset
    assert margins["voltage_margin_ck0_mv"] == pytest.approx(48.0 - q * 1.0, abs=0.02)
    # about the centre the half opening is 48 - 140 x to the right and 48 + 160 x to the
    # left (x in UI, while x > -1/3); the left end is nearer, and dsk 64 is a simulated code
    expected = min(edge_margin(48.0, 140.0), edge_margin(48.0, 160.0))
    assert margins["timing_margin_ck0_ui"] == pytest.approx(expected, abs=5e-4)
    assert margins["timing_margin_ui"] == pytest.approx(expected, abs=5e-4)
    # Q sigma of the noise and Q sigma of the jitter taken one after the other give 0.022 UI less
    summed = (48.0 - q) / 160 - q * 0.4e-12 / UI
    assert margins["timing_margin_ui"] > summed + 0.015
    assert margins["deskew_error_ck0_ps"] == 0.0
    assert margins["noise_mv"] == pytest.approx(1.0)
    assert margins["jitter_ps"] == pytest.approx(0.4)


# error rate of a linear edge

@pytest.mark.parametrize("noise_mv, jitter_ps", [(2.0, 1.0), (0.5, 2.0), (3.0, 0.25)])
@pytest.mark.parametrize("direction", [1, -1])
def test_linear_edge_takes_the_root_sum_of_squares(noise_mv, jitter_ps, direction):
    # an opening of 2 mV/ps that crosses zero at 200 ps, rising or falling, sampled 90 ps
    # inside; its 1e-12 point lies Q * sqrt(sn^2 + (s sj)^2) / s inside the crossing
    phases = np.arange(0, 4001) * 0.1e-12
    slope = 2e-3 / 1e-12
    opening = direction * slope * (phases - 200e-12)
    sample = 200e-12 + direction * 90e-12
    rate = budget.error_rate(phases, opening, 1e-3 * noise_mv, 1e-12 * jitter_ps)
    inside = model.Q * math.hypot(1e-3 * noise_mv, slope * 1e-12 * jitter_ps) / slope
    summed = model.Q * (1e-3 * noise_mv / slope + 1e-12 * jitter_ps)
    margin = budget.rate_margin(rate, phases, sample)
    assert margin == pytest.approx(90e-12 - inside, abs=0.05e-12)
    assert abs(margin - (90e-12 - summed)) > 1e-12
    # a timing error of either sign moves the crossing in by exactly its size
    shifted = budget.error_rate(phases, opening, 1e-3 * noise_mv, 1e-12 * jitter_ps, time_shift=1.3e-12)
    assert budget.rate_margin(shifted, phases, sample) == pytest.approx(margin - 1.3e-12, abs=0.02e-12)


def test_linear_edge_rate_is_the_gaussian_tail():
    phases = np.arange(0, 2001) * 0.1e-12
    opening = 2e-3 / 1e-12 * (phases - 100e-12)
    rate = budget.error_rate(phases, opening, 2e-3, 1e-12)
    spread = math.hypot(2e-3, 2e-3)
    for index in (1000, 1050, 1100, 1140):
        expected = 0.5 * math.erfc(opening[index] / spread / math.sqrt(2))
        assert rate[index] == pytest.approx(expected, rel=1e-3)


def test_sample_inside_the_failing_region_gives_a_negative_margin():
    phases = np.arange(0, 2001) * 0.1e-12
    opening = 2e-3 / 1e-12 * (phases - 100e-12)
    rate = budget.error_rate(phases, opening, 2e-3, 0.0)
    crossing = 100e-12 + model.Q * 2e-3 / (2e-3 / 1e-12)
    assert budget.rate_margin(rate, phases, 105e-12) == pytest.approx(105e-12 - crossing, abs=0.1e-12)
    closed = budget.error_rate(phases, np.full(phases.size, -0.01), 2e-3, 0.4e-12)
    assert budget.rate_margin(closed, phases, 105e-12) == -math.inf


@pytest.mark.parametrize("change", ["nan", "short", "uneven", "no_noise", "negative_jitter", "text", "shift"])
def test_error_rate_refuses_a_missing_or_garbled_input(change):
    phases = np.arange(0, 101) * 0.1e-12
    arguments = dict(phases=phases, opening=np.linspace(-0.01, 0.01, 101), noise_rms=1e-3, jitter_rms=0.4e-12)
    if change == "nan":
        arguments["opening"][40] = math.nan
    elif change == "short":
        arguments["opening"] = arguments["opening"][:-1]
    elif change == "uneven":
        arguments["phases"] = phases ** 1.01
    elif change == "no_noise":
        arguments["noise_rms"] = 0.0
    elif change == "negative_jitter":
        arguments["jitter_rms"] = -0.4e-12
    elif change == "text":
        arguments["noise_rms"] = "1 mV"
    else:
        arguments["time_shift"] = math.inf
    with pytest.raises(ValueError):
        budget.error_rate(**arguments)


def test_rate_margin_refuses_a_garbled_rate():
    phases = np.arange(0, 101) * 0.1e-12
    with pytest.raises(ValueError):
        budget.rate_margin(np.full(101, -1e-3), phases, 5e-12)
    with pytest.raises(ValueError):
        budget.rate_margin([1e-3] * 50 + [math.nan] * 51, phases, 5e-12)
    with pytest.raises(ValueError):
        budget.rate_margin(np.full(101, 1e-20), phases, 50e-12)[0]


# terms already in the instants and the threshold

def moved_clock(link, ck0=0.0, ck180=0.0, measured=None):
    delays = [[None if value is None else value + shift for value in row]
              for row, shift in zip(link.delays, (ck0, ck180))]
    return model.Link(dict(link.data, delays=delays, measured_codes=measured or link.data["measured_codes"]))


@pytest.mark.parametrize("delay_ps", [1.0, 2.5])
def test_ck180_moved_by_d_moves_slicer_1_by_d(link, delay_ps):
    # an earlier ck180 (a duty-cycle error) brings its sample nearer the left edge, which
    # is the nearer one, by exactly that much and no more
    base = link.margins(CODES)
    moved = moved_clock(link, ck180=-delay_ps * 1e-12).margins(CODES)
    assert moved["timing_margin_ck0_ui"] == pytest.approx(base["timing_margin_ck0_ui"], abs=1e-9)
    assert moved["timing_margin_ck180_ui"] == pytest.approx(base["timing_margin_ck180_ui"] - delay_ps * 1e-12 / UI,
                                                            abs=2e-4)
    assert moved["timing_margin_ui"] == moved["timing_margin_ck180_ui"]
    assert moved["sample_ck180_ps"] == pytest.approx(base["sample_ck180_ps"] - delay_ps, abs=1e-9)


def test_trained_offset_is_taken_once(link):
    # trim 1 moves the trip to 2 mV: the opening loses 2 mV and nothing else
    trimmed = link.margins(dict(CODES, trim0=1))
    assert trimmed["offset_ck0_mv"] == pytest.approx(2.0, abs=1e-6)
    expected = min(edge_margin(46.0, 140.0), edge_margin(46.0, 160.0))
    assert trimmed["timing_margin_ck0_ui"] == pytest.approx(expected, abs=5e-4)


def test_interpolated_deskew_code_costs_half_a_step(link):
    base = link.margins(CODES)
    interpolated = moved_clock(link, measured=[0, 119]).margins(CODES)
    # the synthetic table steps 1 ps a code
    assert interpolated["deskew_error_ck0_ps"] == pytest.approx(0.5)
    assert interpolated["timing_margin_ck0_ui"] == pytest.approx(base["timing_margin_ck0_ui"] - 0.5e-12 / UI,
                                                                 abs=2e-4)
    assert interpolated["voltage_margin_ck0_mv"] == base["voltage_margin_ck0_mv"]


def test_sample_past_the_crossing_is_a_negative_margin(link):
    # ck0 0.4 UI later lies 0.118 UI beyond the right-hand 1e-12 point
    late = moved_clock(link, ck0=0.4 * UI).margins(CODES)
    expected = edge_margin(48.0, 140.0) - 0.4
    assert expected < 0
    assert late["timing_margin_ck0_ui"] == pytest.approx(expected, abs=2e-3)
    assert late["timing_margin_ui"] == late["timing_margin_ck0_ui"]
    assert late["error_rate_ck0"] > 1e-12
    # shut at every phase, half a UI short
    noisy = model.Link(dict(link.data, noise_rms=1.0)).margins(CODES)
    assert noisy["timing_margin_ui"] == pytest.approx(-0.5)


def test_timing_margin_takes_the_worse_slicer(link, monkeypatch):
    # move ck180 later by 10 ps: its margin shrinks by 10 ps on the right side
    delays = [list(row) for row in link.delays]
    shifted = model.Link(dict(link.data, delays=[delays[0], [None if d is None else d + 10e-12 for d in delays[1]]]))
    margins = shifted.margins(CODES)
    assert margins["timing_margin_ck180_ui"] < margins["timing_margin_ck0_ui"] - 0.05
    assert margins["timing_margin_ui"] == margins["timing_margin_ck180_ui"]
    swapped = model.Link(dict(link.data, delays=[shifted.delays[1], shifted.delays[0]]))
    again = swapped.margins(CODES)
    assert again["timing_margin_ui"] == pytest.approx(margins["timing_margin_ui"])
    assert again["timing_margin_ck0_ui"] == pytest.approx(margins["timing_margin_ck180_ui"])


def test_offset_costs_voltage_margin(link):
    base = link.margins(CODES)["voltage_margin_ck0_mv"]
    # trim 5 moves the trip to +10 mV (2 mV a code below zero... 62/31 above)
    trimmed = link.margins(dict(CODES, trim0=5))
    assert trimmed["offset_ck0_mv"] == pytest.approx(10.0, abs=1e-6)
    assert trimmed["voltage_margin_ck0_mv"] == pytest.approx(base - 10.0, abs=1e-6)
    assert trimmed["voltage_margin_ck180_mv"] == pytest.approx(base, abs=1e-6)


# own echo with an edge term

def test_slicer_band_costs_half_of_it(link):
    base = link.margins(CODES)
    banded = model.Link.load(CASES / "pulses_band.json").margins(CODES)
    # slicer 0: 4, 10 and 2 mV over the codes, so 10 mV; slicer 1: 1 mV
    assert banded["slicer_band_ck0_mv"] == pytest.approx(10.0, abs=1e-9)
    assert banded["slicer_band_ck180_mv"] == pytest.approx(1.0, abs=1e-9)
    assert banded["slicer_band_mv"] == pytest.approx(10.0, abs=1e-9)
    assert base["slicer_band_mv"] == 0.0
    assert banded["voltage_margin_ck0_mv"] == pytest.approx(base["voltage_margin_ck0_mv"] - 5.0, abs=1e-9)
    assert banded["voltage_margin_ck180_mv"] == pytest.approx(base["voltage_margin_ck180_mv"] - 0.5, abs=1e-9)
    assert banded["timing_margin_ck0_ui"] < base["timing_margin_ck0_ui"]


def test_slicer_band_of_the_other_slicer(link):
    base = link.margins(CODES)
    swapped = model.Link(dict(link.data, hysteresis=[[0.0, 0.001, 0.0], [0.002, 0.004, 0.010]])).margins(CODES)
    assert swapped["slicer_band_ck0_mv"] == pytest.approx(1.0, abs=1e-9)
    assert swapped["slicer_band_mv"] == pytest.approx(10.0, abs=1e-9)
    assert swapped["voltage_margin_ck0_mv"] == pytest.approx(base["voltage_margin_ck0_mv"] - 0.5, abs=1e-9)
    assert swapped["voltage_margin_ck180_mv"] == pytest.approx(base["voltage_margin_ck180_mv"] - 5.0, abs=1e-9)


def test_negative_band_counts_as_none(link):
    base = link.margins(CODES)
    negative = model.Link(dict(link.data, hysteresis=[[-0.0007, -0.0005, -0.0009], [0.0, 0.0, 0.0]]))
    margins = negative.margins(CODES)
    assert margins["slicer_band_ck0_mv"] == 0.0
    assert margins["voltage_margin_ck0_mv"] == base["voltage_margin_ck0_mv"]


@pytest.mark.parametrize("sign", [1, -1])
def test_own_extremes_count_the_edge_term_once(sign):
    pulse = knots([(-0.5, 0), (0.5, 10), (1.5, 0)])
    edge = knots([(-0.5, 0), (0.5, 4 * sign), (1.5, 0)])
    high, low = budget.own_extremes(pulse, edge, UI, [0.5 * UI])
    # +1 after -1 gives 10 + 4; -1 after -1 gives -10 with no edge
    if sign > 0:
        assert (high[0], low[0]) == pytest.approx((0.014, -0.010))
    else:
        assert (high[0], low[0]) == pytest.approx((0.010, -0.014))


def test_own_extremes_edge_on_an_older_lag():
    pulse = knots([(-0.5, 0), (0.5, 10), (1.5, 0)])
    edge = knots([(0.5, 0), (1.5, 4), (2.5, 0)])
    high, low = budget.own_extremes(pulse, edge, UI, [0.5 * UI])
    # the edge two symbols back can always be left out of the minimum
    assert (high[0], low[0]) == pytest.approx((0.014, -0.010))


def held_alike(residuals, key=(8, 1)):
    """Far-held responses equal to the base code's own, so that the far level moves nothing."""
    return {level: (key, residuals[key][0], residuals[key][1]) for level in (1, -1)}


def test_edge_term_shifts_the_slicer_loss(link):
    edge = knots([(0.5, 0), (1.5, 6), (2.5, 0)])
    residuals = {key: (pulse, edge, level) for key, (pulse, _, level) in link.data["residuals"].items()}
    shifted = model.Link(dict(link.data, residuals=residuals, residual_far=held_alike(residuals)))
    margins = shifted.margins(CODES)
    # cursors 10 and -4 with an edge of +6 on the first: the own signal spans -8 (-10 + 6 - 4)
    # to +20 (10 + 6 + 4), so the eye still loses 14 mV of its half but a slicer at the
    # centre loses 20
    assert margins["echo_mv"] == pytest.approx(14.0, abs=0.05)
    assert margins["eye_height_mv"] == pytest.approx(2 * (70 - 8 - 14), abs=0.1)
    assert margins["voltage_margin_ck0_mv"] == pytest.approx(70 - 8 - 20 - model.Q, abs=0.1)
    assert link.margins(CODES)["voltage_margin_ck0_mv"] == pytest.approx(70 - 8 - 14 - model.Q, abs=0.1)


# crosstalk at its worst phase

def test_worst_phase_of_one_aggressor():
    first = knots([(0.5, 0), (1.5, 3), (2.5, -2), (3.5, 0)])
    value, phase = budget.worst_phase(first, UI)
    assert value == pytest.approx(0.005)
    assert phase == pytest.approx(0.5 * UI, abs=1e-15)


@pytest.mark.parametrize("order", [("n1a", "n3b"), ("n3b", "n1a")])
def test_unequal_aggressors_each_at_their_worst_phase(link, order):
    strong = knots([(0.75, 0), (1.75, -5), (2.75, 0)])
    weak = knots([(0.25, 0), (1.25, 2), (2.25, -1), (3.25, 0)])
    zero = Pulse(np.zeros(strong.values.size), strong.step, strong.origin)
    neighbours = {"n1a": zero, "n1b": zero, "n3a": zero, "n3b": zero}
    neighbours[order[0]] = strong
    neighbours[order[1]] = weak
    other = model.Link(dict(link.data, neighbours=neighbours))
    margins = other.margins(CODES, crosstalk_phases="independent")
    assert margins["crosstalk_mv"] == pytest.approx(8.0, abs=1e-6)
    assert margins["eye_height_mv"] == pytest.approx(96.0, abs=0.05)
    assert budget.worst_phase(strong, UI)[1] == pytest.approx(0.75 * UI, abs=1e-15)
    assert budget.worst_phase(weak, UI)[1] == pytest.approx(0.25 * UI, abs=1e-15)


# crosstalk phases as the bundle clocks them

def narrow(peak_ui, millivolts):
    """Triangle one UI wide at its base, so its cursor sum is the triangle itself, folded."""
    return knots([(peak_ui - 0.5, 0), (peak_ui, millivolts), (peak_ui + 0.5, 0)])


def with_neighbours(link, pad_delay=None, **pulses):
    zero = Pulse(np.zeros(link.far.values.size), link.far.step, link.far.origin)
    neighbours = {name: zero for name in ("n1a", "n1b", "n3a", "n3b")}
    neighbours.update(pulses)
    delays = dict(link.pad_delay, **(pad_delay or {}))
    return model.Link(dict(link.data, neighbours=neighbours, pad_delay=delays))


def test_common_phase_of_two_unequal_pulses():
    strong, weak = narrow(1.75, 5), narrow(1.25, -2)
    # strong peaks at phase 0.75 UI and is zero at 0.25, weak the other way round: one
    # phase takes 5 mV, against 5 + 2 for phases of their own
    for pair in ([strong, weak], [weak, strong]):
        value, phase = budget.worst_common_phase(pair, UI)
        assert value == pytest.approx(0.005, abs=1e-9)
        assert phase == pytest.approx(0.75 * UI, abs=1e-15)
    assert budget.worst_phase(strong, UI)[0] + budget.worst_phase(weak, UI)[0] == pytest.approx(0.007)


@pytest.mark.parametrize("order", [("n1b", "n3b"), ("n3b", "n1b")])
def test_far_end_aggressors_share_a_phase(link, order):
    other = with_neighbours(link, **{order[0]: narrow(1.75, 5), order[1]: narrow(1.25, -2)})
    bundle = other.margins(CODES)
    independent = other.margins(CODES, crosstalk_phases="independent")
    assert bundle["crosstalk_far_mv"] == pytest.approx(5.0, abs=1e-6)
    assert independent["crosstalk_far_mv"] == pytest.approx(7.0, abs=1e-6)
    assert bundle["crosstalk_near_mv"] == pytest.approx(0.0, abs=1e-9)
    # 100 - 30 ISI - 14 residual echo - far crosstalk, twice
    assert bundle["eye_height_mv"] == pytest.approx(2 * (70 - 14 - 5), abs=0.05)
    assert independent["eye_height_mv"] == pytest.approx(2 * (70 - 14 - 7), abs=0.05)
    assert bundle["crosstalk_phases"] == "bundle"


@pytest.mark.parametrize("order", [("n1a", "n3a"), ("n3a", "n1a")])
def test_echo_and_near_end_aggressors_share_a_phase(link, order):
    # the residual (10 and -4 mV cursors) gives 14 mV at phase 0.5 UI and 10 mV at 0; the
    # strong aggressor gives 6 mV at 0 and nothing at 0.5, the weak one 1 mV at 0.5 and
    # nothing at 0. Together they are worst at 0 with 10 + 6, against 14 + 6 + 1 for
    # phases of their own.
    other = with_neighbours(link, **{order[0]: narrow(1.0, 6), order[1]: narrow(1.5, -1)})
    bundle = other.margins(CODES)
    assert bundle["echo_mv"] == pytest.approx(10.0, abs=1e-6)
    assert bundle["echo_worst_mv"] == pytest.approx(14.0, abs=1e-6)
    assert bundle["crosstalk_near_mv"] == pytest.approx(6.0, abs=1e-6)
    assert bundle["echo_phase_ps"] == pytest.approx(0.0, abs=1e-3)
    assert bundle["eye_height_mv"] == pytest.approx(2 * (70 - 16), abs=0.05)
    independent = other.margins(CODES, crosstalk_phases="independent")
    assert independent["echo_mv"] == pytest.approx(14.0, abs=1e-6)
    assert independent["crosstalk_near_mv"] == pytest.approx(7.0, abs=1e-6)
    assert independent["eye_height_mv"] == pytest.approx(2 * (70 - 21), abs=0.05)
    # the slicers lose the same at zero offset
    assert bundle["voltage_margin_ck0_mv"] == pytest.approx(70 - 16 - model.Q, abs=0.05)


@pytest.mark.parametrize("late, expected", [(0.25, 17.0), (-0.25, 18.0)])
def test_near_end_aggressor_follows_the_pad_delays(link, late, expected):
    # an own pad that switches 0.25 UI later than the aggressor's moves the aggressor's peak
    # from phase 0 to 0.25 UI, where the residual gives 9 mV; the worst is then at 0.5 with
    # 14 + 3. The other way the peak lands on 0.75 UI, where the residual gives 12.
    other = with_neighbours(link, pad_delay={"own": late * UI}, n1a=narrow(1.0, 6))
    margins = other.margins(CODES)
    assert margins["echo_mv"] + margins["crosstalk_near_mv"] == pytest.approx(expected, abs=1e-6)


def test_bundle_phases_refuse_an_unknown_mode(link):
    with pytest.raises(ValueError):
        link.margins(CODES, crosstalk_phases="random")


def test_own_silent_loss_keeps_the_near_end_crosstalk(link):
    other = with_neighbours(link, n1a=narrow(1.0, 6), n1b=narrow(1.75, 5))
    eye = other.eye(CODES)
    assert other.loss(eye, 0.0, own=False) == pytest.approx(0.011, abs=1e-9)
    assert other.loss(eye, 0.002, own=False, crosstalk=False) == pytest.approx(0.002, abs=1e-9)
    assert other.loss(eye, 0.0) == pytest.approx(0.016 + 0.005, abs=1e-9)


# decisions of a known pulse and bit stream

def lone_cursor_link(link, post=0.0):
    """A far pulse of 100 mV flat over the UI from 1 to 2 UI, with an optional post-cursor."""
    points = [(0.99, 0), (1.0, 100), (2.0, 100), (2.01, post), (3.0, post), (3.01, 0)]
    far = knots(points)
    zero = Pulse(np.zeros(far.values.size), far.step, far.origin)
    residuals = {key: (zero, zero, 0.0) for key in link.data["residuals"]}
    return model.Link(dict(link.data, far=far, echo=zero, echo_edge=zero, residuals=residuals,
                           residual_far=held_alike(residuals),
                           neighbours={name: zero for name in link.neighbours}))


def test_decisions_follow_the_far_bits(link):
    flat = lone_cursor_link(link)
    # ck0 samples at 1.5 UI + 0 ps at dsk 64, inside the flat top
    latency = flat.latency(CODES)
    stream = flat.stream()
    rng = np.random.default_rng(3)
    far = rng.integers(0, 2, 160) * 2 - 1
    decisions = []
    for word in range(10):
        decisions += stream.step(CODES, True, np.ones(16, int), far[16 * word:16 * word + 16])
    expected = [(int(far[j - latency]) + 1) // 2 for j in range(latency, 160)]
    assert decisions[latency:] == expected
    assert latency == 2 - round((1.5 * UI - 1.5 * UI) / UI)


def test_decisions_of_a_known_post_cursor(link):
    # post-cursor -120 mV: a one after a one reads 100 - 120 < 0
    stream = lone_cursor_link(link, post=-120).stream()
    far = [1, 1, -1, -1, 1, -1, 1, 1] * 2
    decisions = stream.step(CODES, True, [0] * 16, far) + stream.step(CODES, True, [0] * 16, [-1] * 16)
    # decision j + 2 sees far[j] plus -1.2 far[j - 1]
    by_hand = []
    previous = 0
    for symbol in far + [-1] * 16:
        by_hand.append(int(0.1 * symbol - 0.12 * previous > 0))
        previous = symbol
    assert decisions[2:] == by_hand[:30]


@pytest.mark.parametrize("name, moves", [("n1a", True), ("n3b", False)])
def test_near_end_aggressor_bits_ride_on_the_own_grid(link, name, moves):
    flat = lone_cursor_link(link)
    zero = Pulse(np.zeros(flat.far.values.size), flat.far.step, flat.far.origin)
    # the aggressor alone, with the far pulse's flat 100 mV top from 1 to 2 UI
    other = model.Link(dict(flat.data, far=zero, neighbours=dict(flat.neighbours, **{name: flat.far})))
    bits = np.random.default_rng(5).integers(0, 2, 64) * 2 - 1
    for phase, lag in ((0.0, 2), (0.6, 3 if moves else 2)):
        stream = other.stream(echo_phase_ui=phase)
        decisions = []
        for word in range(4):
            decisions += stream.step(CODES, True, [0] * 16, [0] * 16, {name: bits[16 * word:16 * word + 16]})
        assert decisions[4:] == [(int(bits[j - lag]) + 1) // 2 for j in range(4, 64)]


def test_trim_sign_and_silent_input(link):
    stream = link.stream()
    silent = [0] * 16
    # a negative code lowers the trip below the silent input, so the slicers read ones
    assert stream.step(dict(CODES, trim0=-10, trim1=-10), False, silent, silent) == [1] * 16
    assert stream.step(dict(CODES, trim0=10, trim1=10), False, silent, silent) == [0] * 16
    mixed = stream.step(dict(CODES, trim0=-10, trim1=10), False, silent, silent)
    assert mixed == [1, 0] * 8


def test_stopped_clock_gives_constant_decisions(link):
    assert not link.clock_runs(120)
    assert link.clock_runs(119)
    stream = link.stream()
    out = stream.step(dict(CODES, dsk=120), True, [1] * 16, [1, -1] * 8)
    assert len(set(out)) == 1


def test_noise_seed_repeats_and_none_is_quiet(link):
    far = [1, -1] * 8
    first = [link.stream(noise_seed=5).step(CODES, True, [1] * 16, far) for _ in range(2)]
    assert first[0] == first[1]


def test_step_refuses_bad_symbols(link):
    stream = link.stream()
    with pytest.raises(ValueError):
        stream.step(CODES, True, [2] * 16, [0] * 16)
    with pytest.raises(ValueError):
        stream.step(CODES, True, [0] * 15, [0] * 16)
    with pytest.raises(ValueError):
        stream.step(dict(CODES, dsk=128), True, [0] * 16, [0] * 16)


def test_eye_for_exact_bits_matches_superposition(link):
    flat = lone_cursor_link(link, post=-20)
    far = np.tile([1, -1, -1, 1, 1, 1, -1, 1], 8)
    times = (np.arange(10, 50) + 1.5) * UI
    eye = flat.eye_for_bits(CODES, far, times)
    # every sample sees 100 mV of its own bit and -20 mV times the bit before
    values = [0.1 * far[k] - 0.02 * far[k - 1] for k in range(10 + 1 - 1, 50 - 1 + 1)]
    assert eye["values"] == pytest.approx(np.array(values[:40]), abs=1e-9)
    assert eye["eye_height_mv"] == pytest.approx(2 * (100 - 20), abs=1e-6)


# own response against the far level

def far_level_link(link, high_mv, low_mv, silent_mv=10.0):
    """Lone far cursor of 100 mV and a flat own residual of silent_mv over the same UI, with
    the base code's own response high_mv and low_mv while the far end is held at each rail."""
    flat = lone_cursor_link(link)
    zero = flat.echo
    own = knots([(0.99, 0), (1.0, silent_mv), (2.0, silent_mv), (2.01, 0)])
    residuals = {key: (own, zero, 0.0) for key in link.data["residuals"]}
    held = {level: ((8, 1), knots([(0.99, 0), (1.0, value), (2.0, value), (2.01, 0)]), zero)
            for level, value in ((1, high_mv), (-1, low_mv))}
    return model.Link(dict(flat.data, far=flat.far, echo=zero, echo_edge=zero, residuals=residuals,
                           residual_far=held, neighbours=flat.neighbours))


def test_own_pulse_at_each_far_level():
    link = model.Link.load(CASES / "pulses_far_level.json")
    at = np.array([1.5, 2.5]) * UI
    # far high: the first cursor halves to 5 mV and the edge term gains 4 mV; far low: as silent
    for level, pulse, edge in ((1, [0.005, -0.004], [0.004, 0.0]), (0, [0.010, -0.004], [0.0, 0.0]),
                               (-1, [0.010, -0.004], [0.0, 0.0])):
        got = link.own_pulse(CODES, True, level)
        assert got[0](at) == pytest.approx(pulse, abs=1e-9)
        assert got[1](at) == pytest.approx(edge, abs=1e-9)
    # the echo has no far-held decks
    assert link.own_pulse(CODES, False, 1)[0](at) == pytest.approx(link.echo(at), abs=1e-12)
    with pytest.raises(ValueError):
        link.own_pulse(CODES, True, 2)


def test_own_pulse_between_the_far_levels():
    link = model.Link.load(CASES / "pulses_far_level.json")
    at = np.array([1.5]) * UI
    # product -2.5 and square -2.5 mV on the first cursor, +2 and +2 mV on its edge term
    for level, pulse, edge in ((0.5, 0.008125, 0.0015), (-0.5, 0.010625, -0.0005)):
        got = link.own_pulse(CODES, True, level)
        assert got[0](at)[0] == pytest.approx(pulse, abs=1e-9)
        assert got[1](at)[0] == pytest.approx(edge, abs=1e-9)
    for bad in (1.5, -1.01, True, "1"):
        with pytest.raises(ValueError):
            link.own_pulse(CODES, True, bad)


def test_eye_takes_the_far_level_at_the_inner_edge(link):
    # a +20 mV post-cursor: a run of ones reads 120 mV and the eye's inner edge 80 mV, so
    # the rails take the own response at two thirds of the far levels
    held = far_level_link(link, 4.0, 16.0)
    held = model.Link(dict(held.data, far=lone_cursor_link(link, post=20).far))
    assert held.far_dc == pytest.approx(0.120, abs=1e-9)
    eye = held.eye(CODES)
    level = 2.0 / 3.0
    low = budget.own_extremes(*held.own_pulse(CODES, True, level)[:2], UI, eye["echo_phases"])[1]
    high = budget.own_extremes(*held.own_pulse(CODES, True, -level)[:2], UI, eye["echo_phases"])[0]
    assert eye["own_low"] == pytest.approx(low, abs=1e-12)
    assert eye["own_high"] == pytest.approx(high, abs=1e-12)
    # 10 mV silent, 4 mV high and 16 mV low give 10 - 2/3 * 6 = 6 mV on the upper rail,
    # counted twice where two lags meet the flat top
    assert float(np.min(eye["own_low"])) == pytest.approx(2 * -0.006, abs=1e-9)


def test_eye_for_bits_scales_the_own_response_with_the_far_level(link):
    # 6 mV with the far end high and 10 mV low against 10 mV silent: the own bit adds 6 mV to
    # a far one and 10 mV to a far zero
    held = far_level_link(link, 6.0, 10.0)
    far = np.tile([1, -1, -1, 1, 1, 1, -1, 1], 8)
    own = np.tile([1, 1, -1, -1, 1, -1], 11)[:far.size]
    times = (np.arange(10, 50) + 1.5) * UI
    eye = held.eye_for_bits(CODES, far, times, own=own)
    values = [0.1 * far[k] + own[k] * (0.006 if far[k] > 0 else 0.010) for k in range(10, 50)]
    assert eye["values"] == pytest.approx(np.array(values), abs=1e-9)

    # swapped, the far zeros get the smaller own response
    swapped = far_level_link(link, 10.0, 6.0).eye_for_bits(CODES, far, times, own=own)
    values = [0.1 * far[k] + own[k] * (0.010 if far[k] > 0 else 0.006) for k in range(10, 50)]
    assert swapped["values"] == pytest.approx(np.array(values), abs=1e-9)


def test_eye_takes_each_rail_with_its_far_level(link):
    # the upper rail loses the far-high response (6 mV), the lower the far-low one (14 mV)
    held = far_level_link(link, 6.0, 14.0)
    eye = held.eye(CODES)
    assert eye["own_low"] == pytest.approx(far_level_link(link, 6.0, 6.0, 6.0).eye(CODES)["own_low"], abs=1e-12)
    assert eye["own_high"] == pytest.approx(far_level_link(link, 14.0, 14.0, 14.0).eye(CODES)["own_high"], abs=1e-12)
    assert float(np.max(eye["own_high"])) > 2 * float(-np.min(eye["own_low"]))
    both = far_level_link(link, 10.0, 10.0).margins(CODES)["eye_height_mv"]
    assert held.margins(CODES)["eye_height_mv"] == pytest.approx(both, abs=1e-6)
    # at the worst echo phase two lags meet the flat top, so each extreme counts twice
    assert far_level_link(link, 6.0, 18.0).margins(CODES)["eye_height_mv"] == pytest.approx(both - 8.0, abs=1e-6)


def test_stream_decisions_follow_the_far_level():
    # the own response is -120 mV with the far end high and +120 mV with it low, so an own
    # one pulls a far one below the trip and lifts a far zero above it
    link = model.Link.load(SYNTHETIC)
    rng = np.random.default_rng(11)
    far = rng.integers(0, 2, 64) * 2 - 1
    own = rng.integers(0, 2, 64) * 2 - 1
    for high, low in ((-120.0, 120.0), (120.0, -120.0)):
        held = far_level_link(link, high, low)
        stream = held.stream()
        decisions = []
        for word in range(4):
            decisions += stream.step(CODES, True, own[16 * word:16 * word + 16], far[16 * word:16 * word + 16])
        by_hand = [int(0.1 * far[g] + 1e-3 * own[g] * (high if far[g] > 0 else low) > 0) for g in range(62)]
        assert decisions[2:] == by_hand


# broken pulse files

@pytest.mark.parametrize("name", ["pulses_truncated.json", "pulses_missing_clock.json", "pulses_nan.json",
                                  "pulses_wrong_version.json", "pulses_short_echo.json", "pulses_missing_timing.json",
                                  "pulses_absent.json", "pulses_missing_band.json", "pulses_garbled_band.json",
                                  "pulses_short_band.json", "pulses_missing_far_level.json",
                                  "pulses_far_level_code.json", "pulses_missing_measured.json",
                                  "pulses_garbled_measured.json"])
def test_broken_pulse_file_fails(name):
    with pytest.raises(model.PulseFileError):
        model.Link.load(CASES / name)


def test_pulse_file_error_is_a_value_error():
    assert issubclass(model.PulseFileError, ValueError)


def test_a_clock_table_with_no_running_code_fails(tmp_path):
    data = json.loads(SYNTHETIC.read_text())
    data["clock"]["delay_ck0"] = [None] * 128
    data["clock"]["delay_ck180"] = [None] * 128
    path = tmp_path / "dead.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.PulseFileError):
        model.Link.load(path)


def test_synthetic_file_is_current():
    # the committed cases come from tests/cases/pulses_cases.py
    import importlib.util
    spec = importlib.util.spec_from_file_location("pulses_cases", CASES / "pulses_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    assert json.loads(SYNTHETIC.read_text()) == json.loads(json.dumps(cases.synthetic()))
    assert math.isclose(cases.UI, UI)


def test_eye_cache_follows_the_replica_codes_only():
    shared = model.Link.load(SYNTHETIC)
    sweep = [dict(CODES, dsk=dsk) for dsk in (10, 64, 120)] + [dict(CODES, trim0=-5, trim1=7),
                                                                 dict(CODES, rep_str=20), dict(CODES, rep_slew=3)]
    for codes in sweep + list(reversed(sweep)):
        fresh = model.Link.load(SYNTHETIC).margins(codes)
        assert shared.margins(codes) == fresh
    assert shared.eye(dict(CODES, dsk=10)) is shared.eye(dict(CODES, dsk=120, trim0=-5))
    assert shared.eye(dict(CODES, rep_str=20)) is not shared.eye(CODES)
    assert shared.eye(dict(CODES, rep_slew=3)) is not shared.eye(CODES)
    assert shared.eye(CODES, rep_en=False) is not shared.eye(CODES)
