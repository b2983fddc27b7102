import ctypes
import json
import math
import pathlib
import re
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
                drop=None, level=0.0, product=0.0, square=0.0, edge=None):
    """A parameter set of known responses: hybrid (1/s) from t = 0, the reference echo,
    every residual and the far level's product and square terms as multiples of one ramp
    step, and edge as the edge term of every slew (none if not given)."""
    times = -2 * UI + STEP * np.arange(801)
    shape = ramp(times)
    if hybrid is None:
        hybrid = HYBRID
    edge = 0 * shape if edge is None else edge
    lines = ["# test parameter set", "niaplex_rx_table 2", f"corner {corner}", f"ui {UI:.12g}", f"step {STEP:.12g}",
             "base_strength 16", "Rx_GaussianNoise 0.0015", "Rx_Receiver_Sensitivity 0.003", "Rx_Rj 4e-13",
             "Rx_Dj 7e-13", "Rx_DCD 1e-12", response_line("hybrid", 0.0, hybrid),
             response_line("echo_pad", times[0], echo * shape)]
    lines += [response_line(f"residual_slew{slew}", times[0], value * shape) for slew, value in enumerate(residual)]
    lines.append(response_line("residual_per_code", times[0], per_code * shape))
    lines += [response_line(f"edge_slew{slew}", times[0], edge) for slew in range(4)]
    lines.append(response_line("edge_per_code", times[0], 0 * shape))
    lines += [f"far_level_rms {level:.12g}", response_line("far_product", times[0], product * shape),
              response_line("far_product_edge", times[0], 0 * shape),
              response_line("far_square", times[0], square * shape),
              response_line("far_square_edge", times[0], 0 * shape)]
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


def test_eye_terms_refuse_a_missing_value():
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


# the far level's stand-in on the own column

def own_call(library, folder, own_amplitude):
    dt = STEP
    rows = int(12 * UI / dt)
    far = spike(dt, rows, 40e-12, 1.0)
    status, text, returned = init_call(library, np.vstack([far, far, ramp_impulse(dt, rows, own_amplitude)]), dt,
                                       f'(niaplex_rx (corner "tt_25c") (own_column 2) (table_folder "{folder}"))')
    assert status == 1, text
    return returned[2], dt, rows


UNIT = np.concatenate([[1 / STEP], np.zeros(239)])


def test_a_linear_far_term_comes_back_exactly(library, tmp_path):
    # residual 0.168 of the ramp step as above, and the square term at a level of 0.5
    folder = write_table(tmp_path, hybrid=UNIT, echo=0.5, residual=(0.0, 0.01, 0.02, 0.03), per_code=0.002,
                         level=0.5, square=0.1)
    own, dt, rows = own_call(library, folder, 0.7)
    assert np.allclose(own, ramp_impulse(dt, rows, 0.168 + 0.25 * 0.1), atol=1e-6 / dt)


@pytest.mark.parametrize("own_amplitude, expected", [(0.7, 0.25), (0.3, -0.25)])
def test_the_product_term_takes_the_larger_share_with_the_residual_sign(library, tmp_path, own_amplitude, expected):
    # the product 0.5 at a level of 0.5 outweighs a residual of +0.168 or -0.14 of the ramp
    # step, and the rails' spreads 0.418 + 0.082 and 0.39 + 0.11 match it at every phase
    folder = write_table(tmp_path, hybrid=UNIT, echo=0.5, residual=(0.0, 0.01, 0.02, 0.03), per_code=0.002,
                         level=0.5, product=0.5)
    own, dt, rows = own_call(library, folder, own_amplitude)
    assert np.allclose(own, ramp_impulse(dt, rows, expected), atol=1e-6 / dt)


def test_an_edge_term_widens_the_column_at_its_phase(library, tmp_path):
    # one edge sample of 20 mV two UI after the pulse's rising ramp, where the pulse is zero:
    # at that phase every sequence can add it, so the spread grows by its size
    times = -2 * UI + STEP * np.arange(801)
    edge = np.zeros(801)
    at = 195
    edge[at + 160] = 0.02
    folder = write_table(tmp_path, hybrid=UNIT, echo=0.5, residual=(0.0, 0.01, 0.02, 0.03), per_code=0.002,
                         edge=edge)
    assert times[at + 160] == pytest.approx(at * STEP)
    own, dt, rows = own_call(library, folder, 0.7)
    per_ui = 80
    pulse = ami_check.symbol_pulse(ramp_impulse(dt, rows, 0.168), dt, per_ui)
    phase = at % per_ui
    cursors = np.arange(phase, rows, per_ui)
    expected = pulse.copy()
    expected[cursors] *= 1 + 0.02 / (2 * np.sum(np.abs(pulse[cursors])))
    back = ami_check.symbol_pulse(own, dt, per_ui)
    assert np.allclose(back, expected, atol=1e-9)
    assert not np.allclose(back[cursors], pulse[cursors], atol=1e-4)


