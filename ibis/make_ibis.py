#!/usr/bin/env python3
"""IBIS model of the data pad, written from ngspice runs at the three IBIS corners."""
import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import corner  # noqa: E402
import ibis_tables  # noqa: E402
import measure  # noqa: E402

COMMAND = "make ibis"
OUTPUT = HERE / "niaplex.ibs"
RUNS = ROOT / "build" / "ibis"

# IBIS columns and the corners behind them; min is the slow corner, which is the hot one
CORNERS = {"typ": "tt_25c", "min": "ss_105c", "max": "ff_m20c"}

# I-V rows from -VDD to 2 VDD of the highest supply, 91 rows against the 100 that IBIS allows
IV_STEPS = 30

CAP_HZ = 6e9
FIXTURE_OHMS = 50.0

# V-t tables. The transmit clock's edge starts at RISE_AT and FALL_AT, and each table
# starts LEAD later, because the pad stays still for the first 60 ps of the clock path
# at ff_m20c and longer elsewhere. The same lead at every corner keeps their delays.
WAVE_STEP = 1e-12
WAVE_SPAN = 220e-12
LEAD = 40e-12
RISE_AT = 20e-12
FALL_AT = RISE_AT + WAVE_SPAN
WAVE_STOP = FALL_AT + LEAD + WAVE_SPAN + 5e-12
WAVE_MAX_STEP = "1p"
SETTLE_SHARE = 0.005

DRIVE_MODEL = "niaplex_pad_drive"
RECEIVE_MODEL = "niaplex_pad_receive"
SELECTOR = "niaplex_pad"

# ss_m20c is no IBIS column. A tool reads one .ami file per model and platform, so the
# corner gets a receive model of its own, every column at ss_m20c, naming its own .ami.
SS_M20C = "ss_m20c"
RECEIVE_SS_M20C_MODEL = "niaplex_pad_receive_ss_m20c"

# The IBIS version is the first that defines every reserved parameter of the .ami files
# (Rx_GaussianNoise came with 7.0), and it matches their AMI_Version.
IBIS_VERSION = "7.0"
LIBRARY = "niaplex_rx.so"
AMI_FILES = {RECEIVE_MODEL: "niaplex_rx.ami", RECEIVE_SS_M20C_MODEL: "niaplex_rx_ss_m20c.ami"}
# pyibis-ami takes Linux_gcc_x86_64 without a complaint and then lists no executable
PLATFORM = "Linux_gcc_64"

# nominal input thresholds: half the 60 mV eye row at the slicer input, referred to the
# pad through the divider's 1/2 and the lowest hybrid pair gain of 1.03
THRESHOLD = 0.5 * 0.060 / (0.5 * 1.03)

# I-V decks: the pin's sweep source and the clamp cells' own vdd source
SWEEP = "Vpin"
RAIL = "Vvdd_cell"
IV_SWEEPS = {
    # table: (referenced to vdd, clamp cells)
    "pulldown": (False, False),
    "pullup": (True, False),
    "drive_gnd_clamp": (False, True),
    "drive_power_clamp": (True, True),
    "receive_gnd_clamp": (False, True),
    "receive_power_clamp": (True, True),
}


class IbisRunError(RuntimeError):
    pass


# corners

def environment(name, folder):
    """Header, leaf netlists and vdd of a corner, from the locked limits."""
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise IbisRunError("no leaf netlists in build/xschem: run make netlist")
    table = corner.corners()
    if name not in table:
        raise IbisRunError(f"unknown corner {name}")
    return dict(header=corner.header(name), netlist="".join(f".include {cell}\n" for cell in cells),
                vdd=float(table[name]["vdd"]), folder=pathlib.Path(folder), corner=name)


def supplies():
    table = corner.corners()
    return {column: float(table[name]["vdd"]) for column, name in CORNERS.items()}


def temperatures():
    table = corner.corners()
    return {column: float(table[name]["temp"]) for column, name in CORNERS.items()}


def iv_grid():
    top = max(supplies().values())
    return np.arange(-IV_STEPS, 2 * IV_STEPS + 1) * (top / IV_STEPS)


# decks

