#!/usr/bin/env python3
"""AMI receive model against the link model: build, parameter set, run in pyibis-ami and the eye of what it returns."""
import argparse
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "ami"))

import make_tables  # noqa: E402
import model  # noqa: E402

SOURCE = ROOT / "ami" / "niaplex_rx.cpp"
AMI_FOLDER = ROOT / "ami"
COMPILE = ["g++", "-O2", "-fPIC", "-shared", "-std=c++17"]
COMPILE_TIMEOUT = 300

# the caller's grids: the link model's own step, and 32 samples a UI
SAMPLES_PER_UI = 32

# the columns run this far past the end of the pulses, for the hybrid's tail
ROW_MARGIN_UI = 3

FAILED = "AMI_Init failed"


class AmiError(RuntimeError):
    pass


def build_library(folder, source=SOURCE):
    """Compile the model into folder/niaplex_rx.so; returns its path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "niaplex_rx.so"
    try:
        result = subprocess.run(COMPILE + ["-o", str(library), str(source)], capture_output=True, text=True,
                                timeout=COMPILE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AmiError(f"g++ did not run: {error}") from None
    if result.returncode != 0 or not library.is_file():
        raise AmiError(f"g++ failed on {source}: {result.stderr.strip()[:2000]}")
    return library


# columns of the caller's matrix

def step_at(step_values, origin, grid_step, times):
    """A tabled step response at times: zero before the table, held after it."""
    grid = origin + grid_step * np.arange(step_values.size)
    return np.interp(times, grid, step_values, left=0.0, right=float(step_values[-1]))


def impulse_column(pulse, origin, grid_step, per_ui, dt, rows, start=0.0):
    """Impulse in V/s on the caller's grid from start, for the symbol pulse of the pulse
    file: the full step's central difference one interval wide, as the model takes its
    own tables."""
    step = make_tables.full_step(pulse, per_ui)
    times = start + dt * np.arange(rows)
    return (step_at(step, origin, grid_step, times + dt / 2) - step_at(step, origin, grid_step, times - dt / 2)) / dt


def channel_matrix(pads, origin, grid_step, per_ui, ui, dt):
    """The impulse matrix: far channel to the near pad, each neighbour's crosstalk there,
    then the own driver's path to the near pad. The own column starts at its data edge,
    where the model's tables put time zero. The others start with the pulse file's
    window, because a near-end neighbour reaches the pad before its source's edge is
    half done, and a column cut there would lose the step it has already made."""
    end = origin + grid_step * (pads["far"].size - 1)
    rows = int(math.ceil((end - origin + ROW_MARGIN_UI * ui) / dt))
    names = ("far",) + make_tables.NEIGHBOURS
    columns = [impulse_column(pads[name], origin, grid_step, per_ui, dt, rows, origin) for name in names]
    columns.append(impulse_column(pads["echo"], origin, grid_step, per_ui, dt, rows))
    return np.vstack(columns)


# running the model in pyibis-ami

OUT_VALUE = re.compile(r"\(\s*([A-Za-z_][A-Za-z0-9_]*)\s+([^()\s]+)\s*\)")


def parse_out(text):
    values = {}
    for name, value in OUT_VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise AmiError(f"AMI_parameters_out: {name} = {value!r} is not a number") from None
    return values


def tool_parameters(ami_path, corner):
    """What a tool takes from the .ami file at a corner: the In parameters that it sends
    and the reserved Rx values that it applies, both read by pyibis-ami's configurator at
    the IBIS column that carries the corner."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    try:
        _, column = make_tables.ami_name(corner)
        text = pathlib.Path(ami_path).read_text()
        config = AMIParamConfigurator(text)
    except (make_tables.TableError, OSError, RuntimeError, ValueError) as error:
        raise AmiError(f"{ami_path}: {error}") from None
    if config.ami_parsing_errors:
        raise AmiError(f"{ami_path} does not parse: {'; '.join(config.ami_parsing_errors)}")
    config.sim_corner = column
    params = dict(config.input_ami_params)
    if params.get("corner") != corner:
        raise AmiError(f"{ami_path} sends corner {params.get('corner')!r} at {column}, not {corner}")
    reserved = {}
    for name in make_tables.RESERVED:
        value = config.fetch_param_val(["Reserved_Parameters", name])
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AmiError(f"{ami_path} gives {name} = {value!r} at {column}")
        reserved[name] = float(value)
    return config, params, reserved


