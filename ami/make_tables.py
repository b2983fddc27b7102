#!/usr/bin/env python3
"""Parameter sets of the AMI receive model, written from a model bench's pulse file."""
import argparse
import json
import math
import pathlib
import shlex
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import pulses as pulse_file  # noqa: E402

TABLE_FORMAT = 2
CORNERS = ("tt_25c", "ss_105c", "ss_m20c", "ff_m20c")
IBIS_CORNERS = (("typ", "tt_25c"), ("min", "ss_105c"), ("max", "ff_m20c"))
# ss_m20c is no IBIS column, so it gets an .ami file of its own whose every column is ss_m20c
AMI_FILES = {"niaplex_rx.ami": IBIS_CORNERS,
             "niaplex_rx_ss_m20c.ami": tuple((column, "ss_m20c") for column, _ in IBIS_CORNERS)}
RESERVED = ("Rx_GaussianNoise", "Rx_Receiver_Sensitivity", "Rx_Rj", "Rx_Dj", "Rx_DCD")
NEIGHBOURS = pulse_file.NEIGHBOURS
TABLES = HERE / "tables"

# Hybrid taps on the pulse grid: two UI. Against one UI the far pulse's fit error fell
# from 0.72 % to 0.47 % of its peak at tt_25c, and four UI gave nothing more.
HYBRID_TAPS = 160

# The own driver's column in the caller's matrix: the far channel first, then the
# neighbours' crosstalk in NEIGHBOURS order, then the own path.
OWN_COLUMN = 1 + len(NEIGHBOURS)


class TableError(ValueError):
    pass


def samples_per_ui(ui, step):
    ratio = ui / step
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise TableError(f"the pulse grid of {step:g} s does not divide the UI")
    return int(round(ratio))


def finite_array(value, where, length):
    try:
        values = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{where} is not a list of numbers") from None
    if values.ndim != 1 or values.size != length:
        raise TableError(f"{where} holds {values.size} samples, expected {length}")
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where} holds a value that is not finite")
    return values


def pad_pulses(data):
    """The pulses at the near pad (v(pad)) on the pulse file's grid: far, each neighbour
    and the own echo with the replica static."""
    try:
        table = data["pulses"]["pad"]
        length = len(data["pulses"]["far"])
        pads = {"far": finite_array(table["far"], "pulses.pad.far", length),
                "echo": finite_array(table["echo"], "pulses.pad.echo", length)}
        for name in NEIGHBOURS:
            pads[name] = finite_array(table["neighbours"][name], f"pulses.pad.neighbours.{name}", length)
    except (KeyError, TypeError) as error:
        raise TableError(f"the pulse file has no pad pulse {error}: it was written before the pad pulses "
                         "were stored") from None
    return pads


def convolution_matrix(signal, taps):
    matrix = np.zeros((signal.size, taps))
    for tap in range(taps):
        matrix[tap:, tap] = signal[:signal.size - tap]
    return matrix


def fit_hybrid(link, pads, taps=HYBRID_TAPS):
    """Least-squares FIR from the near pad to the slicer input over the far deck's pulses
    (far and the four neighbours, own driver silent and replica static), and the fit
    error of each pulse, the echo included, in % of its peak.

    The echo is left out of the fit because the hybrid passes the own signal with a
    lower gain than the far one (0.676 against 0.719 at tt_25c, fitted alone), so no one
    response fits both. The own path's share that the pad does not explain is carried by
    the residual tables instead, which are taken against the echo through this fit."""
    slicer = {"far": link.far.values, "echo": link.echo.values}
    slicer.update({name: link.neighbours[name].values for name in NEIGHBOURS})
    fitted = ("far",) + NEIGHBOURS
    matrix = np.vstack([convolution_matrix(pads[name], taps) for name in fitted])
    weights, *_ = np.linalg.lstsq(matrix, np.concatenate([slicer[name] for name in fitted]), rcond=None)
    errors = {}
    for name, target in slicer.items():
        error = convolution_matrix(pads[name], taps) @ weights - target
        peak = float(np.max(np.abs(target)))
        errors[name] = dict(rms_pct=100 * float(np.sqrt(np.mean(error ** 2))) / peak,
                            peak_pct=100 * float(np.max(np.abs(error))) / peak, peak_mv=1e3 * peak)
    return weights, errors