def iv_deck(env, grid, name):
    """DC sweep behind one I-V table.

    The pull-up and pull-down are the driver alone with every leg on. The drive model's
    clamps are the pad cell and the hybrid's divider, and the receive model's add the
    driver in tx_idle. The clamp cells have rail sources of their own, so the current
    into the pin splits into the part that leaves through vdd and the rest."""
    vdd = env["vdd"]
    power, clamps = IV_SWEEPS[name]
    lines = [f"Vdd vdd 0 {vdd}", "Vlo lo 0 0", f"Vhi hi 0 {vdd}"]
    if not clamps:
        dq = "hi" if name == "pullup" else "lo"
        lines.append(f"Xdrv {dq} lo pin vdd 0 sst_driver")
    else:
        lines += [f"{RAIL} vdd_cell 0 {vdd}", "Vvss_cell vss_cell 0 0",
                  "Xpad pin vdd_cell vss_cell pad_esd",
                  "Xdiv pin np vdd_cell vss_cell hyb_div"]
        if name.startswith("receive"):
            lines.append("Xdrv lo hi pin vdd_cell vss_cell sst_driver")
    lines.append(f"{SWEEP} vdd pin 0" if power else f"{SWEEP} pin 0 0")
    step = grid[1] - grid[0]
    vectors = f"i({SWEEP})" + (f" i({RAIL})" if clamps else "")
    control = ["set wr_singlescale", "set wr_vecnames",
               f"dc {SWEEP} {grid[0]:.6f} {grid[-1]:.6f} {step:.6f}", f"wrdata {name}.dat {vectors}"]
    return characterise.deck(env, f"niaplex IBIS {name.replace('_', ' ')} sweep", lines, control)


