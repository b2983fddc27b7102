#!/usr/bin/env python3
"""Receiver testbench: a 12 Gb/s PRBS-7 into both slicers, words checked at ck_rx1g5."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corner  # noqa: E402
import prbs  # noqa: E402
from rx_offset import read_columns  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 83.333e-12
EDGE = 15e-12
START = 200e-12
COMMON_MODE = 0.6
SOURCE_OHMS = 500
SEED = 53
LEAVES = ("strongarm", "sr_latch", "dmx_latch", "clk_div2", "clk_buf")


def crossings(time, wave, level, rising):
    """Times where wave crosses level upward (rising) or downward, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def recover_words(time, rxd, clock, vdd, after=0.0):
    """rxd[0..7] sampled at each falling edge of the word clock past after.

    Returns the capture times and the words as lists of 8 bits, rxd0 first."""
    rxd = np.asarray(rxd, dtype=float)
    if rxd.ndim != 2 or rxd.shape[1] != 8 or rxd.shape[0] != len(time):
        raise ValueError("need eight rxd columns on the time base")
    falls = crossings(time, clock, vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise ValueError("word clock has no falling edge")
    words = [[int(np.interp(moment, time, rxd[:, bit]) > vdd / 2) for bit in range(8)]
             for moment in falls]
    return falls, words


def align(received, sent, lead=64):
    """Shift s with received[j] == sent[j + s], found over the first lead bits that overlap.

    Returns the shift and the errors and bits compared over the whole overlap.
    Raises when no shift explains the first bits to within one error, so a dead
    receiver can never report a small error count."""
    received = list(received)
    sent = list(sent)
    if len(received) < lead:
        raise ValueError(f"only {len(received)} bits received, need {lead} to align")
    best = None
    for shift in range(-lead, len(sent) - lead + 1):
        start = max(0, -shift)
        pairs = [(received[j], sent[j + shift])
                 for j in range(start, min(start + lead, len(received))) if j + shift < len(sent)]
        if len(pairs) < lead:
            continue
        errors = sum(a != b for a, b in pairs)
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None or best[1] > 1:
        raise ValueError("no alignment of the received bits to the sent pattern")
    shift = best[0]
    pairs = [(received[j], sent[j + shift]) for j in range(len(received)) if 0 <= j + shift < len(sent)]
    return shift, sum(a != b for a, b in pairs), len(pairs)


def deck(bits, stop, waves):
    """Deck body: rx driven by a differential PRBS and two 6 GHz clocks."""
    lines = [
        "* receiver function with a 12 Gb/s PRBS-7",
        *(f".include {ROOT / 'build/xschem' / (leaf + '.spice')}" for leaf in LEAVES),
        f".include {ROOT / 'spice/rx.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* slicer clocks, 15 ps edges through 100 ohm, rising edges on the bit centres",
    ]
    for name, delay in (("ck0", START + 0.5 * UI), ("ck180", START + 1.5 * UI)):
        lines += [
            f"V{name} {name}s 0 pulse(0 {{vdd}} {delay - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{UI - EDGE:.6e} {2 * UI:.6e})",
            f"R{name} {name}s {name} 100",
        ]

    # data as PWL, each transition centred on the bit boundary
    points_p = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = START + index * UI
            points_p += [(boundary - EDGE / 2, bits[index - 1]), (boundary + EDGE / 2, bits[index])]
    level = {1: 0.05, 0: -0.05}
    pwl_p = " ".join(f"{t:.6e} {COMMON_MODE + level[b]:.4f}" for t, b in points_p)
    pwl_n = " ".join(f"{t:.6e} {COMMON_MODE - level[b]:.4f}" for t, b in points_p)
    lines += [
        "",
        "* +-100 mV differential about 0.6 V through the hybrid's output resistance",
        f"Vp rps 0 pwl({pwl_p})",
        f"Vn rns 0 pwl({pwl_n})",
        f"Rp rps rxp {{{SOURCE_OHMS}*res_scale}}",
        f"Rn rns rxn {{{SOURCE_OHMS}*res_scale}}",
        "Cp rxp vss {1f*wire_scale*cap_scale}",
        "Cn rxn vss {1f*wire_scale*cap_scale}",
        "",
        "* trim code 0 on both slicers, from register outputs of about 1 kohm",
        "Vlo lo 0 0",
    ]
    for slicer in (0, 1):
        for bit in range(6):
            lines.append(f"Rt{slicer}_{bit} lo trim{slicer}_{bit} {{1k*res_scale}}")
    trims = " ".join(f"trim{slicer}_{bit}" for slicer in (0, 1) for bit in range(6))
    rxd = " ".join(f"rxd{bit}" for bit in range(8))
    lines += [
        "",
        f"Xrx rxp rxn ck0 ck180 {trims} {rxd} ck_rx1g5 ck_rx750 vdd vss rx",
        "",
        "* logic loads: one flop input per rxd bit, a clock tree input per word clock",
        *(f"Cl{bit} rxd{bit} vss {{0.5f*cap_scale}}" for bit in range(8)),
        "Cl1g5 ck_rx1g5 vss {2f*cap_scale}",
        "Cl750 ck_rx750 vss {2f*cap_scale}",
        "",
        "* divider start state, since the dividers have no reset",
        ".ic v(xrx.xdiv3.st)=0 v(xrx.xdiv1g5.st)=0 v(xrx.xdiv750.st)=0",
        "",
        ".control",
        "set wr_singlescale",
        "* start from .ic with every other node at 0 V, because the operating point",
        "* with the dynamic latch nodes floating does not converge at ss_m20c",
        f"tran 1p {stop:.6e} 0 1p uic",
        f"wrdata {waves} v(ck0) v(ck_rx1g5) v(ck_rx750) {' '.join(f'v(rxd{bit})' for bit in range(8))} i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(name, words, folder):
    folder = pathlib.Path(folder).resolve()
    count = 8 * (words + 6)
    sent = prbs.prbs(7, count, seed=SEED)
    stop = START + count * UI
    body = deck(sent, stop, "waves.txt")
    title, _, rest = body.partition("\n")
    corner.run(title + "\n" + corner.header(name) + rest, folder)
    vdd = corner.corners()[name]["vdd"]
    time, columns = read_columns(folder / "waves.txt", 12)
    ck1g5, ck750, rxd, current = columns[:, 1], columns[:, 2], columns[:, 3:11], columns[:, 11]

    # words, skipping the first two while the pipeline fills
    falls, recovered = recover_words(time, rxd, ck1g5, vdd, after=START)
    recovered = recovered[2:]
    falls = falls[2:]
    received = [bit for word in recovered for bit in word]
    shift, errors, compared = align(received, sent)

    # latency from the slicer's sampling edge to the rxd change
    rises = crossings(time, ck1g5, vdd / 2, rising=True)
    first_full = next(w for w in range(len(recovered)) if w * 8 + shift >= 0)
    update = rises[rises < falls[first_full]][-1]
    sampled = [START + (first_full * 8 + bit + shift + 0.5) * UI for bit in (0, 7)]

    # rx power over whole 750 MHz cycles after start-up
    slow = crossings(time, ck750, vdd / 2, rising=True)
    window = (slow[1], slow[-1])
    inside = (time >= window[0]) & (time <= window[1])
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    power = energy / (window[1] - window[0])
    return {
        "words": len(recovered),
        "compared": compared,
        "errors": errors,
        "shift": shift,
        "latency0": update - sampled[0],
        "latency7": update - sampled[1],
        "power": power,
        "window": window,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--words", type=int, default=36)
    parser.add_argument("--out", default=str(ROOT / "build/runs/rx/function"))
    args = parser.parse_args()
    folder = pathlib.Path(args.out) / args.corner
    try:
        result = run(args.corner, args.words, folder)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"rx_function: {error}", file=sys.stderr)
        return 1
    print(f"corner {args.corner}, run {folder}")
    print(f"words {result['words']}, bits compared {result['compared']}, errors {result['errors']}")
    print(f"received bit j of the run is sent bit j{result['shift']:+d}, rxd0 earliest")
    print(f"latency rxd0 {result['latency0'] * 1e12:.1f} ps ({result['latency0'] / UI:.2f} UI), "
          f"rxd7 {result['latency7'] * 1e12:.1f} ps ({result['latency7'] / UI:.2f} UI)")
    print(f"rx power {result['power'] * 1e3:.3f} mW over "
          f"{result['window'][0] * 1e9:.2f} to {result['window'][1] * 1e9:.2f} ns")
    enough = result["compared"] >= 32 * 8
    return 0 if result["errors"] == 0 and enough else 1


if __name__ == "__main__":
    sys.exit(main())