def full_step(pulse, per_ui):
    """Response to one full data step (0 to 1) from the pulse of symbol +1 against -1."""
    pulse = np.asarray(pulse, dtype=float)
    step = 2 * pulse.copy()
    for shift in range(per_ui, pulse.size, per_ui):
        step[shift:] += 2 * pulse[:-shift]
    return step


def far_level_rms(link, codes):
    """Rms far level f at the far eye's centre over every far pattern, with f clipped to
    -1..+1 as the link model takes it."""
    centre = link.margins(codes)["eye_centre_ps"] * 1e-12
    lags = np.arange(math.floor((link.far.times[0] - centre) / link.ui) - 1,
                     math.ceil((link.far.end - centre) / link.ui) + 2)
    cursors = link.far(centre + lags * link.ui)
    cursors = cursors[np.abs(cursors) > 1e-4 * np.max(np.abs(cursors))]
    if cursors.size > 16:
        raise TableError(f"the far pulse has {cursors.size} cursors, too many to take every pattern")
    patterns = 1 - 2 * ((np.arange(2 ** cursors.size)[:, None] >> np.arange(cursors.size)) & 1)
    levels = link.far_level(patterns @ cursors)
    return float(np.sqrt(np.mean(levels ** 2)))


def reserved_values(link, codes):
    """Reserved Rx parameters of the link model's budget at the trained codes: the
    slicer noise, the residual offset with half the slicer band, the clock's random
    jitter, half the deskew step (the deterministic jitter either side) and half the
    gap of ck180 from half a period after ck0 (each phase off by that much)."""
    codes = model.check_codes(codes)
    delays = link.clock_delays(codes["dsk"])
    if delays is None:
        raise TableError(f"dsk {codes['dsk']} carries no running clock")
    return {
        "Rx_GaussianNoise": float(link.noise_rms),
        "Rx_Receiver_Sensitivity": max(abs(link.threshold(slicer, codes)) + link.band(slicer) / 2 for slicer in (0, 1)),
        "Rx_Rj": float(link.jitter_rms),
        "Rx_Dj": max(link.deskew_step(codes["dsk"], slicer) for slicer in (0, 1)) / 2,
        "Rx_DCD": abs(delays[1] - delays[0]) / 2,
    }


def build(pulses_path, codes):
    """The parameter set of the pulse file's corner, with the hybrid's fit errors."""
    try:
        data = json.loads(pathlib.Path(pulses_path).read_text())
        link = model.Link(pulse_file.parse(data), pulses_path)
    except (OSError, ValueError) as error:
        raise TableError(f"pulse file {pulses_path}: {error}") from None
    if link.corner not in CORNERS:
        raise TableError(f"corner {link.corner!r} is none of {', '.join(CORNERS)}")
    step = link.far.step
    per_ui = samples_per_ui(link.ui, step)
    pads = pad_pulses(data)
    weights, errors = fit_hybrid(link, pads)

    # what the replica leaves of the reference echo, at the base strength for every slew
    # and per strength code; the own path's share outside the pad stays in it
    residuals = {slew: link.base[slew][0].values for slew in range(4)}
    per_code = link.strength_slope[0].values
    edges = {slew: link.base[slew][1].values for slew in range(4)}
    return dict(
        corner=link.corner, ui=link.ui, step=step, origin=float(link.far.origin), per_ui=per_ui,
        hybrid=weights / step, echo_pad=full_step(pads["echo"], per_ui), base_strength=int(link.base_strength),
        residual={slew: full_step(values, per_ui) for slew, values in residuals.items()},
        residual_per_code=full_step(per_code, per_ui), edge=edges, edge_per_code=link.strength_slope[1].values,
        far_level_rms=far_level_rms(link, codes),
        far_product=full_step(link.far_product[0].values, per_ui), far_product_edge=link.far_product[1].values,
        far_square=full_step(link.far_square[0].values, per_ui), far_square_edge=link.far_square[1].values,
        reserved=reserved_values(link, codes), codes=model.check_codes(codes), fit=errors)