def ibis_files(ibs_path, model_name):
    """The library and .ami file that an IBIS model names for this platform, resolved
    against the folder of the .ibs as a tool resolves them."""
    from pyibisami.ibis.file import IBISModel

    try:
        ibis = IBISModel(str(ibs_path))
        model = ibis.get_model(model_name)
    except (OSError, ValueError, KeyError) as error:
        raise AmiError(f"{ibs_path}: {error}") from None
    if not model.dll_file or not model.ami_file:
        raise AmiError(f"{ibs_path}: {model_name} names no AMI executable for this platform")
    files = ibis.resolve_file(model.dll_file), ibis.resolve_file(model.ami_file)
    for path in files:
        if not path.is_file():
            raise AmiError(f"{ibs_path}: {model_name} names {path.name}, which is not in {path.parent}")
    return files


def run_model(library, matrix, dt, ui, corner, table_folder, ami_path=None):
    """AMI_Init through pyibis-ami on the matrix (victim first, a row per column), with
    the parameters and reserved values that a tool takes from the corner's .ami file
    (by default the one in table_folder).

    pyibis-ami's get_init sets row_size to the whole response and leaves num_aggressors
    at 0, so the initializer is built here, with num_aggressors set and row_size set
    after the response, whose setter overwrites it."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    if ami_path is None:
        try:
            ami_path = pathlib.Path(table_folder) / make_tables.ami_name(corner)[0]
        except make_tables.TableError as error:
            raise AmiError(str(error)) from None
    config, params, reserved = tool_parameters(ami_path, corner)
    params.update(table_folder=str(table_folder), own_column=matrix.shape[0] - 1)
    initializer = AMIModelInitializer(params, info_params=config.info_ami_params)
    initializer.sample_interval = dt
    initializer.bit_time = ui
    initializer.num_aggressors = matrix.shape[0] - 1
    initializer.channel_response = np.ascontiguousarray(matrix, dtype=float).ravel()
    initializer.row_size = matrix.shape[1]
    try:
        ami = AMIModel(str(library))
        ami.initialize(initializer)
    except (OSError, RuntimeError) as error:
        raise AmiError(f"pyibis-ami could not run {library}: {error}") from None
    message = ami.msg.decode(errors="replace") if ami.msg else ""
    # pyibis-ami drops AMI_Init's return value, so the message is all there is
    if not message or FAILED in message:
        raise AmiError(message or "AMI_Init left no message")
    out = np.array(ami.initOut, dtype=float).reshape(matrix.shape)
    returned = parse_out(ami.ami_params_out)
    missing = [name for name in ("rep_str", "rep_slew") if name not in returned]
    if missing:
        raise AmiError(f"AMI_parameters_out lacks {', '.join(missing)}: {ami.ami_params_out}")
    del ami
    # a tool applies the reserved values of the .ami, never those that AMI_Init returns
    values = dict(returned, **reserved)
    return dict(matrix=out, values=values, returned=returned, message=message)


# the eye with the same terms on both sides

def symbol_pulse(impulse, dt, per_ui):
    """Pulse of symbol +1 against -1 from an impulse in V/s: half the full step's rise over one UI."""
    running = np.cumsum(np.asarray(impulse, dtype=float))
    shifted = np.concatenate([np.zeros(per_ui), running[:-per_ui]])
    return 0.5 * dt * (running - shifted)


def eye_terms(values, q=model.Q):
    """Noise, sensitivity and the jitter span of the eye from reserved values."""
    for name in make_tables.RESERVED:
        if name not in values or not math.isfinite(values[name]) or values[name] < 0:
            raise AmiError(f"reserved value {name} is missing or not a non-negative number")
    return dict(noise_rms=values["Rx_GaussianNoise"], sensitivity=values["Rx_Receiver_Sensitivity"],
                jitter=q * values["Rx_Rj"] + values["Rx_Dj"] + values["Rx_DCD"])


# the eye on one shared set of bits

# Every source gets BITS seeded random bits of its own, and the eye is read on the far bits
# from SETTLE_UI on, once every pulse (ten UI long) has its full history, up to TAIL_UI
# before the end, so the last samples still see their precursors.
BITS = 4096
SETTLE_UI = 12
TAIL_UI = 4
BIT_SEEDS = {"far": 1101, "n1a": 1102, "n1b": 1103, "n3a": 1104, "n3b": 1105, "own": 1106}
CHUNK = 256


def shared_bits(count=BITS, seeds=None):
    """Independent random symbols (-1 or +1) for the far end, each neighbour and the own driver."""
    if count < SETTLE_UI + TAIL_UI + 64:
        raise AmiError(f"{count} bits leave too few samples for an eye")
    seeds = BIT_SEEDS if seeds is None else seeds
    return {name: 2.0 * np.random.default_rng(seed).integers(0, 2, count) - 1.0 for name, seed in seeds.items()}


def sample_times(link, codes, count):
    """One sample a far bit at the centre of the link model's peak-distortion eye."""
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    return centre + link.ui * np.arange(SETTLE_UI, count - TAIL_UI)


