"""Pad IBIS file: reader, figures, fresh runs and the receive model on the channel."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))
import ibis_tables  # noqa: E402
import make_ibis  # noqa: E402

IBS = ROOT / "ibis" / "niaplex.ibs"
SMALL = ROOT / "tests" / "cases" / "ibis_small.ibs"
RUNS = ROOT / "build" / "ibis" / "tests"
COLUMN_INDEX = {"typ": 1, "min": 2, "max": 3}

# a fresh run of the same deck differs from the file by its printed digits only
TABLE_TOLERANCE = 1e-3
# receive model against the slice's front end at the near pad
PEAK_TOLERANCE = 0.02
SHAPE_TOLERANCE = 0.04
LEVEL_TOLERANCE = 1e-3


def small_text():
    return SMALL.read_text()


# number and table reading

@pytest.mark.parametrize("text, value", [("250.99f", 250.99e-15), ("-1.5e-3", -1.5e-3), ("10p", 1e-11),
                                         ("0", 0.0), ("2k", 2000.0), ("3m", 3e-3), ("3M", 3e6)])
def test_numbers_with_scale_letters(text, value):
    assert ibis_tables.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1.2.3", "5fF", "nan", "inf", "0x10", "1e", "NA", "p"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.number(text)


def test_small_case_reads_with_known_values():
    models = ibis_tables.read(small_text())
    assert set(models) == {"small_drive", "small_receive"}
    drive = models["small_drive"]
    assert drive["model_type"] == "I/O" and models["small_receive"]["model_type"] == "Input"
    assert drive["c_comp"] == pytest.approx([200e-15, 220e-15, 180e-15])
    assert drive["voltage_range"] == pytest.approx([0.7, 0.665, 0.735])
    pulldown = ibis_tables.table(drive, "pulldown")
    assert pulldown.shape == (5, 4)
    assert pulldown[2] == pytest.approx([0.35, 0.35 / 40, 0.35 / 50, 0.35 / 30])
    assert drive["ramp"]["rising"][1] == pytest.approx((0.18, 13e-12))
    assert drive["ramp"]["falling"][2] == pytest.approx((0.24, 10e-12))
    falling = ibis_tables.wave(drive, "falling", 0.7)
    assert falling["v_fixture"] == pytest.approx([0.7, 0.665, 0.735])
    assert falling["table"][1] == pytest.approx([10e-12, 0.5, 0.5, 0.5])
    assert ibis_tables.wave(drive, "rising", 0.0)["table"][2, 3] == pytest.approx(0.40)


def test_small_case_is_valid_for_pyibisami():
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(str(SMALL))
    assert model.get_model("small_drive").zout == pytest.approx(40.0, rel=1e-6)
    assert model.get_model("small_receive").zin == pytest.approx(50.0, rel=1e-6)


GARBLED = [
    ("row of three numbers", "  0.350 8.750000e-03 7.000000e-03 1.166667e-02", "  0.350 8.750000e-03 7.000000e-03"),
    ("word in a row", "  0.350 8.750000e-03 7.000000e-03 1.166667e-02", "  0.350 8.750000e-03 seven 1.166667e-02"),
    ("rows out of order", "  0.000 0.000000e+00 0.000000e+00 0.000000e+00\n  0.350 8.750000e-03",
     "  0.400 0.000000e+00 0.000000e+00 0.000000e+00\n  0.350 8.750000e-03"),
    ("no end", "[End]", ""),
    ("no fixture voltage", "V_fixture = 0.7\n", ""),
    ("ramp ratio", "dV/dt_r 0.21/10p", "dV/dt_r 0.21-10p"),
    ("ramp of two corners", "dV/dt_f 0.21/12p 0.18/15p 0.24/10p", "dV/dt_f 0.21/12p 0.18/15p"),
    ("no C_comp", "C_comp 200f 220f 180f\n", ""),
    ("C_comp of one corner", "C_comp 200f 220f 180f", "C_comp 200f"),
    ("no voltage range", "[Voltage Range] 0.7 0.665 0.735\n[Pulldown]", "[Pulldown]"),
    ("table of one row", "[GND Clamp]\n| 10k to ground\n -0.700", "[GND Clamp]\n| 10k to ground\n[Oops]\n -0.700"),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_file_fails(old, new):
    text = small_text()
    assert old in text
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.read(text.replace(old, new, 1))


def test_missing_tables_fail():
    text = small_text()
    start = text.index("[Pullup]")
    models = ibis_tables.read(text[:start] + text[text.index("[GND Clamp]"):])
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.table(models["small_drive"], "pullup")
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.wave(models["small_drive"], "rising", 0.7)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.read("[IBIS Ver] 5.1\n[End]\n")


def test_repeated_waveform_is_refused_by_wave():
    text = small_text()
    block = text[text.index("[Falling Waveform]"):text.index("[Model] small_receive")]
    models = ibis_tables.read(text.replace(block, block + block))
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.wave(models["small_drive"], "falling", 0.7)


# pad figures on known tables

@pytest.mark.parametrize("column, ohms", [(1, 40.0), (2, 50.0), (3, 30.0)])
def test_driver_resistance_known_answer(column, ohms):
    drive = ibis_tables.read(small_text())["small_drive"]
    vdd = drive["voltage_range"][column - 1]
    for keyword in ("pulldown", "pullup"):
        curve = ibis_tables.pin_curve(ibis_tables.table(drive, keyword)[:, [0, column]], keyword, vdd)
        assert ibis_tables.slope_resistance(*curve, vdd / 2) == pytest.approx(ohms, rel=1e-5)


def test_pullup_taken_as_ground_referenced_fails():
    # read against ground, a pull-up table sources current that falls as the pin rises
    drive = ibis_tables.read(small_text())["small_drive"]
    curve = ibis_tables.pin_curve(ibis_tables.table(drive, "pullup")[:, :2], "pulldown", 0.7)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.slope_resistance(*curve, 0.35)


def test_receive_termination_known_answer():
    receive = ibis_tables.read(small_text())["small_receive"]
    curve = ibis_tables.receive_curve(ibis_tables.table(receive, "gnd_clamp")[:, :2],
                                      ibis_tables.table(receive, "power_clamp")[:, :2], 0.7)
    level = ibis_tables.zero_crossing(*curve)
    assert level == pytest.approx(0.35, abs=1e-9)
    assert ibis_tables.slope_resistance(*curve, level) == pytest.approx(50.0, rel=1e-6)

    # 100 ohm down against 300 ohm up settles a quarter of the way up
    voltage = np.linspace(-0.7, 1.4, 31)
    gnd = np.column_stack([voltage, voltage / 100])
    power = np.column_stack([voltage, -voltage / 300])
    curve = ibis_tables.receive_curve(gnd, power, 0.7)
    assert ibis_tables.zero_crossing(*curve) == pytest.approx(0.175, abs=1e-9)
    assert ibis_tables.slope_resistance(*curve, 0.175) == pytest.approx(75.0, rel=1e-6)


@pytest.mark.parametrize("current", [np.array([1.0, 2.0, 3.0]), np.array([-1.0, 1.0, -1.0]), np.zeros(3)])
def test_curve_without_one_zero_crossing_fails(current):
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.zero_crossing(np.array([0.0, 0.35, 0.7]), current)


@pytest.mark.parametrize("voltage, current, at", [
    ([0.0, 0.35, 0.7], [0.0, -0.01, -0.02], 0.2),   # current falls as the pin rises
    ([0.0, 0.35, 0.7], [0.0, 0.01, 0.02], 0.8),     # outside the curve
    ([0.0, 0.7, 0.35], [0.0, 0.02, 0.01], 0.2),     # not in rising voltage
    ([0.0], [0.0], 0.0),
])
def test_bad_resistance_input_fails(voltage, current, at):
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.slope_resistance(voltage, current, at)


def test_ramp_known_answer_both_edges():
    time = np.arange(0, 301) * 1e-12
    rising = np.clip((time - 50e-12) / 100e-12, 0, 1) * 0.4 + 0.1
    assert ibis_tables.edge_times(time, rising, True) == pytest.approx((70e-12, 130e-12), abs=1e-16)
    dv, dt = ibis_tables.ramp_rate(time, rising, True)
    assert dv == pytest.approx(0.24) and dt == pytest.approx(60e-12)

    falling = 0.6 - np.clip((time - 100e-12) / 50e-12, 0, 1) * 0.3
    assert ibis_tables.edge_times(time, falling, False) == pytest.approx((110e-12, 140e-12), abs=1e-16)
    assert ibis_tables.ramp_rate(time, falling, False) == pytest.approx((0.18, 30e-12))

    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.ramp_rate(time, rising, False)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.ramp_rate(time, falling, True)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.ramp_rate(time, np.full(time.size, 0.3), True)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.ramp_rate(time[::-1], rising, True)


def test_pulse_errors_in_both_orders():
    grid = np.linspace(0, 1, 101)
    reference = np.exp(-((grid - 0.3) / 0.1) ** 2)
    larger = 1.1 * reference
    forward = ibis_tables.pulse_errors(reference, larger)
    assert forward["peak"] == pytest.approx(1.0, abs=1e-3)
    assert forward["peak_error"] == pytest.approx(0.1, rel=1e-9)
    assert forward["shape_error"] == pytest.approx(0.1, rel=1e-3)
    backward = ibis_tables.pulse_errors(larger, reference)
    assert backward["peak_error"] == pytest.approx(-1 / 11, rel=1e-9)
    assert backward["shape_error"] == pytest.approx(1 / 11, rel=1e-3)

    shifted = np.exp(-((grid - 0.32) / 0.1) ** 2)
    assert abs(ibis_tables.pulse_errors(reference, shifted)["peak_error"]) < 1e-3
    assert ibis_tables.pulse_errors(reference, shifted)["shape_error"] > 0.15

    for bad in (np.zeros(101), reference[:50]):
        with pytest.raises(ibis_tables.IbisError):
            ibis_tables.pulse_errors(bad, reference)
    with pytest.raises(ibis_tables.IbisError):
        ibis_tables.pulse_errors(reference, np.full(101, np.nan))


# generator pieces without a simulator

ENV = dict(header="* test corner\n", netlist=".include cells.spice\n", vdd=0.7)


def test_iv_grid_runs_from_minus_vdd_to_twice_vdd():
    grid = make_ibis.iv_grid()
    assert grid.size == 91 <= 100
    assert grid[0] == pytest.approx(-0.735) and grid[-1] == pytest.approx(1.47)
    assert np.any(np.isclose(grid, 0.0)) and np.all(np.diff(grid) > 0)


def test_iv_decks_set_the_driver_states():
    grid = make_ibis.iv_grid()
    pullup = make_ibis.iv_deck(ENV, grid, "pullup")
    assert "Xdrv hi lo pin vdd 0 sst_driver" in pullup and "Vpin vdd pin 0" in pullup
    pulldown = make_ibis.iv_deck(ENV, grid, "pulldown")
    assert "Xdrv lo lo pin vdd 0 sst_driver" in pulldown and "Vpin pin 0 0" in pulldown
    for name in ("receive_gnd_clamp", "receive_power_clamp"):
        assert "Xdrv lo hi pin vdd_cell vss_cell sst_driver" in make_ibis.iv_deck(ENV, grid, name)
    for name in ("drive_gnd_clamp", "drive_power_clamp"):
        text = make_ibis.iv_deck(ENV, grid, name)
        assert not any(line.startswith("Xdrv") for line in text.splitlines())
        assert "Xpad pin vdd_cell vss_cell pad_esd" in text and "Xdiv pin np vdd_cell vss_cell hyb_div" in text


def write_sweep(path, grid, columns):
    header = " v-sweep " + " ".join(f" {name}" for name in columns)
    rows = [" ".join(f"{value:.8e}" for value in [v] + [column[k] for column in columns.values()])
            for k, v in enumerate(grid)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_iv_tables_take_the_pin_current_with_its_sign(tmp_path):
    grid = make_ibis.iv_grid()
    ones = np.ones(grid.size)
    for name, (power, clamps) in make_ibis.IV_SWEEPS.items():
        columns = {f"i({make_ibis.SWEEP})": 3e-3 * ones}
        if clamps:
            columns[f"i({make_ibis.RAIL})"] = 1e-3 * ones
        write_sweep(tmp_path / name / f"{name}.dat", grid, columns)
    tables = make_ibis.iv_tables(tmp_path, grid)
    # 3 mA out of the pin into a ground-referenced source, into it from vdd's
    assert tables["pulldown"] == pytest.approx(-3e-3 * ones)
    assert tables["pullup"] == pytest.approx(3e-3 * ones)
    assert tables["drive_power_clamp"] == pytest.approx(1e-3 * ones)
    assert tables["drive_gnd_clamp"] == pytest.approx(-4e-3 * ones)
    assert tables["receive_gnd_clamp"] == pytest.approx(-4e-3 * ones)


def test_short_or_missing_sweep_fails(tmp_path):
    grid = make_ibis.iv_grid()
    write_sweep(tmp_path / "pulldown" / "pulldown.dat", grid[:-1], {"i(Vpin)": np.zeros(grid.size - 1)})
    with pytest.raises(make_ibis.IbisRunError):
        make_ibis.iv_tables(tmp_path, grid)
    with pytest.raises((OSError, ValueError)):
        make_ibis.iv_tables(tmp_path / "absent", grid)


def write_waves(folder, edge_at, tau):
    """Exponential edges into both fixtures, edge_at after each clock edge."""
    time = np.arange(0, make_ibis.WAVE_STOP, 0.5e-12)
    high = np.zeros(time.size)
    for start, rise in ((make_ibis.RISE_AT, True), (make_ibis.FALL_AT, False)):
        begin = start + edge_at
        step = np.where(time > begin, 1 - np.exp(-(time - begin) / tau), 0.0)
        high = high + step if rise else high - step
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{t:.8e} {0.35 * h:.8e} {0.35 + 0.35 * h:.8e}" for t, h in zip(time, high)]
    (folder / "waves.dat").write_text(" time v(pin_gnd) v(pin_vdd)\n" + "\n".join(rows) + "\n")


def test_wave_tables_known_edge(tmp_path):
    write_waves(tmp_path, 100e-12, 5e-12)
    steps, waves = make_ibis.wave_tables(tmp_path)
    assert steps.size == 221 and steps[-1] == pytest.approx(make_ibis.WAVE_SPAN)
    rate = ibis_tables.ramp_rate(steps, waves[("rising", "gnd")], True)
    assert rate[0] == pytest.approx(0.21, rel=1e-3)
    assert rate[1] == pytest.approx(5e-12 * np.log(4), rel=0.02)
    assert waves[("falling", "vdd")][0] == pytest.approx(0.7, abs=1e-6)
    assert waves[("falling", "vdd")][-1] == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("edge_at, tau", [(45e-12, 5e-12), (150e-12, 40e-12)], ids=["early", "unsettled"])
def test_wave_tables_refuse_an_edge_outside_the_window(tmp_path, edge_at, tau):
    write_waves(tmp_path, edge_at, tau)
    with pytest.raises(make_ibis.IbisRunError):
        make_ibis.wave_tables(tmp_path)


@pytest.mark.parametrize("log", ["", "c_idle = \n", "c_idle = 2.5e-13\nc_idle = 2.5e-13\n", "c_idle = 2.5x\n",
                                 "c_idle = nan\n"])
def test_missing_or_garbled_capacitance_fails(log):
    with pytest.raises(make_ibis.IbisRunError):
        make_ibis.figure(log, "c_idle")


def synthetic_results():
    """Tables of ideal resistors and exponential edges at the three corners."""
    grid = make_ibis.iv_grid()
    steps = np.arange(221) * make_ibis.WAVE_STEP
    results = {}
    for column, vdd in make_ibis.supplies().items():
        ohms = {"typ": 50.0, "min": 60.0, "max": 40.0}[column]
        edge = 1 - np.exp(-np.clip(steps - 60e-12, 0, None) / 6e-12)
        waves = {}
        for fixture, level in make_ibis.FIXTURES.items():
            low, high = level * vdd / 2, vdd / 2 + level * vdd / 2
            waves[("rising", fixture)] = low + (high - low) * edge
            waves[("falling", fixture)] = high - (high - low) * edge
        results[column] = dict(vdd=vdd, grid=grid, times=steps, waves=waves,
                               caps=dict(high=240e-15, low=260e-15, idle=250e-15),
                               iv=dict(pulldown=grid / ohms, pullup=-grid / ohms,
                                       drive_gnd_clamp=grid / 4e4, drive_power_clamp=-grid / 4e3,
                                       receive_gnd_clamp=grid / (2 * ohms), receive_power_clamp=-grid / (2 * ohms)))
    results[make_ibis.SS_M20C] = dict(vdd=0.665, grid=grid, caps=dict(high=230e-15, low=250e-15, idle=240e-15),
                                      iv=dict(receive_gnd_clamp=grid / 140.0, receive_power_clamp=-grid / 140.0))
    return results


def test_written_file_reads_back_and_parses(tmp_path):
    results = synthetic_results()
    path = tmp_path / "niaplex.ibs"
    path.write_text(make_ibis.ibis_text(results))
    models = ibis_tables.read(path)
    drive, receive = models[make_ibis.DRIVE_MODEL], models[make_ibis.RECEIVE_MODEL]
    assert drive["c_comp"] == pytest.approx([250e-15] * 3) and receive["c_comp"] == pytest.approx([250e-15] * 3)
    assert ibis_tables.table(drive, "pullup")[:, 2] == pytest.approx(-results["min"]["grid"] / 60.0, rel=1e-5)
    assert ibis_tables.table(receive, "gnd_clamp")[:, 3] == pytest.approx(results["max"]["grid"] / 80.0, rel=1e-5)
    assert ibis_tables.wave(drive, "falling", 0.7)["v_fixture"] == pytest.approx([0.7, 0.665, 0.735])
    figures = make_ibis.figures(results["min"])
    assert figures["pullup_ohms"] == pytest.approx(60.0, rel=1e-4)
    assert figures["receive_ohms"] == pytest.approx(60.0, rel=1e-4)
    assert figures["receive_level"] == pytest.approx(0.665 / 2, abs=1e-6)
    assert figures["rise_ps"] == pytest.approx(6 * np.log(4), rel=0.02)

    alone = models[make_ibis.RECEIVE_SS_M20C_MODEL]
    assert alone["voltage_range"] == pytest.approx([0.665] * 3) and alone["c_comp"] == pytest.approx([240e-15] * 3)
    assert ibis_tables.table(alone, "gnd_clamp")[:, 1:] == pytest.approx(np.tile(results["typ"]["grid"] / 140.0, (3, 1)).T,
                                                                         rel=1e-5)

    from pyibisami.ibis.file import IBISModel
    model = IBISModel(str(path))
    assert model.get_model_names(make_ibis.SELECTOR) == MODELS


MODELS = [make_ibis.DRIVE_MODEL, make_ibis.RECEIVE_MODEL, make_ibis.RECEIVE_SS_M20C_MODEL]


def executables(text):
    from pyibisami.ibis.parser import parse_ibis_file
    _, found = parse_ibis_file(text)
    return {name: [(item.os, item.bits, item.dll, item.ami) for item in model.ami_executables]
            for name, model in found["models"].items()}


def test_written_file_names_the_ami_model_of_each_receive_model():
    text = make_ibis.ibis_text(synthetic_results())
    assert text.splitlines()[0] == "[IBIS Ver] 7.0"
    assert executables(text) == {make_ibis.DRIVE_MODEL: [],
                                 make_ibis.RECEIVE_MODEL: [("linux", "64", "niaplex_rx.so", "niaplex_rx.ami")],
                                 make_ibis.RECEIVE_SS_M20C_MODEL: [("linux", "64", "niaplex_rx.so",
                                                                    "niaplex_rx_ss_m20c.ami")]}
    # the platform word that pyibis-ami passes over without a word
    assert not any(executables(text.replace("Linux_gcc_64", "Linux_gcc_x86_64")).values())


# the committed file

def test_committed_file_parses_in_pyibisami_with_every_model():
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(str(IBS))
    assert model.get_model_names(make_ibis.SELECTOR) == MODELS
    drive, receive = model.get_model(make_ibis.DRIVE_MODEL), model.get_model(make_ibis.RECEIVE_MODEL)
    alone = model.get_model(make_ibis.RECEIVE_SS_M20C_MODEL)
    assert drive.mtype == "Output" and receive.mtype == "Input" and alone.mtype == "Input"
    assert drive.zout is not None and receive.zin is not None and alone.zin is not None
    assert not drive.spec_warnings and not receive.spec_warnings and not alone.spec_warnings
    assert (receive.dll_file, receive.ami_file) == ("niaplex_rx.so", "niaplex_rx.ami")
    assert (alone.dll_file, alone.ami_file) == ("niaplex_rx.so", "niaplex_rx_ss_m20c.ami")
    assert not drive.dll_file
    text = IBS.read_text()
    assert text.splitlines()[0] == f"[IBIS Ver] {make_ibis.IBIS_VERSION}"
    assert f"Generated by ibis/make_ibis.py ({make_ibis.COMMAND})" in text.splitlines()[1]


def dc_level(curves, state, fixture, vdd):
    """Pin voltage where the tables' current into the pin meets the fixture's."""
    voltage = np.linspace(-0.2, vdd + 0.2, 40001)
    total = sum(np.interp(voltage, *curves[keyword]) for keyword in (state, "gnd_clamp", "power_clamp"))
    total += (voltage - fixture) / make_ibis.FIXTURE_OHMS
    return float(voltage[np.argmin(np.abs(total))])


@pytest.mark.parametrize("column", COLUMN_INDEX)
def test_committed_tables_meet_their_waveforms_ends(column):
    # the clamps and the driver, each counted once, give the levels the V-t tables settle to
    drive = ibis_tables.read(IBS)[make_ibis.DRIVE_MODEL]
    index = COLUMN_INDEX[column]
    vdd = drive["voltage_range"][index - 1]
    curves = {keyword: ibis_tables.pin_curve(ibis_tables.table(drive, keyword)[:, [0, index]], keyword, vdd)
              for keyword in ibis_tables.IV_KEYWORDS}
    for fixture, level in make_ibis.FIXTURES.items():
        for edge, before, after in (("rising", "pulldown", "pullup"), ("falling", "pullup", "pulldown")):
            table = ibis_tables.wave(drive, edge, level * drive["voltage_range"][0])["table"]
            assert table[0, index] == pytest.approx(dc_level(curves, before, level * vdd, vdd), abs=1e-3)
            assert table[-1, index] == pytest.approx(dc_level(curves, after, level * vdd, vdd), abs=1e-3)


def close(found, expected, name):
    scale = float(np.max(np.abs(expected)))
    error = float(np.max(np.abs(np.asarray(found) - expected)))
    assert error <= TABLE_TOLERANCE * scale, f"{name}: {error:.3g} off against a full scale of {scale:.3g}"


@pytest.mark.parametrize("column", COLUMN_INDEX)
def test_committed_tables_match_a_fresh_run(column):
    result = make_ibis.run_corner(make_ibis.CORNERS[column], RUNS / make_ibis.CORNERS[column])
    index = COLUMN_INDEX[column]
    models = ibis_tables.read(IBS)
    drive, receive = models[make_ibis.DRIVE_MODEL], models[make_ibis.RECEIVE_MODEL]

    for model in (drive, receive):
        assert model["voltage_range"][index - 1] == pytest.approx(result["vdd"])
    assert drive["c_comp"][index - 1] == pytest.approx(make_ibis.drive_c_comp(result), abs=0.01e-15)
    assert receive["c_comp"][index - 1] == pytest.approx(result["caps"]["idle"], abs=0.01e-15)

    for model, keyword, name in ((drive, "pulldown", "pulldown"), (drive, "pullup", "pullup"),
                                 (drive, "gnd_clamp", "drive_gnd_clamp"),
                                 (drive, "power_clamp", "drive_power_clamp"),
                                 (receive, "gnd_clamp", "receive_gnd_clamp"),
                                 (receive, "power_clamp", "receive_power_clamp")):
        rows = ibis_tables.table(model, keyword)
        assert rows[:, 0] == pytest.approx(result["grid"], abs=1e-4)
        close(rows[:, index], result["iv"][name], f"{model['name']} [{keyword}] {column}")

    for (edge, fixture), wave in result["waves"].items():
        rows = ibis_tables.wave(drive, edge, make_ibis.FIXTURES[fixture] * drive["voltage_range"][0])["table"]
        assert rows[:, 0] == pytest.approx(result["times"], abs=1e-16)
        close(rows[:, index], wave, f"{edge} into {fixture} {column}")

    rates = make_ibis.ramp_rates(result)
    for edge in ("rising", "falling"):
        dv, dt = drive["ramp"][edge][index - 1]
        assert dv == pytest.approx(rates[edge][0], abs=1e-4)
        assert dt == pytest.approx(rates[edge][1], abs=0.01e-12)


def test_committed_ss_m20c_model_matches_a_fresh_run():
    result = make_ibis.run_receive_corner(make_ibis.SS_M20C, RUNS / make_ibis.SS_M20C)
    alone = ibis_tables.read(IBS)[make_ibis.RECEIVE_SS_M20C_MODEL]
    assert alone["voltage_range"] == pytest.approx([result["vdd"]] * 3)
    assert alone["c_comp"] == pytest.approx([result["caps"]["idle"]] * 3, abs=0.01e-15)
    for keyword, name in (("gnd_clamp", "receive_gnd_clamp"), ("power_clamp", "receive_power_clamp")):
        rows = ibis_tables.table(alone, keyword)
        assert rows[:, 0] == pytest.approx(result["grid"], abs=1e-4)
        for index in (1, 2, 3):
            close(rows[:, index], result["iv"][name], f"{make_ibis.RECEIVE_SS_M20C_MODEL} [{keyword}] {index}")


# the receive model on the channel

def test_receive_model_gives_the_near_pad_pulse():
    check = make_ibis.pulse_agreement(IBS, RUNS / "pulse")
    assert abs(check["peak_error"]) <= PEAK_TOLERANCE, check
    assert check["shape_error"] <= SHAPE_TOLERANCE, check
    assert check["model_level"] == pytest.approx(check["slice_level"], abs=LEVEL_TOLERANCE)
    assert 0.1 < check["peak"] < 0.2


def test_pad_without_its_driver_fails_the_pulse_check():
    # the drive model's clamps alone are the pad with its driver off, about twice the far signal
    env = make_ibis.environment(make_ibis.PULSE_CORNER, RUNS)
    models = ibis_tables.read(IBS)
    pulses = {}
    for name in (make_ibis.DRIVE_MODEL, make_ibis.RECEIVE_MODEL):
        model = models[name]
        curve = ibis_tables.receive_curve(ibis_tables.table(model, "gnd_clamp")[:, :2],
                                          ibis_tables.table(model, "power_clamp")[:, :2], env["vdd"])
        folder = RUNS / "pulse_clamps" / name
        make_ibis.corner.run(make_ibis.model_pulse_deck(env, *curve, model["c_comp"][0]), folder)
        pulses[name] = make_ibis.pad_pulse(folder)[1]
    errors = ibis_tables.pulse_errors(pulses[make_ibis.RECEIVE_MODEL], pulses[make_ibis.DRIVE_MODEL])
    assert errors["peak_error"] > 0.5 > 10 * PEAK_TOLERANCE
