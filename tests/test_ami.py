import ctypes
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

import ami_check
import make_tables
import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))
import make_ibis  # noqa: E402

CASES = ROOT / "tests" / "cases"
# reserved values of the known .ami cases, by corner
KNOWN = {
    "tt_25c": (0.0011, 0.0021, 3.1e-13, 5.1e-13, 7.1e-13),
    "ss_105c": (0.0012, 0.0022, 3.2e-13, 5.2e-13, 7.2e-13),
    "ff_m20c": (0.0013, 0.0023, 3.3e-13, 5.3e-13, 7.3e-13),
    "ss_m20c": (0.0014, 0.0024, 3.4e-13, 5.4e-13, 7.4e-13),
}
UI = 1.0 / 12e9
STEP = UI / 80
TAU = 10e-12
GAIN = 0.7
# a 10 ps decay of gain 0.7, tabled from t = 0; its area on the table's grid is 0.737
HYBRID = GAIN / TAU * np.exp(-STEP * np.arange(240) / TAU)
HYBRID_AREA = float(np.sum(HYBRID) * STEP)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami_check.build_library(tmp_path_factory.mktemp("ami"))


def response_line(name, origin, values):
    return f"{name} {origin:.12g} {len(values)} " + " ".join(f"{value:.12g}" for value in values)


# a ramp whose kinks fall on the table's grid, which the model interpolates straight
RAMP_START = -2 * UI + 190 * STEP
RAMP_RISE = 10 * STEP


def ramp(times, start=RAMP_START, rise=RAMP_RISE):
    return np.clip((times - start) / rise, 0.0, 1.0)


def write_table(folder, corner="tt_25c", hybrid=None, echo=0.0, residual=(0.0, 0.0, 0.0, 0.0), per_code=0.0,
                drop=None):
    """A parameter set of known responses: hybrid (1/s) from t = 0, the reference echo and
    every residual as multiples of one ramp step, and no edge term."""
    times = -2 * UI + STEP * np.arange(801)
    shape = ramp(times)
    if hybrid is None:
        hybrid = HYBRID
    lines = ["# test parameter set", "niaplex_rx_table 1", f"corner {corner}", f"ui {UI:.12g}", f"step {STEP:.12g}",
             "base_strength 16", "Rx_GaussianNoise 0.0015", "Rx_Receiver_Sensitivity 0.003", "Rx_Rj 4e-13",
             "Rx_Dj 7e-13", "Rx_DCD 1e-12", response_line("hybrid", 0.0, hybrid),
             response_line("echo_pad", times[0], echo * shape)]
    lines += [response_line(f"residual_slew{slew}", times[0], value * shape) for slew, value in enumerate(residual)]
    lines.append(response_line("residual_per_code", times[0], per_code * shape))
    lines += [response_line(f"edge_slew{slew}", times[0], 0 * shape) for slew in range(4)]
    lines.append(response_line("edge_per_code", times[0], 0 * shape))
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"niaplex_rx_{corner}.tab").write_text("\n".join(lines) + "\n")
    write_known_ami(folder)
    return folder


def write_known_ami(folder):
    """The known .ami cases under the names that the corners look for."""
    shutil.copy(CASES / "niaplex_rx_known.ami", pathlib.Path(folder) / "niaplex_rx.ami")
    shutil.copy(CASES / "niaplex_rx_ss_m20c_known.ami", pathlib.Path(folder) / "niaplex_rx_ss_m20c.ami")


def ramp_impulse(dt, rows, amplitude=1.0):
    times = dt * np.arange(rows)
    return amplitude * (ramp(times + dt / 2) - ramp(times - dt / 2)) / dt


def spike(dt, rows, at_s, area):
    column = np.zeros(rows)
    column[int(round(at_s / dt))] = area / dt
    return column