def test_table_without_the_far_terms_fails(library, good):
    for line in ("far_level_rms", "far_square_edge"):
        write_table(good["folder"], drop=line)
        status, text, _ = init_call(library, good["matrix"], good["dt"], good["params"])
        assert status == 0 and line in text


CODES = dict(trim0=0, trim1=0, rep_str=16, rep_slew=1, dsk=64)


class FarOnly:
    """Enough of a link for far_level_rms: cursors on a 1 ps grid, eye centre at 0."""

    def __init__(self, cursors, far_dc):
        self.ui = UI
        times = np.arange(-2 * 80, (len(cursors) + 2) * 80 + 1) * (UI / 80)
        self.far = model.pulses.Pulse(np.interp(times, UI * np.arange(len(cursors)), cursors, left=0.0,
                                                    right=0.0), UI / 80,
                                      times[0])
        self.far_dc = far_dc

    def margins(self, codes):
        return {"eye_centre_ps": 0.0}

    def far_level(self, part):
        return np.clip(np.asarray(part) / self.far_dc, -1.0, 1.0)


def test_far_level_rms_of_known_cursors():
    # (+-0.1 +- 0.05) / 0.15 gives levels 1 and 1/3 alike
    assert make_tables.far_level_rms(FarOnly([0.1, 0.05], 0.15), CODES) == pytest.approx(math.sqrt(5 / 9))
    # clipped at 1 where a pattern overshoots the long-run level
    assert make_tables.far_level_rms(FarOnly([0.1, 0.05], 0.1), CODES) == pytest.approx(math.sqrt((1 + 0.25) / 2))
    with pytest.raises(make_tables.TableError):
        make_tables.far_level_rms(FarOnly(list(np.linspace(0.1, 0.02, 17)), 0.3), CODES)


def test_delivered_tables_carry_the_far_terms():
    for corner in make_tables.CORNERS:
        text = (make_tables.TABLES / f"niaplex_rx_{corner}.tab").read_text()
        assert "niaplex_rx_table 2" in text
        level = float(re.search(r"^far_level_rms (\S+)$", text, re.M).group(1))
        assert 0.5 < level <= 1
        for name in ("far_product", "far_product_edge", "far_square", "far_square_edge"):
            assert re.search(rf"^{name} \S+ 801 ", text, re.M), (corner, name)


# the eye on shared bits

OFFSETS = np.arange(-50, 51) * 0.01 * UI


def two_cursor_eye(scale=1.0, sign=1.0, jitter=0.0, noise=1e-3, sensitivity=2e-3):
    # main cursor 100 mV at 1 UI after the bit's start and 20 mV one UI later
    pulse = model.pulses.Pulse(sign * scale * np.interp(np.arange(0, 321) * UI / 80, [0, UI, 2 * UI, 3 * UI],
                                                        [0, 0.1, 0.02, 0]), UI / 80, 0.0)
    bits = ami_check.shared_bits(512, {"far": 7})
    times = UI * np.arange(12, 500)
    grid = ami_check.ami_voltages({"far": pulse}, bits, times, OFFSETS, UI)
    labels = bits["far"][11:499]
    return ami_check.bits_eye(grid, labels, OFFSETS, noise, sensitivity, jitter)


def test_bits_eye_of_two_known_cursors():
    eye = two_cursor_eye()
    assert eye["eye_v"] == pytest.approx(0.16 - 2 * (model.Q * 1e-3 + 2e-3), abs=1e-9)
    assert eye["instant_s"] == pytest.approx(0.0, abs=1e-15)
    assert eye["top_v"] + eye["bottom_v"] == pytest.approx(0.16, abs=1e-9)
    # twice the pulse gives twice the opening
    assert two_cursor_eye(scale=2.0)["eye_v"] == pytest.approx(0.32 - 2 * (model.Q * 1e-3 + 2e-3), abs=1e-9)


