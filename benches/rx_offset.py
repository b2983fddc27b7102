#!/usr/bin/env python3
"""Slicer trip point against the offset trim code, from a slow differential ramp up and down."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 166.67e-12
COMMON_MODE = 0.6
COARSE_SPAN = 0.24
SOURCE_OHMS = 500
# every code next to a carry of three bits or more, and both ends
DEFAULT_CODES = (-32, -31, -25, -24, -17, -16, -9, -8, -5, -4, -2, -1, 0, 1, 3, 4, 7, 8, 15, 16,
                 23, 24, 30, 31)


def code_bits(code):
    """Two's complement trim[5:0] of a code in -32..31, trim0 first."""
    if not -32 <= code <= 31:
        raise ValueError(f"trim code {code} outside -32..31")
    return [(code & 0x3F) >> bit & 1 for bit in range(6)]


def read_columns(path, count):
    """Time and count value columns from a wrdata file written with wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "+-.0123456789":
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unparsed line") from error
        if len(values) != count + 1 or not np.all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: expected {count + 1} finite columns")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 0], table[:, 1:]


def decisions(time, wave, sample_times, vdd):
    """Logic level of wave at each sample time, threshold vdd/2."""
    sample_times = np.asarray(sample_times)
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise ValueError("sample time outside the record")
    return (np.interp(sample_times, time, wave) > vdd / 2).astype(int)


def trip_point(inputs, bits):
    """Input at which the decisions of a rising ramp go from 0 to 1.

    The zeros are counted rather than the first 1 taken, so one stray decision near
    the threshold moves the figure by one ramp step at most. A ramp that never
    crosses, a falling pattern (swapped sign) or scattered decisions raise."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if len(inputs) != len(bits) or len(inputs) < 4:
        raise ValueError("inputs and decisions must match and hold at least 4 samples")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("ramp must rise")
    if not set(bits.tolist()) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    if bits[0] != 0 or bits[-1] != 1:
        raise ValueError("ramp does not cross the trip point from 0 to 1")
    if np.count_nonzero(np.diff(bits)) > 3:
        raise ValueError("decisions change more than three times along the ramp")
    zeros = int(np.count_nonzero(bits == 0))
    return (inputs[zeros - 1] + inputs[zeros]) / 2


def trim_summary(trips):
    """Step (least-squares slope), range and monotonicity of trip points by code."""
    if len(trips) < 3:
        raise ValueError("need trip points at three codes or more")
    codes = np.array(sorted(trips))
    values = np.array([trips[code] for code in codes])
    if not np.all(np.isfinite(values)):
        raise ValueError("trip point missing")
    step = np.polyfit(codes, values, 1)[0]
    steps = np.diff(values) / np.diff(codes)
    return {
        "step": float(step),
        "low": float(values[0]),
        "high": float(values[-1]),
        "zero": float(trips[0]) if 0 in trips else float("nan"),
        "monotonic": bool(step > 0 and np.all(steps > 0)),
        "smallest_step": float(steps.min()),
        "largest_step": float(steps.max()),
    }


def ramp_times(cycles):
    """Turning point and end of a ramp of cycles decisions each way."""
    return (cycles + 0.5) * PERIOD, (2 * cycles + 1) * PERIOD