def init_call(library, matrix, dt, params, aggressors=None, row_size=None, ui=UI):
    """AMI_Init through ctypes, with its return value, which pyibis-ami drops."""
    lib = ctypes.CDLL(str(library))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    flat = np.ascontiguousarray(matrix, dtype=float).ravel()
    buffer = (ctypes.c_double * flat.size)(*flat)
    out, message, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    status = lib.AMI_Init(buffer, matrix.shape[1] if row_size is None else row_size,
                          matrix.shape[0] - 1 if aggressors is None else aggressors, dt, ui, params.encode(),
                          ctypes.byref(out), ctypes.byref(handle), ctypes.byref(message))
    text = message.value.decode()
    returned = np.array(buffer[:]).reshape(matrix.shape)
    lib.AMI_Close(handle)
    return status, text, returned


# columns through the hybrid, in pyibis-ami

def gaussian(times, centre, area, width=8e-12):
    return area / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((times - centre) / width) ** 2)


@pytest.mark.parametrize("per_ui", [80, 32])
def test_three_known_columns_come_back_through_the_hybrid(library, tmp_path, per_ui):
    folder = write_table(tmp_path)
    dt = UI / per_ui
    rows = int(12 * UI / dt)
    times = dt * np.arange(rows)
    pulses = [(60e-12, 1.0), (150e-12, 2.0), (250e-12, -3.0)]
    matrix = np.vstack([gaussian(times, centre, area) for centre, area in pulses])
    result = ami_check.run_model(library, matrix, dt, UI, "tt_25c", folder)
    taps = STEP * np.arange(HYBRID.size)
    for column, (centre, area) in zip(result["matrix"], pulses):
        # the tabled FIR on the Gaussian itself, at the caller's instants
        expected = sum(weight * STEP * gaussian(times - delay, centre, area) for weight, delay in zip(HYBRID, taps))
        assert np.sum(column) * dt == pytest.approx(area * HYBRID_AREA, rel=0.002)
        assert np.max(np.abs(column - expected)) < 0.02 * np.max(np.abs(expected))
    # the reserved values are the .ami's at typ, not the parameter set's that AMI_Init returns
    assert result["values"]["Rx_GaussianNoise"] == pytest.approx(0.0011)
    assert result["values"]["Rx_DCD"] == pytest.approx(7.1e-13)
    assert result["returned"]["Rx_GaussianNoise"] == pytest.approx(0.0015)


def test_own_column_loses_the_known_replica(library, tmp_path):
    # residual coefficient 0.2 + r[slew] + 0.002 * (strength - 16) of one ramp step, so
    # the smallest is at strength 0, slew 0: 0.168
    unit = np.zeros(240)
    unit[0] = 1 / STEP
    folder = write_table(tmp_path, hybrid=unit, echo=0.5, residual=(0.0, 0.01, 0.02, 0.03), per_code=0.002)
    dt = STEP
    rows = int(12 * UI / dt)
    far = spike(dt, rows, 40e-12, 1.0)
    own = ramp_impulse(dt, rows, 0.5 + 0.2)
    status, text, returned = init_call(library, np.vstack([far, far, own]), dt,
                                       f'(niaplex_rx (corner "tt_25c") (own_column 2) (table_folder "{folder}"))')
    assert status == 1, text
    assert "rep_str 0, rep_slew 0" in text
    assert np.allclose(returned[2], ramp_impulse(dt, rows, 0.168), atol=1e-6 / dt)
    assert np.allclose(returned[1], far, atol=1e-9 / dt)


# failures

@pytest.fixture
def good(tmp_path):
    folder = write_table(tmp_path / "tables")
    dt = UI / 32
    rows = int(12 * UI / dt)
    matrix = np.vstack([spike(dt, rows, 40e-12, 1.0)] * 3)
    return dict(folder=folder, dt=dt, matrix=matrix,
                params=f'(niaplex_rx (corner "tt_25c") (own_column 2) (table_folder "{folder}"))')


def test_good_call_passes(library, good):
    status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"])
    assert status == 1, text


@pytest.mark.parametrize("params, reason", [
    ('(niaplex_rx (corner "xx_0c") (own_column 2) (table_folder "{folder}"))', "corner"),
    ('(niaplex_rx (corner "tt_25c") (own_column 3) (table_folder "{folder}"))', "no own column"),
    ('(niaplex_rx (corner "tt_25c") (own_column two) (table_folder "{folder}"))', "not an integer"),
    ('(niaplex_rx (corner "tt_25c") (gain 2) (table_folder "{folder}"))', "unknown parameter"),
    ('(niaplex_rx (corner "tt_25c" (table_folder "{folder}"))', "parameter string"),
])
def test_bad_parameter_fails_with_reason(library, good, params, reason):
    status, text, _ = init_call(library, good["matrix"], good["dt"], params.format(folder=good["folder"]))
    assert status == 0
    assert "failed" in text and reason in text