def link_voltages(link, codes, bits, times):
    """Slicer input of the link model for the bits at each sample time moved by each offset,
    with every term of the model, through eye_for_bits a chunk of samples at a time."""
    neighbours = {name: bits[name] for name in make_tables.NEIGHBOURS}
    grids, labels = [], []
    for first in range(0, times.size, CHUNK):
        eye = link.eye_for_bits(codes, bits["far"], times[first:first + CHUNK], own=bits["own"],
                                neighbours=neighbours)
        grids.append(eye["grid"])
        labels.append(eye["labels"])
    return dict(offsets=eye["offsets"], grid=np.hstack(grids), labels=np.concatenate(labels))


def column_pulses(matrix, dt, ui, origin):
    """Symbol pulses of the returned columns on their own time axes: the far and neighbour
    columns from the pulse file's window, the own column from its data edge. The running
    sum of a central difference ends half an interval after its last row."""
    per_ui = int(round(ui / dt))
    names = ("far",) + make_tables.NEIGHBOURS + ("own",)
    if matrix.shape[0] != len(names):
        raise AmiError(f"the matrix holds {matrix.shape[0]} columns, expected {len(names)}")
    starts = [origin] * (len(names) - 1) + [0.0]
    return {name: model.pulses.Pulse(symbol_pulse(row, dt, per_ui), dt, start + dt / 2)
            for name, row, start in zip(names, matrix, starts)}


def ami_voltages(pulses, bits, times, offsets, ui):
    """Slicer input that the returned matrix gives for the bits, on the grid of link_voltages."""
    grid = np.zeros((offsets.size, times.size))
    for first in range(0, times.size, CHUNK):
        at = times[None, first:first + CHUNK] + offsets[:, None]
        for name, pulse in pulses.items():
            grid[:, first:first + CHUNK] += model.link.superpose(pulse, bits[name], at, ui)
    return grid


