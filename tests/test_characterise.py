import json
import pathlib

import numpy as np
import pytest

import characterise as ch

CASES = pathlib.Path(__file__).resolve().parent / "cases"

UI = ch.UI
VDD = 0.7


def square(t, delay, period=2 * UI, edge=10e-12, invert=False):
    """Clock rising at delay + k*period, 50 % duty, linear edges."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    level = np.where(phase < period / 2 + edge, rise - fall, 0.0)
    level = np.clip(level, 0, 1)
    return VDD * (1 - level if invert else level)


# edges and the followed clock

def test_crossings_times_and_directions():
    t = np.linspace(0, 1e-9, 10001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 3e9 * t)
    times, directions = ch.crossings(t, v, 0.35)
    assert times[:3] == pytest.approx([1 / 6e9, 2 / 6e9, 3 / 6e9], abs=1e-13)
    assert list(directions[:3]) == [-1, 1, -1]


def test_hop_delays_through_an_inverting_stage():
    t = np.linspace(0, 2e-9, 40001)
    first = ch.crossings(t, square(t, 100e-12), VDD / 2)
    second = ch.crossings(t, square(t, 130e-12, invert=True), VDD / 2)
    delays, directions, inverts = ch.hop_delays(first, second, (0.5e-9, 1.5e-9))
    assert delays == pytest.approx(np.full(delays.size, 30e-12), abs=0.1e-12)
    assert set(directions) == {-1, 1}
    assert np.all(inverts)


def test_hop_delays_give_up_on_a_stopped_tap():
    t = np.linspace(0, 2e-9, 40001)
    stuck = np.where(t < 400e-12, square(t, 120e-12), 0.0)
    running = ch.crossings(t, square(t, 100e-12), VDD / 2)
    assert ch.hop_delays(running, ch.crossings(t, stuck, VDD / 2), (0.5e-9, 1.5e-9)) is None
    # a tap that runs but lags by more than half a period has lost its edge
    late = ch.crossings(t, square(t, 100e-12 + 0.6 * ch.PERIOD), VDD / 2)
    assert ch.hop_delays(running, late, (0.5e-9, 1.5e-9)) is not None
    assert ch.hop_delays(ch.crossings(t, np.zeros_like(t), VDD / 2), late, (0.5e-9, 1.5e-9)) is None


TAPS = ["ckf_pad"] + [f"xclk.line{index}" for index in range(9)]


def clock_waves(delays, dead=()):
    """Forwarded clock through the taps to ck0 and ck180, each code held one word."""
    hold = ch.DSK_HOLD_PERIODS * ch.PERIOD
    stop = ch.DSK_SETTLE + len(delays) * hold
    t = np.arange(0, stop, 0.5e-12)
    starts = [ch.DSK_SETTLE + index * hold for index in range(len(delays))]
    waves = {}
    # source boundaries start at CLOCK_START, rising on even ones
    for index, tap in enumerate(TAPS):
        waves[f"v({tap})"] = square(t, ch.CLOCK_START + 10e-12 * (index + 1))
    total = np.zeros_like(t)
    for index, delay in enumerate(delays):
        begin = 0.0 if index == 0 else starts[index]
        inside = t >= begin
        total[inside] = delay
    # ck0 follows line8 by the rest of the delay, so hops stay short
    line8 = ch.CLOCK_START + 10e-12 * len(TAPS)
    ck0 = np.empty_like(t)
    ck180 = np.empty_like(t)
    for index, delay in enumerate(delays):
        window = (t >= (0.0 if index == 0 else starts[index])) & (t < starts[index] + hold)
        ck0[window] = square(t[window], ch.CLOCK_START + delay)
        # ck180 rises 3 ps after the falling boundary's share of the same delay
        ck180[window] = square(t[window], ch.CLOCK_START + UI + delay + 3e-12)
        if index in dead:
            ck0[window] = 0.0
            ck180[window] = 0.0
    waves["v(ck0)"] = ck0
    waves["v(ck180)"] = ck180
    assert all(delay - 10e-12 * len(TAPS) < ch.PERIOD / 2 for delay in delays)
    assert line8 < ch.CLOCK_START + min(delays)
    return t, waves, starts, stop


def test_clock_delays_by_code_with_a_dead_code():
    delays = [140e-12, 150e-12, 160e-12]
    t, waves, starts, stop = clock_waves(delays, dead=(2,))
    table = ch.clock_delays(t, waves, VDD, [0, 16, 32], starts, stop)
    assert table[0]["ck0"] == pytest.approx(140e-12, abs=0.5e-12)
    assert table[16]["ck0"] == pytest.approx(150e-12, abs=0.5e-12)
    # ck180 is taken from the falling boundary, so it reads its own 3 ps
    assert table[16]["ck180"] == pytest.approx(153e-12, abs=0.5e-12)
    assert table[32] is None


def test_fill_delays_interpolates_and_marks_dead_spans():
    measured = {0: {"ck0": 100e-12, "ck180": 101e-12}, 16: {"ck0": 132e-12, "ck180": 133e-12},
                32: None, 127: None}
    ck0, ck180 = ch.fill_delays(measured)
    assert ck0[8] == pytest.approx(116e-12)
    assert ck180[16] == pytest.approx(133e-12)
    assert ck0[17] is None and ck0[31] is None and ck0[127] is None
    assert len(ck0) == 128


# slicer trips

def trip_waves(trips, span, centres):
    """SR latch outputs of every slicer and code for a ramp up and down, from known trips."""
    bands = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    return hysteretic_waves(trips, bands, span, centres)


def test_trip_points_recover_known_trips():
    trips = {0: {-32: -0.060, 0: 0.004, 31: 0.058}, 1: {-32: -0.055, 0: -0.002, 31: 0.063}}
    centres = {0: {-32: -0.061, 0: 0.0, 31: 0.05}, 1: {-32: -0.05, 0: 0.0, 31: 0.06}}
    t, waves, names, turn, stop = trip_waves(trips, ch.FINE_SPAN, centres)
    found = ch.trip_points(t, waves, names, turn, stop, ch.FINE_SPAN, centres, VDD)
    resolution = ch.FINE_SPAN / ch.RAMP_DECISIONS
    for slicer in (0, 1):
        for code in ch.TRIM_CODES:
            assert found[slicer][code] == pytest.approx(trips[slicer][code], abs=resolution)


def hysteretic_waves(trips, bands, span, centres):
    """As trip_waves, for slicers that keep their last bit while the input lies within
    half a band of the trip."""
    turn = (ch.RAMP_DECISIONS + 0.5) * ch.PERIOD + ch.CLOCK_START
    stop = turn + (ch.RAMP_DECISIONS + 0.5) * ch.PERIOD
    t = np.arange(0, stop, 1e-12)
    names = []
    waves = {}
    for slicer in (0, 1):
        for code in ch.TRIM_CODES:
            name = f"v(q{slicer}_{code})"
            names.append((slicer, code, name))
            edges = ch.CLOCK_START + ch.EDGE / 2 + ch.PERIOD * np.arange(0, 200) + slicer * UI
            edges = edges[edges < stop]
            inputs = np.interp(edges + 10e-12, [0, turn, stop], [-span / 2, span / 2, -span / 2])
            inputs = inputs + centres[slicer][code]
            held, decisions = 0, []
            for value in inputs:
                if value > trips[slicer][code] + bands[slicer][code] / 2:
                    held = 1
                elif value < trips[slicer][code] - bands[slicer][code] / 2:
                    held = 0
                decisions.append(held)
            index = np.searchsorted(edges, t, side="right") - 1
            waves[name] = VDD * np.where(index >= 0, np.asarray(decisions)[np.clip(index, 0, None)], 0)
    return t, waves, names, turn, stop


def test_trip_points_give_the_hysteresis():
    trips = {0: {-32: -0.060, 0: 0.004, 31: 0.058}, 1: {-32: -0.055, 0: -0.002, 31: 0.063}}
    bands = {0: {-32: 0.010, 0: 0.020, 31: 0.004}, 1: {-32: 0.016, 0: 0.002, 31: 0.012}}
    centres = {0: {-32: -0.061, 0: 0.0, 31: 0.05}, 1: {-32: -0.05, 0: 0.0, 31: 0.06}}
    t, waves, names, turn, stop = hysteretic_waves(trips, bands, ch.FINE_SPAN, centres)
    hysteresis = {}
    found = ch.trip_points(t, waves, names, turn, stop, ch.FINE_SPAN, centres, VDD, hysteresis)
    step = ch.FINE_SPAN / ch.RAMP_DECISIONS
    for slicer in (0, 1):
        for code in ch.TRIM_CODES:
            assert found[slicer][code] == pytest.approx(trips[slicer][code], abs=step)
            assert hysteresis[slicer][code] == pytest.approx(bands[slicer][code], abs=2 * step)
    # the slicer of the widest band keeps the sign: trip up above trip down
    assert hysteresis[0][0] > hysteresis[0][31] + 0.01


def test_fine_trips_widen_the_span_until_the_ramps_cross():
    trips = {0: {-32: -0.030, 0: 0.020, 31: 0.070}, 1: {-32: -0.040, 0: 0.010, 31: 0.060}}
    bands = {0: {-32: 0.050, 0: 0.030, 31: 0.010}, 1: {-32: 0.010, 0: 0.010, 31: 0.010}}
    coarse = {0: {-32: -0.025, 0: 0.015, 31: 0.075}, 1: {-32: -0.035, 0: 0.012, 31: 0.058}}
    spans = []

    def ramp(name, span):
        spans.append((name, span))
        return hysteretic_waves(trips, bands, span, coarse)

    notes = []
    found, hysteresis, span = ch.fine_trips(coarse, ramp, VDD, notes)
    assert spans == [("trip_fine", ch.FINE_SPAN), ("trip_fine_120mv", 0.12)] and span == 0.12
    assert "slicer 0 code -32" in notes[0] and "120 mV" in notes[0]
    step = 0.12 / ch.RAMP_DECISIONS
    assert found[0][-32] == pytest.approx(-0.030, abs=step)
    assert hysteresis[0][-32] == pytest.approx(0.050, abs=2 * step)


def test_fine_trips_fail_when_no_span_crosses():
    trips = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    bands = {slicer: {code: 1.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    coarse = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    with pytest.raises(ch.NotCrossed):
        ch.fine_trips(coarse, lambda name, span: hysteretic_waves(trips, bands, span, coarse), VDD, [])


def test_trip_points_refuse_a_ramp_that_misses():
    trips = {0: {code: 0.5 for code in ch.TRIM_CODES}, 1: {code: 0.0 for code in ch.TRIM_CODES}}
    centres = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    t, waves, names, turn, stop = trip_waves(trips, ch.FINE_SPAN, centres)
    with pytest.raises(ch.CharacteriseError):
        ch.trip_points(t, waves, names, turn, stop, ch.FINE_SPAN, centres, VDD)


def test_trips_only_writes_the_bands(tmp_path, monkeypatch, capsys):
    trips = {0: {-32: -0.060, 0: 0.004, 31: 0.058}, 1: {-32: -0.055, 0: -0.002, 31: 0.063}}
    bands = {0: {-32: 0.004, 0: 0.0055, 31: -0.0007}, 1: {-32: 0.001, 0: 0.002, 31: 0.003}}
    env = dict(corner="nokit_25c", wire_scale=2.0, vdd=VDD, header="", netlist="", folder=tmp_path)
    monkeypatch.setattr(ch, "environment", lambda *args: env)
    monkeypatch.setattr(ch, "slicer_trips", lambda *args: (trips, bands, 0.12))
    monkeypatch.setattr(ch, "idle_common_mode", lambda *args: 0.6)
    assert ch.main(["--out", str(tmp_path), "--trips-only"]) == 0
    data = json.loads((tmp_path / "trips.json").read_text())
    assert data["hysteresis"] == [[0.004, 0.0055, -0.0007], [0.001, 0.002, 0.003]]
    assert data["trip"][1] == [-0.055, -0.002, 0.063] and data["trip_span"] == 0.12 and data["wire_scale"] == 2.0
    printed = capsys.readouterr().out
    assert "band_slicer0_code0 = 5.50 mV" in printed and "band_slicer0_code31 = -0.70 mV" in printed


def test_trips_only_fails_when_a_ramp_never_crosses(tmp_path, monkeypatch):
    env = dict(corner="nokit_25c", wire_scale=1.0, vdd=VDD, header="", netlist="", folder=tmp_path)
    monkeypatch.setattr(ch, "environment", lambda *args: env)

    def never(*args):
        raise ch.NotCrossed("slicer 0 code 0: the ramp does not cross its trip point")

    monkeypatch.setattr(ch, "slicer_trips", never)
    assert ch.main(["--out", str(tmp_path), "--trips-only"]) == 1
    assert not (tmp_path / "trips.json").exists()


# pulses and noise

def test_cut_pulse_and_settling():
    t = np.arange(0, 3e-9, 0.5e-12)
    start = 1e-9
    v = 0.01 + 0.1 * np.exp(-((t - start - 60e-12) / 20e-12) ** 2)
    base = ch.level_before(t, v, start)
    assert base == pytest.approx(0.01, abs=1e-9)
    pulse = ch.cut_pulse(t, v, start, base)
    peak = int(np.argmax(pulse))
    assert pulse[peak] == pytest.approx(0.1, abs=1e-4)
    assert peak * ch.STEP - ch.PRE_UI * UI == pytest.approx(60e-12, abs=1e-12)
    ch.settled(pulse, "gauss")
    with pytest.raises(ch.CharacteriseError):
        ch.settled(pulse + 0.01, "step")
    with pytest.raises(ch.CharacteriseError):
        ch.cut_pulse(t, v, 2.95e-9, base)


def test_noise_log_parsing():
    assert ch.noise_rms("x\nonoise_total = 1.6e-03\n") == pytest.approx(1.6e-3)
    for log in ("", "onoise_total = nan\n", "onoise_total = -1e-3\n", "onoise_total = 1e-3x\n"):
        with pytest.raises(ch.CharacteriseError):
            ch.noise_rms(log)


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ch.CharacteriseError):
        ch.environment("nokit_25c")


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_waves(tmp_path / "none.dat", ["v(rxp)"])


# own responses with unequal edges

def own_waves(swing=0.2, bump=0.03, low=-0.01, tau=20e-12, gap_ui=12):
    t = np.arange(0, 4e-9, 0.25e-12)
    start = 1e-9
    high = start + gap_ui * UI

    def step(x):
        return np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)

    def glitch(x):
        y = np.clip(x, 0, None) / 10e-12
        return np.where(x > 0, y * np.exp(1 - y), 0.0)

    diff = (low + swing * (step(t - start) - step(t - start - UI) + step(t - high))
            + bump * (glitch(t - start) + glitch(t - start - UI) + glitch(t - high)))
    dq = VDD * (((t > start) & (t < start + UI)) | (t > high))
    # dq as a steep wave crossing mid-rail exactly at the edges
    dq = np.interp(t, [0, start - 1e-13, start + 1e-13, start + UI - 1e-13, start + UI + 1e-13,
                       high - 1e-13, high + 1e-13, 4e-9], [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    return t, diff, dq, start


def test_own_response_splits_pulse_and_edge_term():
    swing, bump, low = 0.2, 0.03, -0.01
    t, diff, dq, start = own_waves(swing, bump, low)
    result = ch.own_response(t, diff, dq, VDD, "case")
    assert result["centre"] == pytest.approx(low + swing / 2, abs=1e-4)
    assert result["swing"] == pytest.approx(swing, abs=1e-4)
    times = np.arange(result["pulse"].size) * ch.STEP - ch.PRE_UI * UI
    # pulse: half of the one-UI response of the symmetric part
    odd = swing * np.where(times > 0, 1 - np.exp(-np.clip(times, 0, None) / 20e-12), 0.0)
    shifted = swing * np.where(times > UI, 1 - np.exp(-np.clip(times - UI, 0, None) / 20e-12), 0.0)
    assert result["pulse"] == pytest.approx((odd - shifted) / 2, abs=2e-3 * swing)
    # edge term: the same bump on both edges, sign kept
    y = np.clip(times, 0, None) / 10e-12
    assert result["edge"][: -round(UI / ch.STEP)] == pytest.approx(
        (bump * np.where(times > 0, y * np.exp(1 - y), 0.0))[: -round(UI / ch.STEP)], abs=2e-3 * swing)


def test_slow_own_response_needs_the_longer_window():
    # a 250 ps step: 19 % of the swing is still to come 6 UI after an edge, 2.5 % after 12
    swing, tau = 0.2, 250e-12
    t, diff, dq, start = own_waves(swing, 0.0, 0.0, tau, gap_ui=14)
    with pytest.raises(ch.NotSettled):
        ch.own_response(t, diff, dq, VDD, "slow", post=6)
    result = ch.own_response(t, diff, dq, VDD, "slow", post=12)
    assert result["post"] == 12
    assert result["pulse"].size == round((ch.PRE_UI + 12) * UI / ch.STEP) + 1
    times = np.arange(result["pulse"].size) * ch.STEP - ch.PRE_UI * UI
    step = np.where(times > 0, 1 - np.exp(-np.clip(times, 0, None) / tau), 0.0)
    later = np.where(times > UI, 1 - np.exp(-np.clip(times - UI, 0, None) / tau), 0.0)
    # the swing is taken from the end of the window, 2.5 % short of the whole step
    assert result["pulse"] == pytest.approx(swing * (step - later) / 2, abs=0.04 * swing)
    # the tail is kept: 6 UI after the one's start it is exp(-5 UI / tau) = 19 % of the peak
    at = round((ch.PRE_UI + 6) * UI / ch.STEP)
    assert result["pulse"][at] == pytest.approx(np.exp(-5 * UI / tau) * np.max(result["pulse"]), rel=0.05)
    stored = ch.padded(result["pulse"], 24)
    assert stored.size == round((ch.PRE_UI + 24) * UI / ch.STEP) + 1
    assert np.array_equal(stored[:result["pulse"].size], result["pulse"])
    assert not np.any(stored[result["pulse"].size:])
    with pytest.raises(ch.CharacteriseError):
        ch.padded(stored, 12)


def test_own_window_is_refused_when_the_ones_come_inside_it():
    t, diff, dq, start = own_waves(gap_ui=12)
    with pytest.raises(ch.CharacteriseError):
        ch.own_response(t, diff, dq, VDD, "case", post=12)


@pytest.mark.parametrize("post", [6, 12, 24])
def test_own_deck_sends_the_ones_after_the_window(post):
    env = {"vdd": VDD, "header": "* header", "netlist": "* netlist"}
    text = ch.own_deck(env, True, 8, 1, post=post)
    line = next(line for line in text.splitlines() if line.startswith("Veven "))
    points = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    rises = [times[i] for i in range(1, len(times)) if levels[i] > levels[i - 1]]
    assert len(rises) == 2
    assert rises[1] - rises[0] == pytest.approx((post + ch.ONES_GAP_UI) * UI, abs=1e-15)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    # the deck runs past the rise to the ones for the whole window
    assert stop - rises[1] > (post + 0.5) * UI
    with pytest.raises(ch.CharacteriseError):
        ch.own_deck(env, True, 8, 1, post=7)


@pytest.mark.parametrize("level, volts", [(1, VDD), (0, VDD / 2), (-1, 0.0)])
def test_own_deck_holds_the_far_end_at_its_level(level, volts):
    env = {"vdd": VDD, "header": "* header", "netlist": "* netlist"}
    text = ch.own_deck(env, True, 16, 1, far_level=level)
    line = next(line for line in text.splitlines() if line.startswith("Vfar "))
    value = line.split(None, 3)[3]
    held = float(value.split("pwl(")[1].rstrip(")").split()[1]) if "pwl(" in value else float(value)
    assert held == pytest.approx(volts, abs=1e-9)
    # the far driver stays put through the deck
    assert "pwl(" not in value or len(value.split("pwl(")[1].rstrip(")").split()) == 2
    assert ("far high" in text.splitlines()[0]) == (level == 1)
    assert ("far low" in text.splitlines()[0]) == (level == -1)


def test_own_deck_refuses_another_far_level():
    env = {"vdd": VDD, "header": "* header", "netlist": "* netlist"}
    with pytest.raises(ch.CharacteriseError):
        ch.own_deck(env, True, 16, 1, far_level=2)


def serialiser_lines():
    text = (pathlib.Path(__file__).resolve().parent.parent / "spice" / "serialiser.sp").read_text()
    body = text.split(".subckt serialiser", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]


def test_last_stage_is_the_serialisers_own():
    stub = [line.split() for line in ch.last_stage_lines(VDD, ch.OWN_CYCLE, 6) if line[0] in "XC"]
    drawn = {line[0]: [token if token != "vss" else "0" for token in line] for line in serialiser_lines()}
    instances = [line for line in stub if line[0].startswith("X")]
    assert {line[0] for line in instances} == {"Xbuf6e", "Xbuf6", "Xdiv1", "Xl6_e", "Xl6_o0", "Xl6_o1", "Xmux_f"}
    for line in instances:
        assert line == drawn[line[0]]
    # every net of the copy carries the wire that it carries in the serialiser
    nets = {token for line in instances for token in line[1:-3]} - {"dq"}
    wires = [line for line in stub if line[0].startswith("C")]
    assert {line[1] for line in wires} == nets
    for line in wires:
        assert line == drawn[line[0]]


def test_own_response_needs_one_isolated_one():
    t, diff, dq, start = own_waves()
    dq = np.where(t > start + 3 * UI, VDD, dq)
    with pytest.raises(ch.CharacteriseError):
        ch.own_response(t, diff, dq, VDD, "case")


def test_deskew_taps_follow_the_level_into_the_cells():
    netlist = (CASES / "model_dsk_cell.spice").read_text()
    taps = ch.deskew_taps(netlist, CASES / "model_rxclk_taps.sp")
    assert taps == ["ckf_pad", "xclk.line0", "xclk.x1.m1", "xclk.line1", "xclk.x2.m1", "xclk.line2",
                    "xclk.x3.m1", "xclk.line3"]
    with pytest.raises(ch.CharacteriseError):
        ch.deskew_taps(netlist, CASES / "model_rxclk_gap.sp")
    with pytest.raises(ch.CharacteriseError):
        ch.deskew_taps("", CASES / "model_rxclk_taps.sp")


def test_wire_scale_from_env_or_header():
    assert ch.wire_scale_of({"wire_scale": 2.0, "header": ""}) == 2.0
    assert ch.wire_scale_of({"header": "* x\n.param wire_scale=2.0\n"}) == 2.0
    with pytest.raises(ch.CharacteriseError):
        ch.wire_scale_of({"header": "* no scale\n.param vdd=0.7\n"})


# pad crossings that line the near-end aggressors up with the own driver

@pytest.mark.parametrize("sign", [1, -1])
def test_pad_delay_finds_half_of_the_pulse(sign):
    t = np.arange(0, 2e-9, 0.25e-12)
    reference = 1e-9
    # a linear rise from 10 ps to 30 ps after the reference to a 120 mV top, held a UI
    rise = np.clip((t - reference - 10e-12) / 20e-12, 0, 1)
    fall = np.clip((t - reference - 10e-12 - UI) / 20e-12, 0, 1)
    v = 0.3 + sign * 0.12 * (rise - fall)
    assert ch.pad_delay(t, v, reference, "case") == pytest.approx(20e-12, abs=0.05e-12)
    later = 0.3 + sign * 0.12 * (np.clip((t - reference - 25e-12) / 20e-12, 0, 1)
                                 - np.clip((t - reference - 25e-12 - UI) / 20e-12, 0, 1))
    assert ch.pad_delay(t, later, reference, "case") == pytest.approx(35e-12, abs=0.05e-12)


def test_pad_delay_refuses_a_quiet_pad():
    t = np.arange(0, 2e-9, 0.25e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.pad_delay(t, np.full(t.size, 0.35), 1e-9, "case")


# ngspice logs

def test_gmin_fallback_is_not_a_failure():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert ch.log_problem(log) is None
    assert ch.log_problem("Note: Dynamic gmin stepping completed\n") is None


@pytest.mark.parametrize("log", [
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n",
    "Warning: Dynamic gmin stepping failed\n",
    "Note: Source stepping completed\ndoAnalyses: TRAN:  Timestep too small\n",
    "Note: Source stepping completed\nsimulation aborted\n",
    "Error: no such vector v(rxp)\n"])
def test_a_failed_run_is_seen_in_its_log(log):
    assert ch.log_problem(log)


def test_trip_ramps_sit_at_the_given_common_mode():
    env = dict(header="* test corner\n", netlist="", vdd=0.7)
    centres = {slicer: {code: 0.0 for code in ch.TRIM_CODES} for slicer in (0, 1)}
    for common in (0.45, 0.6):
        text, names, turn, stop = ch.trip_deck(env, centres, 0.04, common=common)
        sources = [line for line in text.splitlines() if line.startswith(("Vp0_p0 ", "Vn0_p0 "))]
        assert len(sources) == 2
        starts = [float(line.split("pwl(")[1].split()[1]) for line in sources]
        assert starts == pytest.approx([common - 0.01, common + 0.01])


def test_run_stops_when_the_idle_levels_fail(monkeypatch, tmp_path):
    import idle_offset

    def broken(env, folder):
        raise idle_offset.IdleError("0 lines of rxp_free in the log")
    monkeypatch.setattr(idle_offset, "levels", broken)
    env = dict(header="* test corner\n", netlist="", vdd=0.7, corner="tt_25c", folder=tmp_path)
    with pytest.raises(ch.CharacteriseError, match="idle levels"):
        ch.run(env, tmp_path, workers=1, mismatch_seed=None)


# a transient that gives up on a too small step

def test_halved_step_halves_the_largest_step_only():
    assert ch.halved_step("t\ntran 0.2p 8.3e-09 0 8p\n.endc\n") == "t\ntran 0.2p 8.3e-09 0 4e-12\n.endc\n"
    assert ch.halved_step("tran 1p 4e-9 0 2e-12 uic\n") == "tran 1p 4e-9 0 1e-12 uic\n"
    assert ch.halved_step("op\n") is None
    assert ch.halved_step("tran 1p 4e-9 0 2p\ntran 1p 4e-9 0 2p\n") is None


def test_run_deck_retries_a_too_small_step_once(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, folder, timeout):
        decks.append(text)
        if len(decks) == 1:
            (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3e-09\n")
            raise RuntimeError("ngspice failed, see run.log")
        return "done\n"

    monkeypatch.setattr(ch.corner, "run", fake_run)
    notes = []
    log, _ = ch.run_deck("t\ntran 0.2p 8e-09 0 8p\n", tmp_path, notes)
    assert log == "done\n" and decks[1] == "t\ntran 0.2p 8e-09 0 4e-12\n"
    assert "half the largest step" in notes[0]


def test_run_deck_does_not_retry_other_failures(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, timeout):
        calls.append(text)
        (tmp_path / "run.log").write_text("Error: no such model\n")
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(ch.corner, "run", fake_run)
    with pytest.raises(ch.CharacteriseError):
        ch.run_deck("t\ntran 0.2p 8e-09 0 8p\n", tmp_path, [])
    assert len(calls) == 1


def test_run_deck_fails_when_the_retry_fails_too(tmp_path, monkeypatch):
    def fake_run(text, folder, timeout):
        (tmp_path / "run.log").write_text("Timestep too small\n")
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(ch.corner, "run", fake_run)
    with pytest.raises(ch.CharacteriseError):
        ch.run_deck("t\ntran 0.2p 8e-09 0 8p\n", tmp_path, [])


# a further sample shares the lane sample's pulse file

def shared_file(tmp_path, **changes):
    base = {"format": ch.FORMAT, "corner": "tt_25c", "vdd": 0.7, "wire_scale": 1.0,
            "levels": {"silent": 0.002, "echo": 0.010, "residual": {"rep_str16_slew1": -0.004, "rep_str24_slew1": 0.001}}}
    base.update(changes)
    path = tmp_path / "pulses.json"
    path.write_text(json.dumps(base))
    return path


def corner_env(corner="tt_25c", vdd=0.7, wire_scale=1.0):
    return {"corner": corner, "vdd": vdd, "wire_scale": wire_scale}


def test_shared_file_must_be_of_the_same_corner_and_format(tmp_path):
    env = corner_env()
    assert ch.shared_base(shared_file(tmp_path), env)["corner"] == "tt_25c"
    for changes in ({"corner": "ff_m20c"}, {"vdd": 0.735}, {"wire_scale": 2.0}, {"format": ch.FORMAT - 1}):
        with pytest.raises(ch.CharacteriseError):
            ch.shared_base(shared_file(tmp_path, **changes), env)


def test_a_missing_or_garbled_shared_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.shared_base(tmp_path / "absent.json", corner_env())
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"format\": ")
    with pytest.raises(ch.CharacteriseError):
        ch.shared_base(garbled, corner_env())