def test_missing_or_garbled_table_fails(library, good, tmp_path):
    status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"].replace("tt_25c", "ss_m20c"))
    assert status == 0 and "no parameter set" in text
    write_table(good["folder"], drop="residual_slew2")
    status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"])
    assert status == 0 and "residual_slew2" in text
    path = good["folder"] / "niaplex_rx_tt_25c.tab"
    path.write_text(path.read_text()[:3000])
    status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"])
    assert status == 0 and "table" in text


def test_garbled_impulse_fails(library, good):
    matrix = good["matrix"].copy()
    matrix[1, 5] = math.nan
    status, text, _ = init_call(library, matrix, good["dt"], good["params"])
    assert status == 0 and "not finite" in text
    # get_init's trap: three columns as one victim, no aggressor
    status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"], aggressors=0,
                                row_size=good["matrix"].size)
    assert status == 0 and "no own column" in text
    status, text, _ = init_call(library, good["matrix"][:, :40], good["dt"], good["params"])
    assert status == 0 and "row_size" in text
    status, text, _ = init_call(library, good["matrix"], good["dt"] * 1.01, good["params"])
    assert status == 0 and "bit_time" in text


def test_a_library_that_does_not_load_fails(good, tmp_path):
    broken = tmp_path / "broken.so"
    broken.write_text("not a library")
    with pytest.raises(ami_check.AmiError, match="could not run"):
        ami_check.run_model(broken, good["matrix"], good["dt"], UI, "tt_25c", good["folder"])


def test_failed_call_returns_zeros(library, good):
    # get_init's victim alone: the model can't find its own column and must not hand the channel back
    status, text, returned = init_call(library, good["matrix"], good["dt"], good["params"], aggressors=0,
                                       row_size=good["matrix"].size)
    assert status == 0 and "no own column" in text
    assert not np.any(returned)
    status, text, returned = init_call(library, good["matrix"], good["dt"], good["params"].replace("(own_column 2)",
                                                                                                   "(own_column x)"))
    assert status == 0 and "failed" in text and "not an integer" in text
    assert not np.any(returned)
    status, _, returned = init_call(library, good["matrix"], good["dt"], good["params"])
    assert status == 1 and np.any(returned)


def test_victim_only_caller_through_get_init_sees_zeros(library, good):
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel

    config = AMIParamConfigurator((CASES / "niaplex_rx_known.ami").read_text())
    params = dict(config.input_ami_params, table_folder=str(good["folder"]))
    victim = good["matrix"][0]
    initializer = config.get_init(UI, good["dt"], victim, ami_params=params)
    ami = AMIModel(str(library))
    ami.initialize(initializer)
    assert b"no own column" in ami.msg
    assert len(ami.initOut) == victim.size and not np.any(np.array(ami.initOut))


def test_bench_reads_the_failure_in_msg(library, good):
    with pytest.raises(ami_check.AmiError, match="no own column"):
        ami_check.run_model(library, good["matrix"][:1], good["dt"], UI, "tt_25c", good["folder"])
    with pytest.raises(ami_check.AmiError, match="no parameter set"):
        ami_check.run_model(library, good["matrix"], good["dt"], UI, "ff_m20c", good["folder"])


# the .ami files

@pytest.mark.parametrize("name", list(make_tables.AMI_FILES))
def test_ami_file_parses_with_reserved_parameters_first(name):
    from pyibisami.ami.configurator import AMIParamConfigurator

    text = (ROOT / "ami" / name).read_text()
    config = AMIParamConfigurator(text)
    assert not config.ami_parsing_errors
    reserved = config.info_ami_params
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is False
    assert reserved["Max_Init_Aggressors"].pvalue >= 3
    assert reserved["AMI_Version"].pvalue == make_ibis.IBIS_VERSION
    assert text.index("Reserved_Parameters") < text.index("Model_Specific")
    assert set(config.input_ami_params) >= {"corner", "own_column", "table_folder"}
    assert config.model_specific_dict["corner"].pformat == "Corner"


