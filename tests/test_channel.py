"""Channel pulse response against the inverse FFT of its S21, and the measurement's own tests."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel_pulse as cp  # noqa: E402

RUNS = ROOT / "build" / "runs" / "channel" / "tests"

# RC low-pass seen between 50 ohm ports: 1 pF on the far port against 25 ohm
TAU = 25e-12
RC_NETWORK = "Rlink near far 1m\nCload far 0 1p\n"


def rc_s21(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def rc_pulse(time):
    """Trapezoid through the RC, from the ramp response t - tau (1 - exp(-t/tau))."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t - TAU * (1 - np.exp(-t / TAU))
    s = cp.START
    total = ramp(time - s) - ramp(time - s - cp.EDGE) - ramp(time - s - cp.UI) + ramp(time - s - cp.UI - cp.EDGE)
    return cp.AMPLITUDE / 2 * total / cp.EDGE


def grid():
    return np.arange(1, int(round(cp.STOP_HZ / cp.STEP_HZ)) + 1) * cp.STEP_HZ


def analytic():
    time = np.arange(0, 600e-12, 0.2e-12)
    return time, rc_pulse(time)


# known answers without a simulator
def test_rc_s21_gives_the_analytic_pulse():
    errors = cp.compare(analytic(), cp.pulse_from_s21(grid(), rc_s21(grid())), stop=600e-12)
    assert abs(errors["peak_error"]) < 0.005
    assert abs(errors["time_error"]) < 0.5e-12
    assert errors["shape_error"] < 0.01


def test_analytic_rc_pulse_by_hand():
    # at the start of the fall: 0.5 (1 - tau/edge exp(-68.33/25) (1 - exp(-15/25))) = 0.4755
    assert rc_pulse(np.array([cp.START + cp.UI]))[0] == pytest.approx(0.4755, abs=0.0005)
    assert rc_pulse(np.array([cp.START, 2e-9])) == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("name, s21", [
    ("doubled", lambda f: 2 * rc_s21(f)),
    ("halved", lambda f: 0.5 * rc_s21(f)),
    ("inverted", lambda f: -rc_s21(f)),
    ("late by 5 ps", lambda f: rc_s21(f) * np.exp(-2j * np.pi * f * 5e-12)),
    ("conjugated", lambda f: np.conj(rc_s21(f))),
])
def test_wrong_s21_fails(name, s21):
    errors = cp.compare(analytic(), cp.pulse_from_s21(grid(), s21(grid())), stop=600e-12)
    assert not cp.agrees(errors), name


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_disagreement_is_caught_in_both_orders(scale):
    reference = analytic()
    other = (reference[0], scale * reference[1])
    assert not cp.agrees(cp.compare(reference, other, stop=600e-12))
    assert not cp.agrees(cp.compare(other, reference, stop=600e-12))


def test_peak_interpolates_between_samples():
    time = np.arange(0, 100e-12, 1e-12)
    wave = np.exp(-((time - 40.3e-12) / 10e-12) ** 2)
    at, height = cp.peak(time, wave)
    assert at == pytest.approx(40.3e-12, abs=0.05e-12)
    assert height == pytest.approx(1.0, abs=0.002)


def test_peak_at_record_end_fails():
    time = np.arange(10) * 1e-12
    with pytest.raises(ValueError):
        cp.peak(time, time)


def test_uneven_s21_grid_fails():
    freq = grid()
    freq[5] += 1e6
    with pytest.raises(ValueError):
        cp.pulse_from_s21(freq, rc_s21(freq))


# reading ngspice tables
@pytest.mark.parametrize("text", [
    "",
    "1e9 0.5 -0.1\n",
    "1e9 0.5 -0.1\n2e9 0.4\n",
    "1e9 0.5 -0.1\n2e9 0.4 garbage\n",
    "1e9 0.5 -0.1\n2e9 nan -0.2\n",
    "2e9 0.5 -0.1\n1e9 0.4 -0.2\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cp.read_s21(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cp.read_wave(tmp_path / "absent.txt")


# ngspice on the RC, then on the channel
def test_ngspice_rc_matches_analytic():
    folder = RUNS / "rc"
    cp.run(cp.ac_deck(RC_NETWORK, "s21.txt"), folder / "ac")
    cp.run(cp.pulse_deck(RC_NETWORK, "pulse.txt"), folder / "tran")
    freq, s21 = cp.read_s21(folder / "ac" / "s21.txt")
    corner_at = np.argmin(np.abs(freq - 1 / (2 * np.pi * TAU)))
    assert abs(s21[corner_at]) == pytest.approx(abs(rc_s21(freq[corner_at])), rel=0.002)
    transient = cp.read_wave(folder / "tran" / "pulse.txt")
    assert cp.agrees(cp.compare(analytic(), transient, stop=590e-12), 0.005, 0.5e-12, 0.01)


def test_channel_pulse_matches_s21():
    (freq, s21), transient, from_s21 = cp.channel_pulses(RUNS / "channel")

    # low-frequency S21 is twice the DC divider 50 / (50 + 20 + 50)
    assert abs(s21[0]) == pytest.approx(100 / 120, rel=0.01)

    errors = cp.compare(transient, from_s21, stop=transient[0][-1])
    assert cp.agrees(errors), errors

    # the pulse must come through late by at least the line delay
    at, height = cp.peak(*transient)
    assert at > cp.START + (cp.UI + cp.EDGE) / 2 + 10e-12
    assert 0.3 < height < 0.45
