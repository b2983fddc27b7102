#!/usr/bin/env python3
"""Slicer decision time for a small input, and the power of both slicers with SR latches."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
from rx_function import EDGE, START, UI, crossings  # noqa: E402
import rx_offset  # noqa: E402
from rx_offset import read_columns  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE_OHMS = 500


def resolve_times(time, clock, outp, outn, vdd, expected):
    """Delay from each clock rise to the first output falling through vdd/2.

    outn falling is a 1, outp falling a 0. expected holds one decision per clock
    rise. Raises when a decision is missing, late past the clock's fall or wrong."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if len(rises) < len(expected):
        raise ValueError(f"{len(rises)} clock edges for {len(expected)} decisions")
    drops = {1: crossings(time, outn, vdd / 2, rising=False), 0: crossings(time, outp, vdd / 2, rising=False)}
    delays = []
    for rise, want in zip(rises, expected):
        ends = falls[falls > rise]
        end = ends[0] if len(ends) else time[-1]
        first = {}
        for bit, moments in drops.items():
            inside = moments[(moments > rise) & (moments < end)]
            if len(inside):
                first[bit] = inside[0]
        if not first:
            raise ValueError(f"no decision in the evaluation phase from {rise:.4e} s")
        bit = min(first, key=first.get)
        if bit != want:
            raise ValueError(f"decision {bit} where {want} was sent, at {rise:.4e} s")
        delays.append(first[bit] - rise)
    return np.array(delays)