@pytest.mark.parametrize("corner", make_tables.CORNERS)
def test_tool_reads_the_known_reserved_values_at_each_corner(tmp_path, corner):
    write_known_ami(tmp_path)
    name, column = make_tables.ami_name(corner)
    config, params, reserved = ami_check.tool_parameters(tmp_path / name, corner)
    assert config.sim_corner == column and params["corner"] == corner
    assert [reserved[key] for key in make_tables.RESERVED] == pytest.approx(KNOWN[corner], rel=1e-12)


def test_corner_read_from_the_wrong_file_fails(tmp_path):
    write_known_ami(tmp_path)
    with pytest.raises(ami_check.AmiError, match="sends corner 'tt_25c'"):
        ami_check.tool_parameters(tmp_path / "niaplex_rx.ami", "ss_m20c")
    with pytest.raises(ami_check.AmiError, match="sends corner 'ss_m20c'"):
        ami_check.tool_parameters(tmp_path / "niaplex_rx_ss_m20c.ami", "tt_25c")
    with pytest.raises(ami_check.AmiError, match="no .ami file carries"):
        ami_check.tool_parameters(tmp_path / "niaplex_rx.ami", "xx_0c")


@pytest.mark.parametrize("old, new", [
    ("(Corner 5.1e-13 5.2e-13 5.3e-13)", "(Corner 5.1e-13 five 5.3e-13)"),
    ("(Corner 5.1e-13 5.2e-13 5.3e-13)", "(Corner 5.1e-13 5.2e-13)"),
    ("        (Rx_Dj (Usage Info) (Type Float) (Corner 5.1e-13 5.2e-13 5.3e-13))\n", ""),
    ("(Rx_Dj (Usage Info) (Type Float) (Corner 5.1e-13 5.2e-13 5.3e-13))", "(Rx_Dj (Usage Info) (Type String) (Corner \"a\" \"b\" \"c\"))"),
    ('(Corner "tt_25c" "ss_105c" "ff_m20c")', '(Corner "tt_25c" "ss_105c")'),
    ("(Reserved_Parameters", "(Reserved"),
], ids=["word", "two columns", "missing", "string", "corner of two columns", "no reserved section"])
def test_garbled_or_missing_reserved_value_fails(tmp_path, old, new):
    text = (CASES / "niaplex_rx_known.ami").read_text()
    assert old in text
    path = tmp_path / "niaplex_rx.ami"
    path.write_text(text.replace(old, new))
    with pytest.raises(ami_check.AmiError):
        ami_check.tool_parameters(path, "ss_105c")
    with pytest.raises(ami_check.AmiError):
        ami_check.tool_parameters(tmp_path / "missing.ami", "ss_105c")


@pytest.mark.parametrize("corner", make_tables.CORNERS)
def test_delivered_ami_gives_each_corner_its_own_parameter_set(corner):
    name, _ = make_tables.ami_name(corner)
    _, params, reserved = ami_check.tool_parameters(ROOT / "ami" / name, corner)
    _, values = make_tables.read_reserved(make_tables.TABLES / f"niaplex_rx_{corner}.tab")
    assert params["corner"] == corner
    for key in make_tables.RESERVED:
        assert reserved[key] == pytest.approx(values[key], rel=1e-3), key


def test_delivered_ami_files_are_the_generator_output(tmp_path):
    make_tables.write_ami(make_tables.TABLES, tmp_path)
    for name in make_tables.AMI_FILES:
        assert (tmp_path / name).read_text() == (ROOT / "ami" / name).read_text(), name


def test_ami_parameter_sets_say_how_they_were_made():
    for corner in make_tables.CORNERS:
        header = (make_tables.TABLES / f"niaplex_rx_{corner}.tab").read_text().splitlines()[:3]
        assert "generated by ami/make_tables.py" in header[0]
        assert header[1].startswith("# command: python3 ami/make_tables.py")
        assert header[2].startswith("# run: ")


