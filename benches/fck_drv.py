#!/usr/bin/env python3
"""Forwarded-clock driver bench: own clock through the forwarded line into the partner's clock receiver."""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import corner  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402

UI = lane.UI
BIT_RATE = 12e9
LANES_PER_CLOCK = 16

LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/tx.sp", "spice/rxclk.sp",
          "spice/fwd_line.sp", "spice/bench_drivers.sp"]

# the clock settles by 1.6 ns, and own data leaves the pad from about 1.45 ns
WINDOW = (2.0e-9, 4.0e-9)
STOP = 4.1e-9

SAVED = ["v(pad)", "v(ckf_out)", "v(ckf_far)", "v(ck0)", "v(ck180)", "i(vdd_fck)"]


class BenchError(RuntimeError):
    pass


# measurements

def clock_figures(t, v, threshold, window, low_mark=0.2, high_mark=0.8):
    """Levels, swing, period, duty cycle at threshold and 20-80 % edge times of a clock in window."""
    t, v = measure._trace(t, v)
    times, values = measure._window(t, v, window)
    low, high = float(values.min()), float(values.max())
    if not low < threshold < high:
        raise ValueError(f"the clock stays on one side of {threshold:g} V in the window")
    rising = measure.edges(times, values, threshold, rising=True)
    falling = measure.edges(times, values, threshold, rising=False)
    if rising.size < 3 or falling.size < 2:
        raise ValueError("fewer than three periods in the window")
    period = float(np.mean(np.diff(rising)))

    # high time from each rising edge to the next falling one
    highs = []
    for edge in rising[:-1]:
        later = falling[falling > edge]
        if later.size:
            highs.append(later[0] - edge)
    duty = float(np.mean(highs)) / period

    def edge_time(rising_edge):
        start_level = low + low_mark * (high - low)
        end_level = low + high_mark * (high - low)
        if not rising_edge:
            start_level, end_level = end_level, start_level
        starts = measure.edges(times, values, start_level, rising=rising_edge)
        ends = measure.edges(times, values, end_level, rising=rising_edge)
        spans = []
        for begin in starts:
            later = ends[ends > begin]
            if later.size and later[0] - begin < period / 2:
                spans.append(later[0] - begin)
        if not spans:
            raise ValueError("no whole edge in the window")
        return float(np.mean(spans))

    return dict(low_v=low, high_v=high, swing_mv=1e3 * (high - low), period_ps=1e12 * period,
                duty_pct=100 * duty, rise_ps=1e12 * edge_time(True), fall_ps=1e12 * edge_time(False))