def deck(codes, span, cycles, waves, common_mode=COMMON_MODE, centres=None):
    """Deck body with one slicer and SR latch per code on a shared ramp.

    centres shifts each slicer's ramp by its own differential offset."""
    centres = centres or {}
    turn, stop = ramp_times(cycles)
    lines = [
        "* slicer offset against trim code",
        f".include {ROOT / 'build/xschem/strongarm.spice'}",
        f".include {ROOT / 'build/xschem/sr_latch.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* slicer clock, 15 ps edges through 100 ohm",
        f"Vck cks 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} 15p 15p {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})",
        "Rck cks ck 100",
        "Cck ck vss {2f*wire_scale*cap_scale}",
        "",
        f"* differential ramp about {common_mode} V, up and back down",
        f"Vp rps 0 pwl(0 {common_mode - span / 4} {turn:.6e} {common_mode + span / 4} "
        f"{stop:.6e} {common_mode - span / 4})",
        f"Vn rns 0 pwl(0 {common_mode + span / 4} {turn:.6e} {common_mode - span / 4} "
        f"{stop:.6e} {common_mode + span / 4})",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
    ]
    for index, code in enumerate(codes):
        lines += [
            "",
            f"* code {code}",
            f"Vcp{index} rps rcp{index} {-centres.get(code, 0.0) / 2:.6f}",
            f"Vcn{index} rns rcn{index} {centres.get(code, 0.0) / 2:.6f}",
            f"Rp{index} rcp{index} rxp{index} {{{SOURCE_OHMS}*res_scale}}",
            f"Rn{index} rcn{index} rxn{index} {{{SOURCE_OHMS}*res_scale}}",
            f"Cp{index} rxp{index} vss {{1f*wire_scale*cap_scale}}",
            f"Cn{index} rxn{index} vss {{1f*wire_scale*cap_scale}}",
        ]
        trims = []
        for bit, level in enumerate(code_bits(code)):
            net = f"t{index}_{bit}"
            trims.append(net)
            lines.append(f"Rt{index}_{bit} {'hi' if level else 'lo'} {net} {{1k*res_scale}}")
        lines += [
            f"Xs{index} rxp{index} rxn{index} ck {' '.join(trims)} op{index} on{index} vdd vss strongarm",
            f"Xl{index} on{index} op{index} q{index} qb{index} vdd vss sr_latch",
            f"Co{index}p op{index} vss {{1f*wire_scale*cap_scale}}",
            f"Co{index}n on{index} vss {{1f*wire_scale*cap_scale}}",
            f"Cq{index} q{index} vss {{2f*wire_scale*cap_scale}}",
            f"Cqb{index} qb{index} vss {{1f*wire_scale*cap_scale}}",
        ]
    vectors = " ".join(f"v(q{index})" for index in range(len(codes)))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 1p",
        f"wrdata {waves} v(ck) {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(name, codes, span, cycles, folder, common_mode=COMMON_MODE, centres=None):
    """Trip point and hysteresis of each code, ramps centred on centres (V) if given."""
    folder = pathlib.Path(folder).resolve()
    centres = centres or {}
    body = deck(codes, span, cycles, "waves.txt", common_mode, centres)
    title, _, rest = body.partition("\n")
    corner.run(title + "\n" + corner.header(name) + rest, folder)
    vdd = corner.corners()[name]["vdd"]
    time, columns = read_columns(folder / "waves.txt", len(codes) + 1)

    # decision k is taken at the rising edge k and held by the SR latch to the next
    turn, stop = ramp_times(cycles)
    rises = PERIOD / 2 + PERIOD * np.arange(1, 2 * cycles)
    inputs = np.interp(rises + 10e-12, [0, turn, stop], [-span / 2, span / 2, -span / 2])
    holds = rises + 0.95 * PERIOD
    up = rises < turn - PERIOD / 2
    down = rises > turn
    trips = {}
    for index, code in enumerate(codes):
        bits = decisions(time, columns[:, index + 1], holds, vdd)
        rising = trip_point(inputs[up], bits[up])
        falling = trip_point(inputs[down][::-1], bits[down][::-1])
        shift = centres.get(code, 0.0)
        trips[code] = ((rising + falling) / 2 + shift, rising - falling)
    return trips


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--codes", type=int, nargs="+", default=list(DEFAULT_CODES))
    parser.add_argument("--span", type=float, default=0.03, help="span in V of each code's own ramp")
    parser.add_argument("--cycles", type=int, default=100, help="decisions each way")
    parser.add_argument("--out", default=str(ROOT / "build/runs/rx/offset"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out) / args.corner
    try:
        # coarse pass at the ends and the middle, then every code on its own short ramp
        coarse = measure(args.corner, [-32, 0, 31], COARSE_SPAN, args.cycles, folder / "coarse")
        step = (coarse[31][0] - coarse[-32][0]) / 63
        centres = {code: coarse[0][0] + step * code for code in args.codes}
        both = measure(args.corner, args.codes, args.span, args.cycles, folder / "fine", centres=centres)
        trips = {code: value[0] for code, value in both.items()}
        summary = trim_summary(trips)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"rx_offset: {error}", file=sys.stderr)
        return 1
    resolution = args.span / args.cycles
    print(f"corner {args.corner}, ramp resolution {resolution * 1e3:.2f} mV "
          f"(coarse {COARSE_SPAN / args.cycles * 1e3:.2f} mV), run {folder}")
    for code in sorted(trips):
        print(f"code {code:4d}  trip {trips[code] * 1e3:8.2f} mV  hysteresis {both[code][1] * 1e3:5.2f} mV")
    print(f"step {summary['step'] * 1e3:.2f} mV/LSB "
          f"(between codes {summary['smallest_step'] * 1e3:.2f} to {summary['largest_step'] * 1e3:.2f})")
    print(f"range {summary['low'] * 1e3:.1f} to {summary['high'] * 1e3:.1f} mV, "
          f"code 0 at {summary['zero'] * 1e3:.2f} mV")
    print(f"largest hysteresis {max(value[1] for value in both.values()) * 1e3:.2f} mV")
    print(f"monotonic {'yes' if summary['monotonic'] else 'no'}")
    return 0 if summary["monotonic"] else 1


if __name__ == "__main__":
    sys.exit(main())