# the eye of both sides

def cursor_pulse(points, step=UI / 20):
    times = np.arange(0, 8 * 20 + 1) * step
    return np.interp(times, [UI * t for t, _ in points], [1e-3 * v for _, v in points], left=0.0, right=0.0)


def test_eye_of_known_cursors():
    # main 100 mV at 1.5 UI, cursors 20 and -10 mV; an aggressor of 4 and 2 mV cursors
    victim = cursor_pulse([(0.5, 0), (1.5, 100), (2.5, 20), (3.5, -10), (4.5, 0)])
    aggressor = cursor_pulse([(0.5, 0), (1.5, 4), (2.5, -2), (3.5, 0)])
    eye = ami_check.pd_eye(victim, [aggressor], UI / 20, UI, noise_rms=1e-3, sensitivity=2e-3, jitter=0.0)
    assert eye["eye_v"] == pytest.approx(2 * (0.100 - 0.030 - 0.006 - model.Q * 1e-3 - 0.002), abs=1e-6)
    assert eye["centre_s"] == pytest.approx(1.5 * UI, abs=UI / 100)


def test_eye_takes_the_worst_over_the_jitter():
    victim = cursor_pulse([(0.5, 0), (1.5, 100), (2.5, 0)])
    jittered = ami_check.pd_eye(victim, [], UI / 20, UI, noise_rms=0.0, sensitivity=0.0, jitter=0.1 * UI)
    # 10 % of a UI off the peak the triangle is at 90 mV, and its tails add 10 mV of ISI
    assert jittered["eye_v"] == pytest.approx(2 * (0.090 - 0.010), abs=2e-5)


def test_eye_refuses_a_missing_input():
    victim = cursor_pulse([(0.5, 0), (1.5, 100), (2.5, 0)])
    with pytest.raises(ami_check.AmiError):
        ami_check.pd_eye(victim, [np.array([])], UI / 20, UI, 0.0, 0.0, 0.0)
    with pytest.raises(ami_check.AmiError):
        ami_check.pd_eye(np.full(10, math.nan), [], UI / 20, UI, 0.0, 0.0, 0.0)
    with pytest.raises(ami_check.AmiError):
        ami_check.eye_terms({"Rx_GaussianNoise": 1e-3})


def test_error_is_taken_against_the_link_eye_both_ways():
    assert ami_check.error_pct(0.105, 0.100) == pytest.approx(5.0)
    assert ami_check.error_pct(0.095, 0.100) == pytest.approx(5.0)
    assert ami_check.error_pct(0.100, 0.095) == pytest.approx(100 * 0.005 / 0.095)
    with pytest.raises(ami_check.AmiError):
        ami_check.error_pct(0.1, 0.0)
    with pytest.raises(ami_check.AmiError):
        ami_check.error_pct(math.nan, 0.1)


def test_row_takes_the_worse_step_in_either_order():
    assert ami_check.worse_error({"link_step": 1.2, "32_per_ui": 2.4}) == 2.4
    assert ami_check.worse_error({"link_step": 2.4, "32_per_ui": 1.2}) == 2.4
    with pytest.raises(ami_check.AmiError):
        ami_check.worse_error({"link_step": 1.2})
    with pytest.raises(ami_check.AmiError):
        ami_check.worse_error({"link_step": 1.2, "32_per_ui": math.nan})


def test_symbol_pulse_undoes_the_column():
    per_ui = 20
    pulse = cursor_pulse([(0.5, 0), (1.5, 100), (2.5, 20), (3.5, -10), (4.5, 0)])
    column = ami_check.impulse_column(pulse, 0.0, UI / per_ui, per_ui, UI / per_ui, pulse.size)
    back = ami_check.symbol_pulse(column, UI / per_ui, per_ui)
    # half a sample late, from the central difference
    halfway = (pulse[1:] + pulse[:-1]) / 2
    assert np.allclose(back[:-1], halfway, atol=1e-9)


