import pathlib

import pytest

import chain

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_parse_figures_reads_name_value_lines():
    text = "code_dsk = 40\nnoise\n  training_time_us = 1.5 \nerror: x = y z\n"
    assert chain.parse_figures(text) == {"code_dsk": "40", "training_time_us": "1.5"}


def test_training_codes_and_time(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    codes, time_us, figures, passed = chain.train(tmp_path / "pulses.json", tmp_path / "train")
    assert codes == dict(trim0=-3, trim1=4, rep_str=17, rep_slew=3, dsk=40)
    assert time_us == pytest.approx(1.667)
    assert figures["training_cycles"] == "1250"
    assert passed and figures["failures"] == []


def test_training_that_ends_in_fail_gives_the_codes_left(tmp_path, monkeypatch):
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_fail_codes.py")
    codes, time_us, figures, passed = chain.train(tmp_path / "pulses.json", tmp_path / "train")
    assert not passed and time_us is None
    assert codes == dict(trim0=-3, trim1=4, rep_str=17, rep_slew=3, dsk=40)
    assert figures["failures"] == ["near_locks: state fail, cause prbs_errors"]


@pytest.mark.parametrize("script", ["model_trainer_fail.py", "model_trainer_garbled.py", "model_trainer_absent.py",
                                    "model_trainer_crash.py", "model_trainer_fail_silent.py"])
def test_training_that_fails_or_is_missing_fails_the_stage(tmp_path, monkeypatch, script):
    monkeypatch.setattr(chain, "TRAINER", CASES / script)
    with pytest.raises(chain.ChainError):
        chain.train(tmp_path / "pulses.json", tmp_path / "train")


def test_reference_codes_of_the_synthetic_file():
    import model
    link = model.Link.load(CASES / "pulses_synthetic.json")
    codes = chain.reference_codes(link)
    # trips cross the silent level (0 V) at code 0, and the delay table puts the eye
    # centre (1.52 UI) nearest code 66 at 1 ps a code from 1.5 UI at code 64
    assert codes["trim0"] == 0 and codes["trim1"] == 0
    assert codes["dsk"] == 66
    assert link.clock_runs(codes["dsk"])


def test_failed_training_is_a_figure_with_margins_at_the_codes_left(tmp_path, monkeypatch):
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_fail_codes.py")
    pulses = CASES / "pulses_synthetic.json"
    link = model.Link.load(pulses)
    result = chain.evaluate(link, pulses, tmp_path)
    codes = dict(trim0=-3, trim1=4, rep_str=17, rep_slew=3, dsk=40)
    assert result["training_passed"] == 0 and result["from_logic"] == 1
    assert "training_time_us" not in result
    assert result["codes"] == codes
    assert result["figures"]["timing_margin_ui"] == link.margins(codes)["timing_margin_ui"]


def test_passed_training_prints_its_time_and_pass(tmp_path, monkeypatch, capsys):
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_synthetic.json"
    result = chain.evaluate(model.Link.load(pulses), pulses, tmp_path)
    chain.print_stage(result, "model_")
    printed = chain.parse_figures(capsys.readouterr().out)
    assert printed["model_training_passed"] == "1"
    assert printed["model_training_time_us"] == "1.667"
    assert printed["model_code_dsk"] == "40"
    assert "model_timing_margin_independent_ui" in printed


# worst over mismatch samples

def stage(timing=0.3, voltage=40.0, height=120.0, width=0.8, passed=1, time_us=1.5):
    figures = {name: 1.0 for name in chain.FIGURES}
    figures.update(timing_margin_ui=timing, timing_margin_ck0_ui=timing, timing_margin_ck180_ui=timing + 0.01,
                   voltage_margin_mv=voltage, voltage_margin_ck0_mv=voltage, voltage_margin_ck180_mv=voltage + 1,
                   eye_height_mv=height, eye_width_ui=width)
    result = dict(figures=figures, from_logic=1, training_passed=passed)
    if passed:
        result["training_time_us"] = time_us
    return result


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_samples_takes_the_lowest_margin_and_the_highest_time(order):
    given = dict(a=stage(timing=0.31, voltage=12.0, height=150.0, width=0.7, time_us=1.2),
                 b=stage(timing=0.12, voltage=45.0, height=90.0, width=0.9, time_us=3.4))
    worst = chain.worst_of_samples({name: given[name] for name in order})["figures"]
    assert worst["timing_margin_ui"] == 0.12
    assert worst["voltage_margin_mv"] == 12.0
    assert worst["eye_height_mv"] == 90.0
    assert worst["eye_width_ui"] == 0.7
    assert worst["training_time_us"] == 3.4
    assert worst["training_passed"] == 1


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_one_failed_training_fails_the_bench_and_drops_the_time(order):
    given = dict(a=stage(time_us=1.2), b=stage(passed=0))
    worst = chain.worst_of_samples({name: given[name] for name in order})
    assert worst["figures"]["training_passed"] == 0
    assert "training_time_us" not in worst["figures"]
    assert "FAIL on sample b" in worst["dropped"]["training_time_us"]


def test_a_missing_or_garbled_sample_figure_fails():
    lacking = stage()
    del lacking["figures"]["eye_height_mv"]
    with pytest.raises(chain.ChainError, match="sample b has no eye_height_mv"):
        chain.worst_of_samples(dict(a=stage(), b=lacking))
    garbled = stage()
    garbled["figures"]["timing_margin_ui"] = float("nan")
    with pytest.raises(chain.ChainError):
        chain.worst_of_samples(dict(a=garbled, b=stage()))
    untimed = stage()
    del untimed["training_time_us"]
    with pytest.raises(chain.ChainError, match="no training_time_us"):
        chain.worst_of_samples(dict(a=stage(), b=untimed))
    with pytest.raises(chain.ChainError):
        chain.worst_of_samples({})


def test_given_codes_have_no_training_figures():
    given = dict(a=stage(timing=0.2), b=stage(timing=0.25))
    for result in given.values():
        result["from_logic"] = 0
    worst = chain.worst_of_samples(given)["figures"]
    assert worst["timing_margin_ui"] == 0.2 and "training_passed" not in worst
    mixed = dict(a=stage(), b=dict(stage(), from_logic=0))
    with pytest.raises(chain.ChainError):
        chain.worst_of_samples(mixed)


def test_print_stage_puts_the_worst_in_place(tmp_path, monkeypatch, capsys):
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_synthetic.json"
    result = chain.evaluate(model.Link.load(pulses), pulses, tmp_path)
    worse = dict(result, figures=dict(result["figures"], eye_height_mv=result["figures"]["eye_height_mv"] - 20),
                 training_passed=0, codes=dict(result["codes"], dsk=41))
    del worse["training_time_us"]
    chain.print_stage(result, worst=chain.worst_of_samples(dict(lane=result, other=worse)))
    captured = capsys.readouterr()
    printed = chain.parse_figures(captured.out)
    assert float(printed["eye_height_mv"]) == pytest.approx(result["figures"]["eye_height_mv"] - 20, abs=1e-3)
    assert printed["training_passed"] == "0"
    assert "training_time_us" not in printed and "training_cycles" not in printed
    assert printed["code_dsk"] == "40"
    assert "training_time_us not printed: training ended in FAIL on sample other" in captured.err


def test_stage_prints_the_slicer_band_beside_the_voltage_margin(tmp_path, monkeypatch, capsys):
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_band.json"
    result = chain.evaluate(model.Link.load(pulses), pulses, tmp_path)
    chain.print_stage(result, "w2_")
    printed = chain.parse_figures(capsys.readouterr().out)
    assert printed["w2_slicer_band_mv"] == "10"
    assert float(printed["w2_voltage_margin_mv"]) == pytest.approx(result["margins"]["voltage_margin_mv"], rel=1e-5)