def edge_skew(data_edges, clock_edges, ui=UI):
    """Mean and spread of the data edges' offset from the clock edges, which fall every ui.

    Each offset is taken from the nearest clock edge and the mean is circular, so a skew
    near half a UI does not split into two groups of opposite sign."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if data_edges.size == 0 or clock_edges.size == 0:
        raise ValueError("no edges to compare")
    if not (np.all(np.isfinite(data_edges)) and np.all(np.isfinite(clock_edges))):
        raise ValueError("edges hold NaN or infinite values")
    inside = (data_edges >= clock_edges[0] - ui / 2) & (data_edges <= clock_edges[-1] + ui / 2)
    if not np.any(inside):
        raise ValueError("no data edge lies among the clock edges")
    data_edges = data_edges[inside]
    nearest = clock_edges[np.abs(data_edges[:, None] - clock_edges[None, :]).argmin(axis=1)]
    angles = 2 * np.pi * (data_edges - nearest) / ui
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) * ui / (2 * np.pi)
    around = (data_edges - nearest - mean + ui / 2) % ui - ui / 2
    return float(mean), float(around.max() - around.min())


# deck

def build_deck(header, netlist, vdd, codes_dsk=0, reference=False):
    own_count = 8 * math.ceil((STOP / UI + 24) / 8)
    own_bits = prbs.prbs9(own_count, seed=lane.OWN_SEED)
    lines = ["niaplex forwarded-clock driver", header, netlist, characterise.levels_text(LEVELS)]

    # supplies: the slice, the clock driver alone, and the partner
    for source, node in (("Vdd", "vdd"), ("Vdd_fck", "vdd_fck"), ("Vdd_partner", "vddp")):
        lines.append(f"{source} {node} 0 pwl(0 0 {lane.RAMP:.5e} {vdd})")
    lines.append(f"Vmid mid 0 pwl(0 0 {lane.RAMP:.5e} {vdd / 2})")

    # own data into 50 ohm at mid-rail, for the clock-to-data skew
    lines.append("Xtx txd0 txd1 txd2 txd3 txd4 txd5 txd6 txd7 ck_tx6 tx_idle pad dq ck_tx1g5 ck_tx750 vdd 0 tx")
    lines.append("Xpad pad vdd 0 pad_esd")
    lines.append("Rterm pad mid {50*res_scale}")
    lines.append("Cw_pad pad 0 {1f*wire_scale*cap_scale}")
    lines.extend(lane.transmit_lines(own_bits, vdd))
    lines.append("Vtx_idle tx_idle 0 0")

    # forwarded clock out, as in the slice, or from the lane's far-end testbench driver
    if reference:
        width = lane.TX_CLOCK.period / 2 - lane.EDGE
        lines.append(f"Vckf_ideal ckf_ideal 0 pulse(0 {vdd} {lane.TX_CLOCK.start:.5e} {lane.EDGE:.5e} "
                     f"{lane.EDGE:.5e} {width:.5e} {lane.TX_CLOCK.period:.5e})")
        lines.append("Xckf_ideal ckf_ideal ckf_out bench_driver")
    else:
        lines.append("Xfck ck_tx6 ckf_out vdd_fck 0 fck_drv")
    lines.append("Xckpad ckf_out vdd_fck 0 pad_esd")
    lines.append("Cw_ckf_out ckf_out 0 {1f*wire_scale*cap_scale}")

    # line and the partner's clock path at a deskew code
    lines.append("Xline ckf_out ckf_far chan_line")
    lines.append("Xfarpad ckf_far vddp 0 pad_esd")
    lines.append("Cw_ckf_far ckf_far 0 {1f*wire_scale*cap_scale}")
    dsk = " ".join(f"dsk{index}" for index in range(7))
    lines.append(f"Xrx ckf_far {dsk} ck0 ck180 vddp 0 rxclk")
    for index in range(7):
        lines.append(lane.level_source(f"Vdsk{index}", f"dsk{index}", vdd * ((codes_dsk >> index) & 1)))
    for net in ("ck0", "ck180"):
        lines.append(f"Cw_{net} {net} 0 {{2f*wire_scale*cap_scale}}")

    save = " ".join(SAVED)
    lines += [f".save {save}", ".options rshunt=1e9", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP:.4e} 0 1p uic", f"wrdata fck.dat {save}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(t, waves, vdd, reference=False):
    near = clock_figures(t, waves["v(ckf_out)"], vdd / 2, WINDOW)
    far = clock_figures(t, waves["v(ckf_far)"], vdd / 2, WINDOW)
    partner = clock_figures(t, waves["v(ck0)"], vdd / 2, WINDOW)
    result = {f"near_{key}": value for key, value in near.items()}
    result.update({f"far_{key}": value for key, value in far.items()})
    result.update({f"partner_ck0_{key}": value for key, value in partner.items()})
    if reference:
        return result

    # data edges at the own pad against clock edges at the clock pad, both at mid-rail
    data = np.concatenate([measure.edges(t, waves["v(pad)"], vdd / 2, rising=rising) for rising in (True, False)])
    data = data[(data > WINDOW[0]) & (data < WINDOW[1])]
    clock = np.concatenate([measure.edges(t, waves["v(ckf_out)"], vdd / 2, rising=rising)
                            for rising in (True, False)])
    clock = clock[(clock > WINDOW[0] - UI) & (clock < WINDOW[1] + UI)]
    skew, spread = edge_skew(data, clock)
    result.update(data_minus_clock_ps=1e12 * skew, data_minus_clock_spread_ps=1e12 * spread)

    energy = measure.energy_pj_per_bit(t, waves["i(vdd_fck)"], vdd, WINDOW, BIT_RATE)
    result.update(driver_power_mw=energy * BIT_RATE * 1e-9, driver_pj_per_bit=energy,
                  driver_pj_per_bit_per_lane=energy / LANES_PER_CLOCK)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--dsk", type=int, default=0, help="partner's deskew code")
    parser.add_argument("--reference", action="store_true",
                        help="the far-end testbench driver in place of fck_drv, for comparison")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not any(cell.name == "fck_drv.spice" for cell in cells):
        print("fck_drv failed: no fck_drv netlist in build/xschem, run make netlist", file=sys.stderr)
        return 1
    vdd = corner.condition(args.corner)["vdd"]
    tag = args.corner if args.wire_scale is None else f"{args.corner}_wire{args.wire_scale:g}"
    if args.reference:
        tag += "_reference"
    folder = pathlib.Path(args.out) if args.out else ROOT / "build" / "runs" / "fck_drv" / tag
    netlist = "".join(f".include {cell}\n" for cell in cells)
    deck = build_deck(corner.header(args.corner, args.wire_scale), netlist, vdd, args.dsk, args.reference)
    try:
        corner.run(deck, folder, timeout=3600)
        t, waves = measure.read_wrdata(folder / "fck.dat", SAVED, layout="single")
        if t[-1] < STOP * 0.999:
            raise BenchError(f"the transient stopped at {t[-1]:g} s")
        result = figures(t, waves, vdd, args.reference)
    except (BenchError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"fck_drv failed: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"folder = {os.path.relpath(folder, ROOT)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