def test_compare_fails_without_pad_pulses(tmp_path):
    data = json.loads((ROOT / "tests" / "cases" / "pulses_synthetic.json").read_text())
    data["corner"] = "tt_25c"
    pulses = tmp_path / "pulses.json"
    pulses.write_text(json.dumps(data))
    codes = dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=64)
    with pytest.raises(ami_check.AmiError, match="no pad pulse"):
        ami_check.compare(pulses, codes, tmp_path, "test")
    with pytest.raises(ami_check.AmiError):
        ami_check.compare(tmp_path / "missing.json", codes, tmp_path, "test")


# from the IBIS file, as a tool starts

@pytest.fixture(scope="module")
def delivered(tmp_path_factory):
    """What `make ami` puts in its folder, built into a folder of the test's own."""
    folder = tmp_path_factory.mktemp("delivered")
    result = subprocess.run(["make", "-s", "ami", f"AMI_BUILD={folder}"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return folder


def hybrid_gain(corner):
    """DC gain of the delivered parameter set's hybrid."""
    for line in (make_tables.TABLES / f"niaplex_rx_{corner}.tab").read_text().splitlines():
        words = line.split()
        if words and words[0] == "step":
            step = float(words[1])
        elif words and words[0] == "hybrid":
            return float(np.sum(np.array(words[3:], dtype=float))) * step
    raise AssertionError(f"no hybrid in the {corner} parameter set")


@pytest.mark.parametrize("model_name, corner", [(make_ibis.RECEIVE_MODEL, "tt_25c"),
                                                (make_ibis.RECEIVE_MODEL, "ff_m20c"),
                                                (make_ibis.RECEIVE_SS_M20C_MODEL, "ss_m20c")])
def test_model_runs_from_the_ibis_file(delivered, model_name, corner):
    library, ami = ami_check.ibis_files(delivered / "niaplex.ibs", model_name)
    assert library == delivered / "niaplex_rx.so" and ami.parent == delivered
    dt = UI / 32
    times = dt * np.arange(int(16 * UI / dt))
    pulses = [(60e-12, 1.0), (150e-12, 2.0), (250e-12, -3.0)]
    matrix = np.vstack([gaussian(times, centre, area) for centre, area in pulses])
    result = ami_check.run_model(library, matrix, dt, 1 / 12e9, corner, delivered, ami)

    # far and neighbour columns come back through the corner's hybrid, not as they went in
    gain = hybrid_gain(corner)
    assert 0.5 < gain < 0.9
    for column, returned in enumerate(result["matrix"][:2]):
        assert np.sum(returned) * dt == pytest.approx(pulses[column][1] * gain, rel=0.005)
        assert np.max(np.abs(returned - matrix[column])) > 0.1 * np.max(np.abs(matrix[column]))
    assert f"niaplex_rx {corner}:" in result["message"]
    _, values = make_tables.read_reserved(make_tables.TABLES / f"niaplex_rx_{corner}.tab")
    assert result["values"]["Rx_Receiver_Sensitivity"] == pytest.approx(values["Rx_Receiver_Sensitivity"], rel=1e-3)


@pytest.mark.parametrize("old, new", [("niaplex_rx.so niaplex_rx.ami", "niaplex_rx_gone.so niaplex_rx.ami"),
                                      ("niaplex_rx.so niaplex_rx.ami", "niaplex_rx.so niaplex_rx_gone.ami"),
                                      ("Executable Linux_gcc_64 niaplex_rx.so niaplex_rx.ami",
                                       "Executable Linux_gcc_x86_64 niaplex_rx.so niaplex_rx.ami")],
                         ids=["library", "ami", "platform"])
def test_broken_name_in_the_ibis_file_fails(delivered, tmp_path, old, new):
    for path in delivered.iterdir():
        shutil.copy(path, tmp_path / path.name)
    text = (delivered / "niaplex.ibs").read_text()
    assert old in text
    (tmp_path / "niaplex.ibs").write_text(text.replace(old, new))
    with pytest.raises(ami_check.AmiError, match=make_ibis.RECEIVE_MODEL):
        ami_check.ibis_files(tmp_path / "niaplex.ibs", make_ibis.RECEIVE_MODEL)


def test_ibis_file_beside_the_library_is_the_committed_one(delivered):
    assert (delivered / "niaplex.ibs").read_text() == make_ibis.OUTPUT.read_text()