def deck(amplitude, centre, common_mode, cycles, waves, separate):
    stop = START + (2 * cycles + 2) * UI
    # 1 1 0 0 repeated, so each slicer alternates its decision every cycle
    bits = [(index // 2 + 1) % 2 for index in range(2 * cycles + 2)]
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = START + index * UI
            points += [(boundary - EDGE / 2, bits[index - 1]), (boundary + EDGE / 2, bits[index])]
    level = {1: (centre + amplitude) / 2, 0: (centre - amplitude) / 2}
    pwl_p = " ".join(f"{t:.6e} {common_mode + level[b]:.5f}" for t, b in points)
    pwl_n = " ".join(f"{t:.6e} {common_mode - level[b]:.5f}" for t, b in points)
    lines = [
        "* slicer decision time and power",
        f".include {ROOT / 'build/xschem/strongarm.spice'}",
        f".include {ROOT / 'build/xschem/sr_latch.spice'}",
        f".include {ROOT / 'build/xschem/dmx_latch.spice'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* slicer clocks, 15 ps edges through 100 ohm",
    ]
    for name, delay in (("ck0", START + 0.5 * UI), ("ck180", START + 1.5 * UI)):
        lines += [
            f"V{name} {name}s 0 pulse(0 {{vdd}} {delay - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{UI - EDGE:.6e} {2 * UI:.6e})",
            f"R{name} {name}s {name} 100",
            f"C{name} {name} vss {{2f*wire_scale*cap_scale}}",
        ]
    lines += [
        "",
        "* small differential input through the hybrid's output resistance",
        f"Vp rps 0 pwl({pwl_p})",
        f"Vn rns 0 pwl({pwl_n})",
        "Vlo lo 0 0",
    ]
    for slicer, clock in ((0, "ck0"), (1, "ck180")):
        trims = " ".join(f"t{slicer}_{bit}" for bit in range(6))
        inputs = f"rxp{slicer} rxn{slicer}" if separate else "rxp rxn"
        lines += [
            "",
            f"* slicer on {clock}, trim code 0, loaded by its SR latch and the next latches",
        ]
        if separate or slicer == 0:
            lines += [
                f"Rp{slicer} rps {inputs.split()[0]} {{{SOURCE_OHMS}*res_scale}}",
                f"Rn{slicer} rns {inputs.split()[1]} {{{SOURCE_OHMS}*res_scale}}",
                f"Cp{slicer} {inputs.split()[0]} vss {{1f*wire_scale*cap_scale}}",
                f"Cn{slicer} {inputs.split()[1]} vss {{1f*wire_scale*cap_scale}}",
            ]
        lines += [
            *(f"Rt{slicer}_{bit} lo t{slicer}_{bit} {{1k*res_scale}}" for bit in range(6)),
            f"Xs{slicer} {inputs} {clock} {trims} op{slicer} on{slicer} vdd vss strongarm",
            f"Xl{slicer} on{slicer} op{slicer} q{slicer} qb{slicer} vdd vss sr_latch",
            f"Co{slicer}p op{slicer} vss {{1f*wire_scale*cap_scale}}",
            f"Co{slicer}n on{slicer} vss {{1f*wire_scale*cap_scale}}",
            f"Cq{slicer} q{slicer} vss {{1f*wire_scale*cap_scale}}",
            f"Cqb{slicer} qb{slicer} vss {{1f*wire_scale*cap_scale}}",
            f"Xd{slicer}a q{slicer} ck0 ck180 d{slicer}a vdd vss dmx_latch",
            f"Xd{slicer}b q{slicer} ck180 ck0 d{slicer}b vdd vss dmx_latch",
        ]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 1p",
        f"wrdata {waves} v(ck0) v(ck180) v(op0) v(on0) v(op1) v(on1) v(q0) v(q1) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run(name, amplitude, common_mode, cycles, folder, separate):
    folder = pathlib.Path(folder).resolve()

    # centre the input on the slicer's own trip point at code 0
    centre = rx_offset.measure(name, [0], 0.08, 200, folder / "trip", common_mode)[0][0]
    body, stop = deck(amplitude, centre, common_mode, cycles, "waves.txt", separate)
    title, _, rest = body.partition("\n")
    corner.run(title + "\n" + corner.header(name) + rest, folder)
    vdd = corner.corners()[name]["vdd"]
    time, columns = read_columns(folder / "waves.txt", 9)
    expected = [(cycle + 1) % 2 for cycle in range(cycles)]
    result = {}
    for slicer in (0, 1):
        clock, outp, outn, latch = (columns[:, slicer], columns[:, 2 + 2 * slicer],
                                    columns[:, 3 + 2 * slicer], columns[:, 6 + slicer])
        delays = resolve_times(time, clock, outp, outn, vdd, expected)
        rises = crossings(time, clock, vdd / 2, rising=True)[:cycles]
        changes = np.sort(np.concatenate([crossings(time, latch, vdd / 2, rising=True),
                                          crossings(time, latch, vdd / 2, rising=False)]))
        latch_delays = [changes[changes > rise][0] - rise for rise in rises[1:] if np.any(changes > rise)]
        if len(latch_delays) != cycles - 1:
            raise ValueError(f"SR latch {slicer} did not follow every decision")
        result[slicer] = (delays.max(), max(latch_delays))
    window = (START + 2 * UI, stop - UI)
    inside = (time >= window[0]) & (time <= window[1])
    power = np.trapezoid(-columns[inside, 8] * vdd, time[inside]) / (window[1] - window[0])
    return result, power, centre


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--amplitude", type=float, default=0.005, help="differential input in V")
    parser.add_argument("--common-mode", type=float, default=0.6)
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--shared", action="store_true",
                        help="both slicers on one input pair, so each sees the other's kickback")
    parser.add_argument("--out", default=str(ROOT / "build/runs/rx/resolve"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out) / f"{args.corner}_{args.common_mode:.2f}{'_shared' if args.shared else ''}"
    try:
        result, power, centre = run(args.corner, args.amplitude, args.common_mode, args.cycles, folder,
                                    not args.shared)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"rx_resolve: {error}", file=sys.stderr)
        return 1
    print(f"corner {args.corner}, +-{args.amplitude * 1e3:.1f} mV differential about the trip point "
          f"at code 0 ({centre * 1e3:.2f} mV), common mode {args.common_mode} V, run {folder}")
    for slicer, (decision, latch) in result.items():
        print(f"slicer {slicer}: slowest decision {decision * 1e12:.1f} ps, SR latch {latch * 1e12:.1f} ps "
              f"after the clock (half period {UI * 1e12:.1f} ps)")
    print(f"two slicers with SR latches: {power * 1e3:.3f} mW")
    slowest = max(decision for decision, _ in result.values())
    return 0 if slowest < UI else 1


if __name__ == "__main__":
    sys.exit(main())