def pad_lines(vdd, dq_lines, tx_idle):
    """The blocks at the pad as the slice connects them: the driver, the pad cell and the
    hybrid's pad divider, with dq also loaded by the replica's slew cell. The hybrid
    pair's gate sits behind the divider's 2k and the replica's legs behind its slew
    cell, so both are left out."""
    slew = characterise.DEFAULT_SLEW
    lines = [f"Vdd vdd 0 {vdd}", f"Vtx_idle tx_idle 0 {vdd * int(tx_idle)}",
             "Xdrv dq tx_idle pad vdd 0 sst_driver",
             "Xpad pad vdd 0 pad_esd",
             "Xdiv pad np vdd 0 hyb_div",
             f"Vslew0 slew0 0 {vdd * (slew & 1)}", f"Vslew1 slew1 0 {vdd * ((slew >> 1) & 1)}",
             "Xslew dq slew0 slew1 db vdd 0 rep_slew"]
    for net in ("dq", "pad", "np", "db"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    return lines + list(dq_lines)


def subcircuit(name, port, lines):
    return [f".subckt {name} {port}"] + lines + [f".ends {name}"]


CAP_STATES = {
    # state: (dq level, tx_idle)
    "high": (1, 0),
    "low": (0, 0),
    "idle": (0, 1),
}


def cap_deck(env):
    """Pad capacitance from the imaginary part of its admittance at 6 GHz, with the pad
    held at mid-rail, in each state of the driver."""
    vdd = env["vdd"]
    lines = []
    control = [f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for state, (level, idle) in CAP_STATES.items():
        dq = [f"Vdq dq 0 {vdd * level}"]
        lines += subcircuit(f"ibis_pad_{state}", "pad", pad_lines(vdd, dq, idle))
        lines += [f"Xpad_{state} pin_{state} ibis_pad_{state}",
                  f"Vpin_{state} pin_{state} 0 dc {vdd / 2} ac 1"]
        control += [f"let c_{state} = -imag(i(Vpin_{state}))/(2*pi*frequency)",
                    f'echo "c_{state} = $&c_{state}"']
    return characterise.deck(env, "niaplex IBIS pad capacitance", lines, control)


def stimulus_lines(vdd):
    """dq from the serialiser's last 2:1 stage, with its clock buffers and latch loads.
    The mux passes vdd while ck6 is high and ground while it is low, so dq follows one
    long pulse of the transmit clock through the real clock path and output stage."""
    edge = characterise.EDGE
    width = FALL_AT - RISE_AT - edge
    lines = [f"Vck6 ck_tx6_src 0 pulse(0 {vdd} {RISE_AT:.5e} {edge:.5e} {edge:.5e} {width:.5e} 1)",
             f"Rck6 ck_tx6_src ck_tx6 {characterise.CLOCK_OHMS}",
             "Xbuf6e ck_tx6 ck6e ck6eb vdd 0 clk_buf",
             "Xbuf6 ck6e ck6 ck6b vdd 0 clk_buf",
             "Xdiv1 ck_tx6 q3 q3b vdd 0 clk_div2",
             "Vser_lo ser_lo 0 0", f"Vser_hi ser_hi 0 {vdd}",
             "Xl6_e ser_lo ck6b ck6 fa vdd 0 ser_latch",
             "Xl6_o0 ser_lo ck6b ck6 fx vdd 0 ser_latch",
             "Xl6_o1 fx ck6 ck6b fb vdd 0 ser_latch",
             "Xmux_f ser_hi ser_lo ck6 ck6b dq vdd 0 ser_mux2"]
    for net in ("ck_tx6", "ck6e", "ck6eb", "ck6", "ck6b", "q3", "q3b", "fa", "fx", "fb"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale*cap_scale}}")
    return lines


FIXTURES = {"gnd": 0, "vdd": 1}


def wave_deck(env):
    """The driver sending one long one into 50 ohm to ground and to vdd."""
    vdd = env["vdd"]
    lines = subcircuit("ibis_drive", "pad", pad_lines(vdd, stimulus_lines(vdd), 0))
    for fixture, level in FIXTURES.items():
        lines += [f"Xdrive_{fixture} pin_{fixture} ibis_drive",
                  f"Rfix_{fixture} pin_{fixture} fix_{fixture} {FIXTURE_OHMS:g}",
                  f"Vfix_{fixture} fix_{fixture} 0 {vdd * level}"]
    control = characterise.transient(WAVE_STOP, "waves.dat", [f"v(pin_{fixture})" for fixture in FIXTURES],
                                     max_step=WAVE_MAX_STEP)
    return characterise.deck(env, "niaplex IBIS V-t waveforms", lines, control)


# runs

def figure(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise IbisRunError(f"the log gives {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise IbisRunError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise IbisRunError(f"{name} = {found[0]!r} is not finite")
    return value


def iv_tables(folder, grid, names=tuple(IV_SWEEPS)):
    """Current into the pin on the grid of each table: a power-referenced table's
    voltage is vdd less the pin's."""
    tables = {}
    for name in names:
        power, clamps = IV_SWEEPS[name]
        vectors = [f"i({SWEEP})"] + ([f"i({RAIL})"] if clamps else [])
        sweep, values = measure.read_wrdata(folder / name / f"{name}.dat", vectors)
        if sweep.size != grid.size or np.max(np.abs(sweep - grid)) > 1e-9:
            raise IbisRunError(f"{name} sweep ran over {sweep.size} points, not the {grid.size} of the grid")
        # the sweep source carries the pin current: into the pin from vdd, or out of it to ground
        into_pin = values[f"i({SWEEP})"] * (1 if power else -1)
        if not clamps:
            tables[name] = into_pin
        elif name.endswith("power_clamp"):
            tables[name] = values[f"i({RAIL})"]
        else:
            tables[name] = into_pin - values[f"i({RAIL})"]
    return tables


def wave_tables(folder):
    """The four V-t tables on the table grid, each checked to start flat and end settled."""
    time, values = characterise.read_waves(folder / "waves.dat", [f"v(pin_{fixture})" for fixture in FIXTURES])
    steps = np.arange(int(round(WAVE_SPAN / WAVE_STEP)) + 1) * WAVE_STEP
    edge_rows = int(round(0.1 * WAVE_SPAN / WAVE_STEP))
    waves = {}
    for fixture in FIXTURES:
        v = values[f"v(pin_{fixture})"]
        for edge, start in (("rising", RISE_AT), ("falling", FALL_AT)):
            wave = np.interp(start + LEAD + steps, time, v)
            swing = abs(wave[-1] - wave[0])
            if np.ptp(wave[:edge_rows]) > SETTLE_SHARE * swing:
                raise IbisRunError(f"{edge} edge into {fixture} moves within {LEAD * 1e12:.0f} ps of the clock edge")
            if np.ptp(wave[-edge_rows:]) > SETTLE_SHARE * swing:
                raise IbisRunError(f"{edge} edge into {fixture} has not settled "
                                   f"{(LEAD + WAVE_SPAN) * 1e12:.0f} ps after the clock edge")
            waves[(edge, fixture)] = wave
    return steps, waves


def run_tables(name, folder, tables):
    """The named I-V tables and C_comp of one corner, each from its own deck under folder."""
    folder = pathlib.Path(folder)
    env = environment(name, folder)
    grid = iv_grid()
    for table in tables:
        corner.run(iv_deck(env, grid, table), folder / "iv" / table)
    log = corner.run(cap_deck(env), folder / "cap")
    caps = {state: figure(log, f"c_{state}") for state in CAP_STATES}
    return env, dict(corner=name, vdd=env["vdd"], grid=grid, iv=iv_tables(folder / "iv", grid, tables), caps=caps)


def run_corner(name, folder):
    """Every table, C_comp and waveform of one corner, each from its own deck under folder."""
    folder = pathlib.Path(folder)
    env, result = run_tables(name, folder, IV_SWEEPS)
    corner.run(wave_deck(env), folder / "wave")
    result["times"], result["waves"] = wave_tables(folder / "wave")
    return result


RECEIVE_TABLES = ("receive_gnd_clamp", "receive_power_clamp")


def run_receive_corner(name, folder):
    """The receive model's clamp tables and C_comp at one corner."""
    return run_tables(name, folder, RECEIVE_TABLES)[1]


def run_all(folder=RUNS, jobs=1):
    """The three IBIS columns, and ss_m20c for its own receive model."""
    folder = pathlib.Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {column: pool.submit(run_corner, name, folder / name) for column, name in CORNERS.items()}
        futures[SS_M20C] = pool.submit(run_receive_corner, SS_M20C, folder / SS_M20C)
        return {column: future.result() for column, future in futures.items()}


# receive model on the channel

PULSE_CORNER = "tt_25c"


def pulse_timing():
    start = characterise.PULSE_START + (characterise.PRE_UI + 1) * characterise.UI
    return start, start + (characterise.POST_UI + 1) * characterise.UI


def channel_body(vdd):
    """The far bench driver and the project's channel, sending one far pulse as the
    model's far deck does, with the neighbours quiet."""
    start, _ = pulse_timing()
    return characterise.channel_lines(vdd, characterise.pulse_points(vdd, start, vdd))


def slice_pulse_deck(env):
    """The channel ending in the slice's own front end, silent, as in the far deck."""
    vdd = env["vdd"]
    body = characterise.front_lines(vdd, None) + characterise.code_lines(vdd, False, 16, characterise.DEFAULT_SLEW)
    control = characterise.transient(pulse_timing()[1], "pad.dat", ["v(pad)"])
    return characterise.deck(env, "niaplex IBIS check: far pulse into the slice", body + channel_body(vdd), control)


def model_pulse_deck(env, voltage, current, c_comp):
    """The same channel ending in the receive model: its clamp tables summed into one
    table-driven current into the pin, and C_comp."""
    vdd = env["vdd"]
    pairs = [f"{v:.6f}, {i:.6e}" for v, i in zip(voltage, current)]
    source = ["Bpad pad 0 I = pwl(v(pad),"]
    source += [f"+ {', '.join(pairs[k:k + 4])}{',' if k + 4 < len(pairs) else ')'}" for k in range(0, len(pairs), 4)]
    body = [f"Vdd vdd 0 {vdd}", f"Vdd_bench vdd_bench 0 {vdd}"] + source + [f"Ccomp pad 0 {c_comp:.6e}"]
    control = characterise.transient(pulse_timing()[1], "pad.dat", ["v(pad)"])
    return characterise.deck(env, "niaplex IBIS check: far pulse into the receive model",
                             body + channel_body(vdd), control)


def pad_pulse(folder):
    """Baseline and pulse at the near pad, cut on the model's pulse grid."""
    # one vector reads alike in either wrdata layout
    time, values = measure.read_wrdata(folder / "pad.dat", ["v(pad)"])
    start, _ = pulse_timing()
    baseline = characterise.level_before(time, values["v(pad)"], start)
    return baseline, characterise.cut_pulse(time, values["v(pad)"], start, baseline)


def pulse_agreement(ibs_path=OUTPUT, folder=RUNS / "pulse"):
    """The receive model's pulse at the near pad against the slice's, from the tables
    and C_comp of the file's typ column."""
    folder = pathlib.Path(folder)
    env = environment(PULSE_CORNER, folder)
    model = ibis_tables.read(pathlib.Path(ibs_path))[RECEIVE_MODEL]
    vdd = model["voltage_range"][0]
    if abs(vdd - env["vdd"]) > 1e-9:
        raise IbisRunError(f"typ column is at {vdd} V, {PULSE_CORNER} at {env['vdd']} V")
    voltage, current = ibis_tables.receive_curve(ibis_tables.table(model, "gnd_clamp")[:, :2],
                                                 ibis_tables.table(model, "power_clamp")[:, :2], vdd)
    corner.run(slice_pulse_deck(env), folder / "slice")
    corner.run(model_pulse_deck(env, voltage, current, model["c_comp"][0]), folder / "model")
    slice_level, slice_pulse = pad_pulse(folder / "slice")
    model_level, model_pulse = pad_pulse(folder / "model")
    return dict(slice_level=slice_level, model_level=model_level,
                **ibis_tables.pulse_errors(slice_pulse, model_pulse))


# figures

def drive_c_comp(result):
    return 0.5 * (result["caps"]["high"] + result["caps"]["low"])


def ramp_rates(result):
    """[Ramp] as IBIS takes it: the rising edge into 50 ohm to ground, the falling one into 50 ohm to vdd."""
    rising = ibis_tables.ramp_rate(result["times"], result["waves"][("rising", "gnd")], True)
    falling = ibis_tables.ramp_rate(result["times"], result["waves"][("falling", "vdd")], False)
    return dict(rising=rising, falling=falling)


def figures(result):
    """Datasheet figures of one corner: driver resistance at mid-rail, 20-80 % edge
    times, and the receive model's termination."""
    vdd = result["vdd"]
    grid = result["grid"]
    iv = result["iv"]
    pull_up = ibis_tables.pin_curve(np.column_stack([grid, iv["pullup"]]), "pullup", vdd)
    pull_down = ibis_tables.pin_curve(np.column_stack([grid, iv["pulldown"]]), "pulldown", vdd)
    receive = ibis_tables.receive_curve(np.column_stack([grid, iv["receive_gnd_clamp"]]),
                                        np.column_stack([grid, iv["receive_power_clamp"]]), vdd)
    rates = ramp_rates(result)
    level = ibis_tables.zero_crossing(*receive)
    return dict(pullup_ohms=ibis_tables.slope_resistance(*pull_up, vdd / 2),
                pulldown_ohms=ibis_tables.slope_resistance(*pull_down, vdd / 2),
                rise_ps=rates["rising"][1] * 1e12, fall_ps=rates["falling"][1] * 1e12,
                receive_ohms=ibis_tables.slope_resistance(*receive, level), receive_level=level,
                drive_c_ff=drive_c_comp(result) * 1e15, receive_c_ff=result["caps"]["idle"] * 1e15)


# file

def columns(results, pick):
    return [pick(results[column]) for column in ("typ", "min", "max")]


def iv_block(keyword, grid, currents):
    lines = [f"[{keyword}]", "| voltage        I(typ)        I(min)        I(max)"]
    for row, voltage in enumerate(grid):
        values = " ".join(f"{current[row]:13.5e}" for current in currents)
        lines.append(f"{voltage:9.4f} {values}")
    return lines


def wave_block(keyword, times, fixture, vdds, waves):
    levels = [vdd * FIXTURES[fixture] for vdd in vdds]
    lines = [f"[{keyword}]", f"R_fixture = {FIXTURE_OHMS:g}", f"V_fixture = {levels[0]:g}",
             f"V_fixture_min = {levels[1]:g}", f"V_fixture_max = {levels[2]:g}",
             "| time           V(typ)        V(min)        V(max)"]
    for row, time in enumerate(times):
        values = " ".join(f"{wave[row]:13.5e}" for wave in waves)
        lines.append(f"{time:12.4e} {values}")
    return lines


def triple(values, unit=""):
    return " ".join(f"{value:.4g}{unit}" for value in values)


def model_header(name, model_type, vdds, temps, c_comp):
    lines = [f"[Model] {name}", f"Model_type {model_type}"]
    if model_type == "Output":
        lines.append("Polarity Non-Inverting")
    else:
        lines += [f"Vinl = {vdds[0] / 2 - THRESHOLD:.4f}", f"Vinh = {vdds[0] / 2 + THRESHOLD:.4f}"]
    if model_type == "Output":
        lines += [f"Vmeas = {vdds[0] / 2:.4f}", f"Vref = {vdds[0] / 2:.4f}", f"Rref = {FIXTURE_OHMS:g}", "Cref = 0"]
    lines += ["|           typ         min         max",
              "C_comp " + " ".join(f"{value * 1e15:.2f}f" for value in c_comp),
              f"[Temperature Range] {triple(temps)}", f"[Voltage Range] {triple(vdds)}"]
    return lines


def algorithmic_model(name):
    return ["[Algorithmic Model]", f"Executable {PLATFORM} {LIBRARY} {AMI_FILES[name]}", "[End Algorithmic Model]"]


def ibis_text(results):
    """The file from the three IBIS columns (typ, min, max) and the ss_m20c receive run."""
    grid = results["typ"]["grid"]
    times = results["typ"]["times"]
    vdds = columns(results, lambda result: result["vdd"])
    temps = [temperatures()[column] for column in ("typ", "min", "max")]
    corner_names = ", ".join(f"{name} ({column})" for column, name in CORNERS.items())
    alone = results[SS_M20C]

    lines = [f"[IBIS Ver] {IBIS_VERSION}",
             f"| Generated by ibis/make_ibis.py ({COMMAND}) from ngspice runs of the schematic.",
             "| Do not edit by hand: change the design and run the command again.",
             "[File Name] niaplex.ibs", "[File Rev] 1.0",
             "[Source] ngspice on the ASAP7 predictive models, schematic netlists with estimated wire loads",
             "[Notes]",
             "The data pad of the Niaplex slice, a simultaneous bidirectional 12 Gb/s link over one",
             f"bump. Columns are {corner_names}.",
             "The drive model is the SST driver with all eight legs on. Its clamp tables are the pad",
             "cell's ESD devices and the hybrid's 4k divider to vdd, taken apart from the driver.",
             "The receive model is the pad as the far end's signal meets it: the driver in tx_idle",
             "(half the legs up, half down, about 50 ohm to VDD/2), the pad cell and the divider.",
             "Use the receive model for the far end's signal at this pad. The pad is never",
             "undriven, so the drive model's clamps alone never describe it.",
             "C_comp is the pad's capacitance at 6 GHz with the pad at VDD/2: for the drive model",
             "the mean of driving high and low ({:.0f} and {:.0f} fF at typ), for the receive model".format(
                 results["typ"]["caps"]["high"] * 1e15, results["typ"]["caps"]["low"] * 1e15),
             "with the driver in tx_idle.",
             f"Time 0 of every V-t table is {LEAD * 1e12:.0f} ps after the edge of ck_tx6 starts (15 ps edges",
             f"through {characterise.CLOCK_OHMS} ohm into the serialiser's last stage), at every corner.",
             "Vinl and Vinh are nominal. The receive decision is made in the AMI model, which the",
             f"receive models name under [Algorithmic Model]. Keep {LIBRARY}, the .ami files and the",
             "parameter sets niaplex_rx_CORNER.tab in the folder of this file (make ami puts them",
             "together in build/ami).",
             f"{RECEIVE_SS_M20C_MODEL} is the receive model at {SS_M20C}, which is none of the",
             f"three columns. Every column of it is {SS_M20C}, and it names {AMI_FILES[RECEIVE_SS_M20C_MODEL]}.",
             "Bump and interposer trace belong to the channel model, so the package is empty.",
             "[Disclaimer] Pre-layout schematic figures on a predictive kit.",
             "[Component] niaplex_slice", "[Manufacturer] Niaplex project",
             "[Package]", "|           typ   min   max",
             "R_pkg        0     0     0", "L_pkg        0     0     0", "C_pkg        0     0     0",
             "[Pin] signal_name model_name R_pin L_pin C_pin",
             f"pad  pad  {SELECTOR}  0 0 0",
             "vdd  vdd  POWER  NA NA NA",
             "vss  vss  GND  NA NA NA",
             f"[Model Selector] {SELECTOR}",
             f"{DRIVE_MODEL}  SST driver, all legs on, clamps of the pad cell and divider",
             f"{RECEIVE_MODEL}  pad terminated by the driver in tx_idle, with the divider",
             f"{RECEIVE_SS_M20C_MODEL}  the same at {SS_M20C} in every column",
             ""]

    rates = {column: ramp_rates(results[column]) for column in CORNERS}
    lines += model_header(DRIVE_MODEL, "Output", vdds, temps, columns(results, drive_c_comp))
    for keyword, table in (("Pulldown", "pulldown"), ("Pullup", "pullup"),
                           ("GND Clamp", "drive_gnd_clamp"), ("POWER Clamp", "drive_power_clamp")):
        lines += iv_block(keyword, grid, columns(results, lambda result: result["iv"][table]))
    lines += ["[Ramp]", "| variable  typ  min  max"]
    for edge, label in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        ratios = [f"{rates[column][edge][0]:.4f}/{rates[column][edge][1] * 1e12:.2f}p"
                  for column in ("typ", "min", "max")]
        lines.append(f"{label}  " + "  ".join(ratios))
    lines.append(f"R_load = {FIXTURE_OHMS:g}")
    for edge, keyword in (("rising", "Rising Waveform"), ("falling", "Falling Waveform")):
        for fixture in FIXTURES:
            lines += wave_block(keyword, times, fixture, vdds,
                                columns(results, lambda result: result["waves"][(edge, fixture)]))
    lines.append("")

    lines += model_header(RECEIVE_MODEL, "Input", vdds, temps, columns(results, lambda result: result["caps"]["idle"]))
    for keyword, table in (("GND Clamp", "receive_gnd_clamp"), ("POWER Clamp", "receive_power_clamp")):
        lines += iv_block(keyword, grid, columns(results, lambda result: result["iv"][table]))
    lines += algorithmic_model(RECEIVE_MODEL) + [""]

    temp = float(corner.corners()[SS_M20C]["temp"])
    lines += model_header(RECEIVE_SS_M20C_MODEL, "Input", [alone["vdd"]] * 3, [temp] * 3, [alone["caps"]["idle"]] * 3)
    for keyword, table in (("GND Clamp", "receive_gnd_clamp"), ("POWER Clamp", "receive_power_clamp")):
        lines += iv_block(keyword, alone["grid"], [alone["iv"][table]] * 3)
    lines += algorithmic_model(RECEIVE_SS_M20C_MODEL)
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        results = run_all(args.runs, args.jobs)
    except (IbisRunError, RuntimeError, ibis_tables.IbisError) as error:
        print(f"make_ibis: {error}", file=sys.stderr)
        return 1
    args.out.write_text(ibis_text(results))
    print(f"wrote {args.out}")
    for column, name in CORNERS.items():
        values = figures(results[column])
        print(f"{name} ({column}): pull-up {values['pullup_ohms']:.1f} ohm, pull-down {values['pulldown_ohms']:.1f} ohm, "
              f"rise {values['rise_ps']:.2f} ps, fall {values['fall_ps']:.2f} ps, "
              f"receive {values['receive_ohms']:.1f} ohm to {values['receive_level']:.3f} V, "
              f"C_comp {values['drive_c_ff']:.1f} fF drive, {values['receive_c_ff']:.1f} fF receive")
    try:
        check = pulse_agreement(args.out, args.runs / "pulse")
    except (IbisRunError, RuntimeError, ibis_tables.IbisError, ValueError) as error:
        print(f"make_ibis: near-pad pulse check: {error}", file=sys.stderr)
        return 1
    print(f"near-pad pulse at {PULSE_CORNER}: slice {check['peak'] * 1e3:.1f} mV, "
          f"receive model {check['other_peak'] * 1e3:.1f} mV, peak {100 * check['peak_error']:+.2f} %, "
          f"largest difference {100 * check['shape_error']:.2f} % of the peak, "
          f"levels {check['slice_level']:.4f} and {check['model_level']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
