import pathlib
import sys

import pytest

import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import plot_bathtub  # noqa: E402

CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "pulses_synthetic.json"
CODES = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)


def crossing_distance(phases, rate, sample):
    """Nearer grid phase either side of sample where the plotted rate exceeds 1e-12."""
    index = int(round((sample - phases[0]) / (phases[1] - phases[0])))
    left = index
    while left > 0 and rate[left - 1] <= 1e-12:
        left -= 1
    right = index
    while right < rate.size - 1 and rate[right + 1] <= 1e-12:
        right += 1
    return min(sample - phases[left], phases[right] - sample)


def later_ck180(link, shift):
    delays = [link.delays[0], [None if value is None else value + shift for value in link.delays[1]]]
    return model.Link(dict(link.data, delays=delays))


@pytest.mark.parametrize("shift_ps", [0.0, 12.0, -7.0])
def test_plotted_crossing_is_the_printed_margin(shift_ps):
    link = later_ck180(model.Link.load(SYNTHETIC), shift_ps * 1e-12)
    for codes in (CODES, dict(CODES, dsk=70, trim1=3)):
        margins = link.margins(codes)
        for slicer, name in enumerate(("ck0", "ck180")):
            phases, rate = plot_bathtub.bathtub(link, codes, slicer)
            sample = margins[f"sample_{name}_ps"] * 1e-12
            plotted = crossing_distance(phases, rate, sample) / link.ui
            assert plotted == pytest.approx(margins[f"timing_margin_{name}_ui"], abs=0.005)


def test_bathtub_of_the_far_end_alone_is_wider():
    link = model.Link.load(SYNTHETIC)
    full = plot_bathtub.bathtub(link, CODES, 0)
    alone = plot_bathtub.bathtub(link, CODES, 0, own=False, crosstalk=False)
    sample = link.margins(CODES)["sample_ck0_ps"] * 1e-12
    assert crossing_distance(*alone, sample) > crossing_distance(*full, sample) + 0.02 * link.ui


def test_plot_is_written(tmp_path):
    out = tmp_path / "bathtub.png"
    assert plot_bathtub.main([str(SYNTHETIC), "--codes", "0,0,8,1,64", "--out", str(out), "--run", "test"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("arguments", [["--codes", "0,0,8,1"], ["--codes", "0,0,eight,1,64"],
                                       ["--codes", "0,0,8,1,200"]])
def test_garbled_codes_fail(tmp_path, arguments):
    with pytest.raises((ValueError, SystemExit)):
        plot_bathtub.main([str(SYNTHETIC), "--out", str(tmp_path / "bathtub.png")] + arguments)
    assert not (tmp_path / "bathtub.png").exists()


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(model.PulseFileError):
        plot_bathtub.main([str(tmp_path / "none.json"), "--codes", "0,0,8,1,64", "--out", str(tmp_path / "b.png")])
    assert not (tmp_path / "b.png").exists()