def numbers(values):
    return " ".join(f"{float(value):.9g}" for value in values)


def table_text(table, command, run):
    lines = [f"# AMI receive model parameter set at {table['corner']}, generated by ami/make_tables.py; do not edit",
             f"# command: {command}",
             f"# run: {run}",
             f"# trained codes: " + ", ".join(f"{name} {value}" for name, value in table["codes"].items()),
             "# hybrid fit error, rms and peak in % of each pulse's peak: " + "; ".join(
                 f"{name} {fit['rms_pct']:.2f} / {fit['peak_pct']:.2f}" for name, fit in table["fit"].items()),
             f"niaplex_rx_table {TABLE_FORMAT}",
             f"corner {table['corner']}",
             f"ui {table['ui']:.12g}",
             f"step {table['step']:.12g}",
             f"base_strength {table['base_strength']}"]
    lines += [f"{name} {table['reserved'][name]:.9g}" for name in RESERVED]
    lines.append(f"hybrid 0 {table['hybrid'].size} {numbers(table['hybrid'])}")
    origin = f"{table['origin']:.12g}"
    lines.append(f"echo_pad {origin} {table['echo_pad'].size} {numbers(table['echo_pad'])}")
    for slew, values in table["residual"].items():
        lines.append(f"residual_slew{slew} {origin} {values.size} {numbers(values)}")
    lines.append(f"residual_per_code {origin} {table['residual_per_code'].size} {numbers(table['residual_per_code'])}")
    for slew, values in table["edge"].items():
        lines.append(f"edge_slew{slew} {origin} {values.size} {numbers(values)}")
    lines.append(f"edge_per_code {origin} {table['edge_per_code'].size} {numbers(table['edge_per_code'])}")
    lines.append(f"far_level_rms {table['far_level_rms']:.9g}")
    for name in ("far_product", "far_product_edge", "far_square", "far_square_edge"):
        lines.append(f"{name} {origin} {table[name].size} {numbers(table[name])}")
    return "\n".join(lines) + "\n"


def write_table(pulses_path, codes, folder, run, command=None):
    """Write niaplex_rx_CORNER.tab into folder; returns its path and the set."""
    table = build(pulses_path, codes)
    if command is None:
        code_text = ",".join(str(table["codes"][name]) for name in ("trim0", "trim1", "rep_str", "rep_slew", "dsk"))
        command = f"python3 ami/make_tables.py --pulses {shlex.quote(str(pulses_path))} --codes {code_text}"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"niaplex_rx_{table['corner']}.tab"
    path.write_text(table_text(table, command, run))
    return path, table


def read_reserved(path):
    """Reserved values and corner of a written parameter set."""
    values, corner = {}, None
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in RESERVED:
            values[words[0]] = float(words[1])
        elif len(words) == 2 and words[0] == "corner":
            corner = words[1]
    missing = [name for name in RESERVED if name not in values]
    if missing or corner is None:
        raise TableError(f"{path} lacks {', '.join(missing or ['its corner'])}")
    return corner, values


def ami_name(corner):
    """The .ami file that carries a corner, and the IBIS column at which a tool reads it."""
    for name, columns in AMI_FILES.items():
        for column, found in columns:
            if found == corner:
                return name, column
    raise TableError(f"no .ami file carries corner {corner!r}")


