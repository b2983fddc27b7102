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


def test_stage_prints_the_slicer_band_beside_the_voltage_margin(tmp_path, monkeypatch, capsys):
    import model
    monkeypatch.setattr(chain, "TRAINER", CASES / "model_trainer_ok.py")
    pulses = CASES / "pulses_band.json"
    result = chain.evaluate(model.Link.load(pulses), pulses, tmp_path)
    chain.print_stage(result, "w2_")
    printed = chain.parse_figures(capsys.readouterr().out)
    assert printed["w2_slicer_band_mv"] == "10"
    assert float(printed["w2_voltage_margin_mv"]) == pytest.approx(result["margins"]["voltage_margin_mv"], rel=1e-5)