def test_bits_eye_takes_the_worst_over_the_jitter():
    # the opening falls by 0.4 V a UI early and 0.32 V a UI late, so the best window of
    # 0.05 UI either side sits 0.01 UI late and ends 0.06 UI late
    eye = two_cursor_eye(jitter=0.05 * UI, noise=0.0, sensitivity=0.0)
    assert eye["eye_v"] == pytest.approx(0.16 - 0.32 * 0.06, abs=1e-9)
    assert eye["instant_s"] == pytest.approx(0.01 * UI)


def test_bits_eye_of_a_swapped_pulse_is_shut():
    # labels of the far bits against a pulse of the wrong sign: -2 * (0.1 + 0.02) at every instant
    assert two_cursor_eye(sign=-1.0, noise=0.0, sensitivity=0.0)["eye_v"] == pytest.approx(-0.24, abs=1e-9)


def test_bits_eye_refuses_garbled_input():
    grid = np.zeros((OFFSETS.size, 4))
    labels = np.array([1.0, -1.0, 1.0, -1.0])
    ami_check.bits_eye(grid, labels, OFFSETS, 0.0, 0.0, 0.0)
    with pytest.raises(ami_check.AmiError, match="do not match"):
        ami_check.bits_eye(grid[:, :3], labels, OFFSETS, 0.0, 0.0, 0.0)
    with pytest.raises(ami_check.AmiError, match="both levels"):
        ami_check.bits_eye(grid, np.ones(4), OFFSETS, 0.0, 0.0, 0.0)
    broken = grid.copy()
    broken[3, 2] = math.nan
    with pytest.raises(ami_check.AmiError, match="not finite"):
        ami_check.bits_eye(broken, labels, OFFSETS, 0.0, 0.0, 0.0)
    with pytest.raises(ami_check.AmiError):
        ami_check.shared_bits(40)


def test_shared_bits_are_fixed_and_independent():
    first, second = ami_check.shared_bits(), ami_check.shared_bits()
    assert set(first) == {"far", "own"} | set(make_tables.NEIGHBOURS)
    for name, values in first.items():
        assert values.size == ami_check.BITS and set(np.unique(values)) == {-1.0, 1.0}
        assert np.array_equal(values, second[name])
    assert abs(np.mean(first["far"] * first["own"])) < 0.05


def test_rail_difference_keeps_the_larger_in_either_order():
    link = {"top_v": 0.050, "bottom_v": 0.050}
    assert ami_check.rail_difference({"top_v": 0.053, "bottom_v": 0.045}, link)[2] == pytest.approx(-0.005)
    assert ami_check.rail_difference({"top_v": 0.045, "bottom_v": 0.053}, link)[2] == pytest.approx(-0.005)
    assert ami_check.rail_difference({"top_v": 0.056, "bottom_v": 0.047}, link)[:2] == pytest.approx((0.006, -0.003))


def test_column_pulses_keep_each_time_axis():
    # a pulse that rises from 0.5 UI to 1.5 UI on the pulse file's axis (from -2 UI), in the
    # far column from the file's window and in the own column from its data edge
    per_ui = 20
    step = UI / per_ui
    origin = -2 * UI
    pulse = cursor_pulse([(2.5, 0), (3.5, 100), (4.5, 0)])[:8 * per_ui]
    padded = np.concatenate([pulse, np.zeros(2 * per_ui)])
    far = ami_check.impulse_column(padded, origin, step, per_ui, step, padded.size, origin)
    own = ami_check.impulse_column(padded, origin, step, per_ui, step, padded.size)
    matrix = np.vstack([far] * 5 + [own])
    pulses = ami_check.column_pulses(matrix, step, UI, origin)
    for name in ("far", "n3b", "own"):
        assert pulses[name](1.0 * UI) == pytest.approx(0.05, rel=1e-6)
        assert pulses[name](0.25 * UI) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ami_check.AmiError, match="columns"):
        ami_check.column_pulses(matrix[:3], step, UI, origin)


def test_link_voltages_in_chunks_match_one_call():
    link = model.Link.load(ROOT / "tests" / "cases" / "pulses_synthetic.json")
    codes = dict(trim0=0, trim1=0, rep_str=8, rep_slew=1, dsk=64)
    bits = ami_check.shared_bits(600)
    times = ami_check.sample_times(link, codes, 600)
    chunked = ami_check.link_voltages(link, codes, bits, times)
    whole = link.eye_for_bits(codes, bits["far"], times, own=bits["own"],
                              neighbours={name: bits[name] for name in make_tables.NEIGHBOURS})
    assert times.size > ami_check.CHUNK
    assert np.allclose(chunked["grid"], whole["grid"], atol=1e-12)
    assert np.array_equal(chunked["labels"], whole["labels"])