def bits_eye(grid, labels, offsets, noise_rms, sensitivity, jitter, q=model.Q):
    """Eye height (V) of sampled voltages at the best sampling instant.

    At each offset the upper rail is the lowest sample of a far one and the lower rail the
    highest sample of a far zero. Q times the noise and the sensitivity come off each rail,
    and each offset takes the smallest opening within the jitter span either side of it.
    The best instant is the offset of the largest opening, and the earliest wins a tie. The
    rails are also given as halves about the signal centre there, the mean of the ones'
    and the zeros' average."""
    grid = np.asarray(grid, dtype=float)
    labels = np.asarray(labels, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if grid.ndim != 2 or grid.shape != (offsets.size, labels.size) or offsets.size < 2:
        raise AmiError("the sampled voltages, labels and offsets do not match")
    if not np.all(np.isfinite(grid)):
        raise AmiError("a sampled voltage is not finite")
    ones, zeros = labels > 0, labels < 0
    if not (ones.any() and zeros.any()):
        raise AmiError("the sampled far bits must hold both levels")
    upper, lower = grid[:, ones].min(axis=1), grid[:, zeros].max(axis=1)
    opening = upper - lower - 2 * (q * noise_rms + sensitivity)
    reach = int(round(jitter / (offsets[1] - offsets[0])))
    if reach > 0:
        padded = np.concatenate([np.full(reach, -np.inf), opening, np.full(reach, -np.inf)])
        opening = np.lib.stride_tricks.sliding_window_view(padded, 2 * reach + 1).min(axis=1)
    best = int(np.argmax(opening))
    centre = (grid[best, ones].mean() + grid[best, zeros].mean()) / 2
    return dict(eye_v=float(opening[best]), instant_s=float(offsets[best]), top_v=float(upper[best] - centre),
                bottom_v=float(centre - lower[best]))


def link_pick(link, per_ui):
    """Replica codes of the smallest worst-phase residual, edge term included, on the
    link model's pulses and phase grid: the rule of its reference codes, taken apart
    from the model's own choice."""
    phases = link.far.step * np.arange(per_ui)
    echo = {}
    for strength in range(32):
        for slew in range(4):
            high, low = model.budget.own_extremes(*link.residual(strength, slew)[:2], link.ui, phases)
            echo[strength, slew] = float(np.max(high - low))
    return min(echo, key=echo.get)


def error_pct(ami_v, link_v):
    if not (math.isfinite(ami_v) and math.isfinite(link_v)) or link_v == 0:
        raise AmiError(f"eyes of {ami_v} and {link_v} V do not give an error")
    return 100 * abs(ami_v - link_v) / abs(link_v)


def worse_error(errors):
    """The larger of the errors at the two steps, both of which must be there."""
    labels = ("link_step", f"{SAMPLES_PER_UI}_per_ui")
    missing = [label for label in labels if label not in errors or not math.isfinite(errors[label])]
    if missing:
        raise AmiError(f"no AMI error at {', '.join(missing)}")
    return max(errors[label] for label in labels)


def rail_difference(ami, link):
    """AMI's upper and lower half of the eye less the link model's (V), and the larger of the two."""
    top, bottom = ami["top_v"] - link["top_v"], ami["bottom_v"] - link["bottom_v"]
    return top, bottom, max(top, bottom, key=abs)


def compare(pulses_path, codes, folder, run):
    """Build the model, write its parameter set from this run's pulse file, run it at the
    link model's step and at SAMPLES_PER_UI a UI, and compare the eye that its matrix gives
    for one shared set of bits with the link model's eye for the same bits at the trained
    codes. Returns the figures."""
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder = pathlib.Path(folder)
    library = build_library(folder)
    try:
        table_path, table = make_tables.write_table(pulses_path, codes, folder, run)
        data = json.loads(pathlib.Path(pulses_path).read_text())
        link = model.Link(model.pulses.parse(data), pulses_path)
        pads = make_tables.pad_pulses(data)
    except (make_tables.TableError, ValueError, OSError) as error:
        raise AmiError(f"parameter set: {error}") from None
    per_ui = make_tables.samples_per_ui(link.ui, link.far.step)
    strength, slew = link_pick(link, per_ui)
    bundle = link.margins(codes, crosstalk_phases="bundle")["eye_height_mv"]
    independent = link.margins(codes, crosstalk_phases="independent")["eye_height_mv"]
    figures = {"ami_link_rep_str": strength, "ami_link_rep_slew": slew, "ami_far_level_rms": table["far_level_rms"],
               "ami_pd_bundle_eye_mv": bundle, "ami_pd_independent_eye_mv": independent,
               "ami_phase_gap_mv": bundle - independent}

    bits = shared_bits()
    times = sample_times(link, codes, BITS)
    reference = link_voltages(link, codes, bits, times)
    figures["ami_bits_samples"] = times.size
    errors, rails = {}, []
    for label, dt in (("link_step", link.far.step), (f"{SAMPLES_PER_UI}_per_ui", link.ui / SAMPLES_PER_UI)):
        matrix = channel_matrix(pads, link.far.origin, link.far.step, per_ui, link.ui, dt)
        result = run_model(library, matrix, dt, link.ui, link.corner, folder,
                           AMI_FOLDER / make_tables.ami_name(link.corner)[0])
        terms = eye_terms(result["values"])
        pulses = column_pulses(result["matrix"], dt, link.ui, link.far.origin)
        grid = ami_voltages(pulses, bits, times, reference["offsets"], link.ui)
        eye = bits_eye(grid, reference["labels"], reference["offsets"], **terms)
        link_eye = bits_eye(reference["grid"], reference["labels"], reference["offsets"], **terms)
        errors[label] = error_pct(eye["eye_v"], link_eye["eye_v"])
        top, bottom, larger = rail_difference(eye, link_eye)
        rails.append(larger)
        figures.update({f"ami_link_bits_eye_{label}_mv": 1e3 * link_eye["eye_v"],
                        f"ami_bits_eye_{label}_mv": 1e3 * eye["eye_v"], f"ami_error_{label}_pct": errors[label],
                        f"ami_link_bits_instant_{label}_ps": 1e12 * link_eye["instant_s"],
                        f"ami_bits_instant_{label}_ps": 1e12 * eye["instant_s"],
                        f"ami_rail_top_difference_{label}_mv": 1e3 * top,
                        f"ami_rail_bottom_difference_{label}_mv": 1e3 * bottom,
                        f"ami_rep_str_{label}": int(result["values"]["rep_str"]),
                        f"ami_rep_slew_{label}": int(result["values"]["rep_slew"])})
    figures["ami_error_pct"] = worse_error(errors)
    figures["ami_rail_difference_mv"] = 1e3 * max(rails, key=abs)
    for name, fit in table["fit"].items():
        figures[f"ami_hybrid_fit_{name}_rms_pct"] = fit["rms_pct"]
    # g++ included
    figures["ami_cpu_s"] = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"# AMI parameter set {table_path}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pulses", required=True, help="pulses.json of a model bench's lane sample")
    parser.add_argument("--codes", required=True, help="its trained trim0,trim1,rep_str,rep_slew,dsk")
    parser.add_argument("--out", required=True, help="folder for the library and the parameter set")
    args = parser.parse_args(argv)
    try:
        values = [int(value) for value in args.codes.split(",")]
        if len(values) != 5:
            raise ValueError(f"codes {args.codes!r} are not five integers")
        codes = dict(zip(("trim0", "trim1", "rep_str", "rep_slew", "dsk"), values))
        figures = compare(args.pulses, codes, args.out, args.pulses)
    except (AmiError, ValueError) as error:
        print(f"ami check failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