def ami_text(reserved_by_corner, columns=IBIS_CORNERS):
    """An .ami file whose Corner values, the corner parameter among them, come from the
    parameter sets of its typ, min and max columns."""
    def corner_values(name):
        return " ".join(f"{reserved_by_corner[corner][name]:.4g}" for _, corner in columns)

    corners = [corner for _, corner in columns]
    if len(set(corners)) == 1:
        scope = f"Every Corner column is {corners[0]}, a corner of its own beside the IBIS typ, min and max."
    else:
        scope = f"Corner values are {corners[0]}, {corners[1]} and {corners[2]} (typ, min, max)."
    descriptions = {
        "Rx_GaussianNoise": "slicer input noise, V rms",
        "Rx_Receiver_Sensitivity": "residual slicer offset and half the slicer band, V",
        "Rx_Rj": "random jitter of the sampling clocks, s rms",
        "Rx_Dj": "half the deskew step at the trained code, s",
        "Rx_DCD": "half the gap of ck180 from half a period after ck0, s",
    }
    lines = ["| Generated by ami/make_tables.py --ami from the parameter sets in ami/tables; do not edit.",
             "(niaplex_rx",
             '    (Description "Niaplex receive path from the near pad to the slicer: hybrid, replica and slicer '
             f'budget. Column own_column of the impulse matrix is the own driver to the near pad. {scope}")',
             "    (Reserved_Parameters",
             '        (AMI_Version (Usage Info) (Type String) (Value "7.0"))',
             "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
             "        (GetWave_Exists (Usage Info) (Type Boolean) (Value False))",
             f"        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value {OWN_COLUMN}))"]
    for name in RESERVED:
        lines.append(f'        ({name} (Usage Info) (Type Float) (Corner {corner_values(name)}) '
                     f'(Description "{descriptions[name]}"))')
    corner_list = " ".join(f'"{corner}"' for corner in corners)
    lines += ["    )",
              "    (Model_Specific",
              f"        (corner (Usage In) (Type String) (Corner {corner_list}) "
              '(Description "parameter set niaplex_rx_CORNER.tab, at the simulation corner"))',
              f"        (own_column (Usage In) (Type Integer) (Range {OWN_COLUMN} 1 {OWN_COLUMN}) "
              '(Description "column of the own driver to the near pad, 1 to num_aggressors"))',
              '        (table_folder (Usage In) (Type String) (Value "") '
              '(Description "folder of the parameter sets; empty for the folder of the library"))',
              "    )",
              ")"]
    return "\n".join(lines) + "\n"


def write_ami(folder=TABLES, target=HERE):
    """Every .ami file of AMI_FILES into target, from the parameter sets in folder."""
    paths = []
    for name, columns in AMI_FILES.items():
        reserved = {}
        for _, corner in columns:
            found, values = read_reserved(pathlib.Path(folder) / f"niaplex_rx_{corner}.tab")
            if found != corner:
                raise TableError(f"the parameter set for {corner} holds {found}")
            reserved[corner] = values
        path = pathlib.Path(target) / name
        path.write_text(ami_text(reserved, columns))
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pulses", help="pulses.json of the model bench's lane sample")
    parser.add_argument("--codes", help="trained trim0,trim1,rep_str,rep_slew,dsk of that sample")
    parser.add_argument("--run", help="the run that made the pulse file, for the table's header")
    parser.add_argument("--out", default=str(TABLES), help="folder of the parameter sets")
    parser.add_argument("--ami", action="store_true", help="write the .ami files in ami/ from the parameter sets in --out")
    args = parser.parse_args(argv)
    try:
        if args.ami:
            for path in write_ami(args.out):
                print(f"ami = {path}")
            return 0
        if not (args.pulses and args.codes and args.run):
            parser.error("--pulses, --codes and --run are needed")
        values = [int(value) for value in args.codes.split(",")]
        codes = dict(zip(("trim0", "trim1", "rep_str", "rep_slew", "dsk"), values))
        if len(values) != 5:
            raise TableError(f"codes {args.codes!r} are not five integers")
        command = "python3 ami/make_tables.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
        path, table = write_table(args.pulses, codes, args.out, args.run, command)
    except (TableError, ValueError) as error:
        print(f"make_tables failed: {error}", file=sys.stderr)
        return 1
    print(f"table = {path}")
    for name, fit in table["fit"].items():
        print(f"fit_{name}_rms_pct = {fit['rms_pct']:.3f}")
        print(f"fit_{name}_peak_pct = {fit['peak_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
